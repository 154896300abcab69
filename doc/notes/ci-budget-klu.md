# CI budget: ngspice's linear solver

**Symptom.** The CI run of bb3f837 (clean clone, 2026-12-24, 8 cores) took 220.9 CPU
core-minutes against the ceiling of 200. The split capture's extra devices had slowed every
transistor bench; the unit bench alone took about 10.5 CPU minutes a corner.

**Cause.** ngspice 45 here is built with KLU but solved every deck with SPARSE 1.3 (its log:
"Using SPARSE 1.3 as Direct Linear Solver"), which is slow on the large sparse matrices of the
analog top and the unit bench.

**Fix.** `option klu` in every run folder's .spiceinit (ametap/spice.py). By hand at tt on
f178621's content with ametap_fine extracted:

| deck or bench                      | SPARSE 1.3        | KLU              | figures                        |
|------------------------------------|-------------------|------------------|--------------------------------|
| loop reference deck, first 4 ns    | 84.9 s            | 51.4 s           | edges within 0.09 ps           |
| unit bench, ngspice seconds        | 631 s (CI run)    | 371 s            | every row figure the same      |
| loop bench (benches/loop.py)       | 17.6 min (CI run) | 14.2 min         | static error 2.843 / 2.837 ps  |
| model bench (benches/model.py)     | 14.7 min (CI run) | 11.5 min         | drift to the tables 0.010 ps   |
| ripple bench (benches/ripple.py)   | 3.1 min (CI run)  | 2.8 min          |                                |
| spread, seed 1 (benches/spread.py) | 1.46 min          | 1.43 min         | every figure the same          |
| duty, nominal (benches/duty.py)    | 0.23 min (CI run) | 0.25 min         |                                |

The small decks (spread, duty) gain nothing. With KLU the loop's reference deck at tt finds its
operating point by gmin stepping, where SPARSE failed it and went on to source stepping.
The CI figures are from the run of bb3f837 on a loaded machine; the SPARSE column of the first
and the spread rows is by hand beside the KLU run.

**Second failure.** In the CI run of fadd96a (clean clone, 2026-12-24) every duty deck at ff
(nominal and 24 samples) stopped on its first time step with KLU: "Timestep too small; initial
timepoint: trouble with node vtq15#branch", so duty_corners and duty_mismatch had no value at ff
and the buffer fault could catch nothing. The same deck from that run's folder runs with SPARSE.
The duty bench, which gains nothing by KLU, now runs SPARSE (`solver="sparse"`); by hand on this
change at ff (benches/duty.py --corner ff, nominal): duty 50.126 %, clk0 49.814 %. Every other
bench ran with KLU at every corner in that CI run and gave its figures.

**In CI.** The run of f8a689b (clean clone, 2026-12-24, nothing else on the machine) took 242.8
CPU core-minutes against 220.9 for bb3f837, whose spread bench had stopped 7 samples early. The
loop took 16.2 to 21.7 CPU minutes a corner against 14.2 by hand at tt, the model 15.6 to 15.9
against 11.5: with signoff's eight commands and each bench's own ngspice processes (three a unit
run, three a spread sample, two in the fit) about 12 processes share 8 cores, and each takes
longer on the CPU than alone. The solver's gain stands by hand; CI's figure needs fewer processes
at once and less work a bench (signoff/pending, ci_cpu).

**Since.** A spread command under signoff (one sample) always ran its ngspice runs one after
another; its pool of three served `--samples` by hand only, so the three above overstates it.
The unit bench (a table's three parts, the delay rows' two tables), the spread bench's
`--samples` and the duty bench's `--samples` now start one ngspice at a time (doc/unit.md 3.2,
doc/spread.md 6.7, duty-cycles-measured note); fit.py's tables follow unitbench.PARTS = 1. CI has
not run on that change.
