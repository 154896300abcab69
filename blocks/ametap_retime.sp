* ============================================================================
* ametap_retime.sp  slave code retimer: split capture, toggle synchroniser
* ============================================================================
* Two capture clocks. ckf is the clk90 buffer's tap: it falls when the slave unit's output
* rises, and that edge captures the fine word. ckc is the slave's coarse-line output through
* the unit's clock inverter: it falls when the coarse line's output rises, 180 to 350 ps ahead
* of ckf at ss, and that edge captures the coarse word, early enough for the falling edge to
* find the new selects settled at every element it reaches. Three flops on ckf take ld: q1, q2
* synchronise it and q3 keeps the last value seen, so en = q2 xor q3 is high for one ckf cycle
* after each toggle, changing just after a falling ckf. Each capture clock has its own enable
* latch, open while its clock is high (its idle phase): en changes while both latches are
* closed, each latch takes it before its own next capture edge, and both halves of a word load
* at the same slave edge, coarse first. On a falling capture clock its pulse pair rises (p, pc)
* and falls (pb, pbc) for the clock's low phase, and every bit's transmission gate drives its
* code pin from a static copy of the logic's word. A weak keeper holds each pin between loads.
* rst_n clears the flops and both latches and pulls every pin low asynchronously. Each bit
* cell sits at its code pin along the slave unit; each pulse pair runs past its 16 cells.
.subckt ametap_retime ckc ckf ld rst_n c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14 c15
+ t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15
+ cq0 cq1 cq2 cq3 cq4 cq5 cq6 cq7 cq8 cq9 cq10 cq11 cq12 cq13 cq14 cq15
+ tq0 tq1 tq2 tq3 tq4 tq5 tq6 tq7 tq8 tq9 tq10 tq11 tq12 tq13 tq14 tq15 vdd vss

* ---- fine clock input, the only load on the tap (the clk0 buffer's tap carries a copy)
XPCK     ckn     ckf     vdd     vdd  sg13_lv_pmos w=1.8u  l=0.13u ng=1               $ fast rise of ckn: starts the load pulse
XNCK     ckn     ckf     vss     vss  sg13_lv_nmos w=0.5u  l=0.13u ng=1               $ small: ckn falls when ckf rises, ending the pulse
XPCF     cf      ckn     vdd     vdd  sg13_lv_pmos w=0.6u  l=0.13u ng=1               $ flop and fine latch clock, true
XNCF     cf      ckn     vss     vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1
XPCB     cfb     cf      vdd     vdd  sg13_lv_pmos w=0.6u  l=0.13u ng=1               $ flop and fine latch clock, complement
XNCB     cfb     cf      vss     vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1

* ---- coarse clock input, the only load on ckc (each master unit's ckc carries a copy)
XPKC     kn      ckc     vdd     vdd  sg13_lv_pmos w=1.8u  l=0.13u ng=1               $ as XPCK: fast rise of kn starts the coarse pulse
XNKC     kn      ckc     vss     vss  sg13_lv_nmos w=0.5u  l=0.13u ng=1               $ as XNCK
XPKF     kf      kn      vdd     vdd  sg13_lv_pmos w=0.6u  l=0.13u ng=1               $ coarse latch clock, true
XNKF     kf      kn      vss     vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1
XPKB     kfb     kf      vdd     vdd  sg13_lv_pmos w=0.6u  l=0.13u ng=1               $ coarse latch clock, complement
XNKB     kfb     kf      vss     vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1

* ---- reset
XPR1     rst     rst_n   vdd     vdd  sg13_lv_pmos w=2u    l=0.13u ng=1               $ 32 pin pulldowns, 3 flops and the spine, ~45 fF
XNR1     rst     rst_n   vss     vss  sg13_lv_nmos w=1u    l=0.13u ng=1
XPR2     rstn_i  rst     vdd     vdd  sg13_lv_pmos w=0.6u  l=0.13u ng=1               $ the three master NANDs and both latches
XNR2     rstn_i  rst     vss     vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1

* ---- flop 1: q1 <= ld on the falling ckf, cleared by rst
XNM1     ld      cf      mx1     vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1               $ master gate, open while ckf is high
XPM1     ld      cfb     mx1     vdd  sg13_lv_pmos w=0.3u  l=0.13u ng=1
XPMY1a   my1     mx1     vdd     vdd  sg13_lv_pmos w=0.4u  l=0.13u ng=1               $ master NAND: my = 1 in reset
XPMY1b   my1     rstn_i  vdd     vdd  sg13_lv_pmos w=0.4u  l=0.13u ng=1
XNMY1a   my1     mx1     ms1     vss  sg13_lv_nmos w=0.4u  l=0.13u ng=1
XNMY1b   ms1     rstn_i  vss     vss  sg13_lv_nmos w=0.4u  l=0.13u ng=1
XPMK1a   mkp1    cf      vdd     vdd  sg13_lv_pmos w=0.15u l=0.13u ng=1               $ master keeper, on while ckf is low
XPMK1b   mx1     my1     mkp1    vdd  sg13_lv_pmos w=0.15u l=0.13u ng=1
XNMK1b   mx1     my1     mkn1    vss  sg13_lv_nmos w=0.15u l=0.13u ng=1
XNMK1a   mkn1    cfb     vss     vss  sg13_lv_nmos w=0.15u l=0.13u ng=1
XNS1     my1     cfb     sx1     vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1               $ slave gate, open while ckf is low
XPS1     my1     cf      sx1     vdd  sg13_lv_pmos w=0.3u  l=0.13u ng=1
XPSY1a   ssp1    rst     vdd     vdd  sg13_lv_pmos w=0.8u  l=0.13u ng=1               $ slave NOR: q = 0 in reset; sx holds not q
XPSY1b   q1      sx1     ssp1    vdd  sg13_lv_pmos w=0.8u  l=0.13u ng=1
XNSY1a   q1      sx1     vss     vss  sg13_lv_nmos w=0.4u  l=0.13u ng=1
XNSY1b   q1      rst     vss     vss  sg13_lv_nmos w=0.4u  l=0.13u ng=1
XPSK1a   skp1    cfb     vdd     vdd  sg13_lv_pmos w=0.15u l=0.13u ng=1               $ slave keeper, on while ckf is high
XPSK1b   sx1     q1      skp1    vdd  sg13_lv_pmos w=0.15u l=0.13u ng=1
XNSK1b   sx1     q1      skn1    vss  sg13_lv_nmos w=0.15u l=0.13u ng=1
XNSK1a   skn1    cf      vss     vss  sg13_lv_nmos w=0.15u l=0.13u ng=1

* ---- flop 2: q2 <= q1 on the falling ckf, cleared by rst
XNM2     q1      cf      mx2     vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1               $ master gate, open while ckf is high
XPM2     q1      cfb     mx2     vdd  sg13_lv_pmos w=0.3u  l=0.13u ng=1
XPMY2a   my2     mx2     vdd     vdd  sg13_lv_pmos w=0.4u  l=0.13u ng=1               $ master NAND: my = 1 in reset
XPMY2b   my2     rstn_i  vdd     vdd  sg13_lv_pmos w=0.4u  l=0.13u ng=1
XNMY2a   my2     mx2     ms2     vss  sg13_lv_nmos w=0.4u  l=0.13u ng=1
XNMY2b   ms2     rstn_i  vss     vss  sg13_lv_nmos w=0.4u  l=0.13u ng=1
XPMK2a   mkp2    cf      vdd     vdd  sg13_lv_pmos w=0.15u l=0.13u ng=1               $ master keeper, on while ckf is low
XPMK2b   mx2     my2     mkp2    vdd  sg13_lv_pmos w=0.15u l=0.13u ng=1
XNMK2b   mx2     my2     mkn2    vss  sg13_lv_nmos w=0.15u l=0.13u ng=1
XNMK2a   mkn2    cfb     vss     vss  sg13_lv_nmos w=0.15u l=0.13u ng=1
XNS2     my2     cfb     sx2     vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1               $ slave gate, open while ckf is low
XPS2     my2     cf      sx2     vdd  sg13_lv_pmos w=0.3u  l=0.13u ng=1
XPSY2a   ssp2    rst     vdd     vdd  sg13_lv_pmos w=0.8u  l=0.13u ng=1               $ slave NOR: q = 0 in reset; sx holds not q
XPSY2b   q2      sx2     ssp2    vdd  sg13_lv_pmos w=0.8u  l=0.13u ng=1
XNSY2a   q2      sx2     vss     vss  sg13_lv_nmos w=0.4u  l=0.13u ng=1
XNSY2b   q2      rst     vss     vss  sg13_lv_nmos w=0.4u  l=0.13u ng=1
XPSK2a   skp2    cfb     vdd     vdd  sg13_lv_pmos w=0.15u l=0.13u ng=1               $ slave keeper, on while ckf is high
XPSK2b   sx2     q2      skp2    vdd  sg13_lv_pmos w=0.15u l=0.13u ng=1
XNSK2b   sx2     q2      skn2    vss  sg13_lv_nmos w=0.15u l=0.13u ng=1
XNSK2a   skn2    cf      vss     vss  sg13_lv_nmos w=0.15u l=0.13u ng=1

* ---- flop 3: q3 <= q2 on the falling ckf, cleared by rst
XNM3     q2      cf      mx3     vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1               $ master gate, open while ckf is high
XPM3     q2      cfb     mx3     vdd  sg13_lv_pmos w=0.3u  l=0.13u ng=1
XPMY3a   my3     mx3     vdd     vdd  sg13_lv_pmos w=0.4u  l=0.13u ng=1               $ master NAND: my = 1 in reset
XPMY3b   my3     rstn_i  vdd     vdd  sg13_lv_pmos w=0.4u  l=0.13u ng=1
XNMY3a   my3     mx3     ms3     vss  sg13_lv_nmos w=0.4u  l=0.13u ng=1
XNMY3b   ms3     rstn_i  vss     vss  sg13_lv_nmos w=0.4u  l=0.13u ng=1
XPMK3a   mkp3    cf      vdd     vdd  sg13_lv_pmos w=0.15u l=0.13u ng=1               $ master keeper, on while ckf is low
XPMK3b   mx3     my3     mkp3    vdd  sg13_lv_pmos w=0.15u l=0.13u ng=1
XNMK3b   mx3     my3     mkn3    vss  sg13_lv_nmos w=0.15u l=0.13u ng=1
XNMK3a   mkn3    cfb     vss     vss  sg13_lv_nmos w=0.15u l=0.13u ng=1
XNS3     my3     cfb     sx3     vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1               $ slave gate, open while ckf is low
XPS3     my3     cf      sx3     vdd  sg13_lv_pmos w=0.3u  l=0.13u ng=1
XPSY3a   ssp3    rst     vdd     vdd  sg13_lv_pmos w=0.8u  l=0.13u ng=1               $ slave NOR: q = 0 in reset; sx holds not q
XPSY3b   q3      sx3     ssp3    vdd  sg13_lv_pmos w=0.8u  l=0.13u ng=1
XNSY3a   q3      sx3     vss     vss  sg13_lv_nmos w=0.4u  l=0.13u ng=1
XNSY3b   q3      rst     vss     vss  sg13_lv_nmos w=0.4u  l=0.13u ng=1
XPSK3a   skp3    cfb     vdd     vdd  sg13_lv_pmos w=0.15u l=0.13u ng=1               $ slave keeper, on while ckf is high
XPSK3b   sx3     q3      skp3    vdd  sg13_lv_pmos w=0.15u l=0.13u ng=1
XNSK3b   sx3     q3      skn3    vss  sg13_lv_nmos w=0.15u l=0.13u ng=1
XNSK3a   skn3    cf      vss     vss  sg13_lv_nmos w=0.15u l=0.13u ng=1

* ---- load enable: en_n = not (q2 xor q3), an AOI22 on q2, q3 and the slaves' sx = not q
XPX1     xa      q2      vdd     vdd  sg13_lv_pmos w=0.6u  l=0.13u ng=1               $ settles in the low phase of ckf; drives both latch gates
XPX2     xa      sx3     vdd     vdd  sg13_lv_pmos w=0.6u  l=0.13u ng=1
XPX3     en_n    sx2     xa      vdd  sg13_lv_pmos w=0.6u  l=0.13u ng=1
XPX4     en_n    q3      xa      vdd  sg13_lv_pmos w=0.6u  l=0.13u ng=1
XNX1     en_n    q2      xb      vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1
XNX2     xb      sx3     vss     vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1
XNX3     en_n    sx2     xc      vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1
XNX4     xc      q3      vss     vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1

* ---- fine enable latch, open while ckf is high: en_l moves only between fine pulses
XNL      en_n    cf      lx      vss  sg13_lv_nmos w=0.6u  l=0.13u ng=1               $ latch gate, open while ckf is high
XPL      en_n    cfb     lx      vdd  sg13_lv_pmos w=0.6u  l=0.13u ng=1
XPEN     en_l    lx      vdd     vdd  sg13_lv_pmos w=2u    l=0.13u ng=1               $ drives both fine pulse footers, ~30 fF
XNEN     en_l    lx      vss     vss  sg13_lv_nmos w=1u    l=0.13u ng=1
XPLK1    lkp     cf      vdd     vdd  sg13_lv_pmos w=0.15u l=0.13u ng=1               $ latch keeper, on while ckf is low
XPLK2    lx      en_l    lkp     vdd  sg13_lv_pmos w=0.15u l=0.13u ng=1
XNLK2    lx      en_l    lkn     vss  sg13_lv_nmos w=0.15u l=0.13u ng=1
XNLK1    lkn     cfb     vss     vss  sg13_lv_nmos w=0.15u l=0.13u ng=1
XPLR     lx      rstn_i  vdd     vdd  sg13_lv_pmos w=0.3u  l=0.13u ng=1               $ reset: en_l = 0 at once

* ---- coarse enable latch, open while ckc is high: en_lc moves only between coarse pulses
* en changes one flop delay after ckf falls, 180 ps or more after ckc fell, with this latch
* closed since kf fell two inverters after ckc: it takes en when ckc rises, at least a quarter
* period before the coarse capture edge of the period in which ckf captures.
XNLC     en_n    kf      lxc     vss  sg13_lv_nmos w=0.6u  l=0.13u ng=1               $ latch gate, open while ckc is high
XPLC     en_n    kfb     lxc     vdd  sg13_lv_pmos w=0.6u  l=0.13u ng=1
XPENC    en_lc   lxc     vdd     vdd  sg13_lv_pmos w=1.4u  l=0.13u ng=1               $ coarse footers, ~20 fF; settles in ckc's high phase
XNENC    en_lc   lxc     vss     vss  sg13_lv_nmos w=0.7u  l=0.13u ng=1
XPLKC1   lkpc    kf      vdd     vdd  sg13_lv_pmos w=0.15u l=0.13u ng=1               $ latch keeper, on while ckc is low
XPLKC2   lxc     en_lc   lkpc    vdd  sg13_lv_pmos w=0.15u l=0.13u ng=1
XNLKC2   lxc     en_lc   lknc    vss  sg13_lv_nmos w=0.15u l=0.13u ng=1
XNLKC1   lknc    kfb     vss     vss  sg13_lv_nmos w=0.15u l=0.13u ng=1
XPLRC    lxc     rstn_i  vdd     vdd  sg13_lv_pmos w=0.3u  l=0.13u ng=1               $ reset: en_lc = 0 at once

* ---- fine load pulse: pb = not (ckn and en_l) for the pmos gates, p = ckn and en_l for the nmos gates
XPG1     pb      ckn     vdd     vdd  sg13_lv_pmos w=0.6u  l=0.13u ng=1               $ restores pb at the end of the pulse; slow is harmless
XPG2     pb      en_l    vdd     vdd  sg13_lv_pmos w=0.3u  l=0.13u ng=1               $ holds pb high between loads
XNG1     pb      ckn     ng1     vss  sg13_lv_nmos w=6u    l=0.13u ng=3               $ pb falls one stage after ckn rises; kept as the clk0 copy's
XNG2     ng1     en_l    vss     vss  sg13_lv_nmos w=12u   l=0.13u ng=6               $ footer on the static en_l, wide: little of the stack
XPH1     pa      ckn     vdd     vdd  sg13_lv_pmos w=0.4u  l=0.13u ng=1               $ p has its own light NAND, so it does not wait for pb
XPH2     pa      en_l    vdd     vdd  sg13_lv_pmos w=0.3u  l=0.13u ng=1
XNH1     pa      ckn     nh1     vss  sg13_lv_nmos w=2u    l=0.13u ng=1
XNH2     nh1     en_l    vss     vss  sg13_lv_nmos w=4u    l=0.13u ng=2
XPP      p       pa      vdd     vdd  sg13_lv_pmos w=6u    l=0.13u ng=3               $ p rises two stages after ckn: 16 gate nmos
XNP      p       pa      vss     vss  sg13_lv_nmos w=0.4u  l=0.13u ng=1               $ p falls at the end of the pulse; slow is harmless
Cwp      p       vss     6f             $ spine past the 16 fine bit cells (~30 um, estimate)
Cwpb     pb      vss     6f             $ as p

* ---- coarse load pulse: pbc = not (kn and en_lc), pc = kn and en_lc, as the fine pulse
XPQ1     pbc     kn      vdd     vdd  sg13_lv_pmos w=0.6u  l=0.13u ng=1               $ restores pbc at the end of the pulse; slow is harmless
XPQ2     pbc     en_lc   vdd     vdd  sg13_lv_pmos w=0.3u  l=0.13u ng=1               $ holds pbc high between loads
XNQ1     pbc     kn      nq1     vss  sg13_lv_nmos w=6u    l=0.13u ng=3               $ pbc falls one stage after kn rises: 16 gate pmos of 1.5u
XNQ2     nq1     en_lc   vss     vss  sg13_lv_nmos w=12u   l=0.13u ng=6               $ footer on the static en_lc, wide: little of the stack
XPJ1     pac     kn      vdd     vdd  sg13_lv_pmos w=0.4u  l=0.13u ng=1               $ pc has its own light NAND, as p
XPJ2     pac     en_lc   vdd     vdd  sg13_lv_pmos w=0.3u  l=0.13u ng=1
XNJ1     pac     kn      nj1     vss  sg13_lv_nmos w=2u    l=0.13u ng=1
XNJ2     nj1     en_lc   vss     vss  sg13_lv_nmos w=4u    l=0.13u ng=2
XPPC     pc      pac     vdd     vdd  sg13_lv_pmos w=6u    l=0.13u ng=3               $ pc rises two stages after kn: 16 gate nmos of 0.6u
XNPC     pc      pac     vss     vss  sg13_lv_nmos w=0.4u  l=0.13u ng=1               $ pc falls at the end of the pulse; slow is harmless
Cwpc     pc      vss     6f             $ spine past the 16 coarse bit cells (~30 um, estimate)
Cwpbc    pbc     vss     6f             $ as pc
Cwrst    rst     vss     12f            $ reset spine past all 32 cells (~60 um, estimate)

* ---- bit c0 -> cq0
XPDc0    dbc0    c0      vdd     vdd  sg13_lv_pmos w=0.6u  l=0.13u ng=1               $ static copy of the logic's bit
XNDc0    dbc0    c0      vss     vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1
XPEc0    ddc0    dbc0    vdd     vdd  sg13_lv_pmos w=3u    l=0.13u ng=2               $ drives the pin through the gate: coarse pin ~10 fF
XNEc0    ddc0    dbc0    vss     vss  sg13_lv_nmos w=1.5u  l=0.13u ng=1
XNTc0    ddc0    pc      cq0     vss  sg13_lv_nmos w=0.6u  l=0.13u ng=1               $ transmission gate, open for the pulse
XPTc0    ddc0    pbc     cq0     vdd  sg13_lv_pmos w=1.5u  l=0.13u ng=1
XPKc0    kqc0    cq0     vdd     vdd  sg13_lv_pmos w=0.15u l=0.13u ng=1               $ keeper, minimum
XNKc0    kqc0    cq0     vss     vss  sg13_lv_nmos w=0.15u l=0.13u ng=1
XPWc0    cq0     kqc0    vdd     vdd  sg13_lv_pmos w=0.15u l=1u    ng=1               $ weak: the gate overrides it
XNWc0    cq0     kqc0    vss     vss  sg13_lv_nmos w=0.15u l=1u    ng=1
XNRc0    cq0     rst     vss     vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1               $ asynchronous clear
Cwcq0    cq0     vss     2f             $ to the code pin (~10 um, estimate)

* ---- bit c1 -> cq1
XPDc1    dbc1    c1      vdd     vdd  sg13_lv_pmos w=0.6u  l=0.13u ng=1
XNDc1    dbc1    c1      vss     vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1
XPEc1    ddc1    dbc1    vdd     vdd  sg13_lv_pmos w=3u    l=0.13u ng=2
XNEc1    ddc1    dbc1    vss     vss  sg13_lv_nmos w=1.5u  l=0.13u ng=1
XNTc1    ddc1    pc      cq1     vss  sg13_lv_nmos w=0.6u  l=0.13u ng=1
XPTc1    ddc1    pbc     cq1     vdd  sg13_lv_pmos w=1.5u  l=0.13u ng=1
XPKc1    kqc1    cq1     vdd     vdd  sg13_lv_pmos w=0.15u l=0.13u ng=1
XNKc1    kqc1    cq1     vss     vss  sg13_lv_nmos w=0.15u l=0.13u ng=1
XPWc1    cq1     kqc1    vdd     vdd  sg13_lv_pmos w=0.15u l=1u    ng=1
XNWc1    cq1     kqc1    vss     vss  sg13_lv_nmos w=0.15u l=1u    ng=1
XNRc1    cq1     rst     vss     vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1
Cwcq1    cq1     vss     2f

* ---- bit c2 -> cq2
XPDc2    dbc2    c2      vdd     vdd  sg13_lv_pmos w=0.6u  l=0.13u ng=1
XNDc2    dbc2    c2      vss     vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1
XPEc2    ddc2    dbc2    vdd     vdd  sg13_lv_pmos w=3u    l=0.13u ng=2
XNEc2    ddc2    dbc2    vss     vss  sg13_lv_nmos w=1.5u  l=0.13u ng=1
XNTc2    ddc2    pc      cq2     vss  sg13_lv_nmos w=0.6u  l=0.13u ng=1
XPTc2    ddc2    pbc     cq2     vdd  sg13_lv_pmos w=1.5u  l=0.13u ng=1
XPKc2    kqc2    cq2     vdd     vdd  sg13_lv_pmos w=0.15u l=0.13u ng=1
XNKc2    kqc2    cq2     vss     vss  sg13_lv_nmos w=0.15u l=0.13u ng=1
XPWc2    cq2     kqc2    vdd     vdd  sg13_lv_pmos w=0.15u l=1u    ng=1
XNWc2    cq2     kqc2    vss     vss  sg13_lv_nmos w=0.15u l=1u    ng=1
XNRc2    cq2     rst     vss     vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1
Cwcq2    cq2     vss     2f

* ---- bit c3 -> cq3
XPDc3    dbc3    c3      vdd     vdd  sg13_lv_pmos w=0.6u  l=0.13u ng=1
XNDc3    dbc3    c3      vss     vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1
XPEc3    ddc3    dbc3    vdd     vdd  sg13_lv_pmos w=3u    l=0.13u ng=2
XNEc3    ddc3    dbc3    vss     vss  sg13_lv_nmos w=1.5u  l=0.13u ng=1
XNTc3    ddc3    pc      cq3     vss  sg13_lv_nmos w=0.6u  l=0.13u ng=1
XPTc3    ddc3    pbc     cq3     vdd  sg13_lv_pmos w=1.5u  l=0.13u ng=1
XPKc3    kqc3    cq3     vdd     vdd  sg13_lv_pmos w=0.15u l=0.13u ng=1
XNKc3    kqc3    cq3     vss     vss  sg13_lv_nmos w=0.15u l=0.13u ng=1
XPWc3    cq3     kqc3    vdd     vdd  sg13_lv_pmos w=0.15u l=1u    ng=1
XNWc3    cq3     kqc3    vss     vss  sg13_lv_nmos w=0.15u l=1u    ng=1
XNRc3    cq3     rst     vss     vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1
Cwcq3    cq3     vss     2f

* ---- bit c4 -> cq4
XPDc4    dbc4    c4      vdd     vdd  sg13_lv_pmos w=0.6u  l=0.13u ng=1
XNDc4    dbc4    c4      vss     vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1
XPEc4    ddc4    dbc4    vdd     vdd  sg13_lv_pmos w=3u    l=0.13u ng=2
XNEc4    ddc4    dbc4    vss     vss  sg13_lv_nmos w=1.5u  l=0.13u ng=1
XNTc4    ddc4    pc      cq4     vss  sg13_lv_nmos w=0.6u  l=0.13u ng=1
XPTc4    ddc4    pbc     cq4     vdd  sg13_lv_pmos w=1.5u  l=0.13u ng=1
XPKc4    kqc4    cq4     vdd     vdd  sg13_lv_pmos w=0.15u l=0.13u ng=1
XNKc4    kqc4    cq4     vss     vss  sg13_lv_nmos w=0.15u l=0.13u ng=1
XPWc4    cq4     kqc4    vdd     vdd  sg13_lv_pmos w=0.15u l=1u    ng=1
XNWc4    cq4     kqc4    vss     vss  sg13_lv_nmos w=0.15u l=1u    ng=1
XNRc4    cq4     rst     vss     vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1
Cwcq4    cq4     vss     2f

* ---- bit c5 -> cq5
XPDc5    dbc5    c5      vdd     vdd  sg13_lv_pmos w=0.6u  l=0.13u ng=1
XNDc5    dbc5    c5      vss     vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1
XPEc5    ddc5    dbc5    vdd     vdd  sg13_lv_pmos w=3u    l=0.13u ng=2
XNEc5    ddc5    dbc5    vss     vss  sg13_lv_nmos w=1.5u  l=0.13u ng=1
XNTc5    ddc5    pc      cq5     vss  sg13_lv_nmos w=0.6u  l=0.13u ng=1
XPTc5    ddc5    pbc     cq5     vdd  sg13_lv_pmos w=1.5u  l=0.13u ng=1
XPKc5    kqc5    cq5     vdd     vdd  sg13_lv_pmos w=0.15u l=0.13u ng=1
XNKc5    kqc5    cq5     vss     vss  sg13_lv_nmos w=0.15u l=0.13u ng=1
XPWc5    cq5     kqc5    vdd     vdd  sg13_lv_pmos w=0.15u l=1u    ng=1
XNWc5    cq5     kqc5    vss     vss  sg13_lv_nmos w=0.15u l=1u    ng=1
XNRc5    cq5     rst     vss     vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1
Cwcq5    cq5     vss     2f

* ---- bit c6 -> cq6
XPDc6    dbc6    c6      vdd     vdd  sg13_lv_pmos w=0.6u  l=0.13u ng=1
XNDc6    dbc6    c6      vss     vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1
XPEc6    ddc6    dbc6    vdd     vdd  sg13_lv_pmos w=3u    l=0.13u ng=2
XNEc6    ddc6    dbc6    vss     vss  sg13_lv_nmos w=1.5u  l=0.13u ng=1
XNTc6    ddc6    pc      cq6     vss  sg13_lv_nmos w=0.6u  l=0.13u ng=1
XPTc6    ddc6    pbc     cq6     vdd  sg13_lv_pmos w=1.5u  l=0.13u ng=1
XPKc6    kqc6    cq6     vdd     vdd  sg13_lv_pmos w=0.15u l=0.13u ng=1
XNKc6    kqc6    cq6     vss     vss  sg13_lv_nmos w=0.15u l=0.13u ng=1
XPWc6    cq6     kqc6    vdd     vdd  sg13_lv_pmos w=0.15u l=1u    ng=1
XNWc6    cq6     kqc6    vss     vss  sg13_lv_nmos w=0.15u l=1u    ng=1
XNRc6    cq6     rst     vss     vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1
Cwcq6    cq6     vss     2f

* ---- bit c7 -> cq7
XPDc7    dbc7    c7      vdd     vdd  sg13_lv_pmos w=0.6u  l=0.13u ng=1
XNDc7    dbc7    c7      vss     vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1
XPEc7    ddc7    dbc7    vdd     vdd  sg13_lv_pmos w=3u    l=0.13u ng=2
XNEc7    ddc7    dbc7    vss     vss  sg13_lv_nmos w=1.5u  l=0.13u ng=1
XNTc7    ddc7    pc      cq7     vss  sg13_lv_nmos w=0.6u  l=0.13u ng=1
XPTc7    ddc7    pbc     cq7     vdd  sg13_lv_pmos w=1.5u  l=0.13u ng=1
XPKc7    kqc7    cq7     vdd     vdd  sg13_lv_pmos w=0.15u l=0.13u ng=1
XNKc7    kqc7    cq7     vss     vss  sg13_lv_nmos w=0.15u l=0.13u ng=1
XPWc7    cq7     kqc7    vdd     vdd  sg13_lv_pmos w=0.15u l=1u    ng=1
XNWc7    cq7     kqc7    vss     vss  sg13_lv_nmos w=0.15u l=1u    ng=1
XNRc7    cq7     rst     vss     vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1
Cwcq7    cq7     vss     2f

* ---- bit c8 -> cq8
XPDc8    dbc8    c8      vdd     vdd  sg13_lv_pmos w=0.6u  l=0.13u ng=1
XNDc8    dbc8    c8      vss     vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1
XPEc8    ddc8    dbc8    vdd     vdd  sg13_lv_pmos w=3u    l=0.13u ng=2
XNEc8    ddc8    dbc8    vss     vss  sg13_lv_nmos w=1.5u  l=0.13u ng=1
XNTc8    ddc8    pc      cq8     vss  sg13_lv_nmos w=0.6u  l=0.13u ng=1
XPTc8    ddc8    pbc     cq8     vdd  sg13_lv_pmos w=1.5u  l=0.13u ng=1
XPKc8    kqc8    cq8     vdd     vdd  sg13_lv_pmos w=0.15u l=0.13u ng=1
XNKc8    kqc8    cq8     vss     vss  sg13_lv_nmos w=0.15u l=0.13u ng=1
XPWc8    cq8     kqc8    vdd     vdd  sg13_lv_pmos w=0.15u l=1u    ng=1
XNWc8    cq8     kqc8    vss     vss  sg13_lv_nmos w=0.15u l=1u    ng=1
XNRc8    cq8     rst     vss     vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1
Cwcq8    cq8     vss     2f

* ---- bit c9 -> cq9
XPDc9    dbc9    c9      vdd     vdd  sg13_lv_pmos w=0.6u  l=0.13u ng=1
XNDc9    dbc9    c9      vss     vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1
XPEc9    ddc9    dbc9    vdd     vdd  sg13_lv_pmos w=3u    l=0.13u ng=2
XNEc9    ddc9    dbc9    vss     vss  sg13_lv_nmos w=1.5u  l=0.13u ng=1
XNTc9    ddc9    pc      cq9     vss  sg13_lv_nmos w=0.6u  l=0.13u ng=1
XPTc9    ddc9    pbc     cq9     vdd  sg13_lv_pmos w=1.5u  l=0.13u ng=1
XPKc9    kqc9    cq9     vdd     vdd  sg13_lv_pmos w=0.15u l=0.13u ng=1
XNKc9    kqc9    cq9     vss     vss  sg13_lv_nmos w=0.15u l=0.13u ng=1
XPWc9    cq9     kqc9    vdd     vdd  sg13_lv_pmos w=0.15u l=1u    ng=1
XNWc9    cq9     kqc9    vss     vss  sg13_lv_nmos w=0.15u l=1u    ng=1
XNRc9    cq9     rst     vss     vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1
Cwcq9    cq9     vss     2f

* ---- bit c10 -> cq10
XPDc10   dbc10   c10     vdd     vdd  sg13_lv_pmos w=0.6u  l=0.13u ng=1
XNDc10   dbc10   c10     vss     vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1
XPEc10   ddc10   dbc10   vdd     vdd  sg13_lv_pmos w=3u    l=0.13u ng=2
XNEc10   ddc10   dbc10   vss     vss  sg13_lv_nmos w=1.5u  l=0.13u ng=1
XNTc10   ddc10   pc      cq10    vss  sg13_lv_nmos w=0.6u  l=0.13u ng=1
XPTc10   ddc10   pbc     cq10    vdd  sg13_lv_pmos w=1.5u  l=0.13u ng=1
XPKc10   kqc10   cq10    vdd     vdd  sg13_lv_pmos w=0.15u l=0.13u ng=1
XNKc10   kqc10   cq10    vss     vss  sg13_lv_nmos w=0.15u l=0.13u ng=1
XPWc10   cq10    kqc10   vdd     vdd  sg13_lv_pmos w=0.15u l=1u    ng=1
XNWc10   cq10    kqc10   vss     vss  sg13_lv_nmos w=0.15u l=1u    ng=1
XNRc10   cq10    rst     vss     vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1
Cwcq10   cq10    vss     2f

* ---- bit c11 -> cq11
XPDc11   dbc11   c11     vdd     vdd  sg13_lv_pmos w=0.6u  l=0.13u ng=1
XNDc11   dbc11   c11     vss     vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1
XPEc11   ddc11   dbc11   vdd     vdd  sg13_lv_pmos w=3u    l=0.13u ng=2
XNEc11   ddc11   dbc11   vss     vss  sg13_lv_nmos w=1.5u  l=0.13u ng=1
XNTc11   ddc11   pc      cq11    vss  sg13_lv_nmos w=0.6u  l=0.13u ng=1
XPTc11   ddc11   pbc     cq11    vdd  sg13_lv_pmos w=1.5u  l=0.13u ng=1
XPKc11   kqc11   cq11    vdd     vdd  sg13_lv_pmos w=0.15u l=0.13u ng=1
XNKc11   kqc11   cq11    vss     vss  sg13_lv_nmos w=0.15u l=0.13u ng=1
XPWc11   cq11    kqc11   vdd     vdd  sg13_lv_pmos w=0.15u l=1u    ng=1
XNWc11   cq11    kqc11   vss     vss  sg13_lv_nmos w=0.15u l=1u    ng=1
XNRc11   cq11    rst     vss     vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1
Cwcq11   cq11    vss     2f

* ---- bit c12 -> cq12
XPDc12   dbc12   c12     vdd     vdd  sg13_lv_pmos w=0.6u  l=0.13u ng=1
XNDc12   dbc12   c12     vss     vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1
XPEc12   ddc12   dbc12   vdd     vdd  sg13_lv_pmos w=3u    l=0.13u ng=2
XNEc12   ddc12   dbc12   vss     vss  sg13_lv_nmos w=1.5u  l=0.13u ng=1
XNTc12   ddc12   pc      cq12    vss  sg13_lv_nmos w=0.6u  l=0.13u ng=1
XPTc12   ddc12   pbc     cq12    vdd  sg13_lv_pmos w=1.5u  l=0.13u ng=1
XPKc12   kqc12   cq12    vdd     vdd  sg13_lv_pmos w=0.15u l=0.13u ng=1
XNKc12   kqc12   cq12    vss     vss  sg13_lv_nmos w=0.15u l=0.13u ng=1
XPWc12   cq12    kqc12   vdd     vdd  sg13_lv_pmos w=0.15u l=1u    ng=1
XNWc12   cq12    kqc12   vss     vss  sg13_lv_nmos w=0.15u l=1u    ng=1
XNRc12   cq12    rst     vss     vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1
Cwcq12   cq12    vss     2f

* ---- bit c13 -> cq13
XPDc13   dbc13   c13     vdd     vdd  sg13_lv_pmos w=0.6u  l=0.13u ng=1
XNDc13   dbc13   c13     vss     vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1
XPEc13   ddc13   dbc13   vdd     vdd  sg13_lv_pmos w=3u    l=0.13u ng=2
XNEc13   ddc13   dbc13   vss     vss  sg13_lv_nmos w=1.5u  l=0.13u ng=1
XNTc13   ddc13   pc      cq13    vss  sg13_lv_nmos w=0.6u  l=0.13u ng=1
XPTc13   ddc13   pbc     cq13    vdd  sg13_lv_pmos w=1.5u  l=0.13u ng=1
XPKc13   kqc13   cq13    vdd     vdd  sg13_lv_pmos w=0.15u l=0.13u ng=1
XNKc13   kqc13   cq13    vss     vss  sg13_lv_nmos w=0.15u l=0.13u ng=1
XPWc13   cq13    kqc13   vdd     vdd  sg13_lv_pmos w=0.15u l=1u    ng=1
XNWc13   cq13    kqc13   vss     vss  sg13_lv_nmos w=0.15u l=1u    ng=1
XNRc13   cq13    rst     vss     vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1
Cwcq13   cq13    vss     2f

* ---- bit c14 -> cq14
XPDc14   dbc14   c14     vdd     vdd  sg13_lv_pmos w=0.6u  l=0.13u ng=1
XNDc14   dbc14   c14     vss     vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1
XPEc14   ddc14   dbc14   vdd     vdd  sg13_lv_pmos w=3u    l=0.13u ng=2
XNEc14   ddc14   dbc14   vss     vss  sg13_lv_nmos w=1.5u  l=0.13u ng=1
XNTc14   ddc14   pc      cq14    vss  sg13_lv_nmos w=0.6u  l=0.13u ng=1
XPTc14   ddc14   pbc     cq14    vdd  sg13_lv_pmos w=1.5u  l=0.13u ng=1
XPKc14   kqc14   cq14    vdd     vdd  sg13_lv_pmos w=0.15u l=0.13u ng=1
XNKc14   kqc14   cq14    vss     vss  sg13_lv_nmos w=0.15u l=0.13u ng=1
XPWc14   cq14    kqc14   vdd     vdd  sg13_lv_pmos w=0.15u l=1u    ng=1
XNWc14   cq14    kqc14   vss     vss  sg13_lv_nmos w=0.15u l=1u    ng=1
XNRc14   cq14    rst     vss     vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1
Cwcq14   cq14    vss     2f

* ---- bit c15 -> cq15
XPDc15   dbc15   c15     vdd     vdd  sg13_lv_pmos w=0.6u  l=0.13u ng=1
XNDc15   dbc15   c15     vss     vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1
XPEc15   ddc15   dbc15   vdd     vdd  sg13_lv_pmos w=3u    l=0.13u ng=2
XNEc15   ddc15   dbc15   vss     vss  sg13_lv_nmos w=1.5u  l=0.13u ng=1
XNTc15   ddc15   pc      cq15    vss  sg13_lv_nmos w=0.6u  l=0.13u ng=1
XPTc15   ddc15   pbc     cq15    vdd  sg13_lv_pmos w=1.5u  l=0.13u ng=1
XPKc15   kqc15   cq15    vdd     vdd  sg13_lv_pmos w=0.15u l=0.13u ng=1
XNKc15   kqc15   cq15    vss     vss  sg13_lv_nmos w=0.15u l=0.13u ng=1
XPWc15   cq15    kqc15   vdd     vdd  sg13_lv_pmos w=0.15u l=1u    ng=1
XNWc15   cq15    kqc15   vss     vss  sg13_lv_nmos w=0.15u l=1u    ng=1
XNRc15   cq15    rst     vss     vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1
Cwcq15   cq15    vss     2f

* ---- bit t0 -> tq0
XPDt0    dbt0    t0      vdd     vdd  sg13_lv_pmos w=0.6u  l=0.13u ng=1               $ static copy of the logic's bit
XNDt0    dbt0    t0      vss     vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1
XPEt0    ddt0    dbt0    vdd     vdd  sg13_lv_pmos w=2u    l=0.13u ng=1               $ fine legs 0-2, pin ~5 fF
XNEt0    ddt0    dbt0    vss     vss  sg13_lv_nmos w=1u    l=0.13u ng=1
XNTt0    ddt0    p       tq0     vss  sg13_lv_nmos w=0.5u  l=0.13u ng=1               $ transmission gate, open for the pulse
XPTt0    ddt0    pb      tq0     vdd  sg13_lv_pmos w=1.2u  l=0.13u ng=1
XPKt0    kqt0    tq0     vdd     vdd  sg13_lv_pmos w=0.15u l=0.13u ng=1               $ keeper, minimum
XNKt0    kqt0    tq0     vss     vss  sg13_lv_nmos w=0.15u l=0.13u ng=1
XPWt0    tq0     kqt0    vdd     vdd  sg13_lv_pmos w=0.15u l=1u    ng=1               $ weak: the gate overrides it
XNWt0    tq0     kqt0    vss     vss  sg13_lv_nmos w=0.15u l=1u    ng=1
XNRt0    tq0     rst     vss     vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1               $ asynchronous clear
Cwtq0    tq0     vss     2f             $ to the code pin (~10 um, estimate)

* ---- bit t1 -> tq1
XPDt1    dbt1    t1      vdd     vdd  sg13_lv_pmos w=0.6u  l=0.13u ng=1
XNDt1    dbt1    t1      vss     vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1
XPEt1    ddt1    dbt1    vdd     vdd  sg13_lv_pmos w=2u    l=0.13u ng=1
XNEt1    ddt1    dbt1    vss     vss  sg13_lv_nmos w=1u    l=0.13u ng=1
XNTt1    ddt1    p       tq1     vss  sg13_lv_nmos w=0.5u  l=0.13u ng=1
XPTt1    ddt1    pb      tq1     vdd  sg13_lv_pmos w=1.2u  l=0.13u ng=1
XPKt1    kqt1    tq1     vdd     vdd  sg13_lv_pmos w=0.15u l=0.13u ng=1
XNKt1    kqt1    tq1     vss     vss  sg13_lv_nmos w=0.15u l=0.13u ng=1
XPWt1    tq1     kqt1    vdd     vdd  sg13_lv_pmos w=0.15u l=1u    ng=1
XNWt1    tq1     kqt1    vss     vss  sg13_lv_nmos w=0.15u l=1u    ng=1
XNRt1    tq1     rst     vss     vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1
Cwtq1    tq1     vss     2f

* ---- bit t2 -> tq2
XPDt2    dbt2    t2      vdd     vdd  sg13_lv_pmos w=0.6u  l=0.13u ng=1
XNDt2    dbt2    t2      vss     vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1
XPEt2    ddt2    dbt2    vdd     vdd  sg13_lv_pmos w=2u    l=0.13u ng=1
XNEt2    ddt2    dbt2    vss     vss  sg13_lv_nmos w=1u    l=0.13u ng=1
XNTt2    ddt2    p       tq2     vss  sg13_lv_nmos w=0.5u  l=0.13u ng=1
XPTt2    ddt2    pb      tq2     vdd  sg13_lv_pmos w=1.2u  l=0.13u ng=1
XPKt2    kqt2    tq2     vdd     vdd  sg13_lv_pmos w=0.15u l=0.13u ng=1
XNKt2    kqt2    tq2     vss     vss  sg13_lv_nmos w=0.15u l=0.13u ng=1
XPWt2    tq2     kqt2    vdd     vdd  sg13_lv_pmos w=0.15u l=1u    ng=1
XNWt2    tq2     kqt2    vss     vss  sg13_lv_nmos w=0.15u l=1u    ng=1
XNRt2    tq2     rst     vss     vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1
Cwtq2    tq2     vss     2f

* ---- bit t3 -> tq3
XPDt3    dbt3    t3      vdd     vdd  sg13_lv_pmos w=0.6u  l=0.13u ng=1               $ static copy of the logic's bit
XNDt3    dbt3    t3      vss     vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1
XPEt3    ddt3    dbt3    vdd     vdd  sg13_lv_pmos w=1.6u  l=0.13u ng=1               $ fine legs 3-15, pin ~3 fF
XNEt3    ddt3    dbt3    vss     vss  sg13_lv_nmos w=0.8u  l=0.13u ng=1
XNTt3    ddt3    p       tq3     vss  sg13_lv_nmos w=0.4u  l=0.13u ng=1               $ transmission gate, open for the pulse
XPTt3    ddt3    pb      tq3     vdd  sg13_lv_pmos w=0.8u  l=0.13u ng=1
XPKt3    kqt3    tq3     vdd     vdd  sg13_lv_pmos w=0.15u l=0.13u ng=1               $ keeper, minimum
XNKt3    kqt3    tq3     vss     vss  sg13_lv_nmos w=0.15u l=0.13u ng=1
XPWt3    tq3     kqt3    vdd     vdd  sg13_lv_pmos w=0.15u l=1u    ng=1               $ weak: the gate overrides it
XNWt3    tq3     kqt3    vss     vss  sg13_lv_nmos w=0.15u l=1u    ng=1
XNRt3    tq3     rst     vss     vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1               $ asynchronous clear
Cwtq3    tq3     vss     2f             $ to the code pin (~10 um, estimate)

* ---- bit t4 -> tq4
XPDt4    dbt4    t4      vdd     vdd  sg13_lv_pmos w=0.6u  l=0.13u ng=1
XNDt4    dbt4    t4      vss     vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1
XPEt4    ddt4    dbt4    vdd     vdd  sg13_lv_pmos w=1.6u  l=0.13u ng=1
XNEt4    ddt4    dbt4    vss     vss  sg13_lv_nmos w=0.8u  l=0.13u ng=1
XNTt4    ddt4    p       tq4     vss  sg13_lv_nmos w=0.4u  l=0.13u ng=1
XPTt4    ddt4    pb      tq4     vdd  sg13_lv_pmos w=0.8u  l=0.13u ng=1
XPKt4    kqt4    tq4     vdd     vdd  sg13_lv_pmos w=0.15u l=0.13u ng=1
XNKt4    kqt4    tq4     vss     vss  sg13_lv_nmos w=0.15u l=0.13u ng=1
XPWt4    tq4     kqt4    vdd     vdd  sg13_lv_pmos w=0.15u l=1u    ng=1
XNWt4    tq4     kqt4    vss     vss  sg13_lv_nmos w=0.15u l=1u    ng=1
XNRt4    tq4     rst     vss     vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1
Cwtq4    tq4     vss     2f

* ---- bit t5 -> tq5
XPDt5    dbt5    t5      vdd     vdd  sg13_lv_pmos w=0.6u  l=0.13u ng=1
XNDt5    dbt5    t5      vss     vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1
XPEt5    ddt5    dbt5    vdd     vdd  sg13_lv_pmos w=1.6u  l=0.13u ng=1
XNEt5    ddt5    dbt5    vss     vss  sg13_lv_nmos w=0.8u  l=0.13u ng=1
XNTt5    ddt5    p       tq5     vss  sg13_lv_nmos w=0.4u  l=0.13u ng=1
XPTt5    ddt5    pb      tq5     vdd  sg13_lv_pmos w=0.8u  l=0.13u ng=1
XPKt5    kqt5    tq5     vdd     vdd  sg13_lv_pmos w=0.15u l=0.13u ng=1
XNKt5    kqt5    tq5     vss     vss  sg13_lv_nmos w=0.15u l=0.13u ng=1
XPWt5    tq5     kqt5    vdd     vdd  sg13_lv_pmos w=0.15u l=1u    ng=1
XNWt5    tq5     kqt5    vss     vss  sg13_lv_nmos w=0.15u l=1u    ng=1
XNRt5    tq5     rst     vss     vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1
Cwtq5    tq5     vss     2f

* ---- bit t6 -> tq6
XPDt6    dbt6    t6      vdd     vdd  sg13_lv_pmos w=0.6u  l=0.13u ng=1
XNDt6    dbt6    t6      vss     vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1
XPEt6    ddt6    dbt6    vdd     vdd  sg13_lv_pmos w=1.6u  l=0.13u ng=1
XNEt6    ddt6    dbt6    vss     vss  sg13_lv_nmos w=0.8u  l=0.13u ng=1
XNTt6    ddt6    p       tq6     vss  sg13_lv_nmos w=0.4u  l=0.13u ng=1
XPTt6    ddt6    pb      tq6     vdd  sg13_lv_pmos w=0.8u  l=0.13u ng=1
XPKt6    kqt6    tq6     vdd     vdd  sg13_lv_pmos w=0.15u l=0.13u ng=1
XNKt6    kqt6    tq6     vss     vss  sg13_lv_nmos w=0.15u l=0.13u ng=1
XPWt6    tq6     kqt6    vdd     vdd  sg13_lv_pmos w=0.15u l=1u    ng=1
XNWt6    tq6     kqt6    vss     vss  sg13_lv_nmos w=0.15u l=1u    ng=1
XNRt6    tq6     rst     vss     vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1
Cwtq6    tq6     vss     2f

* ---- bit t7 -> tq7
XPDt7    dbt7    t7      vdd     vdd  sg13_lv_pmos w=0.6u  l=0.13u ng=1
XNDt7    dbt7    t7      vss     vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1
XPEt7    ddt7    dbt7    vdd     vdd  sg13_lv_pmos w=1.6u  l=0.13u ng=1
XNEt7    ddt7    dbt7    vss     vss  sg13_lv_nmos w=0.8u  l=0.13u ng=1
XNTt7    ddt7    p       tq7     vss  sg13_lv_nmos w=0.4u  l=0.13u ng=1
XPTt7    ddt7    pb      tq7     vdd  sg13_lv_pmos w=0.8u  l=0.13u ng=1
XPKt7    kqt7    tq7     vdd     vdd  sg13_lv_pmos w=0.15u l=0.13u ng=1
XNKt7    kqt7    tq7     vss     vss  sg13_lv_nmos w=0.15u l=0.13u ng=1
XPWt7    tq7     kqt7    vdd     vdd  sg13_lv_pmos w=0.15u l=1u    ng=1
XNWt7    tq7     kqt7    vss     vss  sg13_lv_nmos w=0.15u l=1u    ng=1
XNRt7    tq7     rst     vss     vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1
Cwtq7    tq7     vss     2f

* ---- bit t8 -> tq8
XPDt8    dbt8    t8      vdd     vdd  sg13_lv_pmos w=0.6u  l=0.13u ng=1
XNDt8    dbt8    t8      vss     vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1
XPEt8    ddt8    dbt8    vdd     vdd  sg13_lv_pmos w=1.6u  l=0.13u ng=1
XNEt8    ddt8    dbt8    vss     vss  sg13_lv_nmos w=0.8u  l=0.13u ng=1
XNTt8    ddt8    p       tq8     vss  sg13_lv_nmos w=0.4u  l=0.13u ng=1
XPTt8    ddt8    pb      tq8     vdd  sg13_lv_pmos w=0.8u  l=0.13u ng=1
XPKt8    kqt8    tq8     vdd     vdd  sg13_lv_pmos w=0.15u l=0.13u ng=1
XNKt8    kqt8    tq8     vss     vss  sg13_lv_nmos w=0.15u l=0.13u ng=1
XPWt8    tq8     kqt8    vdd     vdd  sg13_lv_pmos w=0.15u l=1u    ng=1
XNWt8    tq8     kqt8    vss     vss  sg13_lv_nmos w=0.15u l=1u    ng=1
XNRt8    tq8     rst     vss     vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1
Cwtq8    tq8     vss     2f

* ---- bit t9 -> tq9
XPDt9    dbt9    t9      vdd     vdd  sg13_lv_pmos w=0.6u  l=0.13u ng=1
XNDt9    dbt9    t9      vss     vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1
XPEt9    ddt9    dbt9    vdd     vdd  sg13_lv_pmos w=1.6u  l=0.13u ng=1
XNEt9    ddt9    dbt9    vss     vss  sg13_lv_nmos w=0.8u  l=0.13u ng=1
XNTt9    ddt9    p       tq9     vss  sg13_lv_nmos w=0.4u  l=0.13u ng=1
XPTt9    ddt9    pb      tq9     vdd  sg13_lv_pmos w=0.8u  l=0.13u ng=1
XPKt9    kqt9    tq9     vdd     vdd  sg13_lv_pmos w=0.15u l=0.13u ng=1
XNKt9    kqt9    tq9     vss     vss  sg13_lv_nmos w=0.15u l=0.13u ng=1
XPWt9    tq9     kqt9    vdd     vdd  sg13_lv_pmos w=0.15u l=1u    ng=1
XNWt9    tq9     kqt9    vss     vss  sg13_lv_nmos w=0.15u l=1u    ng=1
XNRt9    tq9     rst     vss     vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1
Cwtq9    tq9     vss     2f

* ---- bit t10 -> tq10
XPDt10   dbt10   t10     vdd     vdd  sg13_lv_pmos w=0.6u  l=0.13u ng=1
XNDt10   dbt10   t10     vss     vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1
XPEt10   ddt10   dbt10   vdd     vdd  sg13_lv_pmos w=1.6u  l=0.13u ng=1
XNEt10   ddt10   dbt10   vss     vss  sg13_lv_nmos w=0.8u  l=0.13u ng=1
XNTt10   ddt10   p       tq10    vss  sg13_lv_nmos w=0.4u  l=0.13u ng=1
XPTt10   ddt10   pb      tq10    vdd  sg13_lv_pmos w=0.8u  l=0.13u ng=1
XPKt10   kqt10   tq10    vdd     vdd  sg13_lv_pmos w=0.15u l=0.13u ng=1
XNKt10   kqt10   tq10    vss     vss  sg13_lv_nmos w=0.15u l=0.13u ng=1
XPWt10   tq10    kqt10   vdd     vdd  sg13_lv_pmos w=0.15u l=1u    ng=1
XNWt10   tq10    kqt10   vss     vss  sg13_lv_nmos w=0.15u l=1u    ng=1
XNRt10   tq10    rst     vss     vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1
Cwtq10   tq10    vss     2f

* ---- bit t11 -> tq11
XPDt11   dbt11   t11     vdd     vdd  sg13_lv_pmos w=0.6u  l=0.13u ng=1
XNDt11   dbt11   t11     vss     vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1
XPEt11   ddt11   dbt11   vdd     vdd  sg13_lv_pmos w=1.6u  l=0.13u ng=1
XNEt11   ddt11   dbt11   vss     vss  sg13_lv_nmos w=0.8u  l=0.13u ng=1
XNTt11   ddt11   p       tq11    vss  sg13_lv_nmos w=0.4u  l=0.13u ng=1
XPTt11   ddt11   pb      tq11    vdd  sg13_lv_pmos w=0.8u  l=0.13u ng=1
XPKt11   kqt11   tq11    vdd     vdd  sg13_lv_pmos w=0.15u l=0.13u ng=1
XNKt11   kqt11   tq11    vss     vss  sg13_lv_nmos w=0.15u l=0.13u ng=1
XPWt11   tq11    kqt11   vdd     vdd  sg13_lv_pmos w=0.15u l=1u    ng=1
XNWt11   tq11    kqt11   vss     vss  sg13_lv_nmos w=0.15u l=1u    ng=1
XNRt11   tq11    rst     vss     vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1
Cwtq11   tq11    vss     2f

* ---- bit t12 -> tq12
XPDt12   dbt12   t12     vdd     vdd  sg13_lv_pmos w=0.6u  l=0.13u ng=1
XNDt12   dbt12   t12     vss     vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1
XPEt12   ddt12   dbt12   vdd     vdd  sg13_lv_pmos w=1.6u  l=0.13u ng=1
XNEt12   ddt12   dbt12   vss     vss  sg13_lv_nmos w=0.8u  l=0.13u ng=1
XNTt12   ddt12   p       tq12    vss  sg13_lv_nmos w=0.4u  l=0.13u ng=1
XPTt12   ddt12   pb      tq12    vdd  sg13_lv_pmos w=0.8u  l=0.13u ng=1
XPKt12   kqt12   tq12    vdd     vdd  sg13_lv_pmos w=0.15u l=0.13u ng=1
XNKt12   kqt12   tq12    vss     vss  sg13_lv_nmos w=0.15u l=0.13u ng=1
XPWt12   tq12    kqt12   vdd     vdd  sg13_lv_pmos w=0.15u l=1u    ng=1
XNWt12   tq12    kqt12   vss     vss  sg13_lv_nmos w=0.15u l=1u    ng=1
XNRt12   tq12    rst     vss     vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1
Cwtq12   tq12    vss     2f

* ---- bit t13 -> tq13
XPDt13   dbt13   t13     vdd     vdd  sg13_lv_pmos w=0.6u  l=0.13u ng=1
XNDt13   dbt13   t13     vss     vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1
XPEt13   ddt13   dbt13   vdd     vdd  sg13_lv_pmos w=1.6u  l=0.13u ng=1
XNEt13   ddt13   dbt13   vss     vss  sg13_lv_nmos w=0.8u  l=0.13u ng=1
XNTt13   ddt13   p       tq13    vss  sg13_lv_nmos w=0.4u  l=0.13u ng=1
XPTt13   ddt13   pb      tq13    vdd  sg13_lv_pmos w=0.8u  l=0.13u ng=1
XPKt13   kqt13   tq13    vdd     vdd  sg13_lv_pmos w=0.15u l=0.13u ng=1
XNKt13   kqt13   tq13    vss     vss  sg13_lv_nmos w=0.15u l=0.13u ng=1
XPWt13   tq13    kqt13   vdd     vdd  sg13_lv_pmos w=0.15u l=1u    ng=1
XNWt13   tq13    kqt13   vss     vss  sg13_lv_nmos w=0.15u l=1u    ng=1
XNRt13   tq13    rst     vss     vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1
Cwtq13   tq13    vss     2f

* ---- bit t14 -> tq14
XPDt14   dbt14   t14     vdd     vdd  sg13_lv_pmos w=0.6u  l=0.13u ng=1
XNDt14   dbt14   t14     vss     vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1
XPEt14   ddt14   dbt14   vdd     vdd  sg13_lv_pmos w=1.6u  l=0.13u ng=1
XNEt14   ddt14   dbt14   vss     vss  sg13_lv_nmos w=0.8u  l=0.13u ng=1
XNTt14   ddt14   p       tq14    vss  sg13_lv_nmos w=0.4u  l=0.13u ng=1
XPTt14   ddt14   pb      tq14    vdd  sg13_lv_pmos w=0.8u  l=0.13u ng=1
XPKt14   kqt14   tq14    vdd     vdd  sg13_lv_pmos w=0.15u l=0.13u ng=1
XNKt14   kqt14   tq14    vss     vss  sg13_lv_nmos w=0.15u l=0.13u ng=1
XPWt14   tq14    kqt14   vdd     vdd  sg13_lv_pmos w=0.15u l=1u    ng=1
XNWt14   tq14    kqt14   vss     vss  sg13_lv_nmos w=0.15u l=1u    ng=1
XNRt14   tq14    rst     vss     vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1
Cwtq14   tq14    vss     2f

* ---- bit t15 -> tq15
XPDt15   dbt15   t15     vdd     vdd  sg13_lv_pmos w=0.6u  l=0.13u ng=1
XNDt15   dbt15   t15     vss     vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1
XPEt15   ddt15   dbt15   vdd     vdd  sg13_lv_pmos w=1.6u  l=0.13u ng=1
XNEt15   ddt15   dbt15   vss     vss  sg13_lv_nmos w=0.8u  l=0.13u ng=1
XNTt15   ddt15   p       tq15    vss  sg13_lv_nmos w=0.4u  l=0.13u ng=1
XPTt15   ddt15   pb      tq15    vdd  sg13_lv_pmos w=0.8u  l=0.13u ng=1
XPKt15   kqt15   tq15    vdd     vdd  sg13_lv_pmos w=0.15u l=0.13u ng=1
XNKt15   kqt15   tq15    vss     vss  sg13_lv_nmos w=0.15u l=0.13u ng=1
XPWt15   tq15    kqt15   vdd     vdd  sg13_lv_pmos w=0.15u l=1u    ng=1
XNWt15   tq15    kqt15   vss     vss  sg13_lv_nmos w=0.15u l=1u    ng=1
XNRt15   tq15    rst     vss     vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1
Cwtq15   tq15    vss     2f
.ends ametap_retime
