# Loop bench at ss: the settling run's detector saw a faster edge than a unit's

**Failure.** The CI run on a clean clone of commit 55e183b (`bash .ci/run`, 2026-12-23) passed
the loop bench at tt and ff and failed it at ss: the settling run dithered at (2, 3)/(2, 4), and
the reference run's master phase at (2, 3) was +12.2 ps, late by more than the bench's band of 4
ps (sign at the lower code wrong, master_within_4lsb = 0). The transistors balance between
(2, 2) at -30.3 ps and (2, 3) at +12.2 ps.

**Cause.** Read edge by edge from that run's settling waveform, the detector there decided
early whenever PD.d came less than about +7.5 ps after the reference edge, so (2, 3), at +5.8 to
+9.4 ps with the lag's spread, read early on one edge in three. The settling run drives PD.d
from the unit's output inverter with a bridge ramp as long as the fine stage's 20-80 % time
over 0.6, and that inverter's edge at PD.d came out faster than a whole unit's: 20-80 % of 51 ps
against 56 ps at ss, 36 against 49 ps at tt (a whole unit at the code, into the top's U4 wire and
the detector, by hand). The detector's decision point on a slower edge lies at another phase.
Before the lag was taken out of the table (doc/notes/loop-turn-off-dither.md), the settling
line sat 2 ps later and (2, 3) stayed on the late side.

**Fix.** The stage's calibration runs a whole unit at a code next to the dither (the start's
coarse code, two fine codes up), fed by a 60 ps ramp and loaded as U4 is, and takes the 20-80 %
times of its edges at PD.d. A grid of bridge ramps into the output inverter then gives the ramp
that yields those same times (183/197 ps at ss, 181/209 ps at tt, 146/172 ps at ff, against
142/148 ps before at ss), and the stage's delay is measured on that ramp. The reference run's
U4 edge at PD.d is 59.3 ps at ss, 51.4 ps at tt and 39.5 ps at ff; the matched stage gives 56.4,
49.4 and 38.5 ps.

**Also.** The settling run now ends once lock has been held for 9 divided cycles (a flag of the
Verilog top, `stop when` in the deck), so its margin past the model's lock is 24 cycles and costs
nothing on a run that locks in time.

By hand with the matched stage (`python3 benches/loop.py --corner x`, schematic with ametap_fine
extracted, 2026-12-23, alongside other runs on the machine), every corner locked:

| corner | dither | runs apart (ps) | static error (ps) | model error (%) |
|---|---|---|---|---|
| ss | (2, 2)/(2, 3) | 5.2 | 4.16 | 9.1 |
| tt | (4, 9)/(4, 10) | 0.5 | 3.86 | 2.2 |
| ff | (7, 11)/(7, 12) | 2.2 | 0.36 | 3.4 |

The ss run was repeated with the early end: the same codes and figures, its settling run 9.2
minutes against 10.6. At tt the lower code (4, 9) lies +3.7 ps from one period on transistors,
0.3 ps inside the bench's band, and the upper code 0.5 ps inside the window of 4 LSB; the
reference run reads late at (4, 9), so the transistors alone would dither one code lower.
