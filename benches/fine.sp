fine interpolator alone: rising and falling delay at every code
* ============================================================================
* fine.sp  fine interpolator alone: delay and step at every code
* ============================================================================
* Seventeen copies side by side, copy k at code t = k (t_i = 1 for i < k). Each copy's input r
* is driven as in the unit at c = 0, by element 0's turn-back NAND (s0 high) and return NAND
* (r1 high) with both wires, and its output y drives the unit's output inverter, the unit's
* wire, the 4 fF hop and one unit-input load. Delays run from r to y at vdd/2: rise is r
* rising (y falling), fall is r falling; a step is d(k) - d(k-1). Maximum time step 2 ps.

* ---- one copy: driver, interpolator, load
.subckt fine_copy a r y t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 vdd vss
XPBa     b     a     vdd   vdd  sg13_lv_pmos w=1.2u  l=0.13u ng=2  $ turn-back NAND 0, blocks/ametap_coarse.sp
XPBb     b     vdd   vdd   vdd  sg13_lv_pmos w=1.2u  l=0.13u ng=2
XNBa     b     a     nb    vss  sg13_lv_nmos w=1.6u  l=0.13u ng=2
XNBb     nb    vdd   vss   vss  sg13_lv_nmos w=1.6u  l=0.13u ng=2
XPRa     r     b     vdd   vdd  sg13_lv_pmos w=1.8u  l=0.13u ng=8  $ return NAND 0, r1 high at c = 0
XPRb     r     vdd   vdd   vdd  sg13_lv_pmos w=1.8u  l=0.13u ng=8
XNRa     r     b     nr    vss  sg13_lv_nmos w=2.4u  l=0.13u ng=8
XNRb     nr    vdd   vss   vss  sg13_lv_nmos w=2.4u  l=0.13u ng=8
Cwr0     r     vss   0.5f  $ coarse line's return wire, blocks/ametap_coarse.sp
Cwr      r     vss   2f    $ return NAND 0 to the fine stage, blocks/ametap_unit.sp
XF       r     y     t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 vdd vss ametap_fine
XPO      o     y     vdd   vdd  sg13_lv_pmos w=2u    l=0.13u ng=2  $ unit's output inverter, blocks/ametap_unit.sp
XNO      o     y     vss   vss  sg13_lv_nmos w=1u    l=0.13u ng=2
Cwo      o     vss   2f    $ unit's output wire
Chop     o     vss   4f    $ hop to the next unit, the analog top
XPLa     la    o     vdd   vdd  sg13_lv_pmos w=1.2u  l=0.13u ng=2  $ unit-input load: active NAND2
XPLb     la    vdd   vdd   vdd  sg13_lv_pmos w=1.2u  l=0.13u ng=2
XNLa     la    o     nla   vss  sg13_lv_nmos w=1.6u  l=0.13u ng=2
XNLb     nla   vdd   vss   vss  sg13_lv_nmos w=1.6u  l=0.13u ng=2
XPKa     lb    o     vdd   vdd  sg13_lv_pmos w=1.2u  l=0.13u ng=2  $ and blocked NAND2
XPKb     lb    vss   vdd   vdd  sg13_lv_pmos w=1.2u  l=0.13u ng=2
XNKa     lb    o     nlb   vss  sg13_lv_nmos w=1.6u  l=0.13u ng=2
XNKb     nlb   vss   vss   vss  sg13_lv_nmos w=1.6u  l=0.13u ng=2
.ends fine_copy

* ---- supply and edge: a rises at 0.2 ns and falls at 1.2 ns, 60 ps edges
Vdd      vdd   0     {vdd}
Vss      vss   0     0
Va       a     0     pulse(0 {vdd} 0.2n 60p 60p 940p 4n)

* ---- copies at t = 0..16
Xc0   a r0   y0   vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vdd vss fine_copy
Xc1   a r1   y1   vdd vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vdd vss fine_copy
Xc2   a r2   y2   vdd vdd vss vss vss vss vss vss vss vss vss vss vss vss vss vss vdd vss fine_copy
Xc3   a r3   y3   vdd vdd vdd vss vss vss vss vss vss vss vss vss vss vss vss vss vdd vss fine_copy
Xc4   a r4   y4   vdd vdd vdd vdd vss vss vss vss vss vss vss vss vss vss vss vss vdd vss fine_copy
Xc5   a r5   y5   vdd vdd vdd vdd vdd vss vss vss vss vss vss vss vss vss vss vss vdd vss fine_copy
Xc6   a r6   y6   vdd vdd vdd vdd vdd vdd vss vss vss vss vss vss vss vss vss vss vdd vss fine_copy
Xc7   a r7   y7   vdd vdd vdd vdd vdd vdd vdd vss vss vss vss vss vss vss vss vss vdd vss fine_copy
Xc8   a r8   y8   vdd vdd vdd vdd vdd vdd vdd vdd vss vss vss vss vss vss vss vss vdd vss fine_copy
Xc9   a r9   y9   vdd vdd vdd vdd vdd vdd vdd vdd vdd vss vss vss vss vss vss vss vdd vss fine_copy
Xc10  a r10  y10  vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vss vss vss vss vss vss vdd vss fine_copy
Xc11  a r11  y11  vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vss vss vss vss vss vdd vss fine_copy
Xc12  a r12  y12  vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vss vss vss vss vdd vss fine_copy
Xc13  a r13  y13  vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vss vss vss vdd vss fine_copy
Xc14  a r14  y14  vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vss vss vdd vss fine_copy
Xc15  a r15  y15  vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vss vdd vss fine_copy
Xc16  a r16  y16  vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vss fine_copy

.tran 1p 2.2n 0 2p

* ---- delays, r to y at vdd/2 (s)
.meas tran rise0 trig v(r0) val={vdd/2} rise=1 targ v(y0) val={vdd/2} fall=1
.meas tran rise1 trig v(r1) val={vdd/2} rise=1 targ v(y1) val={vdd/2} fall=1
.meas tran rise2 trig v(r2) val={vdd/2} rise=1 targ v(y2) val={vdd/2} fall=1
.meas tran rise3 trig v(r3) val={vdd/2} rise=1 targ v(y3) val={vdd/2} fall=1
.meas tran rise4 trig v(r4) val={vdd/2} rise=1 targ v(y4) val={vdd/2} fall=1
.meas tran rise5 trig v(r5) val={vdd/2} rise=1 targ v(y5) val={vdd/2} fall=1
.meas tran rise6 trig v(r6) val={vdd/2} rise=1 targ v(y6) val={vdd/2} fall=1
.meas tran rise7 trig v(r7) val={vdd/2} rise=1 targ v(y7) val={vdd/2} fall=1
.meas tran rise8 trig v(r8) val={vdd/2} rise=1 targ v(y8) val={vdd/2} fall=1
.meas tran rise9 trig v(r9) val={vdd/2} rise=1 targ v(y9) val={vdd/2} fall=1
.meas tran rise10 trig v(r10) val={vdd/2} rise=1 targ v(y10) val={vdd/2} fall=1
.meas tran rise11 trig v(r11) val={vdd/2} rise=1 targ v(y11) val={vdd/2} fall=1
.meas tran rise12 trig v(r12) val={vdd/2} rise=1 targ v(y12) val={vdd/2} fall=1
.meas tran rise13 trig v(r13) val={vdd/2} rise=1 targ v(y13) val={vdd/2} fall=1
.meas tran rise14 trig v(r14) val={vdd/2} rise=1 targ v(y14) val={vdd/2} fall=1
.meas tran rise15 trig v(r15) val={vdd/2} rise=1 targ v(y15) val={vdd/2} fall=1
.meas tran rise16 trig v(r16) val={vdd/2} rise=1 targ v(y16) val={vdd/2} fall=1
.meas tran fall0 trig v(r0) val={vdd/2} fall=1 targ v(y0) val={vdd/2} rise=1
.meas tran fall1 trig v(r1) val={vdd/2} fall=1 targ v(y1) val={vdd/2} rise=1
.meas tran fall2 trig v(r2) val={vdd/2} fall=1 targ v(y2) val={vdd/2} rise=1
.meas tran fall3 trig v(r3) val={vdd/2} fall=1 targ v(y3) val={vdd/2} rise=1
.meas tran fall4 trig v(r4) val={vdd/2} fall=1 targ v(y4) val={vdd/2} rise=1
.meas tran fall5 trig v(r5) val={vdd/2} fall=1 targ v(y5) val={vdd/2} rise=1
.meas tran fall6 trig v(r6) val={vdd/2} fall=1 targ v(y6) val={vdd/2} rise=1
.meas tran fall7 trig v(r7) val={vdd/2} fall=1 targ v(y7) val={vdd/2} rise=1
.meas tran fall8 trig v(r8) val={vdd/2} fall=1 targ v(y8) val={vdd/2} rise=1
.meas tran fall9 trig v(r9) val={vdd/2} fall=1 targ v(y9) val={vdd/2} rise=1
.meas tran fall10 trig v(r10) val={vdd/2} fall=1 targ v(y10) val={vdd/2} rise=1
.meas tran fall11 trig v(r11) val={vdd/2} fall=1 targ v(y11) val={vdd/2} rise=1
.meas tran fall12 trig v(r12) val={vdd/2} fall=1 targ v(y12) val={vdd/2} rise=1
.meas tran fall13 trig v(r13) val={vdd/2} fall=1 targ v(y13) val={vdd/2} rise=1
.meas tran fall14 trig v(r14) val={vdd/2} fall=1 targ v(y14) val={vdd/2} rise=1
.meas tran fall15 trig v(r15) val={vdd/2} fall=1 targ v(y15) val={vdd/2} rise=1
.meas tran fall16 trig v(r16) val={vdd/2} fall=1 targ v(y16) val={vdd/2} rise=1

* ---- steps (ps)
.meas tran step_rise1_ps param='(rise1 - rise0) * 1e12'
.meas tran step_rise2_ps param='(rise2 - rise1) * 1e12'
.meas tran step_rise3_ps param='(rise3 - rise2) * 1e12'
.meas tran step_rise4_ps param='(rise4 - rise3) * 1e12'
.meas tran step_rise5_ps param='(rise5 - rise4) * 1e12'
.meas tran step_rise6_ps param='(rise6 - rise5) * 1e12'
.meas tran step_rise7_ps param='(rise7 - rise6) * 1e12'
.meas tran step_rise8_ps param='(rise8 - rise7) * 1e12'
.meas tran step_rise9_ps param='(rise9 - rise8) * 1e12'
.meas tran step_rise10_ps param='(rise10 - rise9) * 1e12'
.meas tran step_rise11_ps param='(rise11 - rise10) * 1e12'
.meas tran step_rise12_ps param='(rise12 - rise11) * 1e12'
.meas tran step_rise13_ps param='(rise13 - rise12) * 1e12'
.meas tran step_rise14_ps param='(rise14 - rise13) * 1e12'
.meas tran step_rise15_ps param='(rise15 - rise14) * 1e12'
.meas tran step_rise16_ps param='(rise16 - rise15) * 1e12'
.meas tran step_fall1_ps param='(fall1 - fall0) * 1e12'
.meas tran step_fall2_ps param='(fall2 - fall1) * 1e12'
.meas tran step_fall3_ps param='(fall3 - fall2) * 1e12'
.meas tran step_fall4_ps param='(fall4 - fall3) * 1e12'
.meas tran step_fall5_ps param='(fall5 - fall4) * 1e12'
.meas tran step_fall6_ps param='(fall6 - fall5) * 1e12'
.meas tran step_fall7_ps param='(fall7 - fall6) * 1e12'
.meas tran step_fall8_ps param='(fall8 - fall7) * 1e12'
.meas tran step_fall9_ps param='(fall9 - fall8) * 1e12'
.meas tran step_fall10_ps param='(fall10 - fall9) * 1e12'
.meas tran step_fall11_ps param='(fall11 - fall10) * 1e12'
.meas tran step_fall12_ps param='(fall12 - fall11) * 1e12'
.meas tran step_fall13_ps param='(fall13 - fall12) * 1e12'
.meas tran step_fall14_ps param='(fall14 - fall13) * 1e12'
.meas tran step_fall15_ps param='(fall15 - fall14) * 1e12'
.meas tran step_fall16_ps param='(fall16 - fall15) * 1e12'

* ---- smallest step, rising and falling (ps)
.meas tran least1_ps param='min(step_rise1_ps, step_rise2_ps)'
.meas tran least2_ps param='min(least1_ps, step_rise3_ps)'
.meas tran least3_ps param='min(least2_ps, step_rise4_ps)'
.meas tran least4_ps param='min(least3_ps, step_rise5_ps)'
.meas tran least5_ps param='min(least4_ps, step_rise6_ps)'
.meas tran least6_ps param='min(least5_ps, step_rise7_ps)'
.meas tran least7_ps param='min(least6_ps, step_rise8_ps)'
.meas tran least8_ps param='min(least7_ps, step_rise9_ps)'
.meas tran least9_ps param='min(least8_ps, step_rise10_ps)'
.meas tran least10_ps param='min(least9_ps, step_rise11_ps)'
.meas tran least11_ps param='min(least10_ps, step_rise12_ps)'
.meas tran least12_ps param='min(least11_ps, step_rise13_ps)'
.meas tran least13_ps param='min(least12_ps, step_rise14_ps)'
.meas tran least14_ps param='min(least13_ps, step_rise15_ps)'
.meas tran least15_ps param='min(least14_ps, step_rise16_ps)'
.meas tran least16_ps param='min(least15_ps, step_fall1_ps)'
.meas tran least17_ps param='min(least16_ps, step_fall2_ps)'
.meas tran least18_ps param='min(least17_ps, step_fall3_ps)'
.meas tran least19_ps param='min(least18_ps, step_fall4_ps)'
.meas tran least20_ps param='min(least19_ps, step_fall5_ps)'
.meas tran least21_ps param='min(least20_ps, step_fall6_ps)'
.meas tran least22_ps param='min(least21_ps, step_fall7_ps)'
.meas tran least23_ps param='min(least22_ps, step_fall8_ps)'
.meas tran least24_ps param='min(least23_ps, step_fall9_ps)'
.meas tran least25_ps param='min(least24_ps, step_fall10_ps)'
.meas tran least26_ps param='min(least25_ps, step_fall11_ps)'
.meas tran least27_ps param='min(least26_ps, step_fall12_ps)'
.meas tran least28_ps param='min(least27_ps, step_fall13_ps)'
.meas tran least29_ps param='min(least28_ps, step_fall14_ps)'
.meas tran least30_ps param='min(least29_ps, step_fall15_ps)'
.meas tran step_min_ps param='min(least30_ps, step_fall16_ps)'
.end
