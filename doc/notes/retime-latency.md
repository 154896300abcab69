# retime: ck-to-code latency over the quarter period

The retimer must put a new word on cq/tq within the quarter period after the slave unit's rising
output edge, when the slave holds no edge (design review R7); at 600 MHz that is 417 ps.
benches/retime.py checks every output transition against it (ck_to_q_ps, load_ok).

Runs (benches/retime.py, schematic, 600 MHz), in order:

1. TG latch (TG, NAND with rst_n, clocked keeper, output inverter), pulse from the buffered
   clock (ck -> ckn -> cki -> NAND3 -> p -> pb), keeper enabled by p and pb: tt ck_to_q 521 ps,
   pulse 343 ps; reset took ~0.4 ns (rstn_i driver nmos 1u into ~60 fF). Cause of the latency: pb
   is INV(p), one stage late, and the keeper's nmos half (gate pb) held x low against the TG's
   nmos half until pb fell (76 ps); the 0.3u TG and 0.4u NAND added ~60 ps each; the delay chain
   at l = 0.4u made the pulse long.
2. Same latch, pb made by its own NOR3 + inverter, larger drivers, delay chain at l = 0.25u:
   tt 385 ps (load_ok 1), ff 285 ps (load_ok 1), ss 535 ps: over the quarter period (load_ok 0).
   Seven gate stages from ck to cq, ~55 ps each at tt.
3. C2MOS write stage (x = not d) and cq = NOR(x, rst), pb = INV(p): tt 477 ps; the write of d = 0
   waits for pb, which lagged p by 125 ps on its 60 fF net.
4. Same, pb straight from a NAND3 on ck, p = INV(pb): tt 417 ps; p waited 117 ps on the
   loaded pb net.
5. pb from a NAND3 on ck (one stage), p from a second, small NAND3 on ck and an inverter (two
   stages), C2MOS write, cq = NOR(x, rst): tt 333 ps (load_ok 1), ss 466 ps (load_ok 0). The
   NOR's stacked pmos took 97 ps to raise cq, and the 0.5u write pmos stack 141 ps to raise x.
6. Kept: cq = INV(x) with a 0.8u reset pmos on x (11 transistors a bit), write pmos 1u, pb
   NAND3 nmos 4u, p-path NAND3 nmos 2u, p driver 3.5u/7u. benches/retime.py, schematic, 600 MHz:
   tt ck_to_q_ps 290.4, ss 409.5, ff 215.2 (quarter period 416.7 ps); load_ok 1 and
   load_cycles 3 at all three. The ss margin is 7 ps: the first thing to recheck when the wire
   estimates or the code-pin load change.

Cost of the fix: the retimer's ck pin now carries ~14 fF (an inverter and two NAND3 inputs, 11.4 um of gate),
about three unit-input loads. On the slave unit's output this adds delay that the master units
do not see, which lands in the 90 degree edge; the parent must tap ck where an identical load
sits on the reference path (for example the same dummy on the clk0 side) or buffer it, and the
buffer's delay then comes out of the 417 ps.

Open against the parent as drawn now (analog top, read, not run): it clocks the retimer from
clk90, after the output buffer, and mirrors 3 fF on clk0. The buffer adds its delay to the
figures above (obuf bench: 120.9 ps tt, 169.9 ps ss), so from the slave unit's own edge the word
lands ~580 ps later at ss, past the 417 ps quarter period at 600 MHz; and the mirror should be
the retimer's ~14 fF, not 3 fF. Neither was simulated in a loop here.
