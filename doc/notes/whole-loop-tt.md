# whole loop at tt: the bench's windows, not the circuit

**Run.** `make loop CORNER=tt` (benches/loop_full.py, schematic). First run of 2026-12-22 at
commit 9b67aa0 (852 ns, 181 wall minutes); second run of 2026-12-22 at commit 124751e (852 ns,
170 wall minutes). Figures in doc/loop-runtime.md, section 4.3.

**Failure.** The first run exited 1. It locked at (4,10)/(4,11) with clk90 - clk0 - T/4 = -0.48
ps, the dither began at divided cycle 36 as in the model, but 24.0 ps were removed against the
model's 65.0 ps, lock came after three counted reversals against four, and the edge count failed.

**Cause.** Four faults of the bench, found by running the model on the same start and reading its
trace beside the transistors' codes, which agree code for code to lock:

| figure | what the bench did | why it was wrong |
|---|---|---|
| start phase | mean over cycles 23 to 34, while the code moved (4,8) to (4,11) | a moving average, not the start |
| model's removed | mean line after lock and the K walk (the two-run form's figure) | not the transistors' window |
| reversals | moves from the dither's start up to the cycle before lock | lock rises with the fourth, at its own edge |
| edge count | first line edge against the run's first reference edge | at (0, 0) the line is 0.75 T long |

The model's dither from reset, (5,0)/(5,1), is reached by its own search; the preset two fine
codes short of it is (4,8), and from there model and transistors both dither at (4,10)/(4,11),
of the same delay within a fine step.

**Fix.** The start phase is taken while the start code alone is held; the model's line is read
from its trace over the same divided cycles; the reversals include lock's own edge; the edge
count runs from the preset on, with each reference edge paired with its own line edge
(tests/test_loop_full.py: a line grown to two periods fails the first-edge test, a lost edge
breaks the pairing). Second run: 56.47 ps removed against the model's 60.06 (6.0 %), four
reversals, lock at cycle 45 in both, edge count passed; the bench exits 0.
