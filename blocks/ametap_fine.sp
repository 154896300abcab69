* ============================================================================
* ametap_fine.sp  fine interpolator, one inverting stage of 16 legs
* ============================================================================
* Leg i is an always-on weak inverter plus a strong increment enabled when t_i = 0, so the
* drive falls and the delay rises with t. The 16 weak inverters are drawn as one summed pair.
* An increment is a stack with its enable device at the rail and its input device at the
* output: a disabled leg's middle node then rests at its rail and enabling the leg adds drive
* without load on the output. The increments follow D(t) = D0 / (1 + b t), delay linear in t,
* with a drive ratio D(0)/D(16) of 4.3 (nmos) and 5.1 (pmos) at tt. Increments under a
* minimum-width stack are weakened by the enable device's length, whose gate sits on the
* static code line. Each leg's current is read from sizing/leg_lv.csv at tt, then scaled leg by
* leg until the fine steps at ss and 40 C were equal within 3 % (doc/notes/fine-grading.md).
* Widths between 0.15u and 0.3u are avoided: 0.15u stacks carry more current than 0.2u ones.
* The block is drawn (layout/ametap_fine.py), so its extraction replaces the wire estimate.
.subckt ametap_fine in out t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 vdd vss

* ---- code inverters
XPT0     tb0   t0    vdd   vdd  sg13_lv_pmos w=0.3u   l=0.13u  ng=1  $ static code, minimum size
XNT0     tb0   t0    vss   vss  sg13_lv_nmos w=0.15u  l=0.13u  ng=1
XPT1     tb1   t1    vdd   vdd  sg13_lv_pmos w=0.3u   l=0.13u  ng=1
XNT1     tb1   t1    vss   vss  sg13_lv_nmos w=0.15u  l=0.13u  ng=1
XPT2     tb2   t2    vdd   vdd  sg13_lv_pmos w=0.3u   l=0.13u  ng=1
XNT2     tb2   t2    vss   vss  sg13_lv_nmos w=0.15u  l=0.13u  ng=1
XPT3     tb3   t3    vdd   vdd  sg13_lv_pmos w=0.3u   l=0.13u  ng=1
XNT3     tb3   t3    vss   vss  sg13_lv_nmos w=0.15u  l=0.13u  ng=1
XPT4     tb4   t4    vdd   vdd  sg13_lv_pmos w=0.3u   l=0.13u  ng=1
XNT4     tb4   t4    vss   vss  sg13_lv_nmos w=0.15u  l=0.13u  ng=1
XPT5     tb5   t5    vdd   vdd  sg13_lv_pmos w=0.3u   l=0.13u  ng=1
XNT5     tb5   t5    vss   vss  sg13_lv_nmos w=0.15u  l=0.13u  ng=1
XPT6     tb6   t6    vdd   vdd  sg13_lv_pmos w=0.3u   l=0.13u  ng=1
XNT6     tb6   t6    vss   vss  sg13_lv_nmos w=0.15u  l=0.13u  ng=1
XPT7     tb7   t7    vdd   vdd  sg13_lv_pmos w=0.3u   l=0.13u  ng=1
XNT7     tb7   t7    vss   vss  sg13_lv_nmos w=0.15u  l=0.13u  ng=1
XPT8     tb8   t8    vdd   vdd  sg13_lv_pmos w=0.3u   l=0.13u  ng=1
XNT8     tb8   t8    vss   vss  sg13_lv_nmos w=0.15u  l=0.13u  ng=1
XPT9     tb9   t9    vdd   vdd  sg13_lv_pmos w=0.3u   l=0.13u  ng=1
XNT9     tb9   t9    vss   vss  sg13_lv_nmos w=0.15u  l=0.13u  ng=1
XPT10    tb10  t10   vdd   vdd  sg13_lv_pmos w=0.3u   l=0.13u  ng=1
XNT10    tb10  t10   vss   vss  sg13_lv_nmos w=0.15u  l=0.13u  ng=1
XPT11    tb11  t11   vdd   vdd  sg13_lv_pmos w=0.3u   l=0.13u  ng=1
XNT11    tb11  t11   vss   vss  sg13_lv_nmos w=0.15u  l=0.13u  ng=1
XPT12    tb12  t12   vdd   vdd  sg13_lv_pmos w=0.3u   l=0.13u  ng=1
XNT12    tb12  t12   vss   vss  sg13_lv_nmos w=0.15u  l=0.13u  ng=1
XPT13    tb13  t13   vdd   vdd  sg13_lv_pmos w=0.3u   l=0.13u  ng=1
XNT13    tb13  t13   vss   vss  sg13_lv_nmos w=0.15u  l=0.13u  ng=1
XPT14    tb14  t14   vdd   vdd  sg13_lv_pmos w=0.3u   l=0.13u  ng=1
XNT14    tb14  t14   vss   vss  sg13_lv_nmos w=0.15u  l=0.13u  ng=1
XPT15    tb15  t15   vdd   vdd  sg13_lv_pmos w=0.3u   l=0.13u  ng=1
XNT15    tb15  t15   vss   vss  sg13_lv_nmos w=0.15u  l=0.13u  ng=1

* ---- weak inverters of the 16 legs, summed
XPW      out   in    vdd   vdd  sg13_lv_pmos w=1u     l=0.13u  ng=1  $ 173 uA, sizing/leg_lv.csv pmos stack=1 tt
XNW      out   in    vss   vss  sg13_lv_nmos w=0.59u  l=0.13u  ng=1  $ 208 uA (stack=1 row): range 1.4 steps at ss, doc/notes/fine-range.md

* ---- leg 0
XPE0     pe0   t0    vdd   vdd  sg13_lv_pmos w=1.9u   l=0.13u  ng=1  $ 161.9 uA, sizing/leg_lv.csv pmos w=1.5..2 l_enable=0.13
XPI0     out   in    pe0   vdd  sg13_lv_pmos w=1.9u   l=0.13u  ng=1
XNI0     out   in    ne0   vss  sg13_lv_nmos w=0.85u  l=0.13u  ng=1
XNE0     ne0   tb0   vss   vss  sg13_lv_nmos w=0.85u  l=0.13u  ng=1  $ 164.1 uA, sizing/leg_lv.csv nmos w=0.7..1 l_enable=0.13

* ---- leg 1
XPE1     pe1   t1    vdd   vdd  sg13_lv_pmos w=1.29u  l=0.13u  ng=1  $ 110.9 uA, sizing/leg_lv.csv pmos w=1..1.5 l_enable=0.13
XPI1     out   in    pe1   vdd  sg13_lv_pmos w=1.29u  l=0.13u  ng=1
XNI1     out   in    ne1   vss  sg13_lv_nmos w=0.62u  l=0.13u  ng=1
XNE1     ne1   tb1   vss   vss  sg13_lv_nmos w=0.62u  l=0.13u  ng=1  $ 114.8 uA, sizing/leg_lv.csv nmos w=0.5..0.7 l_enable=0.13

* ---- leg 2
XPE2     pe2   t2    vdd   vdd  sg13_lv_pmos w=0.96u  l=0.13u  ng=1  $ 82.9 uA, sizing/leg_lv.csv pmos w=0.7..1 l_enable=0.13
XPI2     out   in    pe2   vdd  sg13_lv_pmos w=0.96u  l=0.13u  ng=1
XNI2     out   in    ne2   vss  sg13_lv_nmos w=0.46u  l=0.13u  ng=1
XNE2     ne2   tb2   vss   vss  sg13_lv_nmos w=0.46u  l=0.13u  ng=1  $ 83.2 uA, sizing/leg_lv.csv nmos w=0.4..0.5 l_enable=0.13

* ---- leg 3
XPE3     pe3   t3    vdd   vdd  sg13_lv_pmos w=0.73u  l=0.13u  ng=1  $ 63.5 uA, sizing/leg_lv.csv pmos w=0.7..1 l_enable=0.13
XPI3     out   in    pe3   vdd  sg13_lv_pmos w=0.73u  l=0.13u  ng=1
XNI3     out   in    ne3   vss  sg13_lv_nmos w=0.36u  l=0.13u  ng=1
XNE3     ne3   tb3   vss   vss  sg13_lv_nmos w=0.36u  l=0.13u  ng=1  $ 64.9 uA, sizing/leg_lv.csv nmos w=0.3..0.4 l_enable=0.13

* ---- leg 4
XPE4     pe4   t4    vdd   vdd  sg13_lv_pmos w=0.57u  l=0.13u  ng=1  $ 50.3 uA, sizing/leg_lv.csv pmos w=0.5..0.7 l_enable=0.13
XPI4     out   in    pe4   vdd  sg13_lv_pmos w=0.57u  l=0.13u  ng=1
XNI4     out   in    ne4   vss  sg13_lv_nmos w=0.3u   l=0.13u  ng=1
XNE4     ne4   tb4   vss   vss  sg13_lv_nmos w=0.3u   l=0.21u  ng=1  $ 50.3 uA, sizing/leg_lv.csv nmos w=0.3 l_enable=0.2..0.25

* ---- leg 5
XPE5     pe5   t5    vdd   vdd  sg13_lv_pmos w=0.47u  l=0.13u  ng=1  $ 41.3 uA, sizing/leg_lv.csv pmos w=0.4..0.5 l_enable=0.13
XPI5     out   in    pe5   vdd  sg13_lv_pmos w=0.47u  l=0.13u  ng=1
XNI5     out   in    ne5   vss  sg13_lv_nmos w=0.15u  l=0.13u  ng=1
XNE5     ne5   tb5   vss   vss  sg13_lv_nmos w=0.15u  l=0.17u  ng=1  $ 38.3 uA, sizing/leg_lv.csv nmos w=0.15 l_enable=0.13..0.2

* ---- leg 6
XPE6     pe6   t6    vdd   vdd  sg13_lv_pmos w=0.38u  l=0.13u  ng=1  $ 34.3 uA, sizing/leg_lv.csv pmos w=0.3..0.4 l_enable=0.13
XPI6     out   in    pe6   vdd  sg13_lv_pmos w=0.38u  l=0.13u  ng=1
XNI6     out   in    ne6   vss  sg13_lv_nmos w=0.15u  l=0.13u  ng=1
XNE6     ne6   tb6   vss   vss  sg13_lv_nmos w=0.15u  l=0.27u  ng=1  $ 31.5 uA, sizing/leg_lv.csv nmos w=0.15 l_enable=0.2..0.3

* ---- leg 7
XPE7     pe7   t7    vdd   vdd  sg13_lv_pmos w=0.33u  l=0.13u  ng=1  $ 29.6 uA, sizing/leg_lv.csv pmos w=0.3..0.4 l_enable=0.13
XPI7     out   in    pe7   vdd  sg13_lv_pmos w=0.33u  l=0.13u  ng=1
XNI7     out   in    ne7   vss  sg13_lv_nmos w=0.15u  l=0.13u  ng=1
XNE7     ne7   tb7   vss   vss  sg13_lv_nmos w=0.15u  l=0.38u  ng=1  $ 26.7 uA, sizing/leg_lv.csv nmos w=0.15 l_enable=0.3..0.4

* ---- leg 8
XPE8     pe8   t8    vdd   vdd  sg13_lv_pmos w=0.3u   l=0.15u  ng=1  $ 24.7 uA, sizing/leg_lv.csv pmos w=0.3 l_enable=0.13..0.16
XPI8     out   in    pe8   vdd  sg13_lv_pmos w=0.3u   l=0.13u  ng=1
XNI8     out   in    ne8   vss  sg13_lv_nmos w=0.15u  l=0.13u  ng=1
XNE8     ne8   tb8   vss   vss  sg13_lv_nmos w=0.15u  l=0.5u   ng=1  $ 22.7 uA, sizing/leg_lv.csv nmos w=0.15 l_enable=0.5..0.6

* ---- leg 9
XPE9     pe9   t9    vdd   vdd  sg13_lv_pmos w=0.15u  l=0.13u  ng=1  $ 21.5 uA, sizing/leg_lv.csv pmos w=0.15 l_enable=0.13, w=0.3 l_enable=0.2
XPI9     out   in    pe9   vdd  sg13_lv_pmos w=0.15u  l=0.13u  ng=1
XNI9     out   in    ne9   vss  sg13_lv_nmos w=0.15u  l=0.13u  ng=1
XNE9     ne9   tb9   vss   vss  sg13_lv_nmos w=0.15u  l=0.63u  ng=1  $ 19.6 uA, sizing/leg_lv.csv nmos w=0.15 l_enable=0.6..0.8

* ---- leg 10
XPE10    pe10  t10   vdd   vdd  sg13_lv_pmos w=0.15u  l=0.15u  ng=1  $ 18.9 uA, sizing/leg_lv.csv pmos w=0.15 l_enable=0.13..0.2
XPI10    out   in    pe10  vdd  sg13_lv_pmos w=0.15u  l=0.13u  ng=1
XNI10    out   in    ne10  vss  sg13_lv_nmos w=0.15u  l=0.13u  ng=1
XNE10    ne10  tb10  vss   vss  sg13_lv_nmos w=0.15u  l=0.78u  ng=1  $ 16.9 uA, sizing/leg_lv.csv nmos w=0.15 l_enable=0.6..0.8

* ---- leg 11
XPE11    pe11  t11   vdd   vdd  sg13_lv_pmos w=0.15u  l=0.19u  ng=1  $ 16.0 uA, sizing/leg_lv.csv pmos w=0.15 l_enable=0.13..0.2
XPI11    out   in    pe11  vdd  sg13_lv_pmos w=0.15u  l=0.13u  ng=1
XNI11    out   in    ne11  vss  sg13_lv_nmos w=0.15u  l=0.13u  ng=1
XNE11    ne11  tb11  vss   vss  sg13_lv_nmos w=0.15u  l=0.93u  ng=1  $ 14.9 uA, sizing/leg_lv.csv nmos w=0.15 l_enable=0.8..1

* ---- leg 12
XPE12    pe12  t12   vdd   vdd  sg13_lv_pmos w=0.15u  l=0.23u  ng=1  $ 13.8 uA, sizing/leg_lv.csv pmos w=0.15 l_enable=0.2..0.3
XPI12    out   in    pe12  vdd  sg13_lv_pmos w=0.15u  l=0.13u  ng=1
XNI12    out   in    ne12  vss  sg13_lv_nmos w=0.15u  l=0.13u  ng=1
XNE12    ne12  tb12  vss   vss  sg13_lv_nmos w=0.15u  l=1.12u  ng=1  $ 12.9 uA, sizing/leg_lv.csv nmos w=0.15 l_enable=1..1.3

* ---- leg 13
XPE13    pe13  t13   vdd   vdd  sg13_lv_pmos w=0.15u  l=0.28u  ng=1  $ 12.2 uA, sizing/leg_lv.csv pmos w=0.15 l_enable=0.2..0.3
XPI13    out   in    pe13  vdd  sg13_lv_pmos w=0.15u  l=0.13u  ng=1
XNI13    out   in    ne13  vss  sg13_lv_nmos w=0.15u  l=0.13u  ng=1
XNE13    ne13  tb13  vss   vss  sg13_lv_nmos w=0.15u  l=1.35u  ng=1  $ 11.3 uA, sizing/leg_lv.csv nmos w=0.15 l_enable=1.3..1.6

* ---- leg 14
XPE14    pe14  t14   vdd   vdd  sg13_lv_pmos w=0.15u  l=0.33u  ng=1  $ 10.8 uA, sizing/leg_lv.csv pmos w=0.15 l_enable=0.3..0.4
XPI14    out   in    pe14  vdd  sg13_lv_pmos w=0.15u  l=0.13u  ng=1
XNI14    out   in    ne14  vss  sg13_lv_nmos w=0.15u  l=0.13u  ng=1
XNE14    ne14  tb14  vss   vss  sg13_lv_nmos w=0.15u  l=1.58u  ng=1  $ 10.0 uA, sizing/leg_lv.csv nmos w=0.15 l_enable=1.3..1.6

* ---- leg 15
XPE15    pe15  t15   vdd   vdd  sg13_lv_pmos w=0.15u  l=0.38u  ng=1  $ 9.7 uA, sizing/leg_lv.csv pmos w=0.15 l_enable=0.3..0.4
XPI15    out   in    pe15  vdd  sg13_lv_pmos w=0.15u  l=0.13u  ng=1
XNI15    out   in    ne15  vss  sg13_lv_nmos w=0.15u  l=0.13u  ng=1
XNE15    ne15  tb15  vss   vss  sg13_lv_nmos w=0.15u  l=1.83u  ng=1  $ 8.8 uA, sizing/leg_lv.csv nmos w=0.15 l_enable=1.6..2

.ends ametap_fine
