* ============================================================================
* ametap_filt.sp  analog supply filter: rppd series resistor, MOS and MIM decoupling
* ============================================================================
* One filter feeds every analog block of the top, master and slave alike, so the loop takes out
* its DC drop; the logic stays on vdd. Sizes from benches/filt.py: the kit's gate capacitance
* 12.0 fF/um2 at ss, 12.7 tt, 13.3 ff; gate leakage under 0.8 nA/um2 at 125 C. Both R and the
* bank sit at their budgets: supply_ripple at ss -40 C (doc/notes/supply-ripple-cold.md). More
* C comes as MIM beside the bank, which neither leaks nor moves the drop: supply_ripple at ss
* -40 C with bcs passives (doc/notes/supply-ripple-bcs.md).
.subckt ametap_filt vdd vdda vss

* ---- series resistor
XR       vdd   vdda  vss  rppd w=20u l=1.69u b=0             $ 23 ohm ff: the top's drop at ff 600 MHz under the 40 mV budget

* ---- decoupling bank, gates on vdda, channels on vss
XC       vss   vdda  vss   vss  sg13_lv_nmos w=20u l=5u ng=4 m=599  $ 0.0599 mm2 of gate, the 0.06 budget
XM       vdda  vss   cap_cmim w=25u l=25u m=115                   $ MIM over the bank, inside its footprint: 1.2x its gate area
XMB      vdda  vss   cap_cmim w=25u l=25u m=300                   $ MIM beside the bank: 28.4 ps at ss -40 C bcs
.ends ametap_filt
