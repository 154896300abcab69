# Loop benches: the output buffers' wire was counted twice

**Failure (read, before the final CI run of 2026-12-21).** The loop bench loaded clk90 and clk0
with 70 fF each (8 flip-flop clock pins at 2.5 fF and 50 fF of wire), while ametap_obuf already
holds the 50 fF clock wire inside it (its Cwout); each buffer saw about 46 fF too much. Both
buffers carried the same excess, so the 90 degree edge (clk90 - clk0) moved little, but the power
and the buffers' own delay were those of a heavier load than the specification's.

**Fix.** Outside the block the loop benches now add only the eight clock pins, 8 x 2.970 fF
(sg13g2_dfrbp_1 CLK rise capacitance, the value benches/obuf.py uses). The figures in the README
are from the CI run made after this fix.
