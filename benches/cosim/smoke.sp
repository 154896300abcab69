* ametap settle_top smoke deck: a test of the d_cosim path (Icarus), not a signed figure.
* Ideal pulse clocks stand in for the receiver; a D flip-flop that samples u4 at the reference's
* rising edge stands in for the detector (1 = u4 already high = its edge came first = early).
* Run in a folder holding settle_top.vvp, built by benches/cosim/build.py with the example
* tables (tests/cases/rtl_unit_table.vh, rtl_div_table.vh, rtl_loop_params.vh).
.param tper=2n
Vrx rx 0 pulse(0 1.2 0.1n 20p 20p {tper/2-20p} {tper})
Vrxb rxb 0 pulse(1.2 0 0.1n 20p 20p {tper/2-20p} {tper})
Vrst rst 0 pwl(0 0 40n 0 40.02n 1.2)
Vpre pre 0 1.2
* bridges: thresholds at mid-rail, 1 ps delays (XSPICE defaults to 1 ns)
abr [rx rxb rst pre] [d_clk_rx d_clk_rxb d_rst_n d_preset] adcb
.model adcb adc_bridge in_low=0.6 in_high=0.6 rise_delay=1e-12 fall_delay=1e-12
apd d_u4 d_clk_rx null null d_up null pdff
.model pdff d_dff clk_delay=1e-12 set_delay=1e-12 reset_delay=1e-12 ic=0 rise_delay=1e-12 fall_delay=1e-12
* the digital side: ONE input vector, ONE output vector (order: benches/cosim/build.py PORTS)
adig [ d_clk_rx d_clk_rxb d_up d_rst_n d_preset ] [ d_u4 d_clk_div d_lock d_lol d_cal_fail d_cmb4 d_cmb3 d_cmb2 d_cmb1 d_cmb0 d_tmb4 d_tmb3 d_tmb2 d_tmb1 d_tmb0 d_cs23 d_cs22 d_cs21 d_cs20 d_cs19 d_cs18 d_cs17 d_cs16 d_cs15 d_cs14 d_cs13 d_cs12 d_cs11 d_cs10 d_cs9 d_cs8 d_cs7 d_cs6 d_cs5 d_cs4 d_cs3 d_cs2 d_cs1 d_cs0 d_ts15 d_ts14 d_ts13 d_ts12 d_ts11 d_ts10 d_ts9 d_ts8 d_ts7 d_ts6 d_ts5 d_ts4 d_ts3 d_ts2 d_ts1 d_ts0 ] ametap_dig
.model ametap_dig d_cosim simulation="ivlng" sim_args=["settle_top.vvp"] delay=1e-12
* u4 back to analog, to measure where its edge lands against the reference
abk [d_u4] [u4a] dacb
.model dacb dac_bridge out_low=0 out_high=1.2 t_rise=1e-12 t_fall=1e-12
.control
set num_threads=1
tran 5p 1u 0 5p
meas tran t_rx when v(rx)=0.6 rise=1 td=950n
meas tran t_u4 when v(u4a)=0.6 rise=1 td=949n
eprint d_lock d_lol d_cal_fail d_cmb4 d_cmb3 d_cmb2 d_cmb1 d_cmb0 d_tmb4 d_tmb3 d_tmb2 d_tmb1 d_tmb0
.endc
.end
