# unit bench: run time is set by the simulated time, not by the edges

**Runs.** An early unitbench over six codes at tt, one ngspice process each, schematic:

| time-step setting | run time | largest delay difference to the 10 ps / chgtol 1e-15 run |
|---|---|---|
| max step 10 ps, chgtol 1e-15 (kept) | 81 s | - |
| max step 50 ps, chgtol 1e-15 | 64 s | 7.2 ps (2.5 %, (0,0) rising) |
| max step 10 ps, chgtol 1e-14 | 80 s | 0.1 ps |
| max step 10 ps, chgtol 1e-15, trtol 2 | 90 s | 0.2 ps |

**Finding.** With about 1,000 transistors (driver unit, unit under test, next unit) the
simulator sits at the 10 ps maximum step nearly all the time, so the run time is the simulated
time times about 30 ms per step. The 10 ps step stays (the ametap interfaces' rule for delay
benches); the slots are kept short instead: the code switch sits just after the slowest guessed
output edge, a fine switch waits 0.1 ns and only a coarse switch waits for the select. The old
bench (24 coarse codes, two fine stages) took about 19 minutes on two processes at tt.

**Now.** The grid (77 codes in 82 slots, three runs of about 28 slots) simulates 207 ns at tt,
within 22 % of its floor of one 2 ns period a slot. On a machine shared with other runs (load
average about 5 on 8 cores), three processes a run, the last runs took:

| run | CPU minutes | wall minutes |
|---|---|---|
| benches/unit.py --corner tt | 11.5 | 4.4 |
| --corner ss | 13.5 | 5.1 |
| --corner ff | 11.2 | 4.2 |
| --corner ss --temp -40 | 15.3 | 5.9 |
| --corner ff --temp 125 | 9.7 | 3.7 |

The same tt run took 10.1 CPU minutes with the machine less loaded. benches/glitch.py takes
under a CPU minute a corner.
Saving only the measured nodes did not change the time measurably and is kept for the memory.
