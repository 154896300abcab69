* ============================================================================
* ametap_rx.sp  clock receiver, four matched drivers and a divider tap
* ============================================================================
* in is the pad node. o1..o4 follow in (U1, US, PD.ck, clk0 buffer), ob is inverted (DIV8).
* Sizes from the rx bench (benches/rx.py), each output into its real load.
.subckt ametap_rx in o1 o2 o3 o4 ob vdd vss

* ---- input inverter: the pad's slow edge into 15 um of gates ----
XP1    a   in  vdd vdd sg13_lv_pmos w=13u   l=0.13u ng=4 $ 11u: 0.35 % duty shift at ss, 13u 0.04 %
XN1    a   in  vss vss sg13_lv_nmos w=5u    l=0.13u ng=4 $ 3u/6.6u: 91.5 ps at tt, budget 90
Cwa    a   vss 5f                                        $ fan-out of node a to five gates, ~25 um

* ---- four drivers: the unit's output inverter, into a unit's output wire ----
XP21   o1  a   vdd vdd sg13_lv_pmos w=2u    l=0.13u ng=2 $ U1 and US see a unit output's edge
XN21   o1  a   vss vss sg13_lv_nmos w=1u    l=0.13u ng=2
XP22   o2  a   vdd vdd sg13_lv_pmos w=2u    l=0.13u ng=2
XN22   o2  a   vss vss sg13_lv_nmos w=1u    l=0.13u ng=2
XP23   o3  a   vdd vdd sg13_lv_pmos w=2u    l=0.13u ng=2
XN23   o3  a   vss vss sg13_lv_nmos w=1u    l=0.13u ng=2
XP24   o4  a   vdd vdd sg13_lv_pmos w=2u    l=0.13u ng=2
XN24   o4  a   vss vss sg13_lv_nmos w=1u    l=0.13u ng=2
Cw1    o1  vss 6f                                        $ a unit's output hop, 2 fF + 4 fF in the top
Cw2    o2  vss 6f                                        $ matched routes
Cw3    o3  vss 6f
Cw4    o4  vss 6f

* ---- divider tap: two stages keep the divider off node a's timing ----
XP31   ab  a   vdd vdd sg13_lv_pmos w=2.2u  l=0.13u ng=1 $ light isolation stage
XN31   ab  a   vss vss sg13_lv_nmos w=1u    l=0.13u ng=1
XP32   ob  ab  vdd vdd sg13_lv_pmos w=2.2u  l=0.13u ng=1 $ the divider's 3 um of clock gates and wire
XN32   ob  ab  vss vss sg13_lv_nmos w=1u    l=0.13u ng=1
Cwob   ob  vss 10f                                       $ ~50 um to the divider
.ends ametap_rx
