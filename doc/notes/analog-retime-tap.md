# Analog top: where the retimer takes its clock

**Failure (read, then checked against the retimer bench's figures).** The first analog top clocked
the code retimer from clk90, after the output buffer. The retimer's capture lands 409.5 ps after
its own clock pin at ss (benches/retime.py, ss, `ck_to_q_ps`), and the buffer adds 169.9 ps at ss
(benches/obuf.py, ss, `delay_ps`): a new word would land about 580 ps after the slave's output
edge, past the 417 ps quarter period at 600 MHz in which the slave holds no edge (R7). Found by the
retimer bench's author reading the top; not yet shown in a loop run.

**Cause.** The buffer's delay sits between the slave's edge and the retimer's clock.

**Fix.** The retimer is clocked from the slave unit's own output (node s90). Its clock input is
about 14 fF (an inverter and two NAND3 inputs, which it takes directly to save two stages of
latency), about three unit-input loads, so every other unit output (U1 to U4) and every receiver
driver (into U1, US, PD.ck and the clk0 buffer) carries a dummy of the same gate area. All five
units and all four drivers then see one unit-input load plus the same dummy, and the unit bench
loads its device under test the same way. The margin left at ss and 600 MHz (about 43 ps between
the capture and the next edge's arrival at the first coarse element) is thin; the R7 sweep bench
(a +-1 coarse step swept across a whole period at ss and ff) is not built yet and stands in
signoff/pending.
