# Analog top: where the retimer takes its clock

**First failure (read, then checked against the retimer bench's figures).** The first analog top
clocked the code retimer from clk90, after the output buffer: the retimer's 409.5 ps at ss plus
the buffer's 169.9 ps put a new word about 580 ps after the slave's output edge, past the 417 ps
quarter period at 600 MHz.

**Second failure.** The retimer was then clocked from the slave unit's own output. Its clock input
(an inverter and two NAND3 inputs, about 14 fF) was three unit-input loads, so every other unit
output and every receiver driver carried a dummy of the same gate area. The dummies made each
unit's output inverter drive about 23 fF, and the unit's minimum delay reached 489 ps at ss 125 C
against the specification's 395 (doc/notes/unit-delay-min.md, design review B1).

**Fix.** The retimer is clocked from the clk90 buffer's tap, the output of its input NAND, which
falls when the slave's output rises. The slave's output then carries one unit-input load and its
wire, as every unit output does, and no unit output or receiver driver carries a dummy. The
retimer's clock input is one inverter (pmos 1.8u, nmos 0.5u), and the clk0 buffer's tap drives a
copy of it together with the gates that inverter drives, held as between loads, so both taps carry
the same load. The buffer stage costs 58 to 70 ps at ss (benches/obuf.py tap_delay_ps 59.4 at ss,
42.6 at tt, 31.5 at ff), which the retimer's latency includes (doc/notes/retime-latency.md).
