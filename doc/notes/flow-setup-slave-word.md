# flow: setup missed by 1.28 ns at the slow Liberty corner, on the slave word and ld

**Failure.** `python3 benches/flow.py` (the stock ihp-sg13g2 flow to a routed block, timed on its
extraction with a 5 % derate, working tree on commit 143634c, 2026-12-23) printed
setup_slack_ns = -1.2816 at the slow Liberty corner (sg13g2_stdcell_slow_1p08V_125C, 1.08 V,
125 C) against the row's 0. The fast corner has +1.54 ns and the typical corner +1.11 ns. The
flow's own final report, with both corners in one session, gave the same -1.2816 ns.

**Cause.** The slave word and its load toggle are taken in the same cycle as the master's next
code: from the state registers (the worst path starts at `part[0]`) through the next-state logic
to `c_nx`, `t_nx`, then `slave_code` (the trim added, two carry chains of four steps each, the
clamps), then the comparison with the held slave word that toggles `ld`. Routed, that is 63 gates
and 14.24 ns from the launching clock pin to `ld`'s D pin at the slow corner; `c_s` and `t_s` end
the same chain about 40 ps earlier. The kept floorplan's netlist after global routing, timed with
no wire capacitance, has +0.89 ns, so the wires of a block some 450 um across add about 2.2 ns,
35 ps a gate.

**Attempts** (the flow only; no constraint or limit was changed).

| floorplan | result at the slow corner |
|---|---|
| 30 % utilisation, placement density 0.50 (kept) | -1.28 ns routed, 0 routing violations |
| 40 %, density 0.60 | -0.67 ns after the clock tree; global routing stopped on congestion after its timing repair (doc/notes/flow-grt-congestion.md) |
| 45 %, density 0.62, layer adjustment 0.25 | -2.06 ns routed, 0 routing violations |

A tighter target for ABC (6000 and 8600 ps in place of 13333) gave the same netlist, since the
flow's speed script takes no account of it. Timing repair at the clock tree and at global
routing upsized and buffered the path and ended on it each time.

**Fix.** The path belongs to the logic: the slave word and `ld` are now computed from the
registered master code (`c`, `t`, `trim_applied`, `t_up`, `t_dn`, `k_valid`, the state) rather
than from the next-state values, so the slave follows the master one divided cycle later. The
logic bench's trim cases and the Icarus trim case pair the slave's word with the master's code
of the cycle before, and the cosim order test follows the slave one change behind the master; the
logic bench passes its 58 cases. The flow bench's next run (working tree over commit 40522e1,
2026-12-23, 15.8 CPU minutes) gave +0.705 ns of setup slack at the slow corner, +0.053 ns of hold
slack at the fast corner and 0 violations.
