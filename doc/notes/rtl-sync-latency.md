# rtl: synchroniser latency against the fine-step period

**Failure.** With both synchroniser flops of `up` on the rising edge of clk_div, a code set at
edge m is first seen by the logic at edge m+3 (one edge for the line and detector to respond,
two for the flops). Fine tracking steps every 3 readings, so two of the three readings behind
each step belonged to the code before it: the loop acted on the previous code. Its dither grew
beyond one code, the preset guard (four steps one way after a preset) fired on a preset only two
codes from lock and threw the preset away, and lock (4 reversals in the last 8 steps) was not
reached.

**Run that showed it.** The control logic with the first flop moved to the rising edge and one
more tag stage (so the tags still named the code behind each reading), in the bench
tests/cases/rtl_ctrl_tb.sv (iverilog -g2012, vvp), in /tmp: 22 failures: lock never rose in the
search cases at 400, 500 and 600 MHz; both preset cases two codes from lock were abandoned.

**Fix.** The first flop samples `up` on the falling edge of clk_div, the second on the rising
edge: still two flops (R12), with half a cycle (at least 6.7 ns at 75 MHz) to resolve in the
first and a whole cycle in the second. A code set at edge m is then seen at edge m+2, which
needs the line and detector to settle within half a clk_div cycle (4 reference periods): after a
code change the next reference edge enters U1 within T, crosses the line in about T and is
resolved with the next reference edge, about 2T + 0.6 ns, at most 4 ns at 600 MHz. The search
then takes the first fresh reading of each code every 2 cycles, as the architecture states, and
of the 3 readings behind a fine step only the oldest belongs to the previous code, which the
majority absorbs. Every reading carries a tag, delayed as the reading is: the mode that set the
words it saw, and whether the words changed since. The search and the period check take a
reading only if the words it saw are still applied; tracking and the K walk take only readings
of their own mode, so a reading of the search, or of the K walk's other end, is never counted.
With the fix the same bench passed all 8 cases of that revision; lock from a preset two codes
off took 23 clk_div cycles (before the period check and the K walk were added).

The model must carry this latency: a reading used at edge k reflects the code set at edge k-2,
sampled at the falling edge between k-2 and k-1.
