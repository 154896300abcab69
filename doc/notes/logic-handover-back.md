# logic bench: handovers step the line backwards at tt and ff

**Failure (open).** One K, counted by the single-unit walk near the lock code, serves both
handovers. Up, (c, 16) to (c + 1, 17 - K), gives back the top K - 1 fine steps of c + 1 for
one coarse step; down, (c, 0) to (c - 1, K - 1), takes the bottom K - 1 steps of c - 1. Either
moves the line against the command when those steps are worth more than the coarse step.

**Runs that showed it.** python3 benches/logic.py, case handovers (16 handovers each way on a
slow period ramp), on the corner tables of tests/cases:

| unit tables | fine steps at c = 8 | K measured, table K | worst handovers (line) |
|---|---|---|---|
| first (fit runs of 00:27 to 00:52) | tt 5.4 to 8.3 ps, ff 3.6 to 6.4 ps | tt 11, 11.0; ff 11 to 13, 11.1 | tt up -54.8 ps, down +18.8 ps; ff up -70.2 ps, down +31.1 ps |
| final (fit runs of 01:55 to 02:25) | tt 5.7 to 6.7 ps, ff 3.4 to 5.7 ps | tt 11 to 12, 10.1 to 10.5; ff 11 to 12, 10.7 to 11.6 | tt up (5,16) to (6,5) -33.1 ps, down (6,0) to (5,11) +22.2 ps; ff up (8,16) to (9,6) -21.7 ps |

ss passes on both (steps 8.1 to 9.6 ps, K 10 to 11 against 9.9 to 10.2). The same cause fails
trim_across_handover at tt and ff (with trim +8 the slave's carry, (5,16) to (6,5), moves clk90
earlier while the master moves later) and, on the final tables, trim_sweep at ff (trim +14 to
+15 carries the slave 5.4 ps earlier).

**Cause.** On the final tt table the top 10 fine steps of a coarse code sum to 63.1 ps against
a 61.1 ps coarse step, so an upward handover steps back even at K = 11; the logic measured 11
to 12 where the table's coarse step over its fine step near the lock code is 10.1 to 10.5. The
count runs about one code above the table's K, and the fine steps near the top of the range
are the largest (6.7 ps against a 6.2 ps mean), so the handover's own end needs a smaller K
than the lock code does.

**Fix (in the logic or the fine grading, not in this bench's files).** K must not exceed the
coarse step over the largest fine step at either end (about 9 at tt), for instance a count
rounded down and less one code, or a K measured at each end. The cases stay in; they pass only
when the line moves the commanded way at every handover.
