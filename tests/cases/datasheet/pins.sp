* ============================================================================
* pins.sp  two-level netlist with known pin loads
* ============================================================================
* a: 3u of gate in the top and 2u in each of two buffers (7u in all), 3 fF of wire. y: 3u of
* drains, xb's second inverter, and 4 fF of wire. s: 0.6u, a pass device's diffusion, no gate.
.subckt tiny_buf in out vdd vss
XP1  m    in   vdd  vdd  sg13_lv_pmos w=1.5u l=0.13u ng=1
XN1  m    in   vss  vss  sg13_lv_nmos w=0.5u l=0.13u ng=1
XP2  out  m    vdd  vdd  sg13_lv_pmos w=2u   l=0.13u ng=2
XN2  out  m    vss  vss  sg13_lv_nmos w=1u   l=0.13u ng=1
.ends tiny_buf

.subckt tiny_top vdd vss a y s
XP0  q    a    vdd  vdd  sg13_lv_pmos w=2u   l=0.13u ng=1
XN0  q    a    vss  vss  sg13_lv_nmos w=1u   l=0.13u ng=1
XA   a    n1   vdd  vss  tiny_buf
XB   a    y    vdd  vss  tiny_buf
XT   s    q    n1   vss  sg13_lv_nmos w=0.6u l=0.13u ng=1
Ca   a    vss  3f
Cy   y    vss  4f
.ends tiny_top
