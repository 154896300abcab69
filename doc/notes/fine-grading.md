# fine: uneven steps, and long-L legs that made the last steps negative

**Runs.** A scratch fine sweep (the fine interpolator alone, driven by an inverter sized like the
coarse line's return NAND, loaded by the unit's output inverter and one unit input; all 17 codes
in one transient, code bits switched in the edge-free time; tt; schematic; kept in /tmp, not in
the repository). Two-stage delays, rising/falling:

| legs (nmos width, leg 0 .. 15) | weak (n/p, stage 1) | min | range | steps |
|---|---|---|---|---|
| 1/drive-linear, drive ratio 3, 0.27u .. 0.035u, below 0.15u **lengthened** (l up to 0.56u) | 0.5u/0.8u | 177/162 | 82/86 | last two steps **negative** (-2.1, -5.0 ps) |
| same target, clamped at 0.15u, l = 0.13u | 0.5u/0.8u | 106/103 | 105/97 | 1.7 .. 22.5 ps (rise), monotonic |
| same, legs x1.6 | 0.5u/0.8u | 115/114 | 131/118 | 3.0 .. 27.5 ps, monotonic |
| same, legs x1.6, stage 2 at 0.8x (kept) | 0.5u/0.8u | 106/113 | 123/121 | - |

(The first falling step of each sweep, -2.6 ps, came from the sweep's first edge after the
operating point; the unit bench has a preamble edge.)

**Cause of the negative steps.** A long-L leg carries little current but a large gate and
internal-node capacitance; when enabled at the end of the code range its charge costs more than
its current gives, so disabling it made the stage faster. Legs stay at minimum length.

**Cause of the uneven steps.** The delay goes as 1/drive. Even steps need leg widths falling about
8:1 from leg 0 to leg 15 at a drive ratio of 3; with a 0.15u minimum width that makes the smallest
leg set a large stage (input load ~35 fF), which costs minimum delay. The kept design clamps the
high legs at 0.15u: monotonic, but the last steps are 4 to 8 times the first, so the LSB budget
(8 ps ss) is not met. The unit bench's fine_steps.csv has the signed steps of each run.

**Next.** Split each leg's strong device into a segmented pair (a 0.15u leg enabled by two code bits
in a 2:1 pattern), or weight the last legs by the stack (one strong device without the enable
stack on the high legs), and re-run the unit bench.
