* ============================================================================
* ametap_rx.sp  clock receiver, pre-driver, four matched drivers, divider tap
* ============================================================================
* in is the pad node. o1..o4 follow in (U1, US, PD.ck, clk0 buffer), ob is inverted (DIV8).
* Each driver is the unit's output inverter, and all four hang on one pre-driver that gives
* them the fine interpolator's output edge at t = 8: a slice of the fine stage (its weak pair and
* its enabled legs 8..15, one finger for four of theirs) with drain dummies in place of the
* disabled legs 0..7. A driver's output edge and load then equal a unit output's near the middle
* of the fine range. One pre-driver for all four keeps its mismatch out of every difference
* between the drivers; one each doubled the spread of clk90 - clk0 (doc/notes/rx-predriver-edge.md).
* Sizes from the rx and match benches (benches/rx.py, benches/match.py).
.subckt ametap_rx in o1 o2 o3 o4 ob vdd vss

* ---- input inverters
XPA    a    in   vdd  vdd  sg13_lv_pmos w=8u    l=0.13u ng=2  $ with XNB, the pad's fall path; its gates load only the source
XNA    a    in   vss  vss  sg13_lv_nmos w=3u    l=0.13u ng=2  $ a's fall sets the balance: duty shift 0.26 % tt, 0.47 ss, 0.27 ff
XPB    b    a    vdd  vdd  sg13_lv_pmos w=4u    l=0.13u ng=2  $ b's rise kept short: rising edges carry the supply ripple
XNB    b    a    vss  vss  sg13_lv_nmos w=3.6u  l=0.13u ng=2  $ o's edge moves < 1 ps for b's edge 57 to 35 ps
Cwa    a    vss  3f                                          $ to b and the divider tap, ~15 um
Cwb    b    vss  5f                                          $ to the pre-driver, ~25 um

* ---- pre-driver: the fine stage at t = 8, scaled for four drivers
XPW    p    b    vdd  vdd  sg13_lv_pmos w=1.7u  l=0.13u ng=1  $ weak pair: the fine's XPW 1u; 1.7u matches o's fall to the extracted unit's
XNW    p    b    vss  vss  sg13_lv_nmos w=1u    l=0.13u ng=1  $ the fine's XNW 0.59u; 1u matches o's rise (R11 0.39 ps tt, 0.51 ss)
XPE    pe   vss  vdd  vdd  sg13_lv_pmos w=1.8u  l=0.2u  ng=12 $ enabled legs: 0.15u fingers, the legs' enable lengths 0.13u..0.38u
XPI    p    b    pe   vdd  sg13_lv_pmos w=1.8u  l=0.13u ng=12
XNI    p    b    ne   vss  sg13_lv_nmos w=1.8u  l=0.13u ng=12
XNE    ne   vdd  vss  vss  sg13_lv_nmos w=1.8u  l=0.91u ng=12 $ the legs' enable lengths 0.5u..1.83u, 1/L averaged
XPD    p    vdd  vdd  vdd  sg13_lv_pmos w=11u   l=0.13u ng=1  $ off: drains of the disabled legs, one finger as theirs
XND    p    vss  vss  vss  sg13_lv_nmos w=5.5u  l=0.13u ng=1  $ off: 12u/6u made o's edges 0.7 ps slow at ss
Cwp    p    vss  4f                                          $ to the four drivers, ~40 um

* ---- drivers: the unit's output inverter, into a unit's output wire
XPO1   o1   p    vdd  vdd  sg13_lv_pmos w=2u    l=0.13u ng=2  $ U1: as the unit's XPO
XNO1   o1   p    vss  vss  sg13_lv_nmos w=1u    l=0.13u ng=2  $ as the unit's XNO
XPO2   o2   p    vdd  vdd  sg13_lv_pmos w=2u    l=0.13u ng=2  $ US
XNO2   o2   p    vss  vss  sg13_lv_nmos w=1u    l=0.13u ng=2
XPO3   o3   p    vdd  vdd  sg13_lv_pmos w=2u    l=0.13u ng=2  $ PD.ck
XNO3   o3   p    vss  vss  sg13_lv_nmos w=1u    l=0.13u ng=2
XPO4   o4   p    vdd  vdd  sg13_lv_pmos w=2u    l=0.13u ng=2  $ clk0 buffer
XNO4   o4   p    vss  vss  sg13_lv_nmos w=1u    l=0.13u ng=2
Cw1    o1   vss  6f                                          $ a unit's output hop, 2 fF + 4 fF in the top
Cw2    o2   vss  6f                                          $ matched routes
Cw3    o3   vss  6f
Cw4    o4   vss  6f

* ---- divider tap: two stages keep the divider off node a's timing
XPT1   ab   a    vdd  vdd  sg13_lv_pmos w=2.2u  l=0.13u ng=1  $ light isolation stage
XNT1   ab   a    vss  vss  sg13_lv_nmos w=1u    l=0.13u ng=1
XPT2   ob   ab   vdd  vdd  sg13_lv_pmos w=2.2u  l=0.13u ng=1  $ the divider's 3 um of clock gates and wire
XNT2   ob   ab   vss  vss  sg13_lv_nmos w=1u    l=0.13u ng=1
Cwob   ob   vss  10f                                         $ ~50 um to the divider
.ends ametap_rx
