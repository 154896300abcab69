* ============================================================================
* ametap_pd.sp  bang-bang phase detector, symmetric sense-amplifier arbiter
* ============================================================================
* up = 1 when d (the line) rose before ck (the reference). Sizes from the pd bench (benches/pd.py)
* at ss, 125 C, resolving 2 ps; doc/notes/pd-resolve-ss.md holds the variants.
.subckt ametap_pd ck d up vdd vss

* ---- input stage: one unit-input load on each of ck and d ----
XPca   ckb ck  vdd vdd sg13_lv_pmos w=1.2u  l=0.13u ng=2 $ active NAND2, as coarse element 0
XPcb   ckb vdd vdd vdd sg13_lv_pmos w=1.2u  l=0.13u ng=2
XNca   ckb ck  nca vss sg13_lv_nmos w=1.6u  l=0.13u ng=2 $ input next to the output
XNcb   nca vdd vss vss sg13_lv_nmos w=1.6u  l=0.13u ng=2
XPcc   ckx ck  vdd vdd sg13_lv_pmos w=1.2u  l=0.13u ng=2 $ blocked NAND2, output held high
XPcd   ckx vss vdd vdd sg13_lv_pmos w=1.2u  l=0.13u ng=2
XNcc   ckx ck  ncc vss sg13_lv_nmos w=1.6u  l=0.13u ng=2
XNcd   ncc vss vss vss sg13_lv_nmos w=1.6u  l=0.13u ng=2
XPda   db  d   vdd vdd sg13_lv_pmos w=1.2u  l=0.13u ng=2 $ the same on d
XPdb   db  vdd vdd vdd sg13_lv_pmos w=1.2u  l=0.13u ng=2
XNda   db  d   nda vss sg13_lv_nmos w=1.6u  l=0.13u ng=2
XNdb   nda vdd vss vss sg13_lv_nmos w=1.6u  l=0.13u ng=2
XPdc   dx  d   vdd vdd sg13_lv_pmos w=1.2u  l=0.13u ng=2
XPdd   dx  vss vdd vdd sg13_lv_pmos w=1.2u  l=0.13u ng=2
XNdc   dx  d   ndc vss sg13_lv_nmos w=1.6u  l=0.13u ng=2
XNdd   ndc vss vss vss sg13_lv_nmos w=1.6u  l=0.13u ng=2

* ---- release drivers: skewed, only the rising edge is timed ----
XPck   cki ckb vdd vdd sg13_lv_pmos w=6u    l=0.13u ng=6 $ fast rise into the switch and precharge
XNck   cki ckb vss vss sg13_lv_nmos w=0.35u l=0.13u ng=1 $ weak: light load on the NAND, fall untimed
XPdk   dki db  vdd vdd sg13_lv_pmos w=6u    l=0.13u ng=6
XNdk   dki db  vss vss sg13_lv_nmos w=0.35u l=0.13u ng=1

* ---- regenerative latch, half a (released by ck) ----
XNxa   a   b   xa  vss sg13_lv_nmos w=2.7u  l=0.13u ng=3 $ cross-coupled, on the node: regeneration gm
XNsa   xa  cki vss vss sg13_lv_nmos w=8u    l=0.13u ng=8 $ switch below the pair: above was 50 ps slower
XPxa   a   b   vdd vdd sg13_lv_pmos w=0.5u  l=0.13u ng=1 $ restores the loser; 0.8u: 1.6 ps memory at ss
XPa1   pa  cki vdd vdd sg13_lv_pmos w=2u    l=0.13u ng=2 $ precharge while ck and d are both low
XPa2   a   dki pa  vdd sg13_lv_pmos w=2u    l=0.13u ng=2 $ 1u: 2.2 ps memory of the last decision, ss 600 MHz
Cwa    a   vss 0.5f                                      $ wire to the hold stage, ~5 um

* ---- regenerative latch, half b (released by d) ----
XNxb   b   a   xb  vss sg13_lv_nmos w=2.7u  l=0.13u ng=3
XNsb   xb  dki vss vss sg13_lv_nmos w=8u    l=0.13u ng=8
XPxb   b   a   vdd vdd sg13_lv_pmos w=0.5u  l=0.13u ng=1
XPb1   pb  dki vdd vdd sg13_lv_pmos w=2u    l=0.13u ng=2
XPb2   b   cki pb  vdd sg13_lv_pmos w=2u    l=0.13u ng=2
Cwb    b   vss 0.5f

* ---- isolation inverters: low threshold, quiet through the common dip ----
XNia   an  a   vss vss sg13_lv_nmos w=0.2u  l=0.13u ng=1
XPia   an  a   vdd vdd sg13_lv_pmos w=1u    l=0.13u ng=1
XNib   bn  b   vss vss sg13_lv_nmos w=0.2u  l=0.13u ng=1
XPib   bn  b   vdd vdd sg13_lv_pmos w=1u    l=0.13u ng=1

* ---- hold stage: up set by b falling, cleared by a falling; r its mirror ----
XPs    up  b   vdd vdd sg13_lv_pmos w=2.4u  l=0.13u ng=2 $ one stage from b to the flop pin
XNs    up  an  vss vss sg13_lv_nmos w=2u    l=0.13u ng=2
XPr    r   a   vdd vdd sg13_lv_pmos w=2.4u  l=0.13u ng=2 $ mirror: a and b carry the same gates
XNr    r   bn  vss vss sg13_lv_nmos w=2u    l=0.13u ng=2
XNk1   r   up  vss vss sg13_lv_nmos w=0.2u  l=0.3u  ng=1 $ keeper, weak so that the set devices win
XPk1   r   up  vdd vdd sg13_lv_pmos w=0.2u  l=0.3u  ng=1
XNk2   up  r   vss vss sg13_lv_nmos w=0.2u  l=0.3u  ng=1
XPk2   up  r   vdd vdd sg13_lv_pmos w=0.2u  l=0.3u  ng=1
XNrd   rd  r   vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1 $ copy of the flop's D pin on r
XPrd   rd  r   vdd vdd sg13_lv_pmos w=0.42u l=0.13u ng=1

* ---- wire estimates ----
Cwck   cki vss 1f                                        $ driver to switch, ~10 um
Cwd    dki vss 1f
Cwup   up  vss 10f                                       $ up to the synchroniser, ~100 um
Cwr    r   vss 10f                                       $ dummy route beside up's, same length
.ends ametap_pd
