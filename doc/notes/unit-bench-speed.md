# unit bench: run time is set by the simulated time, not by the edges

**Runs.** unitbench over six codes ((0,0), (0,8), (0,16), (1,0), (1,16), (2,0)) at tt, one ngspice
process each, schematic:

| time-step setting | run time | largest delay difference to the 10 ps / chgtol 1e-15 run |
|---|---|---|
| max step 10 ps, chgtol 1e-15 (kept) | 81 s | - |
| max step 50 ps, chgtol 1e-15 | 64 s | 7.2 ps (2.5 %, (0,0) rising) |
| max step 10 ps, chgtol 1e-14 | 80 s | 0.1 ps |
| max step 10 ps, chgtol 1e-15, trtol 2 | 90 s | 0.2 ps |

**Finding.** With about 1500 transistors (driver unit, unit under test, load unit) the simulator
sits at the 10 ps maximum step nearly all the time, so the run time is the simulated time times
~40 ms per step. A larger maximum step loses accuracy (2.5 %). The bench therefore keeps the
10 ps step and shortens the slots instead: the code switch sits just after the slowest guessed
output edge, and the next input edge follows one settling time after it (the driver's delay no
longer counts twice). Every slot is checked, so a short guess fails the run, never the figure.

**Not met.** The loop bench's target of under 4 minutes for 51 codes at tt is not met: the full
grid (93 codes) takes 113 + 168 ns of simulated time in two runs at tt, and benches/unit.py --corner tt
ran about 19 minutes wall (two ngspice processes, shared machine).
