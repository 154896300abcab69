# fine: a drive ratio of 4 spans little more than one coarse step

**Runs.** Scratch sweeps of the unit at c = 0, t = 0 to 16, between real units (the unit bench's
deck; kept in build/, not in the repository), schematic, before the fine steps were equalised.

| weak inverter (nmos/pmos) | drive ratio | output inverter | range at tt (rise/fall) | coarse step at tt |
|---|---|---|---|---|
| 0.5u/1.0u | 4 | 1u/2u | 94/83 ps | 86 ps (two-finger NANDs) |
| 0.8u/1.6u | 4 | 2u/4u | 82/70 ps | 86 ps |
| 0.8u/1.6u | 4 | 1.5u/3u | 81/70 ps | 86 ps |
| 0.36u/0.72u | 5.5 | 1u/2u | 137/124 ps | 86 ps |
| 0.4u/0.8u | 5 | 1u/2u | 123/110 ps | 86 ps |

**Cause.** The stage loads itself: its 16 input-device drains and their Miller charge outweigh
the output inverter's gate, so shrinking the stage or enlarging the output inverter moves the
range little, and the range goes with the drive ratio. A larger output inverter also sharpens
its own response to the slow t = 16 edge, which takes back what its gate adds.

**Fix.** The coarse step was cut instead (doc/notes/coarse-step.md: 61.5 ps at tt), and the
ratio set a little above 4: nmos 4.3, pmos 5.1 (the pmos legs gave less range at equal ratio),
weak inverter nmos 0.59u, pmos 1.0u. The range is then 1.43 coarse steps at ss 125 C, its
worst corner, because the eight-finger NANDs slow more from tt to ss (x 1.53) than the fine
stage (x 1.35). The output inverter stays at nmos 1u / pmos 2u in two fingers, the size the
receiver's drivers copy.
