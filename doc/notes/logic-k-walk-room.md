# logic bench: the K walk runs out of fine codes at a lock code of t = 3

**Failure (closed).** At the ff table and 500 MHz the loop locks at (8, 3). The walk that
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

**Cause.** The logic chose to raise U1 when the fine code of the deciding step was at least
ROOM = 4; the walk then started from the dither's lower code, t = 3, and needed about K
single-unit steps down, K / 4 a unit. At K near 11 that left no margin.

**Fix.** U1 is raised only where the four units hold K single-unit steps with two codes a unit
to spare, ROOM = K / 4 + 2 with the largest K the fine range allows before it is measured (the
architecture's fine range of at least 1.3 coarse steps: K at most 12, ROOM = 5); else U1 is
lowered (t at most 16 - 5), and where both fit U1 is raised. The walk also starts from the
common code the lock decision set, not the one before it. On the final tables, python3
benches/logic.py passed k_measured and trim_sweep at every corner; in 138 runs of the walk
(3 tables, 23 periods from 1667 to 2481 ps, seeds of their own) no walk ran out of codes.

**Left open.** The case k_measured takes the table's K over the four fine steps below the lock
code when t is 4 or more, the span a raised U1 walks. With ROOM = 5 a lock at t = 4 lowers U1
and the walk counts the steps above t. At ff these differ by about one code: a run at 2370 ps
locked at (10, 4) counted 10.5 (the table's coarse step from c - 1 over its fine steps 4 to 8:
10.4) against the case's 11.64. None of the case's periods locks at t = 4.
