* ametap_div8: divide-by-8 of the receiver's inverted clock, three TSPC toggle stages.
* Architecture, blocks table (divider): 350-700 MHz in, q = clk_div 50-75 MHz (at 400-600 MHz),
* no reset (a ripple toggle counter has no illegal state), <= 0.15 mW.
*
* Each stage is a positive-edge TSPC D flip-flop (Yuan-Svensson, 9 devices) whose inverted
* output feeds its own D, so it toggles on every rising clock:
*   n1 = not D          while ck is low (p-latch: XP1 D, XP2 ck, XN1 D)
*   n2 = not n1 = D      evaluated while ck is high (precharge XP3 ck, XN2 n1, XN3 ck)
*   qb = not n2 = not D  while ck is high (XP4 n2, XN4 ck, XN5 n2)  -> fed back to D.
* Stage 1 is clocked by ckb, stage 2 by stage 1's qb, stage 3 by stage 2's qb (ripple):
* every stage counts rising edges, so q toggles every 4th rising ckb edge, period 8 T.
* The clock gates of stage 1 (XP2, XP3, XN3, XN4) sum to 3 um, one unit-input load (n 1u + p 2u).
* Two inverters buffer stage 3's dynamic output to the logic's clock pin (few fF + 20 fF wire).
* 31 transistors.
.subckt ametap_div8 ckb q vdd vss
* ---- stage 1: clocked by ckb (up to 700 MHz at ss): sized for speed, clock gates = one UIL ----
XP11  p11 q1  vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ D input pmos (D = q1, the stage's own qb)
XP21  n11 ckb p11 vdd sg13_lv_pmos w=1u l=0.13u ng=1   $ clock gate; 1u of the 3 um UIL budget
XN11  n11 q1  vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ D input nmos, kept small (n1 only follows D while ck low)
XP31  n21 ckb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1   $ precharge n2 while ckb low; 1u of the UIL budget
XN21  n21 n11 m21 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 $ evaluate n2 (two nmos in series: 0.6u each)
XN31  m21 ckb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ clock gate; 0.5u of the UIL budget
XP41  q1  n21 vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 $ output pull-up
XN41  q1  ckb m41 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ clock gate; 0.5u of the UIL budget (sum 3 um)
XN51  m41 n21 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 $ output pull-down, series with XN41
* ---- stage 2: clocked by q1 at half rate: minimum-ish sizes, its clock gates load q1 lightly ----
XP12  p12 q2  vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 $ D input pmos
XP22  n12 q1  p12 vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 $ clock gate
XN12  n12 q2  vss vss sg13_lv_nmos w=0.2u l=0.13u ng=1 $ D input nmos
XP32  n22 q1  vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 $ precharge n2
XN22  n22 n12 m22 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ evaluate
XN32  m22 q1  vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ clock gate
XP42  q2  n22 vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 $ output pull-up
XN42  q2  q1  m42 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ clock gate
XN52  m42 n22 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ output pull-down
* ---- stage 3: clocked by q2 at quarter rate: same sizes as stage 2 ----
XP13  p13 q3  vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 $ D input pmos
XP23  n13 q2  p13 vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 $ clock gate
XN13  n13 q3  vss vss sg13_lv_nmos w=0.2u l=0.13u ng=1 $ D input nmos
XP33  n23 q2  vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 $ precharge n2
XN23  n23 n13 m23 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ evaluate
XN33  m23 q2  vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ clock gate
XP43  q3  n23 vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 $ output pull-up
XN43  q3  q2  m43 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ clock gate
XN53  m43 n23 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ output pull-down
* ---- output buffer: two inverters, taper ~4 into ~25 fF ----
XNb1  q3b q3  vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ small: light load on the dynamic node q3
XPb1  q3b q3  vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ 2:1 p/n
XNb2  q   q3b vss vss sg13_lv_nmos w=1u l=0.13u ng=1   $ drives clock pin + 20 fF wire with ~60 ps edges
XPb2  q   q3b vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1   $ 2:1 p/n
Cwq   q   vss 20f  $ clk_div wire to the logic's clock pin, estimate given in the brief
.ends ametap_div8
