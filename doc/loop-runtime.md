# 4. Loop run time

The loop is judged in the specification's two-run form at every corner, and the whole loop on
transistors is run outside CI, at tt and at ss. This section gives the cost of each and the
figures of the whole-loop runs.

## 4.1 Cost of a transistor

`python3 benches/speed.py --corner tt` (200 inverters, 400 sg13_lv transistors, 10 ns at 500
MHz, trap, chgtol=1e-15, 10 ps print step) measured about 40 us per transistor per time point on
this 8-core machine while five other single-thread simulations ran (schematic, run of
2026-12-21). The cost is the kit's PSP 103 model evaluated through OSDI at every Newton step.

## 4.2 Two runs a corner

The loop bench (`benches/loop.py`, `make loop-two-run CORNER=x`) runs these steps at each corner.

1. Model: the committed tables and parameters of the corner (tests/cases, the fit's output: the
   unit bench on the model's grid, the detector's balance with the loop's own edges at U4's fine
   codes 0 and 16, its resolve time, and the divider at 500 MHz). The model bench of the same
   sign-off run fits them again at the corner and fails when they part by more than 0.5 ps.
2. The edge model with the RTL from reset at 500 MHz names the dither the logic's own search
   reaches. The settling run starts two steps of the logic below its lower code: two fine codes
   short on the same coarse code, or, where that code's fine code is under 2, across the
   handover, whose step down from (c, 0) lands on (c - 1, 8) before K is measured (ss today:
   (2, 1) gives (1, 8); G6). The model runs from the same start for its own correction, and both
   sides count tracking from the return to the preset after the period check.
3. Settling run: receiver, detector and the unit's output stage into PD.d on transistors, the
   four master units and the divider behavioural from the model, the RTL through d_cosim, until
   lock is raised and held 8 divided cycles. The stage's ramp is matched to a whole unit's edge at
   the model's lower code. The detector's balance is searched on transistors twice, PD.ck from
   the loaded receiver's driver: with PD.d from a whole unit at that code through U4's wire, and
   with PD.d from the stage; the difference goes into the run's rising PD.d edges, so that the
   run decides at the balance measured on a unit's edge and never at the model's fitted one
   (note "Loop bench: the settling run decided at the model's balance, and lock asked for its
   pair"). The settled pair is printed beside the model's; lock does not judge it (design
   review H4). The receiver's edge enters U1 through the Verilog on the earliest phase of its
   kind seen from 5 ns on, which leaves the d_cosim input lag at a few tenths of a ps
   (doc/notes/loop-settle-ff.md).
4. Reference run: the whole analog top on transistors alone, holding the start code for 5
   reference periods, each dither code for 8 (a whole divided cycle, for the power), any third
   code the dither visits for 6, and the correction's turn for 6 when it is no dither code.
   The detector's majority reading at each code names the transistors' pair. Where both dither
   codes read on one side, a second run holds the neighbour beyond them for 8 periods
   (doc/notes/loop-lock-point.md).
5. Comparison: the transistors' turn is the first held code along the settling run's walk that
   the reference run reads late. The model is accepted only where its line phase lies within
   4 ps of the transistors' at every held code; model_agreement then compares each side's phase
   removed from the start to its own turn and the divided cycles to it, and is withheld where
   the model is not accepted.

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

## 4.4 The whole loop at ss

`make loop CORNER=ss` from a fresh clone of commit eaa94b9 (2026-12-24, this 8-core machine,
shared): the target drew the GDS and extracted ametap_fine itself, and the bench printed
"schematic with ametap_fine extracted" first (G5). The fit's model dithers from reset at (2, 1)
and (2, 2), so the run starts two steps of the logic below, across the handover: (1, 8), 106.6 ps
of line short of one period in the model (G6; doc/notes/loop-start-handover.md). It ran to 756 ns:
126.5 wall and 129.5 CPU minutes in all (fit 7.5 wall, the ngspice run 119.0 wall); make exited
0. The printed log with its header: doc/records/loop_full_ss.log.

| figure | whole loop on transistors | model, same start (1, 8) |
|---|---|---|
| codes, divided cycles 0 to 16 | (0,0) x11, (1,0) x2, (2,0) x2, (3,0) x2: the period check keeps the preset | the same |
| codes, 17 to 38 | (1,8) x4, (1,9) x3, (1,10) x3, (1,11) x3, (1,10) x3, (1,11) x3, (1,10) x3 | the same, code for code |
| code at 39, lock's edge | (1,11) | (1,10), its step to (1,11) at 40 |
| codes, 40 to 45 | (1,11) x6 (common code) | (1,11) x4, then (1,10) x2: unit 1's code in the K walk, the other units at (1,11) |
| master phase at the start code (ps) | -102.85 | -106.63 |
| phase error removed to the dither (ps) | 80.75 | 94.72 (model_agreement_pct 14.7) |
| divided cycle the dither begins | 30 | 30 |
| lock raised at divided cycle | 39, with the fourth reversal | 39 |
| codes of the dither | (1, 10) and (1, 11), the handover twin of (2, 1)/(2, 2) | (1, 10) and (1, 11) |
| mean master phase in the dither (ps) | -22.10 | -11.91 (its start plus the phase removed) |
| clk90 - clk0 - T/4 in the dither, err90_ps | -3.39 | - |
| edge count from the preset on | passed | - |

The model's column lists unit 1's code (the bench's own print); the transistors' is the logic's
common code, which the K walk does not move. On the same codes the transistors' master phase is
3.78 ps above the model's at the start and 10.19 ps below it in the dither: together the 13.97 ps
by which the phase removed differs. The run was read as printed; the cause of that part was not
looked for here.
