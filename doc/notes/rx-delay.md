# rx: first-cut input inverter too small for the 90 ps delay budget

Run: benches/rx.py --corner tt (schematic), 600 MHz, source through rppd 50 ohm and a 150 fF
cap_cmim pad, 60 ps edges.

Cause: the first cut had the input inverter at nmos 3u / pmos 6.6u. It drives the four driver
inputs (4 x nmos 2u / pmos 4.4u) plus the DIV8 buffer and Cwa, a fan-out near 3, and the path
measured delay_ps = 91.5 (rise 86.7, fall 91.5), over the receiver's 90 ps budget at tt
(architecture, "Blocks and ports").

Fix: input inverter nmos 5u / pmos 11u (fan-out ~1.5). The pad node is driven by the source, so
the larger gate costs the receiver's supply only its own drain and crowbar current. The same
bench then gave delay_ps = 75.5, duty_shift_pct = 0.22, power_uw = 152 (limits 90, 0.5, 300).
Drivers at nmos 2.5u / pmos 5.5u were tried too: 76.3 ps and 164 uW, no gain, not kept.

The pre-driver that matches the drivers' edge to a unit output's (doc/notes/rx-predriver-edge.md)
later took the delay to 214 ps at tt, over this budget; the input inverter is now 4u/1.7u.
