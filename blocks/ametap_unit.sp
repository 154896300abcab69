* ============================================================================
* ametap_unit.sp  delay unit: coarse line, fine stage, output inverter
* ============================================================================
* 2c + 2 NAND inversions, one inverting fine stage and the output inverter: rising in gives
* rising out, and the delay rises with c and with t. The input is coarse element 0, one
* unit-input load; the output drives one unit-input load and its wire. ckc is the coarse
* line's output r, inverted: it falls when r rises. In the slave it clocks the retimer's
* coarse word; every master unit drives a copy of the retimer's coarse clock input with it, so
* all five units carry the same load on r.
.subckt ametap_unit in out ckc c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14 c15
+ t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 vdd vss

XC       in    r     c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14 c15 vdd vss ametap_coarse
Cwr      r     vss   2f  $ wire, return NAND 0 to the fine stage (~20 um, estimate)
XF       r     y     t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 vdd vss ametap_fine

* ---- coarse-word clock on r
XPK      ckc   r     vdd   vdd  sg13_lv_pmos w=0.6u  l=0.13u ng=1  $ rise ends a load; not timed
XNK      ckc   r     vss   vss  sg13_lv_nmos w=0.6u  l=0.13u ng=1  $ capture edge: fan-out 3, 1.2u gate on r beside 13.8u of fine stage
Cwk      ckc   vss   2f  $ wire to the retimer's coarse clock input (~10 um, estimate)

* ---- output inverter, copied by the receiver's drivers
XPO      out   y     vdd   vdd  sg13_lv_pmos w=2u    l=0.13u ng=2  $ fan-out about 3: sizing/delay_lv.csv inv wn=1 tt fo4
XNO      out   y     vss   vss  sg13_lv_nmos w=1u    l=0.13u ng=2  $ pmos 2:1, sizing/gmid_lv.csv pmos l=0.13 vgs=1.20
Cwo      out   vss   2f  $ wire inside the unit; the 4 fF hop to the next input sits in the analog top
.ends ametap_unit
