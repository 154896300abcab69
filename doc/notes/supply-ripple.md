# Supply ripple: the slave path moves 41 ps at ss and 31 ps at tt against 30

**Failure.** `python3 benches/ripple.py --corner ss` (schematic, 500 MHz, 20 mV pk-pk at 10 MHz
on the analog supply, the slave unit at the model's lock code (2, 5), commit 85ff73a,
2026-12-22) moved the rising edge of clk90 by 41.2 ps pk-pk over one ripple period against the
ripple-free run; the row is 30 ps. At tt the figure was 30.7 ps, at ff 22.0 ps.

**Cause.** Every block of the path moves by 3 to 4 % of its own delay for the 1.75 % supply
step at ss 125 C, so the figure follows the path's total delay, 1139 ps at ss: the receiver
(pad to its US driver) 315 ps, the slave unit 512 ps and the clk90 buffer 312 ps moved 9.5,
19.9 and 11.8 ps. Inside the unit, probed in attempt 3's deck, the coarse line took 13.4 ps, the
fine stage and the output inverter 6.5 ps together. The unit's share is set by T/4 and its NAND
stacks; the receiver's by its pre-driver, a slice of the fine stage with enable devices up to
1.83 um long, whose current goes nearly as the square of the overdrive. The architecture's
estimate (650 ps of path at a factor of 1.3) had half the delay and two thirds of the
sensitivity of the built path.

**Attempts.** Each in a scratch copy of commit 85ff73a, `benches/ripple.py --corner ss`,
schematic, 2026-12-22. None was kept.

| attempt | change | clk90 pk-pk ss | receiver | unit | buffer |
|---|---|---|---|---|---|
| as built | | 41.2 ps | 9.5 | 19.9 | 11.8 |
| 1 | receiver drivers straight on the first inverter, no second inverter or pre-driver | 33.1 ps | 1.6 | 19.9 | 11.7 |
| 2 | clk90 and clk0 buffers' stages 2 to 4 twice as wide | 39.7 ps | 9.5 | 19.9 | 10.2 |
| 3 | attempts 1 and 2 together | 31.6 ps | 1.6 | 19.9 | 10.1 |

Attempt 1 takes away the pre-driver that gives U1, PD.ck and both buffers a unit output's edge
(doc/notes/rx-predriver-edge.md), so U1 would again run 5.6 ps (tt) to 8.5 ps (ss) faster than
U2 to U4, and it still misses the row at ss. Attempt 3 leaves the slave unit and the buffer at 30
ps between them, so no change to the receiver or the buffers alone can meet the row at ss.

**Status.** Superseded. The stage-by-stage probe of doc/notes/supply-ripple-path.md (2026-12-24)
found that the pull-up edges carry the movement, not the NAND stacking named above: a falling
output's higher start and stronger pull-down cancel, a rising output's add. The design now has a
supply filter in front of every analog block (doc/supply-filter.md) and a shorter receiver,
buffer and return NAND 0 (doc/notes/supply-ripple-path.md); supply_ripple's figures with both
stand in doc/slave-path.md, 7.5.
