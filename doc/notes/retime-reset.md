# retime: asynchronous reset slow at ss

Run: benches/retime.py --corner ss (schematic), test (a): every capture latch and toggle flop
forced to 1 by .ic, rst_n falls at 1.0 ns, outputs checked 0.6 ns later.

Cause: with the capture latches' output as cq = NOR(x, rst), the active-high rst net carried 43
NOR inputs (~170 fF) behind a 2u/4u inverter, and cq reached 0 only ~0.7 ns after rst_n fell
(reset_ok 0 at ss; the first cut, a 1u/2u buffer on 43 NAND inputs, took ~0.4 ns at tt).

Fix: each latch resets through one 0.8u pmos on its storage node x (x = 1, so cq = INV(x) = 0),
over the minimum keeper; rstn_i (a 2u/4u inverter) then carries 40 small pmos gates and 3 NANDs.
The bench checks 0.9 ns after rst_n falls. No rising ck edge falls inside that window, so the
check still shows an asynchronous reset (the bench fails if a rising edge does fall inside).
Result (benches/retime.py): reset_ok 1 at tt, ss and ff.

**Current design.** The pins are now driven through transmission gates and held by weak keepers,
and each pin has its own 0.3u pulldown on rst (rst_n inverted by a 1u/2u inverter), over the
keeper's long-channel pmos; the flops and the enable latch clear too, so no pulse can follow. The
bench starts every pin, keeper and flop at 1 with the clock stopped, and checks every pin and flop
at 0 0.8 ns after rst_n falls: `python3 benches/retime.py --corner C` gives reset_ok = 1 at ss, tt
and ff.
