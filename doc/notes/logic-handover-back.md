# logic bench: handovers step the line backwards at tt and ff

**Failure (closed).** One K, counted by the single-unit walk near the lock code, served both
handovers. Up, (c, 16) to (c + 1, 17 - K), gives back the top K - 1 fine steps of c + 1 for
one coarse step; down, (c, 0) to (c - 1, K - 1), takes the bottom K - 1 steps of c - 1. Either
moves the line against the command when those steps are worth more than the coarse step.

**Runs that showed it.** python3 benches/logic.py, case handovers (16 handovers each way on a
slow period ramp), on the corner tables of tests/cases:

| unit tables | fine steps at c = 8 | K measured, table K | worst handovers (line) |
|---|---|---|---|
| first (fit runs of 00:27 to 00:52) | tt 5.4 to 8.3 ps, ff 3.6 to 6.4 ps | tt 11, 11.0; ff 11 to 13, 11.1 | tt up -54.8 ps, down +18.8 ps; ff up -70.2 ps, down +31.1 ps |
| final (fit runs of 01:55 to 02:25) | tt 5.7 to 6.7 ps, ff 3.4 to 5.7 ps | tt 11 to 12, 10.1 to 10.5; ff 11 to 12, 10.7 to 11.6 | tt up (5,16) to (6,5) -33.1 ps, down (6,0) to (5,11) +22.2 ps; ff up (8,16) to (9,6) -21.7 ps |

ss passed on both (steps 8.1 to 9.6 ps, K 10 to 11 against 9.9 to 10.2). The same cause failed
trim_across_handover at tt and ff (with trim +8 the slave's carry, (5,16) to (6,5), moved clk90
earlier while the master moved later) and, on the final tables, trim_sweep at ff (trim +14 to
+15 carried the slave 5.4 ps earlier): cases = 55, failures = 5.

**Cause.** Two, adding. The count ran high by a quarter code on average, from its rounding
(note 'rtl-k-count-high'). And the fine steps are not equal along the range, nor alike from
corner to corner, so no single K serves both ends. On the final tables, the largest handover K
that moves the line forward at every coarse code (one unit, worst over c):

| corner | up: K = 9, 10, 11 | down: K = 10, 11, 12 | K counted near the lock code |
|---|---|---|---|
| tt | +9.8, +3.7, -2.4 ps | +6.8, +0.6, -5.6 ps | 10.1 to 10.7 |
| ss | +26.4, +17.5, +8.5 ps | +9.7, +1.2, -7.1 ps | 9.8 to 10.2 |
| ff | +3.0, -1.3, -5.7 ps | +7.0, +2.0, -2.8 ps | 11.0 to 11.7 |

At ff the top steps are 1.4 times the bottom ones, so the up handover needs a K two to three
codes under the count while ss needs none: a fixed margin under the count either fails ff or
leaves tt and ss two to four codes forward.

**Fix.** Each handover is measured on U1 after K (rtl/ametap_ctrl.sv, the walk's trials;
note 'rtl-handover-trial'): the up target t_up is one code past the first code of c + 1 that
reads later than (c, 16) against the same line, the down target t_dn one code short of the
last code of c - 1 that reads earlier than (c, 0). The handovers go to (c + 1, t_up) and
(c - 1, t_dn); the slave's carry takes the same targets, so trim is monotonic. The same
command then printed cases = 55, failures = 0.
