# The transistor loop's run time, and why the loop bench uses the two-run form

## The cost of one transistor

`python3 benches/speed.py --corner tt` (200 inverters, 400 sg13_lv transistors, 10 ns at 500 MHz,
trap, chgtol=1e-15, 10 ps print step) measured **40 us per transistor per time point** on this
8-core machine while five other single-thread simulations ran (schematic, tt, run of 2026-12-21).
The cost is the kit's PSP 103 model evaluated through OSDI for every transistor at every Newton
step; solver options (KLU, reltol, gear) did not change it by more than the run-to-run spread in a
first comparison on the same chain.

## What the whole loop would cost

The analog top holds 3,139 transistors: five units of 498, the retimer's 546, receiver 14,
detector 34, divider 31, two buffers of 4 and 16 dummy devices. From a
preset two fine codes off, lock needs about 30 divided-clock cycles and 8 more held: 40 cycles of
16 ns, 640 ns, at about 100 time points a nanosecond (every unit holds an edge at every moment).
That is 64,000 points x 3,139 transistors x 40 us = about 2.2 hours a corner, far past the
specification's 30 minutes.

## So: two runs a corner (specification, 'The check on every landing')

1. **Settling run** (`ametap/loopbench.py`, run 1): receiver, detector, divider and buffers on
   transistors; the four master units behavioural, their rising and falling delay at every code
   taken from the unit bench at the same corner in the same bench run; the RTL through d_cosim.
   Started by preset two fine codes short of lock, run until lock is raised and held 8 cycles.
2. **Reference run** (run 2): the whole analog top on transistors for sixteen reference cycles,
   started at the two codes the settled loop dithers between: the right count of edges, a
   correction of the right sign at each code, the static error of the 90 degree edge, and power.

Each figure of the loop bench names its run. The CPU minutes of each run at each corner are printed
by the bench (`settle_minutes`, `ref_minutes`, `table_minutes`) and recorded below from the runs
that made the README's figures.

| corner | unit table (min) | settling run (min) | reference run (min) | run |
|---|---|---|---|---|
| tt | 7.7 | 6.0 | 7.1 | final CI run of 2026-12-21 on a clean clone: signoff ran the loop at three corners and the unit bench at seven corner-temperatures at once on 8 cores |
| ss | 3.8 | 3.2 | 5.3 | same CI run |
| ff | 3.6 | 3.3 | 6.2 | same CI run |

Each corner's loop bench thus takes about 20 to 30 minutes on a shared machine, inside the 30 minutes a corner
that the specification allows; the whole loop on transistors (all 3,139 transistors for the 640 ns
the settling takes) was not run in this session.

The whole spec check of that CI run took 1,649 s (27.5 minutes); the CI run before it, 2,159 s.
