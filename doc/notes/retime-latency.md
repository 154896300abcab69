# retime: the word lands about 300 ps after the slave's edge at ss, not 220

**Target.** The architecture gives the retimer 220 ps at ss, from the slave unit's rising output
edge (50 %) to the last of its 32 code pins (50 %), the buffer's tap stage included, at 600 MHz
with the slave at the lock code and at the trim ends.

**Result (kept design).** `python3 benches/retime.py --corner ss` (schematic, 125 C, real slave
unit, real clk90 buffer, pins on the slave's own code pins): settle_ps = 303.7, load_ok 1,
reset_ok 1, load_cycles 3. The same bench gives 219.2 ps at tt and 160.9 ps at ff. The worst
load is the 30-code jump from lock + 15 to lock - 15, whose capture edge is the slowest (the slave
at t = 10 gives a slower output edge, and the tap falls later after it). The other loads settle
in 278 to 287 ps at ss. The target is not met at ss.

**Attempts** (all at ss, schematic; the first five in a scratch bench with a stand-in for the
pins, 10 fF each, the rest with the real unit and buffer):

| structure | settle, ss |
|---|---|
| landed design (pulsed latches, ck straight from the slave output), for reference | 409.5 ps clock to code, without the buffer stage |
| tap, one inverter, gated NAND for pb, inverter for p, transmission gate per pin from a static copy of the bit | 329 rising, 392 falling |
| the same with ungated inverters for pb and p (a pulse every cycle) | 350 to 390; the slow pulse end let a word change through between loads |
| a switched node per bit and an inverter on the pin | 356 to 394 (stand-in), 407 to 428 (real unit) |
| nmos gates straight on the clock input's output (p one stage after the tap) | ckn 123 to 153 ps, falling pins 258 to 290, rising later; the input inverter carries 32 gates |
| clock input gated by a pmos header (p one stage after the tap, one inverter seen from the tap) | ckn 217 to 230 ps, settle 340 to 437 |
| gated NAND design, real unit, coordinate search over eleven sizes | 375 down to 328 |
| p from its own light NAND, bit drivers sized by pin class (kept) | 297 to 324 in the scratch bench; 303.7 in benches/retime.py |

**Cause.** From the slave's output to a pin there are at least four stages: the buffer's input
NAND (fixed, as the unit-input load, 58 to 70 ps at ss), the retimer's clock-input inverter, a
pulse driver, and the pin's own gate. The pulse nets carry 32 gates and the ~60 um spine past the
bit cells, and the pins are heavy (a coarse pin, the forward NAND's input and the long select
nmos, is about 10 fF with its wire), so each stage works at a fan-out of 4 to 8. At ss every such
stage costs 55 to 80 ps (an inverter at fan-out 4 takes 103 to 110 ps, sizing/delay_lv.csv inv
wn=1 ss fo4), and the nmos half of each gate needs one stage more than the pmos half. A larger
clock input shortens the pulse drivers but loads the tap, which the clk0 buffer must copy.

**What the shortfall means.** The code-step sweep (doc/notes/retime-sweep.md) runs the loop's
steps at the lock code and the trim ends: at ss no clk90 edge is lost or added and the rising edge
stays within 0.1 LSB, but the falling edge after each capture moves by 26 ps at the lock code and
95 ps at the trim end + 15, because the coarse line's select is still settling when that edge
arrives. At ff (word in 161 ps) nothing moves. The target stays open at ss.
