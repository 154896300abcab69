* ============================================================================
* ametap_div8.sp  divide-by-8, three ripple TSPC toggle stages
* ============================================================================
* Each stage is a rising-edge TSPC flip-flop whose inverted output is its own D; stage 1 takes
* ckb, stages 2 and 3 the stage before. No reset: a toggle counter has no illegal state. Sizes
* from the div8 bench (benches/div8.py), 350 to 700 MHz at every corner and both ends of ff and ss.
.subckt ametap_div8 ckb q vdd vss

* ---- stage 1, on ckb up to 700 MHz ----
XP11   p11 q1  vdd vdd sg13_lv_pmos w=0.6u  l=0.13u ng=1 $ D = q1
XP21   n11 ckb p11 vdd sg13_lv_pmos w=1u    l=0.13u ng=1 $ clock gates 3 um in all: fanout ~1 on ob
XN11   n11 q1  vss vss sg13_lv_nmos w=0.3u  l=0.13u ng=1 $ n1 follows D only while ckb is low
XP31   n21 ckb vdd vdd sg13_lv_pmos w=1u    l=0.13u ng=1 $ precharge n2 while ckb is low
XN21   n21 n11 m21 vss sg13_lv_nmos w=0.6u  l=0.13u ng=1 $ evaluate, two in series
XN31   m21 ckb vss vss sg13_lv_nmos w=0.5u  l=0.13u ng=1
XP41   q1  n21 vdd vdd sg13_lv_pmos w=0.8u  l=0.13u ng=1
XN41   q1  ckb m41 vss sg13_lv_nmos w=0.5u  l=0.13u ng=1
XN51   m41 n21 vss vss sg13_lv_nmos w=0.6u  l=0.13u ng=1

* ---- stage 2, on q1 at half rate: light clock load on q1 ----
XP12   p12 q2  vdd vdd sg13_lv_pmos w=0.4u  l=0.13u ng=1
XP22   n12 q1  p12 vdd sg13_lv_pmos w=0.4u  l=0.13u ng=1
XN12   n12 q2  vss vss sg13_lv_nmos w=0.2u  l=0.13u ng=1
XP32   n22 q1  vdd vdd sg13_lv_pmos w=0.4u  l=0.13u ng=1
XN22   n22 n12 m22 vss sg13_lv_nmos w=0.3u  l=0.13u ng=1
XN32   m22 q1  vss vss sg13_lv_nmos w=0.3u  l=0.13u ng=1
XP42   q2  n22 vdd vdd sg13_lv_pmos w=0.4u  l=0.13u ng=1
XN42   q2  q1  m42 vss sg13_lv_nmos w=0.3u  l=0.13u ng=1
XN52   m42 n22 vss vss sg13_lv_nmos w=0.3u  l=0.13u ng=1

* ---- stage 3, on q2 at quarter rate ----
* At 350 MHz its nodes hold for up to 5.7 ns; the bench runs ff at 125 C for that leakage.
XP13   p13 q3  vdd vdd sg13_lv_pmos w=0.4u  l=0.13u ng=1
XP23   n13 q2  p13 vdd sg13_lv_pmos w=0.4u  l=0.13u ng=1
XN13   n13 q3  vss vss sg13_lv_nmos w=0.2u  l=0.13u ng=1
XP33   n23 q2  vdd vdd sg13_lv_pmos w=0.4u  l=0.13u ng=1
XN23   n23 n13 m23 vss sg13_lv_nmos w=0.3u  l=0.13u ng=1
XN33   m23 q2  vss vss sg13_lv_nmos w=0.3u  l=0.13u ng=1
XP43   q3  n23 vdd vdd sg13_lv_pmos w=0.4u  l=0.13u ng=1
XN43   q3  q2  m43 vss sg13_lv_nmos w=0.3u  l=0.13u ng=1
XN53   m43 n23 vss vss sg13_lv_nmos w=0.3u  l=0.13u ng=1

* ---- output buffer: taper ~4 into the clock pin and wire ----
XNb1   q3b q3  vss vss sg13_lv_nmos w=0.3u  l=0.13u ng=1 $ light load on the dynamic node q3
XPb1   q3b q3  vdd vdd sg13_lv_pmos w=0.6u  l=0.13u ng=1
XNb2   q   q3b vss vss sg13_lv_nmos w=1u    l=0.13u ng=1 $ ~60 ps edges into 25 fF
XPb2   q   q3b vdd vdd sg13_lv_pmos w=2u    l=0.13u ng=1
Cwq    q   vss 20f                                       $ clk_div to the logic's clock pin, ~100 um
.ends ametap_div8
