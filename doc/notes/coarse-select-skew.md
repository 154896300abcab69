# coarse: select timing out of its window after each resize

**Runs.** benches/glitch.py, schematic. The select inverter of each element sets the
make-before-break order: s_j must fall at least four forward-NAND delays after c_j rises and
rise within one after c_j falls.

| select (pmos / nmos) | NANDs | corner | falls | rises | result |
|---|---|---|---|---|---|
| 0.6u / 0.15u x 1u | 2 fingers, small turn-back | tt | 3.62 | 0.75 | fall short |
| 0.6u / 0.15u x 1.6u | 2 fingers, small turn-back | tt, ss, ff | 5.93, 7.53, 4.95 | 0.84, 0.81, 0.86 | kept then |
| 0.6u / 0.3u x 1.6u | 8 fingers, turn-back as the forward NAND | tt | 4.89 | 1.53 | rise late |
| 1.2u x 2 / 0.3u x 1.6u | as above | tt | 5.11 | 1.00 | rise on the limit |
| 1.6u x 4 / 0.3u x 1.6u (kept) | as above | tt, ss, ff | 5.29, 6.72, 4.39 | 0.86, 0.76, 0.88 | met |
| kept | as above | ss -40 C, ff 125 C | 4.12, 7.38 | 0.81, 0.85 | met |

Figures are the worse of elements 0 and 6, in forward-NAND delays of the same run.

**Cause.** Each resize moved one side of the race. Turn-back NANDs of the forward NAND's size
double the select's load, and forward NANDs in eight fingers are faster, so a select sized for
the old line rose 1.5 NAND delays late.

**Fix.** Select nmos 0.3u x 1.6u (slow fall, now on twice the load) and pmos 1.6u in four
fingers (fast rise). The fall margin is smallest when cold (ss -40 C: 4.12), where the long
nmos gains most against the short forward NAND.

**Hazard for the unit bench.** The slow fall decides when the next edge may follow a coarse
step: at ff 125 C the select reached 10 % of vdd 0.55 ns after c_j rose, more than at ff
-40 C. The bench waits 0.55 + 0.0015 (T + 40) ns (x 1.1 at ss) and checks the select at the
edge's arrival (doc/notes/unit-bench-code-jumps.md).

**Open.** With the select skew reversed the glitch bench counted no transitions in an earlier
round (the race was near balance), so a fault case driving s_j straight from the code at ff is
still the test the bench needs.
