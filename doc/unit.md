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
