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
