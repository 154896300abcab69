* ametap_fine: fine interpolator, two inverting stages with the same code t0..t15
* (thermometer from bit 0, code t sets bits 0..t-1). Each stage sums 16 legs: leg i is an
* always-on weak inverter plus a strong tri-state inverter enabled when t_i = 0, so the
* drive falls and the delay rises with t. The 16 weak inverters of a stage share input and
* output, so each stage draws them as one nmos/pmos pair of their summed width. Strong legs
* are graded (leg 0 widest) from a 1/drive-linear target (drive ratio 3 from t=0 to t=16),
* scaled for range and clamped at the 0.15u minimum width, so the high legs are equal and
* the last steps are the largest: a first cut, not yet even (doc/notes/fine-grading.md).
* Rail to rail, no bias. Input and enable devices: input device at the rail, enable device
* at the output, so a disabled leg hangs only one drain on the output. Local inverters make
* tb_i = not t_i, one set shared by both stages.
.subckt ametap_fine in out t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 vdd vss
XPT0 tb0 t0 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ local code inverter, drives 2 enable gates
XNT0 tb0 t0 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 $ minimum width: quasi-static code
XPT1 tb1 t1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ local code inverter, drives 2 enable gates
XNT1 tb1 t1 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 $ minimum width: quasi-static code
XPT2 tb2 t2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ local code inverter, drives 2 enable gates
XNT2 tb2 t2 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 $ minimum width: quasi-static code
XPT3 tb3 t3 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ local code inverter, drives 2 enable gates
XNT3 tb3 t3 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 $ minimum width: quasi-static code
XPT4 tb4 t4 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ local code inverter, drives 2 enable gates
XNT4 tb4 t4 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 $ minimum width: quasi-static code
XPT5 tb5 t5 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ local code inverter, drives 2 enable gates
XNT5 tb5 t5 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 $ minimum width: quasi-static code
XPT6 tb6 t6 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ local code inverter, drives 2 enable gates
XNT6 tb6 t6 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 $ minimum width: quasi-static code
XPT7 tb7 t7 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ local code inverter, drives 2 enable gates
XNT7 tb7 t7 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 $ minimum width: quasi-static code
XPT8 tb8 t8 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ local code inverter, drives 2 enable gates
XNT8 tb8 t8 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 $ minimum width: quasi-static code
XPT9 tb9 t9 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ local code inverter, drives 2 enable gates
XNT9 tb9 t9 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 $ minimum width: quasi-static code
XPT10 tb10 t10 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ local code inverter, drives 2 enable gates
XNT10 tb10 t10 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 $ minimum width: quasi-static code
XPT11 tb11 t11 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ local code inverter, drives 2 enable gates
XNT11 tb11 t11 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 $ minimum width: quasi-static code
XPT12 tb12 t12 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ local code inverter, drives 2 enable gates
XNT12 tb12 t12 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 $ minimum width: quasi-static code
XPT13 tb13 t13 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ local code inverter, drives 2 enable gates
XNT13 tb13 t13 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 $ minimum width: quasi-static code
XPT14 tb14 t14 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ local code inverter, drives 2 enable gates
XNT14 tb14 t14 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 $ minimum width: quasi-static code
XPT15 tb15 t15 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ local code inverter, drives 2 enable gates
XNT15 tb15 t15 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 $ minimum width: quasi-static code
* stage 1: in -> mid
XPW1 mid in vdd vdd sg13_lv_pmos w=0.80u l=0.13u ng=2 $ weak always-on pmos: the 16 legs' weak inverters summed; sets the slowest (t=16) delay
XNW1 mid in vss vss sg13_lv_nmos w=0.50u l=0.13u ng=2 $ weak always-on nmos: summed as above
XPI1_0 p1_0 in vdd vdd sg13_lv_pmos w=0.64u l=0.13u ng=1 $ leg 0 strong pmos, graded width
XPE1_0 mid t0 p1_0 vdd sg13_lv_pmos w=0.64u l=0.13u ng=1 $ leg 0 enable (on when t0=0)
XNE1_0 mid tb0 n1_0 vss sg13_lv_nmos w=0.43u l=0.13u ng=1 $ leg 0 enable (on when t0=0)
XNI1_0 n1_0 in vss vss sg13_lv_nmos w=0.43u l=0.13u ng=1 $ leg 0 strong nmos, graded width
XPI1_1 p1_1 in vdd vdd sg13_lv_pmos w=0.51u l=0.13u ng=1 $ leg 1 strong pmos, graded width
XPE1_1 mid t1 p1_1 vdd sg13_lv_pmos w=0.51u l=0.13u ng=1 $ leg 1 enable (on when t1=0)
XNE1_1 mid tb1 n1_1 vss sg13_lv_nmos w=0.34u l=0.13u ng=1 $ leg 1 enable (on when t1=0)
XNI1_1 n1_1 in vss vss sg13_lv_nmos w=0.34u l=0.13u ng=1 $ leg 1 strong nmos, graded width
XPI1_2 p1_2 in vdd vdd sg13_lv_pmos w=0.42u l=0.13u ng=1 $ leg 2 strong pmos, graded width
XPE1_2 mid t2 p1_2 vdd sg13_lv_pmos w=0.42u l=0.13u ng=1 $ leg 2 enable (on when t2=0)
XNE1_2 mid tb2 n1_2 vss sg13_lv_nmos w=0.28u l=0.13u ng=1 $ leg 2 enable (on when t2=0)
XNI1_2 n1_2 in vss vss sg13_lv_nmos w=0.28u l=0.13u ng=1 $ leg 2 strong nmos, graded width
XPI1_3 p1_3 in vdd vdd sg13_lv_pmos w=0.35u l=0.13u ng=1 $ leg 3 strong pmos, graded width
XPE1_3 mid t3 p1_3 vdd sg13_lv_pmos w=0.35u l=0.13u ng=1 $ leg 3 enable (on when t3=0)
XNE1_3 mid tb3 n1_3 vss sg13_lv_nmos w=0.23u l=0.13u ng=1 $ leg 3 enable (on when t3=0)
XNI1_3 n1_3 in vss vss sg13_lv_nmos w=0.23u l=0.13u ng=1 $ leg 3 strong nmos, graded width
XPI1_4 p1_4 in vdd vdd sg13_lv_pmos w=0.30u l=0.13u ng=1 $ leg 4 strong pmos, graded width
XPE1_4 mid t4 p1_4 vdd sg13_lv_pmos w=0.30u l=0.13u ng=1 $ leg 4 enable (on when t4=0)
XNE1_4 mid tb4 n1_4 vss sg13_lv_nmos w=0.20u l=0.13u ng=1 $ leg 4 enable (on when t4=0)
XNI1_4 n1_4 in vss vss sg13_lv_nmos w=0.20u l=0.13u ng=1 $ leg 4 strong nmos, graded width
XPI1_5 p1_5 in vdd vdd sg13_lv_pmos w=0.25u l=0.13u ng=1 $ leg 5 strong pmos, graded width
XPE1_5 mid t5 p1_5 vdd sg13_lv_pmos w=0.25u l=0.13u ng=1 $ leg 5 enable (on when t5=0)
XNE1_5 mid tb5 n1_5 vss sg13_lv_nmos w=0.17u l=0.13u ng=1 $ leg 5 enable (on when t5=0)
XNI1_5 n1_5 in vss vss sg13_lv_nmos w=0.17u l=0.13u ng=1 $ leg 5 strong nmos, graded width
XPI1_6 p1_6 in vdd vdd sg13_lv_pmos w=0.22u l=0.13u ng=1 $ leg 6 strong pmos, graded width
XPE1_6 mid t6 p1_6 vdd sg13_lv_pmos w=0.22u l=0.13u ng=1 $ leg 6 enable (on when t6=0)
XNE1_6 mid tb6 n1_6 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 $ leg 6 enable (on when t6=0)
XNI1_6 n1_6 in vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 $ leg 6 strong nmos, graded width
XPI1_7 p1_7 in vdd vdd sg13_lv_pmos w=0.22u l=0.13u ng=1 $ leg 7 strong pmos, graded width
XPE1_7 mid t7 p1_7 vdd sg13_lv_pmos w=0.22u l=0.13u ng=1 $ leg 7 enable (on when t7=0)
XNE1_7 mid tb7 n1_7 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 $ leg 7 enable (on when t7=0)
XNI1_7 n1_7 in vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 $ leg 7 strong nmos, graded width
XPI1_8 p1_8 in vdd vdd sg13_lv_pmos w=0.22u l=0.13u ng=1 $ leg 8 strong pmos, graded width
XPE1_8 mid t8 p1_8 vdd sg13_lv_pmos w=0.22u l=0.13u ng=1 $ leg 8 enable (on when t8=0)
XNE1_8 mid tb8 n1_8 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 $ leg 8 enable (on when t8=0)
XNI1_8 n1_8 in vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 $ leg 8 strong nmos, graded width
XPI1_9 p1_9 in vdd vdd sg13_lv_pmos w=0.22u l=0.13u ng=1 $ leg 9 strong pmos, graded width
XPE1_9 mid t9 p1_9 vdd sg13_lv_pmos w=0.22u l=0.13u ng=1 $ leg 9 enable (on when t9=0)
XNE1_9 mid tb9 n1_9 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 $ leg 9 enable (on when t9=0)
XNI1_9 n1_9 in vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 $ leg 9 strong nmos, graded width
XPI1_10 p1_10 in vdd vdd sg13_lv_pmos w=0.22u l=0.13u ng=1 $ leg 10 strong pmos, graded width
XPE1_10 mid t10 p1_10 vdd sg13_lv_pmos w=0.22u l=0.13u ng=1 $ leg 10 enable (on when t10=0)
XNE1_10 mid tb10 n1_10 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 $ leg 10 enable (on when t10=0)
XNI1_10 n1_10 in vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 $ leg 10 strong nmos, graded width
XPI1_11 p1_11 in vdd vdd sg13_lv_pmos w=0.22u l=0.13u ng=1 $ leg 11 strong pmos, graded width
XPE1_11 mid t11 p1_11 vdd sg13_lv_pmos w=0.22u l=0.13u ng=1 $ leg 11 enable (on when t11=0)
XNE1_11 mid tb11 n1_11 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 $ leg 11 enable (on when t11=0)
XNI1_11 n1_11 in vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 $ leg 11 strong nmos, graded width
XPI1_12 p1_12 in vdd vdd sg13_lv_pmos w=0.22u l=0.13u ng=1 $ leg 12 strong pmos, graded width
XPE1_12 mid t12 p1_12 vdd sg13_lv_pmos w=0.22u l=0.13u ng=1 $ leg 12 enable (on when t12=0)
XNE1_12 mid tb12 n1_12 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 $ leg 12 enable (on when t12=0)
XNI1_12 n1_12 in vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 $ leg 12 strong nmos, graded width
XPI1_13 p1_13 in vdd vdd sg13_lv_pmos w=0.22u l=0.13u ng=1 $ leg 13 strong pmos, graded width
XPE1_13 mid t13 p1_13 vdd sg13_lv_pmos w=0.22u l=0.13u ng=1 $ leg 13 enable (on when t13=0)
XNE1_13 mid tb13 n1_13 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 $ leg 13 enable (on when t13=0)
XNI1_13 n1_13 in vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 $ leg 13 strong nmos, graded width
XPI1_14 p1_14 in vdd vdd sg13_lv_pmos w=0.22u l=0.13u ng=1 $ leg 14 strong pmos, graded width
XPE1_14 mid t14 p1_14 vdd sg13_lv_pmos w=0.22u l=0.13u ng=1 $ leg 14 enable (on when t14=0)
XNE1_14 mid tb14 n1_14 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 $ leg 14 enable (on when t14=0)
XNI1_14 n1_14 in vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 $ leg 14 strong nmos, graded width
XPI1_15 p1_15 in vdd vdd sg13_lv_pmos w=0.22u l=0.13u ng=1 $ leg 15 strong pmos, graded width
XPE1_15 mid t15 p1_15 vdd sg13_lv_pmos w=0.22u l=0.13u ng=1 $ leg 15 enable (on when t15=0)
XNE1_15 mid tb15 n1_15 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 $ leg 15 enable (on when t15=0)
XNI1_15 n1_15 in vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 $ leg 15 strong nmos, graded width
* stage 2: mid -> out
XPW2 out mid vdd vdd sg13_lv_pmos w=0.64u l=0.13u ng=2 $ weak always-on pmos: the 16 legs' weak inverters summed; sets the slowest (t=16) delay
XNW2 out mid vss vss sg13_lv_nmos w=0.40u l=0.13u ng=2 $ weak always-on nmos: summed as above
XPI2_0 p2_0 mid vdd vdd sg13_lv_pmos w=0.51u l=0.13u ng=1 $ leg 0 strong pmos, graded width
XPE2_0 out t0 p2_0 vdd sg13_lv_pmos w=0.51u l=0.13u ng=1 $ leg 0 enable (on when t0=0)
XNE2_0 out tb0 n2_0 vss sg13_lv_nmos w=0.34u l=0.13u ng=1 $ leg 0 enable (on when t0=0)
XNI2_0 n2_0 mid vss vss sg13_lv_nmos w=0.34u l=0.13u ng=1 $ leg 0 strong nmos, graded width
XPI2_1 p2_1 mid vdd vdd sg13_lv_pmos w=0.41u l=0.13u ng=1 $ leg 1 strong pmos, graded width
XPE2_1 out t1 p2_1 vdd sg13_lv_pmos w=0.41u l=0.13u ng=1 $ leg 1 enable (on when t1=0)
XNE2_1 out tb1 n2_1 vss sg13_lv_nmos w=0.27u l=0.13u ng=1 $ leg 1 enable (on when t1=0)
XNI2_1 n2_1 mid vss vss sg13_lv_nmos w=0.27u l=0.13u ng=1 $ leg 1 strong nmos, graded width
XPI2_2 p2_2 mid vdd vdd sg13_lv_pmos w=0.34u l=0.13u ng=1 $ leg 2 strong pmos, graded width
XPE2_2 out t2 p2_2 vdd sg13_lv_pmos w=0.34u l=0.13u ng=1 $ leg 2 enable (on when t2=0)
XNE2_2 out tb2 n2_2 vss sg13_lv_nmos w=0.22u l=0.13u ng=1 $ leg 2 enable (on when t2=0)
XNI2_2 n2_2 mid vss vss sg13_lv_nmos w=0.22u l=0.13u ng=1 $ leg 2 strong nmos, graded width
XPI2_3 p2_3 mid vdd vdd sg13_lv_pmos w=0.28u l=0.13u ng=1 $ leg 3 strong pmos, graded width
XPE2_3 out t3 p2_3 vdd sg13_lv_pmos w=0.28u l=0.13u ng=1 $ leg 3 enable (on when t3=0)
XNE2_3 out tb3 n2_3 vss sg13_lv_nmos w=0.19u l=0.13u ng=1 $ leg 3 enable (on when t3=0)
XNI2_3 n2_3 mid vss vss sg13_lv_nmos w=0.19u l=0.13u ng=1 $ leg 3 strong nmos, graded width
XPI2_4 p2_4 mid vdd vdd sg13_lv_pmos w=0.24u l=0.13u ng=1 $ leg 4 strong pmos, graded width
XPE2_4 out t4 p2_4 vdd sg13_lv_pmos w=0.24u l=0.13u ng=1 $ leg 4 enable (on when t4=0)
XNE2_4 out tb4 n2_4 vss sg13_lv_nmos w=0.16u l=0.13u ng=1 $ leg 4 enable (on when t4=0)
XNI2_4 n2_4 mid vss vss sg13_lv_nmos w=0.16u l=0.13u ng=1 $ leg 4 strong nmos, graded width
XPI2_5 p2_5 mid vdd vdd sg13_lv_pmos w=0.22u l=0.13u ng=1 $ leg 5 strong pmos, graded width
XPE2_5 out t5 p2_5 vdd sg13_lv_pmos w=0.22u l=0.13u ng=1 $ leg 5 enable (on when t5=0)
XNE2_5 out tb5 n2_5 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 $ leg 5 enable (on when t5=0)
XNI2_5 n2_5 mid vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 $ leg 5 strong nmos, graded width
XPI2_6 p2_6 mid vdd vdd sg13_lv_pmos w=0.22u l=0.13u ng=1 $ leg 6 strong pmos, graded width
XPE2_6 out t6 p2_6 vdd sg13_lv_pmos w=0.22u l=0.13u ng=1 $ leg 6 enable (on when t6=0)
XNE2_6 out tb6 n2_6 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 $ leg 6 enable (on when t6=0)
XNI2_6 n2_6 mid vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 $ leg 6 strong nmos, graded width
XPI2_7 p2_7 mid vdd vdd sg13_lv_pmos w=0.22u l=0.13u ng=1 $ leg 7 strong pmos, graded width
XPE2_7 out t7 p2_7 vdd sg13_lv_pmos w=0.22u l=0.13u ng=1 $ leg 7 enable (on when t7=0)
XNE2_7 out tb7 n2_7 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 $ leg 7 enable (on when t7=0)
XNI2_7 n2_7 mid vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 $ leg 7 strong nmos, graded width
XPI2_8 p2_8 mid vdd vdd sg13_lv_pmos w=0.22u l=0.13u ng=1 $ leg 8 strong pmos, graded width
XPE2_8 out t8 p2_8 vdd sg13_lv_pmos w=0.22u l=0.13u ng=1 $ leg 8 enable (on when t8=0)
XNE2_8 out tb8 n2_8 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 $ leg 8 enable (on when t8=0)
XNI2_8 n2_8 mid vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 $ leg 8 strong nmos, graded width
XPI2_9 p2_9 mid vdd vdd sg13_lv_pmos w=0.22u l=0.13u ng=1 $ leg 9 strong pmos, graded width
XPE2_9 out t9 p2_9 vdd sg13_lv_pmos w=0.22u l=0.13u ng=1 $ leg 9 enable (on when t9=0)
XNE2_9 out tb9 n2_9 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 $ leg 9 enable (on when t9=0)
XNI2_9 n2_9 mid vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 $ leg 9 strong nmos, graded width
XPI2_10 p2_10 mid vdd vdd sg13_lv_pmos w=0.22u l=0.13u ng=1 $ leg 10 strong pmos, graded width
XPE2_10 out t10 p2_10 vdd sg13_lv_pmos w=0.22u l=0.13u ng=1 $ leg 10 enable (on when t10=0)
XNE2_10 out tb10 n2_10 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 $ leg 10 enable (on when t10=0)
XNI2_10 n2_10 mid vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 $ leg 10 strong nmos, graded width
XPI2_11 p2_11 mid vdd vdd sg13_lv_pmos w=0.22u l=0.13u ng=1 $ leg 11 strong pmos, graded width
XPE2_11 out t11 p2_11 vdd sg13_lv_pmos w=0.22u l=0.13u ng=1 $ leg 11 enable (on when t11=0)
XNE2_11 out tb11 n2_11 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 $ leg 11 enable (on when t11=0)
XNI2_11 n2_11 mid vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 $ leg 11 strong nmos, graded width
XPI2_12 p2_12 mid vdd vdd sg13_lv_pmos w=0.22u l=0.13u ng=1 $ leg 12 strong pmos, graded width
XPE2_12 out t12 p2_12 vdd sg13_lv_pmos w=0.22u l=0.13u ng=1 $ leg 12 enable (on when t12=0)
XNE2_12 out tb12 n2_12 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 $ leg 12 enable (on when t12=0)
XNI2_12 n2_12 mid vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 $ leg 12 strong nmos, graded width
XPI2_13 p2_13 mid vdd vdd sg13_lv_pmos w=0.22u l=0.13u ng=1 $ leg 13 strong pmos, graded width
XPE2_13 out t13 p2_13 vdd sg13_lv_pmos w=0.22u l=0.13u ng=1 $ leg 13 enable (on when t13=0)
XNE2_13 out tb13 n2_13 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 $ leg 13 enable (on when t13=0)
XNI2_13 n2_13 mid vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 $ leg 13 strong nmos, graded width
XPI2_14 p2_14 mid vdd vdd sg13_lv_pmos w=0.22u l=0.13u ng=1 $ leg 14 strong pmos, graded width
XPE2_14 out t14 p2_14 vdd sg13_lv_pmos w=0.22u l=0.13u ng=1 $ leg 14 enable (on when t14=0)
XNE2_14 out tb14 n2_14 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 $ leg 14 enable (on when t14=0)
XNI2_14 n2_14 mid vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 $ leg 14 strong nmos, graded width
XPI2_15 p2_15 mid vdd vdd sg13_lv_pmos w=0.22u l=0.13u ng=1 $ leg 15 strong pmos, graded width
XPE2_15 out t15 p2_15 vdd sg13_lv_pmos w=0.22u l=0.13u ng=1 $ leg 15 enable (on when t15=0)
XNE2_15 out tb15 n2_15 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 $ leg 15 enable (on when t15=0)
XNI2_15 n2_15 mid vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 $ leg 15 strong nmos, graded width
Cwm mid vss 2f $ estimated wire between the stages, across 16 legs
Cwo out vss 1f $ estimated wire, stage 2 output
.ends ametap_fine
