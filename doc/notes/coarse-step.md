# coarse: the first step was half as large again as the others

**Symptom.** With the unit's input inverter gone, turn-back NAND 0 sized like the forward NAND
(nmos 1.6u, pmos 1.2u, two fingers) and the other turn-back NANDs left small (0.8u/0.6u),
the first coarse step at tt was 110 ps and every other step 75 ps (ss: 156 against 102). The
fine range must overlap the largest step, so one uneven step sets the whole fine range.

**Runs.** Scratch variants of the coarse line inside the unit between real units (the unit
bench's deck, codes (0,0) to (4,0), tt, schematic; kept in build/, not in the repository).
Edge times at tt, code 1 against code 0: turn-back 1 took 50 ps against 38 for turn-back 0
(12 ps), the turn-back input of return NAND 1 is its lower one (11 ps slower than the upper),
and return NAND 0 is reached through its lower input r1 instead of b0 (9 ps).

| turn-back NANDs 1..15 | its input on return NAND | NAND fingers | steps at tt (first, others) |
|---|---|---|---|
| 0.8u/0.6u | lower | 2 | 112, 74 to 76 |
| 1.6u/1.2u | lower | 2 | 95, 76 to 85 (alternating by element) |
| 0.8u/0.6u | upper | 2 | 103, 79 to 87 |
| 1.6u/1.2u | upper | 2 | 86, 88 |
| 1.6u/1.2u | upper | 4 | 84, 84 |
| 1.6u/1.2u | upper | 8 | 63.7, 61.5 (kept) |
| 1.2u/1.2u | upper | 8 | 54, 52 |

**Cause.** Element 0 turned back through a large NAND into the fast input of return NAND 0; the
other elements through a small NAND into the slow input. Every code above 0 paid the difference
once, so it all fell on the first step.

**Fix.** Every element is drawn as element 0: turn-back NAND of the forward NAND's size on the
return NAND's upper input, so every step is one forward and one lower-input return NAND delay.
The forward, turn-back and return NANDs of elements 1 to 15 are drawn in eight fingers (0.2u
nmos, 0.15u pmos), which these models make faster: narrow fingers carry more current per width
(sizing/leg_lv.csv: a 0.15u stack 43.35 uA, a 0.2u one 41.78 uA, nmos tt). Element 0's two
input NANDs keep two fingers, as the unit-input load of the ametap interfaces.
The 1.2u/1.2u variant steps 52 ps at tt; scaled by the kept variant's ff/tt ratio (0.72, not
run at ff) it would leave max less one step near 730 ps at ff -40 C, short of the architecture's
810 ps. The kept 1.6u/1.2u steps 44 ps at ff -40 C and gives 830 ps there.

**Second symptom.** The step from 14 to 15 was 82 ps at ss against 94 elsewhere: element 15
had no forward NAND, so f15 was lighter than every f(j). Element 15 now keeps its forward NAND,
blocked (its enable input at vss), and c15 still has no load.
