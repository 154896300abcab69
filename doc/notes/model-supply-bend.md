# model: the unit's delay bends with its supply, and the chord of two tables lies above it

**Symptom.** The model took the unit at a rate's drop as the chord between two whole tables, at
the pin and 35 mV below it, blended by the drop (model.Table.blend); the two tables cost 12.5 of
the model bench's 15.6 to 15.9 CPU minutes a corner in CI (G8). Measured once at the 500 MHz
drop instead (benches/model.py by hand on 70974a3, schematic with ametap_fine extracted,
2026-12-24), the unit lies below the committed chord at that drop almost everywhere:

| corner | drop | chord less measured, largest | smallest | the chord's line less this run's at the 500 MHz search code, rise / fall |
|---|---|---|---|---|
| tt | 24.97 mV | 1.13 ps at (12, 0) | +0.02 ps | (4, 6): +1.23 / +2.28 ps |
| ss | 21.86 mV | 2.49 ps at (15, 16) | +0.28 ps | (2, 2): +0.73 / +2.24 ps |
| ff | 30.00 mV | 0.74 ps at (14, 16) | -0.50 ps | (7, 7): +0.48 / +1.75 ps |

**Cause.** Delay against the units' supply is not straight. Five codes at tt, each in a short
run on the two slots that lead to it in the table's own run (unitbench.delays_as_in_table), at
0, 15, 25 and 35 mV below the pin (schematic with ametap_fine extracted, blocks of 0fd9d7a,
2026-12-24, by a script outside the repository), rising edges:

| code | 0 mV | 15 mV | 25 mV | 35 mV | ps/mV 0 to 15 | 15 to 25 | 25 to 35 | chord at 25 less measured |
|---|---|---|---|---|---|---|---|---|
| (0, 0) | 191.46 | 196.68 | 200.47 | 204.37 | 0.348 | 0.379 | 0.389 | +0.20 |
| (0, 16) | 301.39 | 309.59 | 315.34 | 321.26 | 0.546 | 0.575 | 0.592 | +0.24 |
| (8, 8) | 737.27 | 755.31 | 767.85 | 780.77 | 1.203 | 1.254 | 1.291 | +0.49 |
| (15, 0) | 1111.50 | 1138.29 | 1156.15 | 1174.95 | 1.786 | 1.786 | 1.881 | +0.68 |
| (15, 16) | 1223.05 | 1251.79 | 1272.56 | 1293.60 | 1.916 | 2.077 | 2.104 | +0.88 |

The falling edges bend alike (+0.19 to +0.86 ps at 25 mV). The slope grows most between the pin
and 15 mV, below every rate's drop, so the chord from the pin is too shallow where the rates
sit and too high at their drops. At 0 and 35 mV these short runs came within 0.073 ps of the
committed tables (two slots ahead) and 0.053 ps (one slot ahead, 0 mV), where those tables came
from the whole walk on the same blocks: a short run times its code as the table does.

**Fix.** ametap/fit.py measures the table once at the 500 MHz drop and the sensitivity at
(0, 0), (0, 16), (8, 8), (15, 0) and (15, 16) 10 mV lower, one slot ahead of each; the
sensitivity is linear in delay between those codes, and the table moves along it to each rate's
drop, 4.3 to 5.7 mV either side. Its secant from the drop toward the 600 MHz drop errs by the
bend over about 5 mV, against the chord's bend over the whole span from the pin. The case files
keep their format, that line at the pin and 35 mV below it. The fit's CPU minutes, by hand, one
ngspice process at a time on a machine shared with about five other simulations: 8.49 tt, 7.62
ss, 8.05 ff (the top's current 2.1 to 2.8, the table 2.8 to 3.1, the five codes 0.65 to 0.79,
the detector 1.4 to 1.75, the divider 0.36 to 0.41), and 0.03 to 0.04 for the three lock runs; against
11.5 by hand at tt with two tables, two processes at once (doc/notes/ci-budget-klu.md).

**Open.** The committed cases (tests/cases, run of 2026-12-24) are still the two measured
tables, so the model bench's drift check, which now compares where the run measures, fails at
every corner until they are written again (`make fit CORNER=x` with --cases): the table at the
drop 1.128 ps tt, 2.488 ss, 0.735 ff from the committed chord there, and the sensitivity times
35 mV 2.733, 6.247 and 2.277 ps from the committed tables' difference (the secant over 10 mV
against the chord over 35). On this run's tables the model from reset locks at the committed
tables' codes and counts at every corner and rate: 59, 55, 44 cycles at tt (400, 500, 600 MHz),
47, 36, 37 at ss, 64, 64, 63 at ff (lock runs by hand on each run's fit).
