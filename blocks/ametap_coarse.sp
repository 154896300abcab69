* ============================================================================
* ametap_coarse.sp  NAND coarse line, 16 elements, make-before-break select
* ============================================================================
* Element j: forward f(j+1) = NAND(f(j), c_j), turn-back b(j) = NAND(f(j), s_j), return
* r(j) = NAND(b(j), r(j+1)), s_j = not c_j once settled; f0 = in, r0 = out. Code c turns the
* edge back at element c: 2c + 2 inversions, in to out non-inverting. Element 15 always turns
* back, so c15 has no load; its forward NAND is kept, blocked, so that f15 carries the load of
* every f(j).
* Every element is alike: the turn-back NAND has the forward NAND's size and drives the return
* NAND's upper input, as in element 0, so every step, the first included, is one forward and
* one lower-input return NAND delay (doc/notes/coarse-step.md). Element 0's forward and
* turn-back NANDs are the unit's input, one unit-input load of the ametap interfaces: nmos 1.6u
* and pmos 1.2u in two fingers, input on the upper nmos. Elsewhere the same widths are drawn in
* eight fingers, which these models make faster (sizing/delay_lv.csv nand2 wn=1.6 ng=8).
* The select is make-before-break with a sharp edge: s_j = NAND(c_j, sd_j), sd_j the code
* through two inverters. When c_j falls, s_j rises at once and element j turns the edge back;
* when c_j rises, s_j falls only when sd_j follows, three to four NAND delays after its pin
* (benches/glitch.py), once the next element's path has settled, and then within about one
* NAND delay, where a long-channel inverter's slow fall ran on past the next edge.
.subckt ametap_coarse in out c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14 c15 vdd vss

* ---- element 0 (unit input)
XPF0a    f1    in    vdd   vdd  sg13_lv_pmos w=1.2u  l=0.13u ng=2  $ unit-input load (ametap interfaces): forward NAND
XPF0b    f1    c0    vdd   vdd  sg13_lv_pmos w=1.2u  l=0.13u ng=2
XNF0a    f1    in    nf0   vss  sg13_lv_nmos w=1.6u  l=0.13u ng=2  $ input on the upper nmos
XNF0b    nf0   c0    vss   vss  sg13_lv_nmos w=1.6u  l=0.13u ng=2
XPS0a    s0    c0    vdd   vdd  sg13_lv_pmos w=1.6u  l=0.13u ng=4  $ select rises within one NAND delay of c0 falling, benches/glitch.py
XPS0b    s0    sd0   vdd   vdd  sg13_lv_pmos w=0.3u  l=0.13u ng=1  $ holds s0 high while sd0 lags; never timed
XNS0a    s0    sd0   ns0   vss  sg13_lv_nmos w=1.6u  l=0.13u ng=2  $ late input at the output: s0 falls on sd0 in one NAND delay
XNS0b    ns0   c0    vss   vss  sg13_lv_nmos w=1.6u  l=0.13u ng=2  $ c0 at the rail: ns0 already low when sd0 rises
XPD0a    sa0   c0    vdd   vdd  sg13_lv_pmos w=0.3u  l=0.26u ng=1  $ the code's short delay: twice the length, minimum load on c0
XND0a    sa0   c0    vss   vss  sg13_lv_nmos w=0.15u l=0.26u ng=1
XPD0b    sd0   sa0   vdd   vdd  sg13_lv_pmos w=0.6u  l=0.13u ng=1  $ 2:1, drives the select's upper nmos: a sharp sd0
XND0b    sd0   sa0   vss   vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1
XPB0a    b0    in    vdd   vdd  sg13_lv_pmos w=1.2u  l=0.13u ng=2  $ unit-input load: turn-back NAND, as the forward NAND
XPB0b    b0    s0    vdd   vdd  sg13_lv_pmos w=1.2u  l=0.13u ng=2
XNB0a    b0    in    nb0   vss  sg13_lv_nmos w=1.6u  l=0.13u ng=2  $ input on the upper nmos
XNB0b    nb0   s0    vss   vss  sg13_lv_nmos w=1.6u  l=0.13u ng=2
XPR0a    out   b0    vdd   vdd  sg13_lv_pmos w=2.4u  l=0.13u ng=8  $ return NAND 0: the fine input, 13.8u of gate and 2.5 fF
XPR0b    out   r1    vdd   vdd  sg13_lv_pmos w=2.4u  l=0.13u ng=8  $ twice element 1's NAND, fanout 3 to 4 as an inverter
XNR0a    out   b0    nr0   vss  sg13_lv_nmos w=3.2u  l=0.13u ng=8  $ b0 on the upper nmos: the minimum path
XNR0b    nr0   r1    vss   vss  sg13_lv_nmos w=3.2u  l=0.13u ng=8  $ sizing/delay_lv.csv nand2 wn=1.6 pin=a ng=8 ss fo4
Cwf1     f1    vss   0.5f  $ wire, one element pitch (estimate)
Cwr0     out   vss   0.5f

* ---- element 1
XPF1a    f2    f1    vdd   vdd  sg13_lv_pmos w=1.2u  l=0.13u ng=8  $ forward NAND, 8 fingers: sizing/delay_lv.csv nand2 wn=1.6 pin=a ng=8 ss fo1
XPF1b    f2    c1    vdd   vdd  sg13_lv_pmos w=1.2u  l=0.13u ng=8
XNF1a    f2    f1    nf1   vss  sg13_lv_nmos w=1.6u  l=0.13u ng=8
XNF1b    nf1   c1    vss   vss  sg13_lv_nmos w=1.6u  l=0.13u ng=8
XPS1a    s1    c1    vdd   vdd  sg13_lv_pmos w=1.6u  l=0.13u ng=4
XPS1b    s1    sd1   vdd   vdd  sg13_lv_pmos w=0.3u  l=0.13u ng=1
XNS1a    s1    sd1   ns1   vss  sg13_lv_nmos w=1.6u  l=0.13u ng=2
XNS1b    ns1   c1    vss   vss  sg13_lv_nmos w=1.6u  l=0.13u ng=2
XPD1a    sa1   c1    vdd   vdd  sg13_lv_pmos w=0.3u  l=0.26u ng=1
XND1a    sa1   c1    vss   vss  sg13_lv_nmos w=0.15u l=0.26u ng=1
XPD1b    sd1   sa1   vdd   vdd  sg13_lv_pmos w=0.6u  l=0.13u ng=1
XND1b    sd1   sa1   vss   vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1
XPB1a    b1    f1    vdd   vdd  sg13_lv_pmos w=1.2u  l=0.13u ng=8  $ turn-back NAND, the forward NAND's size
XPB1b    b1    s1    vdd   vdd  sg13_lv_pmos w=1.2u  l=0.13u ng=8
XNB1a    b1    f1    nb1   vss  sg13_lv_nmos w=1.6u  l=0.13u ng=8
XNB1b    nb1   s1    vss   vss  sg13_lv_nmos w=1.6u  l=0.13u ng=8
XPR1a    r1    b1    vdd   vdd  sg13_lv_pmos w=1.2u  l=0.13u ng=8  $ return NAND: r(j+1) on the lower nmos, the step's input
XPR1b    r1    r2    vdd   vdd  sg13_lv_pmos w=1.2u  l=0.13u ng=8
XNR1a    r1    b1    nr1   vss  sg13_lv_nmos w=1.6u  l=0.13u ng=8
XNR1b    nr1   r2    vss   vss  sg13_lv_nmos w=1.6u  l=0.13u ng=8
Cwf2     f2    vss   0.5f
Cwr1     r1    vss   0.5f

* ---- element 2
XPF2a    f3    f2    vdd   vdd  sg13_lv_pmos w=1.2u  l=0.13u ng=8
XPF2b    f3    c2    vdd   vdd  sg13_lv_pmos w=1.2u  l=0.13u ng=8
XNF2a    f3    f2    nf2   vss  sg13_lv_nmos w=1.6u  l=0.13u ng=8
XNF2b    nf2   c2    vss   vss  sg13_lv_nmos w=1.6u  l=0.13u ng=8
XPS2a    s2    c2    vdd   vdd  sg13_lv_pmos w=1.6u  l=0.13u ng=4
XPS2b    s2    sd2   vdd   vdd  sg13_lv_pmos w=0.3u  l=0.13u ng=1
XNS2a    s2    sd2   ns2   vss  sg13_lv_nmos w=1.6u  l=0.13u ng=2
XNS2b    ns2   c2    vss   vss  sg13_lv_nmos w=1.6u  l=0.13u ng=2
XPD2a    sa2   c2    vdd   vdd  sg13_lv_pmos w=0.3u  l=0.26u ng=1
XND2a    sa2   c2    vss   vss  sg13_lv_nmos w=0.15u l=0.26u ng=1
XPD2b    sd2   sa2   vdd   vdd  sg13_lv_pmos w=0.6u  l=0.13u ng=1
XND2b    sd2   sa2   vss   vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1
XPB2a    b2    f2    vdd   vdd  sg13_lv_pmos w=1.2u  l=0.13u ng=8
XPB2b    b2    s2    vdd   vdd  sg13_lv_pmos w=1.2u  l=0.13u ng=8
XNB2a    b2    f2    nb2   vss  sg13_lv_nmos w=1.6u  l=0.13u ng=8
XNB2b    nb2   s2    vss   vss  sg13_lv_nmos w=1.6u  l=0.13u ng=8
XPR2a    r2    b2    vdd   vdd  sg13_lv_pmos w=1.2u  l=0.13u ng=8
XPR2b    r2    r3    vdd   vdd  sg13_lv_pmos w=1.2u  l=0.13u ng=8
XNR2a    r2    b2    nr2   vss  sg13_lv_nmos w=1.6u  l=0.13u ng=8
XNR2b    nr2   r3    vss   vss  sg13_lv_nmos w=1.6u  l=0.13u ng=8
Cwf3     f3    vss   0.5f
Cwr2     r2    vss   0.5f

* ---- element 3
XPF3a    f4    f3    vdd   vdd  sg13_lv_pmos w=1.2u  l=0.13u ng=8
XPF3b    f4    c3    vdd   vdd  sg13_lv_pmos w=1.2u  l=0.13u ng=8
XNF3a    f4    f3    nf3   vss  sg13_lv_nmos w=1.6u  l=0.13u ng=8
XNF3b    nf3   c3    vss   vss  sg13_lv_nmos w=1.6u  l=0.13u ng=8
XPS3a    s3    c3    vdd   vdd  sg13_lv_pmos w=1.6u  l=0.13u ng=4
XPS3b    s3    sd3   vdd   vdd  sg13_lv_pmos w=0.3u  l=0.13u ng=1
XNS3a    s3    sd3   ns3   vss  sg13_lv_nmos w=1.6u  l=0.13u ng=2
XNS3b    ns3   c3    vss   vss  sg13_lv_nmos w=1.6u  l=0.13u ng=2
XPD3a    sa3   c3    vdd   vdd  sg13_lv_pmos w=0.3u  l=0.26u ng=1
XND3a    sa3   c3    vss   vss  sg13_lv_nmos w=0.15u l=0.26u ng=1
XPD3b    sd3   sa3   vdd   vdd  sg13_lv_pmos w=0.6u  l=0.13u ng=1
XND3b    sd3   sa3   vss   vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1
XPB3a    b3    f3    vdd   vdd  sg13_lv_pmos w=1.2u  l=0.13u ng=8
XPB3b    b3    s3    vdd   vdd  sg13_lv_pmos w=1.2u  l=0.13u ng=8
XNB3a    b3    f3    nb3   vss  sg13_lv_nmos w=1.6u  l=0.13u ng=8
XNB3b    nb3   s3    vss   vss  sg13_lv_nmos w=1.6u  l=0.13u ng=8
XPR3a    r3    b3    vdd   vdd  sg13_lv_pmos w=1.2u  l=0.13u ng=8
XPR3b    r3    r4    vdd   vdd  sg13_lv_pmos w=1.2u  l=0.13u ng=8
XNR3a    r3    b3    nr3   vss  sg13_lv_nmos w=1.6u  l=0.13u ng=8
XNR3b    nr3   r4    vss   vss  sg13_lv_nmos w=1.6u  l=0.13u ng=8
Cwf4     f4    vss   0.5f
Cwr3     r3    vss   0.5f

* ---- element 4
XPF4a    f5    f4    vdd   vdd  sg13_lv_pmos w=1.2u  l=0.13u ng=8
XPF4b    f5    c4    vdd   vdd  sg13_lv_pmos w=1.2u  l=0.13u ng=8
XNF4a    f5    f4    nf4   vss  sg13_lv_nmos w=1.6u  l=0.13u ng=8
XNF4b    nf4   c4    vss   vss  sg13_lv_nmos w=1.6u  l=0.13u ng=8
XPS4a    s4    c4    vdd   vdd  sg13_lv_pmos w=1.6u  l=0.13u ng=4
XPS4b    s4    sd4   vdd   vdd  sg13_lv_pmos w=0.3u  l=0.13u ng=1
XNS4a    s4    sd4   ns4   vss  sg13_lv_nmos w=1.6u  l=0.13u ng=2
XNS4b    ns4   c4    vss   vss  sg13_lv_nmos w=1.6u  l=0.13u ng=2
XPD4a    sa4   c4    vdd   vdd  sg13_lv_pmos w=0.3u  l=0.26u ng=1
XND4a    sa4   c4    vss   vss  sg13_lv_nmos w=0.15u l=0.26u ng=1
XPD4b    sd4   sa4   vdd   vdd  sg13_lv_pmos w=0.6u  l=0.13u ng=1
XND4b    sd4   sa4   vss   vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1
XPB4a    b4    f4    vdd   vdd  sg13_lv_pmos w=1.2u  l=0.13u ng=8
XPB4b    b4    s4    vdd   vdd  sg13_lv_pmos w=1.2u  l=0.13u ng=8
XNB4a    b4    f4    nb4   vss  sg13_lv_nmos w=1.6u  l=0.13u ng=8
XNB4b    nb4   s4    vss   vss  sg13_lv_nmos w=1.6u  l=0.13u ng=8
XPR4a    r4    b4    vdd   vdd  sg13_lv_pmos w=1.2u  l=0.13u ng=8
XPR4b    r4    r5    vdd   vdd  sg13_lv_pmos w=1.2u  l=0.13u ng=8
XNR4a    r4    b4    nr4   vss  sg13_lv_nmos w=1.6u  l=0.13u ng=8
XNR4b    nr4   r5    vss   vss  sg13_lv_nmos w=1.6u  l=0.13u ng=8
Cwf5     f5    vss   0.5f
Cwr4     r4    vss   0.5f

* ---- element 5
XPF5a    f6    f5    vdd   vdd  sg13_lv_pmos w=1.2u  l=0.13u ng=8
XPF5b    f6    c5    vdd   vdd  sg13_lv_pmos w=1.2u  l=0.13u ng=8
XNF5a    f6    f5    nf5   vss  sg13_lv_nmos w=1.6u  l=0.13u ng=8
XNF5b    nf5   c5    vss   vss  sg13_lv_nmos w=1.6u  l=0.13u ng=8
XPS5a    s5    c5    vdd   vdd  sg13_lv_pmos w=1.6u  l=0.13u ng=4
XPS5b    s5    sd5   vdd   vdd  sg13_lv_pmos w=0.3u  l=0.13u ng=1
XNS5a    s5    sd5   ns5   vss  sg13_lv_nmos w=1.6u  l=0.13u ng=2
XNS5b    ns5   c5    vss   vss  sg13_lv_nmos w=1.6u  l=0.13u ng=2
XPD5a    sa5   c5    vdd   vdd  sg13_lv_pmos w=0.3u  l=0.26u ng=1
XND5a    sa5   c5    vss   vss  sg13_lv_nmos w=0.15u l=0.26u ng=1
XPD5b    sd5   sa5   vdd   vdd  sg13_lv_pmos w=0.6u  l=0.13u ng=1
XND5b    sd5   sa5   vss   vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1
XPB5a    b5    f5    vdd   vdd  sg13_lv_pmos w=1.2u  l=0.13u ng=8
XPB5b    b5    s5    vdd   vdd  sg13_lv_pmos w=1.2u  l=0.13u ng=8
XNB5a    b5    f5    nb5   vss  sg13_lv_nmos w=1.6u  l=0.13u ng=8
XNB5b    nb5   s5    vss   vss  sg13_lv_nmos w=1.6u  l=0.13u ng=8
XPR5a    r5    b5    vdd   vdd  sg13_lv_pmos w=1.2u  l=0.13u ng=8
XPR5b    r5    r6    vdd   vdd  sg13_lv_pmos w=1.2u  l=0.13u ng=8
XNR5a    r5    b5    nr5   vss  sg13_lv_nmos w=1.6u  l=0.13u ng=8
XNR5b    nr5   r6    vss   vss  sg13_lv_nmos w=1.6u  l=0.13u ng=8
Cwf6     f6    vss   0.5f
Cwr5     r5    vss   0.5f

* ---- element 6
XPF6a    f7    f6    vdd   vdd  sg13_lv_pmos w=1.2u  l=0.13u ng=8
XPF6b    f7    c6    vdd   vdd  sg13_lv_pmos w=1.2u  l=0.13u ng=8
XNF6a    f7    f6    nf6   vss  sg13_lv_nmos w=1.6u  l=0.13u ng=8
XNF6b    nf6   c6    vss   vss  sg13_lv_nmos w=1.6u  l=0.13u ng=8
XPS6a    s6    c6    vdd   vdd  sg13_lv_pmos w=1.6u  l=0.13u ng=4
XPS6b    s6    sd6   vdd   vdd  sg13_lv_pmos w=0.3u  l=0.13u ng=1
XNS6a    s6    sd6   ns6   vss  sg13_lv_nmos w=1.6u  l=0.13u ng=2
XNS6b    ns6   c6    vss   vss  sg13_lv_nmos w=1.6u  l=0.13u ng=2
XPD6a    sa6   c6    vdd   vdd  sg13_lv_pmos w=0.3u  l=0.26u ng=1
XND6a    sa6   c6    vss   vss  sg13_lv_nmos w=0.15u l=0.26u ng=1
XPD6b    sd6   sa6   vdd   vdd  sg13_lv_pmos w=0.6u  l=0.13u ng=1
XND6b    sd6   sa6   vss   vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1
XPB6a    b6    f6    vdd   vdd  sg13_lv_pmos w=1.2u  l=0.13u ng=8
XPB6b    b6    s6    vdd   vdd  sg13_lv_pmos w=1.2u  l=0.13u ng=8
XNB6a    b6    f6    nb6   vss  sg13_lv_nmos w=1.6u  l=0.13u ng=8
XNB6b    nb6   s6    vss   vss  sg13_lv_nmos w=1.6u  l=0.13u ng=8
XPR6a    r6    b6    vdd   vdd  sg13_lv_pmos w=1.2u  l=0.13u ng=8
XPR6b    r6    r7    vdd   vdd  sg13_lv_pmos w=1.2u  l=0.13u ng=8
XNR6a    r6    b6    nr6   vss  sg13_lv_nmos w=1.6u  l=0.13u ng=8
XNR6b    nr6   r7    vss   vss  sg13_lv_nmos w=1.6u  l=0.13u ng=8
Cwf7     f7    vss   0.5f
Cwr6     r6    vss   0.5f

* ---- element 7
XPF7a    f8    f7    vdd   vdd  sg13_lv_pmos w=1.2u  l=0.13u ng=8
XPF7b    f8    c7    vdd   vdd  sg13_lv_pmos w=1.2u  l=0.13u ng=8
XNF7a    f8    f7    nf7   vss  sg13_lv_nmos w=1.6u  l=0.13u ng=8
XNF7b    nf7   c7    vss   vss  sg13_lv_nmos w=1.6u  l=0.13u ng=8
XPS7a    s7    c7    vdd   vdd  sg13_lv_pmos w=1.6u  l=0.13u ng=4
XPS7b    s7    sd7   vdd   vdd  sg13_lv_pmos w=0.3u  l=0.13u ng=1
XNS7a    s7    sd7   ns7   vss  sg13_lv_nmos w=1.6u  l=0.13u ng=2
XNS7b    ns7   c7    vss   vss  sg13_lv_nmos w=1.6u  l=0.13u ng=2
XPD7a    sa7   c7    vdd   vdd  sg13_lv_pmos w=0.3u  l=0.26u ng=1
XND7a    sa7   c7    vss   vss  sg13_lv_nmos w=0.15u l=0.26u ng=1
XPD7b    sd7   sa7   vdd   vdd  sg13_lv_pmos w=0.6u  l=0.13u ng=1
XND7b    sd7   sa7   vss   vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1
XPB7a    b7    f7    vdd   vdd  sg13_lv_pmos w=1.2u  l=0.13u ng=8
XPB7b    b7    s7    vdd   vdd  sg13_lv_pmos w=1.2u  l=0.13u ng=8
XNB7a    b7    f7    nb7   vss  sg13_lv_nmos w=1.6u  l=0.13u ng=8
XNB7b    nb7   s7    vss   vss  sg13_lv_nmos w=1.6u  l=0.13u ng=8
XPR7a    r7    b7    vdd   vdd  sg13_lv_pmos w=1.2u  l=0.13u ng=8
XPR7b    r7    r8    vdd   vdd  sg13_lv_pmos w=1.2u  l=0.13u ng=8
XNR7a    r7    b7    nr7   vss  sg13_lv_nmos w=1.6u  l=0.13u ng=8
XNR7b    nr7   r8    vss   vss  sg13_lv_nmos w=1.6u  l=0.13u ng=8
Cwf8     f8    vss   0.5f
Cwr7     r7    vss   0.5f

* ---- element 8
XPF8a    f9    f8    vdd   vdd  sg13_lv_pmos w=1.2u  l=0.13u ng=8
XPF8b    f9    c8    vdd   vdd  sg13_lv_pmos w=1.2u  l=0.13u ng=8
XNF8a    f9    f8    nf8   vss  sg13_lv_nmos w=1.6u  l=0.13u ng=8
XNF8b    nf8   c8    vss   vss  sg13_lv_nmos w=1.6u  l=0.13u ng=8
XPS8a    s8    c8    vdd   vdd  sg13_lv_pmos w=1.6u  l=0.13u ng=4
XPS8b    s8    sd8   vdd   vdd  sg13_lv_pmos w=0.3u  l=0.13u ng=1
XNS8a    s8    sd8   ns8   vss  sg13_lv_nmos w=1.6u  l=0.13u ng=2
XNS8b    ns8   c8    vss   vss  sg13_lv_nmos w=1.6u  l=0.13u ng=2
XPD8a    sa8   c8    vdd   vdd  sg13_lv_pmos w=0.3u  l=0.26u ng=1
XND8a    sa8   c8    vss   vss  sg13_lv_nmos w=0.15u l=0.26u ng=1
XPD8b    sd8   sa8   vdd   vdd  sg13_lv_pmos w=0.6u  l=0.13u ng=1
XND8b    sd8   sa8   vss   vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1
XPB8a    b8    f8    vdd   vdd  sg13_lv_pmos w=1.2u  l=0.13u ng=8
XPB8b    b8    s8    vdd   vdd  sg13_lv_pmos w=1.2u  l=0.13u ng=8
XNB8a    b8    f8    nb8   vss  sg13_lv_nmos w=1.6u  l=0.13u ng=8
XNB8b    nb8   s8    vss   vss  sg13_lv_nmos w=1.6u  l=0.13u ng=8
XPR8a    r8    b8    vdd   vdd  sg13_lv_pmos w=1.2u  l=0.13u ng=8
XPR8b    r8    r9    vdd   vdd  sg13_lv_pmos w=1.2u  l=0.13u ng=8
XNR8a    r8    b8    nr8   vss  sg13_lv_nmos w=1.6u  l=0.13u ng=8
XNR8b    nr8   r9    vss   vss  sg13_lv_nmos w=1.6u  l=0.13u ng=8
Cwf9     f9    vss   0.5f
Cwr8     r8    vss   0.5f

* ---- element 9
XPF9a    f10   f9    vdd   vdd  sg13_lv_pmos w=1.2u  l=0.13u ng=8
XPF9b    f10   c9    vdd   vdd  sg13_lv_pmos w=1.2u  l=0.13u ng=8
XNF9a    f10   f9    nf9   vss  sg13_lv_nmos w=1.6u  l=0.13u ng=8
XNF9b    nf9   c9    vss   vss  sg13_lv_nmos w=1.6u  l=0.13u ng=8
XPS9a    s9    c9    vdd   vdd  sg13_lv_pmos w=1.6u  l=0.13u ng=4
XPS9b    s9    sd9   vdd   vdd  sg13_lv_pmos w=0.3u  l=0.13u ng=1
XNS9a    s9    sd9   ns9   vss  sg13_lv_nmos w=1.6u  l=0.13u ng=2
XNS9b    ns9   c9    vss   vss  sg13_lv_nmos w=1.6u  l=0.13u ng=2
XPD9a    sa9   c9    vdd   vdd  sg13_lv_pmos w=0.3u  l=0.26u ng=1
XND9a    sa9   c9    vss   vss  sg13_lv_nmos w=0.15u l=0.26u ng=1
XPD9b    sd9   sa9   vdd   vdd  sg13_lv_pmos w=0.6u  l=0.13u ng=1
XND9b    sd9   sa9   vss   vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1
XPB9a    b9    f9    vdd   vdd  sg13_lv_pmos w=1.2u  l=0.13u ng=8
XPB9b    b9    s9    vdd   vdd  sg13_lv_pmos w=1.2u  l=0.13u ng=8
XNB9a    b9    f9    nb9   vss  sg13_lv_nmos w=1.6u  l=0.13u ng=8
XNB9b    nb9   s9    vss   vss  sg13_lv_nmos w=1.6u  l=0.13u ng=8
XPR9a    r9    b9    vdd   vdd  sg13_lv_pmos w=1.2u  l=0.13u ng=8
XPR9b    r9    r10   vdd   vdd  sg13_lv_pmos w=1.2u  l=0.13u ng=8
XNR9a    r9    b9    nr9   vss  sg13_lv_nmos w=1.6u  l=0.13u ng=8
XNR9b    nr9   r10   vss   vss  sg13_lv_nmos w=1.6u  l=0.13u ng=8
Cwf10    f10   vss   0.5f
Cwr9     r9    vss   0.5f

* ---- element 10
XPF10a   f11   f10   vdd   vdd  sg13_lv_pmos w=1.2u  l=0.13u ng=8
XPF10b   f11   c10   vdd   vdd  sg13_lv_pmos w=1.2u  l=0.13u ng=8
XNF10a   f11   f10   nf10  vss  sg13_lv_nmos w=1.6u  l=0.13u ng=8
XNF10b   nf10  c10   vss   vss  sg13_lv_nmos w=1.6u  l=0.13u ng=8
XPS10a   s10   c10   vdd   vdd  sg13_lv_pmos w=1.6u  l=0.13u ng=4
XPS10b   s10   sd10  vdd   vdd  sg13_lv_pmos w=0.3u  l=0.13u ng=1
XNS10a   s10   sd10  ns10  vss  sg13_lv_nmos w=1.6u  l=0.13u ng=2
XNS10b   ns10  c10   vss   vss  sg13_lv_nmos w=1.6u  l=0.13u ng=2
XPD10a   sa10  c10   vdd   vdd  sg13_lv_pmos w=0.3u  l=0.26u ng=1
XND10a   sa10  c10   vss   vss  sg13_lv_nmos w=0.15u l=0.26u ng=1
XPD10b   sd10  sa10  vdd   vdd  sg13_lv_pmos w=0.6u  l=0.13u ng=1
XND10b   sd10  sa10  vss   vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1
XPB10a   b10   f10   vdd   vdd  sg13_lv_pmos w=1.2u  l=0.13u ng=8
XPB10b   b10   s10   vdd   vdd  sg13_lv_pmos w=1.2u  l=0.13u ng=8
XNB10a   b10   f10   nb10  vss  sg13_lv_nmos w=1.6u  l=0.13u ng=8
XNB10b   nb10  s10   vss   vss  sg13_lv_nmos w=1.6u  l=0.13u ng=8
XPR10a   r10   b10   vdd   vdd  sg13_lv_pmos w=1.2u  l=0.13u ng=8
XPR10b   r10   r11   vdd   vdd  sg13_lv_pmos w=1.2u  l=0.13u ng=8
XNR10a   r10   b10   nr10  vss  sg13_lv_nmos w=1.6u  l=0.13u ng=8
XNR10b   nr10  r11   vss   vss  sg13_lv_nmos w=1.6u  l=0.13u ng=8
Cwf11    f11   vss   0.5f
Cwr10    r10   vss   0.5f

* ---- element 11
XPF11a   f12   f11   vdd   vdd  sg13_lv_pmos w=1.2u  l=0.13u ng=8
XPF11b   f12   c11   vdd   vdd  sg13_lv_pmos w=1.2u  l=0.13u ng=8
XNF11a   f12   f11   nf11  vss  sg13_lv_nmos w=1.6u  l=0.13u ng=8
XNF11b   nf11  c11   vss   vss  sg13_lv_nmos w=1.6u  l=0.13u ng=8
XPS11a   s11   c11   vdd   vdd  sg13_lv_pmos w=1.6u  l=0.13u ng=4
XPS11b   s11   sd11  vdd   vdd  sg13_lv_pmos w=0.3u  l=0.13u ng=1
XNS11a   s11   sd11  ns11  vss  sg13_lv_nmos w=1.6u  l=0.13u ng=2
XNS11b   ns11  c11   vss   vss  sg13_lv_nmos w=1.6u  l=0.13u ng=2
XPD11a   sa11  c11   vdd   vdd  sg13_lv_pmos w=0.3u  l=0.26u ng=1
XND11a   sa11  c11   vss   vss  sg13_lv_nmos w=0.15u l=0.26u ng=1
XPD11b   sd11  sa11  vdd   vdd  sg13_lv_pmos w=0.6u  l=0.13u ng=1
XND11b   sd11  sa11  vss   vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1
XPB11a   b11   f11   vdd   vdd  sg13_lv_pmos w=1.2u  l=0.13u ng=8
XPB11b   b11   s11   vdd   vdd  sg13_lv_pmos w=1.2u  l=0.13u ng=8
XNB11a   b11   f11   nb11  vss  sg13_lv_nmos w=1.6u  l=0.13u ng=8
XNB11b   nb11  s11   vss   vss  sg13_lv_nmos w=1.6u  l=0.13u ng=8
XPR11a   r11   b11   vdd   vdd  sg13_lv_pmos w=1.2u  l=0.13u ng=8
XPR11b   r11   r12   vdd   vdd  sg13_lv_pmos w=1.2u  l=0.13u ng=8
XNR11a   r11   b11   nr11  vss  sg13_lv_nmos w=1.6u  l=0.13u ng=8
XNR11b   nr11  r12   vss   vss  sg13_lv_nmos w=1.6u  l=0.13u ng=8
Cwf12    f12   vss   0.5f
Cwr11    r11   vss   0.5f

* ---- element 12
XPF12a   f13   f12   vdd   vdd  sg13_lv_pmos w=1.2u  l=0.13u ng=8
XPF12b   f13   c12   vdd   vdd  sg13_lv_pmos w=1.2u  l=0.13u ng=8
XNF12a   f13   f12   nf12  vss  sg13_lv_nmos w=1.6u  l=0.13u ng=8
XNF12b   nf12  c12   vss   vss  sg13_lv_nmos w=1.6u  l=0.13u ng=8
XPS12a   s12   c12   vdd   vdd  sg13_lv_pmos w=1.6u  l=0.13u ng=4
XPS12b   s12   sd12  vdd   vdd  sg13_lv_pmos w=0.3u  l=0.13u ng=1
XNS12a   s12   sd12  ns12  vss  sg13_lv_nmos w=1.6u  l=0.13u ng=2
XNS12b   ns12  c12   vss   vss  sg13_lv_nmos w=1.6u  l=0.13u ng=2
XPD12a   sa12  c12   vdd   vdd  sg13_lv_pmos w=0.3u  l=0.26u ng=1
XND12a   sa12  c12   vss   vss  sg13_lv_nmos w=0.15u l=0.26u ng=1
XPD12b   sd12  sa12  vdd   vdd  sg13_lv_pmos w=0.6u  l=0.13u ng=1
XND12b   sd12  sa12  vss   vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1
XPB12a   b12   f12   vdd   vdd  sg13_lv_pmos w=1.2u  l=0.13u ng=8
XPB12b   b12   s12   vdd   vdd  sg13_lv_pmos w=1.2u  l=0.13u ng=8
XNB12a   b12   f12   nb12  vss  sg13_lv_nmos w=1.6u  l=0.13u ng=8
XNB12b   nb12  s12   vss   vss  sg13_lv_nmos w=1.6u  l=0.13u ng=8
XPR12a   r12   b12   vdd   vdd  sg13_lv_pmos w=1.2u  l=0.13u ng=8
XPR12b   r12   r13   vdd   vdd  sg13_lv_pmos w=1.2u  l=0.13u ng=8
XNR12a   r12   b12   nr12  vss  sg13_lv_nmos w=1.6u  l=0.13u ng=8
XNR12b   nr12  r13   vss   vss  sg13_lv_nmos w=1.6u  l=0.13u ng=8
Cwf13    f13   vss   0.5f
Cwr12    r12   vss   0.5f

* ---- element 13
XPF13a   f14   f13   vdd   vdd  sg13_lv_pmos w=1.2u  l=0.13u ng=8
XPF13b   f14   c13   vdd   vdd  sg13_lv_pmos w=1.2u  l=0.13u ng=8
XNF13a   f14   f13   nf13  vss  sg13_lv_nmos w=1.6u  l=0.13u ng=8
XNF13b   nf13  c13   vss   vss  sg13_lv_nmos w=1.6u  l=0.13u ng=8
XPS13a   s13   c13   vdd   vdd  sg13_lv_pmos w=1.6u  l=0.13u ng=4
XPS13b   s13   sd13  vdd   vdd  sg13_lv_pmos w=0.3u  l=0.13u ng=1
XNS13a   s13   sd13  ns13  vss  sg13_lv_nmos w=1.6u  l=0.13u ng=2
XNS13b   ns13  c13   vss   vss  sg13_lv_nmos w=1.6u  l=0.13u ng=2
XPD13a   sa13  c13   vdd   vdd  sg13_lv_pmos w=0.3u  l=0.26u ng=1
XND13a   sa13  c13   vss   vss  sg13_lv_nmos w=0.15u l=0.26u ng=1
XPD13b   sd13  sa13  vdd   vdd  sg13_lv_pmos w=0.6u  l=0.13u ng=1
XND13b   sd13  sa13  vss   vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1
XPB13a   b13   f13   vdd   vdd  sg13_lv_pmos w=1.2u  l=0.13u ng=8
XPB13b   b13   s13   vdd   vdd  sg13_lv_pmos w=1.2u  l=0.13u ng=8
XNB13a   b13   f13   nb13  vss  sg13_lv_nmos w=1.6u  l=0.13u ng=8
XNB13b   nb13  s13   vss   vss  sg13_lv_nmos w=1.6u  l=0.13u ng=8
XPR13a   r13   b13   vdd   vdd  sg13_lv_pmos w=1.2u  l=0.13u ng=8
XPR13b   r13   r14   vdd   vdd  sg13_lv_pmos w=1.2u  l=0.13u ng=8
XNR13a   r13   b13   nr13  vss  sg13_lv_nmos w=1.6u  l=0.13u ng=8
XNR13b   nr13  r14   vss   vss  sg13_lv_nmos w=1.6u  l=0.13u ng=8
Cwf14    f14   vss   0.5f
Cwr13    r13   vss   0.5f

* ---- element 14
XPF14a   f15   f14   vdd   vdd  sg13_lv_pmos w=1.2u  l=0.13u ng=8
XPF14b   f15   c14   vdd   vdd  sg13_lv_pmos w=1.2u  l=0.13u ng=8
XNF14a   f15   f14   nf14  vss  sg13_lv_nmos w=1.6u  l=0.13u ng=8
XNF14b   nf14  c14   vss   vss  sg13_lv_nmos w=1.6u  l=0.13u ng=8
XPS14a   s14   c14   vdd   vdd  sg13_lv_pmos w=1.6u  l=0.13u ng=4
XPS14b   s14   sd14  vdd   vdd  sg13_lv_pmos w=0.3u  l=0.13u ng=1
XNS14a   s14   sd14  ns14  vss  sg13_lv_nmos w=1.6u  l=0.13u ng=2
XNS14b   ns14  c14   vss   vss  sg13_lv_nmos w=1.6u  l=0.13u ng=2
XPD14a   sa14  c14   vdd   vdd  sg13_lv_pmos w=0.3u  l=0.26u ng=1
XND14a   sa14  c14   vss   vss  sg13_lv_nmos w=0.15u l=0.26u ng=1
XPD14b   sd14  sa14  vdd   vdd  sg13_lv_pmos w=0.6u  l=0.13u ng=1
XND14b   sd14  sa14  vss   vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1
XPB14a   b14   f14   vdd   vdd  sg13_lv_pmos w=1.2u  l=0.13u ng=8
XPB14b   b14   s14   vdd   vdd  sg13_lv_pmos w=1.2u  l=0.13u ng=8
XNB14a   b14   f14   nb14  vss  sg13_lv_nmos w=1.6u  l=0.13u ng=8
XNB14b   nb14  s14   vss   vss  sg13_lv_nmos w=1.6u  l=0.13u ng=8
XPR14a   r14   b14   vdd   vdd  sg13_lv_pmos w=1.2u  l=0.13u ng=8
XPR14b   r14   r15   vdd   vdd  sg13_lv_pmos w=1.2u  l=0.13u ng=8
XNR14a   r14   b14   nr14  vss  sg13_lv_nmos w=1.6u  l=0.13u ng=8
XNR14b   nr14  r15   vss   vss  sg13_lv_nmos w=1.6u  l=0.13u ng=8
Cwf15    f15   vss   0.5f
Cwr14    r14   vss   0.5f

* ---- element 15 (always turns back)
XPF15a   f16   f15   vdd   vdd  sg13_lv_pmos w=1.2u  l=0.13u ng=8  $ blocked: f15 loaded as every f(j)
XPF15b   f16   vss   vdd   vdd  sg13_lv_pmos w=1.2u  l=0.13u ng=8
XNF15a   f16   f15   nf15  vss  sg13_lv_nmos w=1.6u  l=0.13u ng=8
XNF15b   nf15  vss   vss   vss  sg13_lv_nmos w=1.6u  l=0.13u ng=8
XPB15a   b15   f15   vdd   vdd  sg13_lv_pmos w=1.2u  l=0.13u ng=8
XPB15b   b15   vdd   vdd   vdd  sg13_lv_pmos w=1.2u  l=0.13u ng=8
XNB15a   b15   f15   nb15  vss  sg13_lv_nmos w=1.6u  l=0.13u ng=8
XNB15b   nb15  vdd   vss   vss  sg13_lv_nmos w=1.6u  l=0.13u ng=8
XPR15a   r15   b15   vdd   vdd  sg13_lv_pmos w=1.2u  l=0.13u ng=8
XPR15b   r15   vdd   vdd   vdd  sg13_lv_pmos w=1.2u  l=0.13u ng=8
XNR15a   r15   b15   nr15  vss  sg13_lv_nmos w=1.6u  l=0.13u ng=8
XNR15b   nr15  vdd   vss   vss  sg13_lv_nmos w=1.6u  l=0.13u ng=8
Cwr15    r15   vss   0.5f

.ends ametap_coarse
