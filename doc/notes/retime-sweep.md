# retime: the slave code-step sweep moves clk90's falling edge at ss

**Run.** `python3 benches/retime_sweep.py` (the make target: ss and ff, schematic, 600 MHz; the
slave path with the real receiver, slave unit, clk90 buffer and retimer; each step there and back
at six phases of the period, 29.5 CPU minutes, 20.4 minutes wall on two processes).

| corner | step (lock code, K) | extra edges | runts | rising edge moved | falling edge moved |
|---|---|---|---|---|---|
| ss | (0, 11) <-> (1, 0), trim - 15 (lock (1, 6), K = 11, LSB 8.72 ps) | 0 | 0 | 0.50 ps | 6.00 ps |
| ss | (1, 5) <-> (0, 16), lock | 0 | 0 | 0.70 ps | 25.82 ps |
| ss | (2, 11) <-> (3, 0), trim + 15 | 0 | 0 | 0.78 ps | 95.45 ps |
| ff | (4, 10) <-> (5, 0), trim - 15 (lock (6, 4), K = 10, LSB 4.55 ps) | 0 | 0 | 0.27 ps | 0.67 ps |
| ff | (6, 4) <-> (5, 14), lock | 0 | 0 | 0.27 ps | 0.80 ps |
| ff | (7, 10) <-> (8, 0), trim + 15 | 0 | 0 | 0.56 ps | 0.64 ps |

No edge was lost or added, no runt appeared, every word loaded whole, and the rising edge (the
sampling edge) stayed within 0.09 LSB of the delay at the old or the new word. At ss the falling
edge that follows each capture moved by up to 95 ps (10.9 LSB) at the trim end + 15 and 26 ps
(3.0 LSB) at the lock code: R7's one LSB is met at ff and missed at ss.
`python3 benches/retime_sweep.py --short --corner ss` (the CI form, lock code only, three phases,
2.9 CPU minutes) prints the lock code's case.

**Cause.** The retimer lands the word 276 to 304 ps after the slave's rising edge at ss
(doc/notes/retime-latency.md), and the coarse line needs about three NAND delays more before a
changed select has rippled to the return path (the select's make-before-break). At the lock code
(delay about T/4) the falling edge enters 416 ps after the rising edge leaves, so the ripple is
still running when it reaches element 0; at the trim end + 15 it enters 278 ps after, and c2's
ripple meets it at element 2. The capture on the rising edge keeps the sampling edge clean, as
planned, and only the falling edge is hit. At ff the word lands in 150 to 161 ps and nothing
moves.

**Check of the check.** The same short sweep with six extra inverters between the tap and the
retimer's clock (a planted delay, scratch copy of the deck) moved the falling edge by about 70 to
80 ps at the lock code; an earlier copy of the bench read those figures in ns and printed them as
ps (0.07 for 69 ps), which tests/test_retime.py now catches with a known 50 ps move.

**Open.** Meeting R7 at ss needs the word about 80 ps sooner at the trim end, which the
retimer's structure does not reach (doc/notes/retime-latency.md), or a coarse line whose select
settles faster after a step.
