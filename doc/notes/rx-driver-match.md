# Receiver: its drivers gave U1 and the slave a sharper edge than a unit gives

**Failure.** In the same direct run of the master line at (2,9) (tt, schematic, 2026-12-21), U1,
driven by the receiver, took 496 ps and U2 to U4, each driven by a unit, 506.5 ps; the receiver's
edge was 46 ps (20 to 80 %) against a unit output's 69 ps. The loop sets U1 + U2 + U3 + U4 = T, and
the slave, also driven by the receiver, would then sit at T/4 - 3/4 x 10.5 ps, about 8 ps early at
tt, before any other error (R11; the budget for drive and load match is 1 ps).

**Cause.** The four receiver drivers (nmos 2u / pmos 4.4u into 15 fF of wire) were sized for the
receiver's own delay budget, not to reproduce a unit's output edge.

**Fix.** Each driver is now the unit's output inverter exactly (nmos 1u / pmos 2u, two fingers) into
the same wire as a unit's output hop (6 fF: 2 fF inside the unit and 4 fF in the top), with the
same dummy of the retimer's clock input that every unit output carries. The same run then gave U1
506.3 ps and U2 to U4 506.4 to 506.5 ps, edges 68.2 and 68.6 ps: within 0.2 ps (R11). The receiver's
delay became 66.3 ps at tt (benches/rx.py, tt), inside its 90 ps budget.

A later run found the drivers' edge still sharper than a unit output's, because of what drives
them; doc/notes/rx-predriver-edge.md has that failure and its fix.
