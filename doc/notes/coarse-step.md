# coarse: the step is self-loaded and sits above the 80 ps ss budget

**Symptom.** The architecture's budget for the coarse step is at most 80 ps at ss and at least
25 ps at ff. The first NAND sizing (all NAND2 nmos 0.5u, pmos 0.5u, l = 0.13u) gave a step of
156 ps at ss and 79 ps at ff.

**Runs.** A scratch coarse-line bench (input inverter of unit-input size, the line at codes 0,
1, 12 and 23 side by side, 15 to 20 fF at the output, one transient a corner; schematic; kept in
/tmp, not in the repository). Step = (d(23) - d(0)) / 23, rising edge:

| forward/return NAND (nmos, pmos) | turn-back NAND | ss 125 C | tt | ff -40 C |
|---|---|---|---|---|
| 0.5u, 0.5u, ng=1 | 0.5u, 0.5u | 156 | 110 | 79 |
| 1.0u, 0.8u, ng=2 | 0.3u, 0.3u | 106 | - | 55 |
| 1.6u, 1.2u, ng=2 | 0.3u, 0.3u | 97 | - | 52 |
| 1.6u, 1.2u, ng=2, return NAND 0 2.4u/1.8u | 0.8u, 0.6u | 103 | 74 | - |

**Cause.** A step is two NAND2 delays (forward f(j) -> f(j+1) and return r(j+1) -> r(j)). Each
NAND drives the next element's NAND of the same size (plus a turn-back input and ~0.5 fF wire),
so its delay is set by self-loading and no longer falls with width: the same kit gives a fan-out-1
inverter 28.6 ps and a fan-out-4 inverter 48 ps at tt (scratch inverter-chain run). Two NAND2
delays under 80 ps at ss need a NAND under 40 ps at ss, under the kit's fan-out-1 inverter there.

**Fix so far.** Forward and return NANDs 1.6u/1.2u with ng = 2 (shared drains), the path input on
the transistor next to the output, turn-back NANDs 0.8u/0.6u (shorter constant delay, light
load on f(j)), return NAND 0 2.4u/1.8u to drive the fine stage. The step is ~100 ps at ss and
~74 ps at tt: the 80 ps ss budget is NOT met. The specification's rows do not limit the step;
it costs LSB (fine range >= 1.2 steps over 16 codes) and so static error. Options not yet
tried: a coarse element of one NAND and one inverter pair with lower logical effort on the
return path, or a coarser N with a 2-NAND return path shared by two elements.
