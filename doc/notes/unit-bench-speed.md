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

**Now.** The grid (77 codes in 82 slots, three runs of about 28 slots) simulates 212 ns at tt
and 259 ns at ss. On a machine shared with other runs, three processes a run, the last runs took:

| run | CPU minutes | wall minutes | load average |
|---|---|---|---|
| benches/unit.py --corner tt | 11.8 | 4.7 | 4.5 |
| --corner ss | 11.9 | 4.6 | 4.5 |
| --corner ff | 11.2 | 4.2 | 5 |
| --corner ss --temp -40 | 15.3 | 5.9 | 5 |
| --corner ff --temp 125 | 9.7 | 3.7 | 5 |
| delay_table on the grid, tt | 9.6 | 3.8 | 3 |
| delay_table on the grid, ss | 10.5 | 4.1 | 2 |

The same deck's CPU time moved by up to half with the machine's load, so the runs below are
compared by Newton iterations and time points as well. A run takes 3.2 iterations a time point
and spends 90 % of its time evaluating devices: its cost is devices times time points times
iterations a point. benches/glitch.py takes under a CPU minute a corner. Saving only the
measured nodes did not change the time measurably and is kept for the memory.

**Half the cost, tried.** Each factor of the cost was attacked. Every figure is from tt 27 C
runs, schematic, against the same deck with the bench's settings; no change gave half the cost
with every delay within 0.3 ps of the bench's:

| change | cost a code | largest delay change | see |
|---|---|---|---|
| four DUTs in series, each on its own code | 0.78 | +5.5 ps rising, +11.9 ps falling after a unit at (0, 16) | unit-bench-neighbours.md |
| a unit at (0, 0) before each DUT of the series | about 0.9 (estimate) | +0.36 ps through the unit, -0.8 ps with two more units upstream | unit-bench-neighbours.md |
| unconnected copy of the bench in the same deck | - | -0.46 ps | unit-bench-time-step.md |
| slots cut to the measured delays | 0.84 (computed) | 0.4 to 1.2 ps rising (estimate) | unit-bench-low-time.md |
| high time 0.5 ns instead of 1 ns | 0.76 (simulated time) | +4.0 ps (15, 16), -1.0 ps (8, 7) | the fall enters before the rise has left |
| max step 40 ps, trtol 1 or 0.5 | 1.8 to 2.2 | -2.5 to -6.7 ps | unit-bench-time-step.md |
| max step 40 ps, breakpoints every 10 ps | 3.3 | -6.3 ps | a step after each breakpoint |
| reltol 1e-2 | 0.90 | +0.49 ps | iterations only |
| vntol 1e-4, abstol 1e-9 | 0.95 | +0.34 ps | iterations only |
| KLU | 0.97 | 0.00 ps | matrix factor time only |

The four-unit series ran eight codes on each DUT in 190 s of analysis against 61 s for one DUT
on the same eight codes: 3.7 iterations a point against 3.2, and six times the factor time for
a matrix twice the size, so it saved a fifth where the unit count promised half. A unit at
(0, 0) before every DUT, which the neighbours' codes demand, brings the count to 2.25 units a
code for four DUTs and leaves about a tenth. The ngspice step cannot be widened only between
edges: a breakpoint cuts the next step to a tenth of the distance to the following one and resets
the integration order, so breakpoints every 10 ps, meant to hold the step where edges are in
flight, took 4.1 times the time points, and from 60 % to all of a slot has an edge in flight
somewhere in the deck (estimate from the bench's slot timing).

**Outcome.** The bench is unchanged. The cost is the DUT's own waveform (a rise, the fall half a
period later, then the low time its slot gives it) simulated with two real units around it, and
the delays depend on that waveform and on the time steps the deck takes, so only a deck that
repeats the bench's own reproduces its delays within 0.3 ps. Even with 1 ps allowed no
combination reaches half: a series needs a unit at (0, 0) before each DUT and then saves about a
tenth, cut slots save a sixth and looser Newton tolerances a tenth.

**Since.** The grid runs in one deck, one process, and a plain corner run no longer adds the
delay rows' three short decks (doc/unit.md 3.2): 4.45 CPU minutes at tt by hand on 0fd9d7a's
content against 5.3 for the three parts and three short decks run one at a time, 2026-12-24.
