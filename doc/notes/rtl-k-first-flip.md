# rtl: K from the first flip at each end read about one code high

**Failure.** The first K walk took each balance as the middle of the first flip (the last two
positions of a walk in one direction). The majority behind each decision holds one reading of
the position before the last step, which sits on the side the walk came from. Within the
detector's noise band that reading tips the vote to "go on", so each walk overran its balance
by about half a code, and the two walks run in opposite directions: their errors add.

**Run that showed it.** tests/cases/rtl_ctrl_tb.sv (iverilog -g2012, vvp), case trim at
2100 ps: the first walk flipped at +3 (balance at +1.9), the second at -10 (balance at -8.8), so
K = 12 against the line's 10.67. The slave then carried trim +15 as 13.67 LSB.

**Fix.** Each balance is the middle of its dither: the walk goes on past the first reversal to
the second, and the balance is halfway between the two reversal positions. An overrun moves
both reversals and leaves the middle. A reversal steps back the unit that moved last, so the
dither is between the same two states. The same case then measured K = 10 and the slave moved
15.67 LSB for +15. Cost: one or two decisions (3 to 6 clk_div cycles) at each end.

**Since.** A balance is now the mean of its first eight reversals, and K the count rounded to
the nearest code (note 'rtl-k-count-high').
