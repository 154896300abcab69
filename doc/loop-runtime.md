# 4. Loop run time

The loop is judged in the specification's two-run form at every corner, and the whole loop on
transistors is run once, at tt, outside CI. This section gives the cost of each and the figures
of the whole-loop run.

## 4.1 Cost of a transistor

`python3 benches/speed.py --corner tt` (200 inverters, 400 sg13_lv transistors, 10 ns at 500
MHz, trap, chgtol=1e-15, 10 ps print step) measured about 40 us per transistor per time point on
this 8-core machine while five other single-thread simulations ran (schematic, run of
2026-12-21). The cost is the kit's PSP 103 model evaluated through OSDI at every Newton step.

## 4.2 Two runs a corner

The loop bench (`benches/loop.py`, `make loop-two-run CORNER=x`) runs these steps at each corner.

1. Model: the committed tables of the corner (tests/cases, the fit's output: the unit bench on
   the model's grid, every coarse code at t = 0 and 16 and every fine code at c = 8, the detector
   at its nominal point and the divider at 500 MHz). The model bench of the same sign-off run
   fits them again at the corner and fails when they part by more than 0.5 ps; the CI run of
   143634c, whose loop bench still fitted for itself, found them equal to the last digit.
2. The edge model with the RTL from reset at 500 MHz names the dither the logic's own search
   reaches; the start is two fine codes short of its lower code.
3. Settling run: receiver, detector and the unit's output stage into PD.d on transistors, the
   four master units and the divider behavioural from the model, the RTL through d_cosim, from a
   preset at the start until lock is raised and held 8 divided cycles.
4. Reference run: the whole analog top (2,198 transistors) on transistors alone for 24 reference
   periods, holding the start code and then each dither code of the settling run for one
   divided cycle, and for 6 periods more the code where the settling run's correction turned
   back, when that is no dither code (doc/notes/loop-turn-off-dither.md).

The table below gives each step's time at each corner in the CI run of commit 143634c on a clean
clone (`bash .ci/run` on this machine, 2026-12-23; steps in wall minutes, the bench in CPU
minutes, as the bench prints them). The settling run ends once lock has been held for 9 divided
cycles (its length is the model's lock, the held cycles and a margin of 24), and the reference run
at ss holds a fifth code, the correction's turn at (2, 4).

| corner | fit (wall min) | settling run (min) | reference run (min) | bench CPU (min) | lock at (divided cycles) |
|---|---|---|---|---|---|
| tt | 5.7 | 13.1 | 6.8 | 20.1 | 45.2 |
| ss | 5.8 | 12.9 | 7.3 | 21.2 | 44.3 |
| ff | 5.1 | 14.0 | 9.4 | 23.7 | 50.2 |

That CI run took 167.6 CPU minutes and 37.8 wall minutes in all and ended SIGNOFF OPEN: pytest,
the unit bench (the whole grid at each corner's own temperature, the delay rows alone in each
row's temperature entries), the model bench, the loop bench (above), the duty, ripple and spread
benches, the logic bench, the faults, and signoff/ametap_fine.toml. The CI run of commit 698b7d9
took 284 CPU minutes; the cut neighbours of the unit bench (doc/notes/unit-bench-neighbours-cut.md),
the one fine row of the model's grid and the divider at one rate in the fit brought it down.

## 4.3 The whole loop on transistors

`make loop CORNER=tt` runs the analog top on transistors with the RTL itself (benches/cosim/
ref_top.sv) through d_cosim. It fits at the corner, takes the same start as the loop bench,
(4, 8) at tt, runs the edge model with the RTL on that start, and runs the transistors until the
dither has reversed four times and lock is raised, printing the code, lock and minutes once a
divided cycle. `benches/loop_full.py --analyse RUN` reads a finished run folder again.

Both sides are measured over the same divided cycles. The start phase is the mean master phase
t(U4) - t(ref) - T while the start code is held (cycles 23 to 26); the final phase is its mean
over the dither up to lock (cycles 36 to 44); the model's line is read from its trace over the
same cycles. The edge count runs from the preset on, each reference edge paired with its own
line edge, since the line holds no edge at the first reference edge and keeps its edges in order.

Run of 2026-12-22 at tt (schematic, `make loop CORNER=tt` at commit 124751e, 852 ns, 170.2 wall
minutes for the ngspice run alone on this machine; fit 2.1 minutes; 173 CPU minutes in all):

| figure | whole loop on transistors | model, same start (4, 8) |
|---|---|---|
| codes, cycle by cycle to lock | (0,0) x11, then (1,0) ... (6,0), preset (4,8) at cycle 23 | the same, code for code |
| master phase at the start code (ps) | -56.11 | -54.49 |
| phase error removed to the dither (ps) | 56.47 | 60.06 (6.0 % apart) |
| divided cycle the dither begins | 36 | 36 |
| lock raised at divided cycle | 45, with the fourth reversal | 45 |
| codes of the dither | (4, 10) and (4, 11) | (4, 10) and (4, 11) |
| mean master phase in the dither (ps) | +0.36 | +5.57 |
| clk90 - clk0 - T/4 in the dither (ps) | -0.48 | - |
| edge count from the preset on | passed | - |

The bench exits 0. Lock transient: doc/plots/lock_tt.png. From reset without a preset, the
model's own search dithers at (5, 0) and (5, 1) at tt, a code of the same delay as (4, 10) within
a fine step; the preset's start and the dither it reaches are those of the table above. The
first run of 2026-12-22 measured the same codes, but its figures disagreed with the model for
reasons of the bench's windows, not the circuit (doc/notes/whole-loop-tt.md).
