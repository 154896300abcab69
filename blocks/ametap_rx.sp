* ametap_rx: CMOS inverter clock receiver (architecture, "Blocks and ports": receiver).
* in: the pad node (the bench feeds it through rppd 50 ohm with a 150 fF cap_cmim pad).
* o1..o4: four identical non-inverting drivers for U1, US, PD.ck and the clk0 OBUF (R11), each
* into one unit-input load plus an identical estimated wire Cw; ob: inverted copy for DIV8.
* Path in -> a (inverted) -> o1..o4 (true); a -> ab -> ob (inverted), so the DIV8 branch hangs
* off node a through its own buffer and the four drivers see the same node and load.
* No sizing table exists yet under sizing/; each size carries its reason from the first-cut
* schematic runs of the receiver bench (benches/rx.py, tt).
.subckt ametap_rx in o1 o2 o3 o4 ob vdd vss
* input inverter: drives four driver inputs (4 x ~9 fF) + the ob buffer + Cwa; p/n 2.2 sets its
* threshold near vdd/2 on the pad's slow edge so rise and fall delays balance (duty shift)
XP1 a in vdd vdd sg13_lv_pmos w=11u l=0.13u ng=4 ; fan-out ~1.5: 6.6u gave 91.5 ps, over the 90 ps budget
XN1 a in vss vss sg13_lv_nmos w=5u l=0.13u ng=4  ; 1/2.2 of the pmos: equal rise/fall on node a
Cwa a vss 5f ; wire estimate: ~25 um of metal fanning node a out to five gates, 0.2 fF/um
* four identical drivers: fan-out ~2 into one unit-input load (~5 fF) + Cw 15 fF
XP21 o1 a vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2 ; driver to U1: the unit's output inverter exactly (R11: U1 and US see a unit-output edge)
XN21 o1 a vss vss sg13_lv_nmos w=1u l=0.13u ng=2   ; driver to U1: the unit's output inverter exactly
XP22 o2 a vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2 ; driver to US: identical to U1's (R11)
XN22 o2 a vss vss sg13_lv_nmos w=1u l=0.13u ng=2   ; driver to US: identical to U1's (R11)
XP23 o3 a vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2 ; driver to PD.ck: identical to U1's (R11)
XN23 o3 a vss vss sg13_lv_nmos w=1u l=0.13u ng=2   ; driver to PD.ck: identical to U1's (R11)
XP24 o4 a vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2 ; driver to clk0 OBUF: identical (R11)
XN24 o4 a vss vss sg13_lv_nmos w=1u l=0.13u ng=2   ; driver to clk0 OBUF: identical (R11)
Cw1 o1 vss 6f ; wire estimate: as a unit's output hop (2 fF in the unit + 4 fF in the top), the receiver placed at the line's head; all four equal by design
Cw2 o2 vss 6f ; wire estimate: equal to Cw1 (matched routes, R11)
Cw3 o3 vss 6f ; wire estimate: equal to Cw1 (matched routes, R11)
Cw4 o4 vss 6f ; wire estimate: equal to Cw1 (matched routes, R11)
* DIV8 branch: two unit-size inverters keep the divider's load off node a's timing
XP31 ab a vdd vdd sg13_lv_pmos w=2.2u l=0.13u ng=1 ; light isolation stage, balanced 2.2:1
XN31 ab a vss vss sg13_lv_nmos w=1u l=0.13u ng=1   ; light isolation stage
XP32 ob ab vdd vdd sg13_lv_pmos w=2.2u l=0.13u ng=1 ; drives DIV8 ckb (~UIL) + Cwob, fan-out ~4
XN32 ob ab vss vss sg13_lv_nmos w=1u l=0.13u ng=1   ; drives DIV8 ckb (~UIL) + Cwob
Cwob ob vss 10f ; wire estimate: ~50 um to the divider at 0.2 fF/um
.ends ametap_rx
