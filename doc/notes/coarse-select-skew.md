# coarse: select fall 3.6 NAND delays after enable, under the 4 required

**Run.** benches/glitch.py at tt (schematic), select inverter nmos 0.15u x 1u: glitch_count = 0,
sel_fall_nand_delays = 3.62, sel_rise_nand_delays = 0.75; the bench exits 1 (fall must be >= 4).

**Cause.** The long-L nmos was sized by guess; the forward NAND (1.6u/1.2u) is faster than the
guess assumed, so the margin in NAND delays came out short.

**Fix.** nmos length 1.6u. Re-run benches/glitch.py, schematic: tt 5.93 / 0.84, ss 7.53 / 0.81,
ff 4.95 / 0.86 (fall / rise, in forward-NAND delays of the same run), glitch_count = 0 at all three.
The unit bench's tt figures were run before this change (select at 1u); the select is static while
an edge passes, so they are not expected to move, but they were not re-run.

**Open.** With the select skew reversed (nmos 1u x 0.13u, pmos 0.15u) the glitch bench at tt still
counted 0 transitions (peak 0.1 mV): the race is near balance at tt with these sizes, so the bench
has not yet shown that it catches a broken make-before-break. A fault case that drives sel_j
straight from the code (no inverter delay) at ff is the next test of the bench.
