* ametap_unit: one delay unit, non-inverting (R4): input inverter (1) + coarse line (even,
* 2c+2 NANDs) + fine interpolator (two inverting stages) + output inverter (1) = 2c+6
* inversions, so rising in gives rising out. Delay rises with c and with t.
* Ports: in, out, coarse code c0..c23 (thermometer), fine code t0..t15 (thermometer), vdd, vss.
.subckt ametap_unit in out c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14 c15 c16 c17 c18
+ c19 c20 c21 c22 c23 t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 vdd vss
XPI a in vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ unit input load (interfaces: fixed)
XNI a in vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ unit input load (interfaces: fixed)
Cwa a vss 1f $ estimated wire, input inverter to coarse element 0 (~10 um)
XC a b c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14 c15 c16 c17 c18 c19 c20 c21 c22 c23
+ vdd vss ametap_coarse
Cwb b vss 2f $ estimated wire, coarse return r0 to the fine stage-1 input (~20 um)
XF b y t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 vdd vss ametap_fine
XPO out y vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2 $ output inverter: one unit input load + wire, FO~1.5
XNO out y vss vss sg13_lv_nmos w=1u l=0.13u ng=2 $ output inverter: 2:1 for an even rise and fall
Cwo out vss 2f $ estimated wire to the next unit's input (~20 um)
.ends ametap_unit
