# retime: the slave's coarse steps moved clk90's falling edge; split capture

**Runs.** `benches/retime_sweep.py`, the slave path with the real receiver, slave unit, clk90
buffer and retimer; each coarse step the slave takes in the logic bench (tests/cases/
slave_steps.json, from `make slave-steps`) applied at six phases of the period, there and back;
both clk90 edges judged against their delay at the old and the new word, in the fine LSB of the
step's own coarse codes, and every cycle's duty against the duty row (47 to 53 %).

**Symptom.** On the old capture (the whole word clocked from the clk90 buffer's tap) the short
form at ss 600 MHz (content of 8f92ad5, schematic) moved the falling edge 79.6 ps (9.4 LSB) after
the step (1, 16) <-> (2, 7) and a cycle's duty fell to 45.88 %; at element 1, 8.20 ps. The rising
(sampling) edge stayed within 0.56 ps. The review (E2) had found 70 to 109 ps at ss 600 MHz with
the slave's stateless word, which stepped every few divided cycles in lock at some trims.

**Cause.** The tap captured the word 276 to 322 ps after the slave's rising output edge at ss,
and an odd element's long-channel select passed 50 % 342 ps later still: the falling edge, which
enters the coarse line half a period after the rising one, reached the changed element while its
select was still moving and took the old or a mixed turn-back.

**Fix.** Two parts. The logic gives the slave its own code register, so that in lock it takes no
coarse step at any trim (doc/notes/slave-own-code.md); the steps left are those of a trim change,
a drift or a load. The retimer captures the coarse word on ckc, the slave's own coarse-line output
through a clock inverter (with the same inverter and a copy of the retimer's coarse clock input on
each master unit), 180 to 350 ps ahead of the tap at ss, and the fine word on the tap as before;
one load toggle synchronised on the tap governs both, through an enable latch per capture clock
open in its idle phase. The coarse select is a NAND of the code and its short delay, settled 3.77
NAND delays after its pin at ss (doc/notes/coarse-select-skew.md).

**Result.** `benches/retime_sweep.py --corner C --jobs 3 --record doc/records` on 0718497 (the
make target's form, schematic with ametap_fine extracted, 2026-12-24; 59.2 and 65.1 CPU minutes,
23.0 and 25.5 minutes wall at tt and ss), and the same at ff on 3089cf8 (59.7 CPU minutes, 20.9 wall;
ff is outside the make target, run by hand):

| corner | steps (400, 500, 600 MHz) | elements | extra, missing, runts, unloaded | rising edge moved | falling edge moved | duty |
|---|---|---|---|---|---|---|
| tt | 14 (4, 4, 6) | 2 to 7 | 0 | 0.65 ps (0.10 LSB) | 1.22 ps (0.19 LSB) | 49.87 to 51.13 % |
| ss | 16 (6, 6, 4) | 1 to 4 | 0 | 0.69 ps (0.07 LSB) | 3.34 ps (0.35 LSB) | 49.69 to 50.93 % |
| ff | 12 (4, 4, 4) | 5 to 11 | 0 | 0.84 ps (0.18 LSB) | 0.69 ps (0.15 LSB) | 49.92 to 50.62 % |

Both edges stay within 1 LSB of the old or the new word at every step, odd and even elements, up
and down, at every phase. The worst falling edge, 3.34 ps, is at ss 600 MHz, element 1, where the
falling edge reaches the changed element soonest. The records in doc/records hold every case.

The retimer's own bench (`benches/retime.py --corner ss`, schematic, 2026-12-24): no word split
across periods at 400 and 600 MHz from the lock code to both trim ends; the last pin lands 280 and
281 ps after the slave's edge, with 481 and 127 ps of margin before the falling edge reaches a
changed element and 542 and 136 ps before it reaches the fine stage; 67 uW at 600 MHz with one
load every eight periods (the architecture's 0.1 mW).

**Check of the check.** tests/test_retime_sweep.py applies tests/faults/retime_coarse_on_tap.patch
(the coarse clock input on the tap again, a deliberate test bug) to a copy and runs the short
sweep there: the falling edge moved 73.26 ps (8.50 LSB) and the duty fell to 46.42 % (by hand on
053aa9e's content, schematic), and the test asks for that failure. The short sweep itself, at ss
600 MHz on an odd element and the highest, runs in CI on the schematic: 2.06 ps (0.24 LSB) and
49.23 to 51.40 % on 053aa9e.
