# Analog top: U1 is 5 to 9 ps faster than U2 to U4 (R11), and clk90 - clk0 carries 4 ps more

**Failure.** `python3 benches/match.py --corner tt` (schematic, all four master units at (2, 8),
500 MHz, wired as in the analog top with no dummy on any unit output): U1 358.8 ps rising and
358.3 ps falling, U2 to U4 362.4 and 363.8 ps, within 0.05 ps of each other; mismatch_max_ps =
5.56. At ss (`--corner ss`): U1 532.3 / 528.7 ps, U2 to U4 538.2 / 537.2 ps, mismatch 8.51 ps.
R11 asks for 1 ps. U1's input edge (the receiver's driver) is 35.7 ps from 20 to 80 % at tt and
48.6 ps at ss; a unit's output edge is 51.5 and 73.7 ps.

A direct run of the analog top (scratch deck, not kept: tt, 500 MHz, every code at (2, 8), the
slave's word loaded through the retimer) shows the same edge at the buffers: the slave unit took
359.0 ps, clk90 - clk0 was 363.0 ps. The clk90 buffer took 224.8 ps from the slave's edge and the
clk0 buffer 220.8 ps from the receiver's; at the slave's code (0, 0), whose output edge is
sharper, the two buffers agreed within 0.4 ps (221.2 and 220.8 ps), so the tap's copy of the
retimer's clock input holds, and the 4 ps come from the input edges.

**Cause.** The receiver's drivers are copies of the unit's output inverter, but they are fed by
the receiver's large first inverter, while a unit's output inverter is fed by the fine stage,
whose edge is slower. The driver's output edge follows its input edge, and so does the buffer's
input NAND. U1 and the slave are both driven by the receiver, so the loop sets U1 + 3 U2 = T and
the slave at the same code sits about 3/4 x 5.6 = 4.2 ps early at tt (6.4 ps at ss); the slower
edge into the clk90 buffer then adds about 4 ps (tt, code (2, 8)) that the clk0 buffer does not
see. The budgets are 1 ps for drive and load match and 1 ps for the buffer pair.

**Fix.** In the receiver (doc/notes/rx-predriver-edge.md): its four drivers now hang on one
pre-driver, a slice of the fine stage at t = 8, so their output edge is a unit output's near the
middle of the fine range. benches/match.py now also carries the slave unit and the clk90 buffer,
and runs the mid code and both ends of the fine range at tt and ss. At (2, 8) U1 is within
0.43 ps of U2 to U4's mean at tt and 0.66 ps at ss, and the edges at U1's input, U2's input and
the two buffers' inputs agree within 1 ps (51.2, 51.6, 51.4 and 51.0 ps rising at tt). What
drive and load match then add to clk90 - clk0 is -0.01 ps rising at tt and -0.07 ps at ss. At
the ends of the fine range U1 is off by up to 6.0 ps (tt) and 8.6 ps (ss), because a unit's own
output edge moves with its fine code, but clk90 - clk0 gains at most 0.9 ps rising (tt) and
1.5 ps (ss), 1.6 and 2.3 ps falling.
