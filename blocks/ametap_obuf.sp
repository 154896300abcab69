* ametap_obuf: output buffer (architecture, "Blocks and ports": output buffer), two copies
* (clk90 after US, clk0 after RX o4). Tapered inverter chain, non-inverting: two stages.
* Load: 8 kit flip-flop clock pins (sg13g2_dfrbp_1 CLK, rise_capacitance 2.970 fF in the
* sg13g2_stdcell typ 1.20 V 25 C Liberty, the larger of rise 2.970 and fall 2.536 fF; 23.8 fF
* for eight, placed by the bench) + the 50 fF clock wire, which sits here as Cwout.
* Stage 1 is the unit-input load by convention (interfaces, "Edges and loads"); stage 2 has
* fan-out ~4 to ~95 fF (its drain + pins + wire). No sizing table exists yet under sizing/;
* sizes come from the first-cut schematic runs of the buffer bench (benches/obuf.py, tt).
.subckt ametap_obuf in out vdd vss
XP1 m in vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ; unit-input load: pmos 2u (fixed convention)
XN1 m in vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; unit-input load: nmos 1u (fixed convention)
XP2 out m vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4 ; output stage: ~95 fF at fan-out ~4 per stage
XN2 out m vss vss sg13_lv_nmos w=4u l=0.13u ng=2 ; output stage: p/n set for equal edges (duty)
Cwm m vss 2f ; wire estimate: ~10 um between the two stages, 0.2 fF/um
Cwout out vss 50f ; clock wire to the eight flip-flops (architecture's load figure)
.ends ametap_obuf
