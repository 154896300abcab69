# logic bench: the K walk runs out of fine codes at a lock code of t = 3

**Failure (open; not seen on the final tables).** At the ff table and 500 MHz the loop locks at (8, 3). The walk that
measures K raises U1 to (9, 3) and steps the four units down one at a time to rebalance. K is
about 11 single-unit steps there, and four units at t = 3 hold only 12 steps down. All four
reach t = 0 with the line still 2.5 ps late, the walk ends without its second balance, and K
keeps its reset value 13 (k_bin = 13 against the table's 11.06). With K unmeasured the slave
does not carry: trim -16 saturates its fine code at (8, 0) with trim_sat raised.

**Run that showed it.** python3 benches/logic.py on the first corner tables (fit runs of 00:27 to
00:52), cases
k_measured/corner=ff/mhz=500 (K = 13 against 11.06 at (8, 3)) and trim_sweep/corner=ff
(trim_sat at (8, 0)); the trace of the master words a divided cycle, from the model around
rtl/ametap_ctrl.sv at 2000 ps, seed 41, showed the walk from cycle 58 to 103.

**Cause.** The logic chooses to raise U1 when the fine code of the deciding step is at least
ROOM = 4 (here the step to (8, 4)); the walk then starts from the dither's lower code, t = 3, and
needs about K single-unit steps down, K / 4 a unit. At K near 11 that leaves no margin.

**Fix (in the logic, not in this bench's files).** Raise only when t is at least K / 4 plus a
code or two (about 5 here), else lower, or let the walk borrow the other direction when a unit
reaches an end. The two cases stay in. On the final tables both pass: the ff walk from (8, 3) needs
about 10.7 of its 12 single-unit steps, a margin of about one code.
