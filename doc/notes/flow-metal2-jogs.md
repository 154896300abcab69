# flow: the detailed router's first pass left 2176 violations

**Symptom.** In the CI run of bb3f837 (2026-12-24) the flow bench took 19.5 CPU minutes, 15 of
them in detailed routing: its first pass ended with 2176 violations (Metal2 shorts 866, Metal2
spacing 573) and four more passes of about 4 minutes each brought them to 0, on a block the global
router saw 12.5 % full.

**Cause.** Short wrong-way (horizontal) Metal2 jogs between cell pins run onto or beside the
neighbouring pins' Via1 pads: 808 of the 866 Metal2 shorts and 522 of the 573 spacing items touch
such a jog (a first pass rerun on that run's 5_1_grt.odb, read by a script; three shorts traced wire
by wire). A pad is 0.29 um tall on Metal2, so a jog on the next 0.42 um line leaves 0.175 um
against the 0.21 um rule.

**Tried.** One change a run (flow bench by hand, 2026-12-24): the stock fill after routing (no
change), the platform's tracks (pin access five times slower, 4266 first-pass violations), Metal2
horizontal pitch 0.84 or 3.78 um (no change), the platform's 5 % layer adjustment (2901),
placement density 0.65 (2263).

**Fix.** The global route holds back 50 % of Metal2 (30 % on the other layers,
flow/ametap_ctrl/fastroute.tcl), so more wire goes up to Metal4: first pass 1720, passes
1720/514/5/0, 17.2 CPU minutes against 19.5, setup +0.707 ns, hold +0.0525 ns, 0 violations
(by hand; the CI run of f8a689b gave the same slacks and 19.1 CPU minutes with LVS).
