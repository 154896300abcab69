* ============================================================================
* ametap_obuf.sp  output buffer: unit-input stage, tap, tapered chain
* ============================================================================
* The input stage is the unit-input load: an active NAND2 (other input at vdd), whose output is
* the tap, and a blocked NAND2 (other input at vss). Three inverters follow, so in to out is
* non-inverting. The tap falls when the input rises; it clocks the retimer in the clk90 copy
* and an identical copy of the retimer's clock input in the clk0 copy.
.subckt ametap_obuf in out tap vdd vss

* ---- input stage, one unit-input load
XPA1     tap   in    vdd   vdd  sg13_lv_pmos w=1.2u  l=0.13u ng=2  $ active NAND2, as coarse element 0's forward NAND
XPA2     tap   vdd   vdd   vdd  sg13_lv_pmos w=1.2u  l=0.13u ng=2  $ other input at vdd: off
XNA1     tap   in    nta   vss  sg13_lv_nmos w=1.6u  l=0.13u ng=2  $ input on the nmos next to the output
XNA2     nta   vdd   vss   vss  sg13_lv_nmos w=1.6u  l=0.13u ng=2
XPB1     blk   in    vdd   vdd  sg13_lv_pmos w=1.2u  l=0.13u ng=2  $ blocked NAND2, as the turn-back NAND 0
XPB2     blk   vss   vdd   vdd  sg13_lv_pmos w=1.2u  l=0.13u ng=2  $ other input at vss: holds blk at vdd
XNB1     blk   in    ntb   vss  sg13_lv_nmos w=1.6u  l=0.13u ng=2
XNB2     ntb   vss   vss   vss  sg13_lv_nmos w=1.6u  l=0.13u ng=2

* ---- tapered chain, fan-out 2.2 to 2.9
XP2      o2    tap   vdd   vdd  sg13_lv_pmos w=2.4u  l=0.13u ng=2  $ 3x: 0.8u gave the buffer pair 5.5 ps sigma, doc/spread.md
XN2      o2    tap   vss   vss  sg13_lv_nmos w=1.5u  l=0.13u ng=1  $ strong fall: the tap's rise is the NAND's slow edge
XP3      o3    o2    vdd   vdd  sg13_lv_pmos w=7.5u  l=0.13u ng=4  $ fan-out 2.9 on stage 2: sizing/delay_lv.csv inv wn=2 ss fo1 and fo4
XN3      o3    o2    vss   vss  sg13_lv_nmos w=3.3u  l=0.13u ng=2  $ duty balance, 2.5x the 1.3u of doc/notes/obuf-duty.md
XP4      out   o3    vdd   vdd  sg13_lv_pmos w=15u   l=0.13u ng=8  $ fan-out 2.2 on stage 3; 2.4 into 8 clock pins and 50 fF of wire
XN4      out   o3    vss   vss  sg13_lv_nmos w=8.5u  l=0.13u ng=4  $ strong fall, same reason

* ---- wires
Cwtap    tap   vss   1f   $ tap to stage 2 (~5 um, estimate)
Cwo2     o2    vss   1f   $ stage to stage (~5 um, estimate)
Cwo3     o3    vss   1f
Cwout    out   vss   50f  $ clock wire to the eight flip-flops
.ends ametap_obuf
