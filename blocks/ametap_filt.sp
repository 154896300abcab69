* ============================================================================
* ametap_filt.sp  analog supply filter: rppd series resistor, MOS decoupling
* ============================================================================
* One filter feeds every analog block of the top, master and slave alike, so the loop takes out
* its DC drop; the logic stays on vdd. Sizes from benches/filt.py: the kit's gate capacitance
* 12.0 fF/um2 at ss, 12.7 tt, 13.3 ff; gate leakage under 0.8 nA/um2 at 125 C.
.subckt ametap_filt vdd vdda vss

* ---- series resistor
XR       vdd   vdda  vss  rppd w=20u l=1.5u b=0             $ 21 ohm ff: 40 mV drop at 1.9 mA, ff 600 MHz draws ~1.6

* ---- decoupling bank, gates on vdda, channels on vss
XC       vss   vdda  vss   vss  sg13_lv_nmos w=20u l=5u ng=4 m=580  $ 0.058 mm2 of the 0.06: |H(10 MHz)| ~0.67 at ss
.ends ametap_filt
