# unit: minimum delay above the specification at ss

**Runs.** unitbench, schematic, unit between copies of a unit:
- benches/unit.py --corner tt: delay_min_ps = 288.7 (d(0,0) rise 283, fall 289).
- unitbench.delay_table at ss 125 C, codes (0,0), (0,16), (1,0), (1,16): d(0,0) = 400 / 410 ps
  (rise / fall); at ss -40 C d(0,0) = 387 / 392 ps. The specification's limit is 395 ps (both
  temperatures); the architecture's budget 320 ps. The row fails at ss 125 C.

**Cause.** The unit's minimum path is six gates: input inverter (unit input load, fixed),
turn-back and return NANDs of element 0, two fine stages, output inverter. The kit's gates are
slower than the budget assumed (fan-out-1 inverter 28.6 ps tt, scratch inverter chain), and each
fine stage is a stack of tri-state legs (~55 ps tt a stage at t = 0). Sizing the turn-back NANDs up
(0.3u to 0.8u) and return NAND 0 to 2.4u/1.8u took the coarse-line minimum at ss from 240 to 182 ps
(scratch coarse-line bench); the remaining excess is ~15 ps at ss 125 C.

**Next.** Stage 1 of the fine smaller than stage 2 (lighter load on return NAND 0), a stronger
output inverter, or one fine stage's weak legs removed from the minimum path. Not done in this
round.

**Update, with the loop's own edges (2026-12-21).** After the unit bench's driver got the loads
that every unit output carries in the analog top (doc/notes/unit-bench-driver-load.md), and the
load the retimer dummy, the unit bench gave delay_min_ps = 489.10 at ss 125 C and 468.13 at ss
-40 C (`python3 benches/unit.py --corner ss --temp 125` and `--temp -40`, schematic): 94 ps and 73
ps over the row. The unit's input now sees a 69 ps edge (20 to 80 %, tt) and its output drives
about 23 fF (the next input, 6 fF of wire and the ~14 fF dummy of the retimer's clock input), both
heavier than in the first runs. This is more than a quarter period at 600 MHz (417 ps), so at ss
the line cannot yet serve 600 MHz, and the search's guard against two periods (4 d(0,0) < T at
600 MHz) does not hold there. Still open, in signoff/pending; the next round must take the minimum
path down by about 100 ps at ss: a lighter retimer clock input (a unit-input-size inverter in front
of its pulse gate) would take the dummy off every unit output, and the fine stage's minimum and the
output inverter's drive are the other two terms.
