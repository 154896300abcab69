# 3. Delay unit

The unit is a 16-element NAND coarse line, one fine interpolator stage of 16 graded legs and an
output inverter, 322 transistors. A rising input gives a rising output, and the delay rises with
every coarse code c and fine code t. Element 0's forward and turn-back NANDs are the unit's input.

## 3.1 Figures at every corner and temperature end

The table below gives the unit bench's figures (`benches/unit.py --corner C --temp T`, schematic,
runs of 2026-12-22 on commit 2dab7b5, in build/runs/C/unit_*). The unit under test is driven by a
unit at (0, t) and drives a unit at (0, 0) whose output carries one unit-input load, with 4 fF of
wire on each hop (doc/notes/unit-bench-neighbours-cut.md). Sign-off runs the whole grid at each
corner's own temperature, and the delay rows' codes only at the other end.

| figure | tt 27 C | tt -40 C | tt 125 C | ss 125 C | ss -40 C | ff -40 C | ff 125 C |
|---|---|---|---|---|---|---|---|
| d(0, 0), ps | 188.7 | 184.1 | 194.7 | 269.1 | 262.6 | 133.5 | 146.5 |
| d(15, 16) less one step, ps | 1153.1 | 1102.0 | 1246.4 | 1743.7 | 1594.3 | 834.4 | 951.8 |
| largest coarse step, ps | 63.4 | 60.3 | 69.6 | 98.3 | 88.3 | 45.7 | 52.8 |
| fine range, coarse steps (least) | 1.633 | 1.670 | 1.632 | 1.519 | 1.545 | 1.723 | 1.702 |
| fine overlap, % | 63.3 | 67.0 | 63.2 | 51.9 | 54.5 | 72.3 | 70.2 |
| smallest fine step, ps | 5.8 | 5.0 | 6.3 | 8.1 | 7.0 | 3.8 | 4.8 |
| largest fine step, ps | 7.9 | 8.3 | 8.3 | 10.8 | 11.2 | 6.3 | 6.5 |
| largest step over the mean | 1.111 | 1.211 | 1.115 | 1.123 | 1.243 | 1.290 | 1.127 |
| element 0, ps | 100.7 | 98.1 | 104.7 | 141.8 | 136.6 | 72.6 | 79.9 |
| fine stage at t = 0, ps | 44.5 | 44.3 | 45.4 | 65.8 | 67.4 | 30.3 | 33.4 |
| power at (8, 8), uW | 189.8 | 188.2 | 193.6 | 165.8 | 163.2 | 218.4 | 227.2 |

Against the architecture's targets, d(0, 0) stays under 355 ps at ss at both ends, the fine range
is at least 1.52 coarse steps everywhere (target 1.3), the largest step is at most 1.29 times the
mean (target 1.6), and d(15, 16) less one step is at least 834 ps at ff (target 625 ps). Two
budgets are missed and listed: element 0 takes 142 ps at ss 125 C (budget 120 ps), and the
largest fine step at ss is 10.8 ps at 125 C and 11.2 ps at -40 C (budget 10 ps).

## 3.2 Runs under sign-off

Each delay table is one ngspice deck, and a run's decks go one after another, never side by side
(sign-off already runs up to eight benches at once, G8). A plain corner run simulates the grid in
one deck and prints every figure but the delay_max row's: delay_min_ps comes from the grid's
(0, 0), at 600 MHz's drop as before, while the grid's top codes sit at that drop and not at the
row's 400 MHz, so they are not printed. The delay rows are judged only at their temperature
entries: there the run takes d(0, 0) at ss and the top two codes at ff, each code in a short deck
of its own after a steady edge at that code, as before; by hand `--ends` runs both at any corner.

The table below gives the change by hand at tt (schematic with ametap_fine extracted, 2026-12-24):
before, the bench of commit 0fd9d7a with its thread pools held to one worker (the same decks one
at a time: three grid parts, then d(0, 0) and the two top codes); after, this bench.

| figure | before | after |
|---|---|---|
| CPU minutes, plain run (benches/unit.py --corner tt) | 5.3 | 4.45 |
| CPU minutes, delay rows' codes alone (--ends) | | 0.43 |
| fine_overlap_pct | 78.10 | 78.01 |
| fine_step_min_ps | 6.56 | 6.60 |
| delay_min_ps | 202.38 | 202.38 |
| delay_max_less_step_ps (--ends after) | 1198.41 | 1198.41 |
| largest change of one delay in the table, 77 codes | | 0.30 ps at (8, 14) rising |
| power_uw | 191.86 | 191.69 |

The 51 codes that moved moved by 0.3 ps at most, the size of the step-history effect of
doc/notes/unit-bench-time-step.md: in one deck the codes of the two later parts follow the
earlier ones' time steps instead of a preface slot of their own.

Under sign-off on this change (`signoff sim signoff/ametap.toml unit`, one at a time, 2026-12-24,
the same view): at ss temp=-40 the entry ran d(0, 0) alone, 285.87 ps in 0.12 CPU minutes; at ff
temp=125 the top codes alone, delay_max_less_step 977.94 ps in 0.33; both are the CI run of
f8a689b's figures at those points. At tt (`--corner tt`, which also puts the delay rows' entries
at tt, where both ends run) the plain run gave fine_overlap 78.01 % and fine_step_min 6.60 ps, as
by hand. The plain runs at ss and ff were not run.
