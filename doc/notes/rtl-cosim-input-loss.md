# rtl: a d_cosim input event just before a Verilog output event is lost

**Failure.** In benches/cosim/smoke.sp the stand-in detector, a d_dff with 1 ps delays, changed
`up` 0.76 ps before u4's next edge, an output event that the Verilog had already scheduled. The
Icarus side never saw that change, nor any later one that came the same way: from 376 ns on the
logic read up = 1 while ngspice's d_up toggled, so the master climbed from (4,8) to (7,8) and
lock never rose. ngspice printed no time reversal for it.

**Run that showed it.** The smoke deck with $display of `up` inside settle_top (copy in
build/runs/tt/cosim_dbg): 3 changes of up reached the Verilog against 8 in ngspice. The same
deck with the flip-flop's clock delay at 3, 10 or 100 ps delivered all 8. Moving `up` to a port
of its own did not help.

**Fix.** The smoke deck's flip-flop answers 100 ps after the reference edge, as a real detector
resolves. The settling run's detector is on transistors and changes `up` 100 to 300 ps after its
clock edge, away from u4's edges at lock, but an input event within a picosecond before any
output event of the Verilog (u4, clk_div, a code word) can still be lost there without a
message. Recorded for the loop bench.

The smoke deck and its test were removed since: the loop bench's settling run closes settle_top
through d_cosim at every corner of sign-off.
