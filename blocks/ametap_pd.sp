* ametap_pd: symmetric sense-amplifier arbiter, the loop's bang-bang phase detector.
* Architecture, blocks table (phase detector); design review R5 (no mid-rail reference).
*
* ck  : reference edge (RX driver);  d : line edge (U4 output);  up = 1 when d rose first.
* Each input sees one unit-input load (the first inverter), then a second inverter restores
* the polarity and drives one half of the regenerative latch:
*   half A (ck side): node a, switch XNsa (gate cki) in series with XNxa (gate b) to vss,
*                     XPxa (gate b) holding a high, precharge stack XPa1 (cki) + XPa2 (dki).
*   half B (d side) : the mirror image, with ck and d swapped.
* Both halves precharge high only while ck and d are both low (series precharge stacks).
* The first input to rise pulls its own node low through its switch and the cross-coupled
* nmos (whose gate, the other node, is still high); the falling node turns the other half's
* cross-coupled nmos off and its pmos on, so the later input cannot discharge its node.
* Near balance both nodes fall together and the cross-coupled pairs regenerate.
* The switch sits above the cross-coupled nmos, so the middle node is held at vss by the
* precharged other node before every decision (no memory of the last cycle).
* Isolation inverters and a set/reset hold stage with a weak keeper hold the decision while a and b are
* precharged (a NAND SR latch on a and b gave a 2.5 ps history-dependent offset;
* see the note "Phase detector: decision memory from the SR latch load"); a dummy inverter on s
* matches the load of the output inverter on r, so both halves are loaded alike.
* 34 transistors. No bias, no reference, no resistor.
.subckt ametap_pd ck d up vdd vss
* ---- input buffers: exactly the unit-input load (interface rule: UIL n 1u / p 2u) ----
XNick  ckb ck  vss vss sg13_lv_nmos w=1u l=0.13u ng=1   $ UIL nmos, same load as every unit input
XPick  ckb ck  vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1   $ UIL pmos
XNid   db  d   vss vss sg13_lv_nmos w=1u l=0.13u ng=1   $ UIL nmos, identical to the ck side
XPid   db  d   vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1   $ UIL pmos
* ---- second inverters: restore polarity, drive the 2u switch + two 0.6u precharge gates (~3.2 um) ----
XNck2  cki ckb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ same size as the UIL (fanout ~1): a sharp switch edge; 0.6u/1.2u was 40 ps slower to resolve (tt)
XPck2  cki ckb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ 2:1 p/n for equal rise/fall
XNd2   dki db  vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ mirror of XNck2
XPd2   dki db  vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ mirror of XPck2
* ---- regenerative latch, half A (released by ck) ----
XNsa   a   cki xa  vss sg13_lv_nmos w=2u l=0.13u ng=1   $ release switch; 2u: low series resistance keeps the regeneration gm (1u was 40 ps slower, tt)
XNxa   xa  b   vss vss sg13_lv_nmos w=2u l=0.13u ng=1   $ cross-coupled nmos: regeneration gm, equal to the switch (3u raised history offset at ss)
XPxa   a   b   vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1   $ cross-coupled pmos: pulls the loser back up; equal to the nmos for regeneration gm
XPa1   pa  cki vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ precharge stack top (ck); ~0.5 ns both-low window is ample
XPa2   a   dki pa  vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ precharge stack bottom (d): precharge only while both are low
* ---- regenerative latch, half B (released by d): mirror image of half A ----
XNsb   b   dki xb  vss sg13_lv_nmos w=2u l=0.13u ng=1   $ mirror of XNsa
XNxb   xb  a   vss vss sg13_lv_nmos w=2u l=0.13u ng=1   $ mirror of XNxa
XPxb   b   a   vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1   $ mirror of XPxa
XPb1   pb  dki vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ mirror of XPa1 (d on top)
XPb2   b   cki pb  vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ mirror of XPa2 (ck below)
* ---- hold stage: complementary nodes r and s, each set by one side and reset by the other ----
* a falls (ck first): XPr pulls r high, XNs (via an) pulls s low  -> up = not r = 0.
* b falls (d first) : XNr (via bn) pulls r low, XPs pulls s high  -> up = 1.
* While a and b are precharged all four drivers are off and the weak cross-coupled pair holds.
* a and b each see one inverter gate and one pmos gate: the same load, whatever state is held.
XNia   an  a   vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 $ isolation inverter: light load on the latch node
XPia   an  a   vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 $ 2:1 p/n
XNib   bn  b   vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 $ mirror of XNia
XPib   bn  b   vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 $ mirror of XPia
XPr    r   a   vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 $ set r high when a falls; ~6x the keeper's strength
XNr    r   bn  vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 $ pull r low when b falls; ~6x the keeper's strength
XPs    s   b   vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 $ mirror of XPr
XNs    s   an  vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 $ mirror of XNr
XNk1   r   s   vss vss sg13_lv_nmos w=0.2u l=0.3u ng=1  $ keeper: weak (long, narrow) so the drivers win
XPk1   r   s   vdd vdd sg13_lv_pmos w=0.2u l=0.3u ng=1  $ keeper
XNk2   s   r   vss vss sg13_lv_nmos w=0.2u l=0.3u ng=1  $ keeper, mirror
XPk2   s   r   vdd vdd sg13_lv_pmos w=0.2u l=0.3u ng=1  $ keeper, mirror
* ---- output: up = not r; dummy inverter on s for equal loads ----
XNo    up  r   vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ drives the synchroniser flop D pin + 10 fF wire; 1u/2u for a ~50 ps edge (0.6u/1.2u was slower)
XPo    up  r   vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ 2:1 p/n
XNdm   upd s   vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ dummy: same gate load on s as XNo on r
XPdm   upd s   vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ dummy: same gate load on s as XPo on r
* ---- estimated wire loads (symmetric) ----
Cwck   cki vss 1f   $ buffer to latch wire, ~10 um estimate
Cwd    dki vss 1f   $ same length on the d side
Cwa    a   vss 0.5f $ latch node to the hold stage, ~5 um
Cwb    b   vss 0.5f $ same on the b side
Cwup   up  vss 10f  $ up to the synchroniser in the logic, ~100 um estimate
.ends ametap_pd
