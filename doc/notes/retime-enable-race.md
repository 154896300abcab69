# retime: the load enable arrived 124 ps before the capture edge at ss

**Failure.** With the three toggle flops on the rising ck (the slave's falling edge) and en taken
straight to the pulse NANDs, `python3 benches/retime.py --corner ss` (schematic, 125 C, 600 MHz)
printed en_setup_ps = 124.1: en rose only 124 ps before ckn rose at the capture edge. The path
from ck's rise to en (the clock-input inverter's slow fall, the flops' clock buffers, the flop,
the AOI22 and the en driver on both footers) took about 710 ps of the 833 ps half period. A little
more delay (mismatch, a slower word of the slave) would let en rise during the pulse, and a pulse
cut short can load part of a word.

**Cause.** The margin was half a period less the whole flop path, and the flop path is slow at ss.

**Fix.** The flops take ld on the capture edge itself (the falling ck), and a latch that is open
while ck is high passes en to en_l, which gates the pulse. en now has from the capture edge to the
next rising ck to settle, and en_l moves only while ck is high, when the pulse is off. The same
bench now gives en_setup_ps = 371.5 at ss (506.3 at tt, 593.5 at ff), load_ok 1. A load now takes
three slave edges from the toggle (the limit is 3).
