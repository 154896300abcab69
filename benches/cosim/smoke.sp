* ============================================================================
* smoke.sp  settle_top under d_cosim: a test of the path, not a figure
* ============================================================================
* Ideal pulse clocks stand in for the receiver, and a D flip-flop that samples u4 at the
* reference's rising edge for the detector (1 = u4 already high = its edge came first = early).
* The flip-flop answers 100 ps after the edge, as a detector resolves: an input event that
* reaches the bridge within a picosecond before a scheduled output event of the Verilog is
* lost (note 'rtl-cosim-input-loss').
* Run in a folder holding settle_top.vvp, built by benches/cosim/build.py with the example
* tables tests/cases/rtl_unit_table.vh, rtl_div_table.vh and rtl_loop_params.vh.
.param tper=2n

* ----------------------------------------------------------------------------
* sources and bridges
* ----------------------------------------------------------------------------
Vrx  rx  0 pulse(0 1.2 0.1n 20p 20p {tper/2-20p} {tper})
Vrxb rxb 0 pulse(1.2 0 0.1n 20p 20p {tper/2-20p} {tper})
Vrst rst 0 pwl(0 0 40n 0 40.02n 1.2)
Vpre pre 0 1.2
* XSPICE bridges default to 1 ns: thresholds at mid-rail, 1 ps delays
abr [rx rxb rst pre] [d_clk_rx d_clk_rxb d_rst_n d_preset] adcb
.model adcb adc_bridge in_low=0.6 in_high=0.6 rise_delay=1e-12 fall_delay=1e-12
apd d_u4 d_clk_rx null null d_up null pdff
.model pdff d_dff clk_delay=100e-12 set_delay=1e-12 reset_delay=1e-12 ic=0 rise_delay=1e-12 fall_delay=1e-12

* ----------------------------------------------------------------------------
* digital side, one input and one output vector (order: build.py, PORTS)
* ----------------------------------------------------------------------------
adig [ d_clk_rx d_clk_rxb d_up d_rst_n d_preset ] [ d_u4 d_clk_div d_lock d_lol d_cal_fail d_trim_sat d_ld d_held d_cmb4 d_cmb3 d_cmb2 d_cmb1 d_cmb0 d_tmb4 d_tmb3 d_tmb2 d_tmb1 d_tmb0 d_kb4 d_kb3 d_kb2 d_kb1 d_kb0 d_kv d_kr1 d_kr0 d_cm1b4 d_cm1b3 d_cm1b2 d_cm1b1 d_cm1b0 d_tm1b4 d_tm1b3 d_tm1b2 d_tm1b1 d_tm1b0 d_cm2b4 d_cm2b3 d_cm2b2 d_cm2b1 d_cm2b0 d_tm2b4 d_tm2b3 d_tm2b2 d_tm2b1 d_tm2b0 d_cm3b4 d_cm3b3 d_cm3b2 d_cm3b1 d_cm3b0 d_tm3b4 d_tm3b3 d_tm3b2 d_tm3b1 d_tm3b0 d_cm4b4 d_cm4b3 d_cm4b2 d_cm4b1 d_cm4b0 d_tm4b4 d_tm4b3 d_tm4b2 d_tm4b1 d_tm4b0 d_csb4 d_csb3 d_csb2 d_csb1 d_csb0 d_tsb4 d_tsb3 d_tsb2 d_tsb1 d_tsb0 d_c_s15 d_c_s14 d_c_s13 d_c_s12 d_c_s11 d_c_s10 d_c_s9 d_c_s8 d_c_s7 d_c_s6 d_c_s5 d_c_s4 d_c_s3 d_c_s2 d_c_s1 d_c_s0 d_t_s15 d_t_s14 d_t_s13 d_t_s12 d_t_s11 d_t_s10 d_t_s9 d_t_s8 d_t_s7 d_t_s6 d_t_s5 d_t_s4 d_t_s3 d_t_s2 d_t_s1 d_t_s0 ] ametap_dig
.model ametap_dig d_cosim simulation="ivlng" sim_args=["settle_top.vvp"] delay=1e-12
abk [d_u4] [u4a] dacb
.model dacb dac_bridge out_low=0 out_high=1.2 t_rise=1e-12 t_fall=1e-12

.control
set num_threads=1
tran 5p 11u 0 5p
meas tran t_rx when v(rx)=0.6 rise=1 td=10950n
meas tran t_u4 when v(u4a)=0.6 rise=1 td=10949n
eprint d_lock d_lol d_cal_fail d_ld d_cmb4 d_cmb3 d_cmb2 d_cmb1 d_cmb0 d_tmb4 d_tmb3 d_tmb2 d_tmb1 d_tmb0 d_kb4 d_kb3 d_kb2 d_kb1 d_kb0 d_cm1b4 d_cm1b3 d_cm1b2 d_cm1b1 d_cm1b0 d_tm1b4 d_tm1b3 d_tm1b2 d_tm1b1 d_tm1b0 d_cm2b4 d_cm2b3 d_cm2b2 d_cm2b1 d_cm2b0 d_tm2b4 d_tm2b3 d_tm2b2 d_tm2b1 d_tm2b0 d_cm3b4 d_cm3b3 d_cm3b2 d_cm3b1 d_cm3b0 d_tm3b4 d_tm3b3 d_tm3b2 d_tm3b1 d_tm3b0 d_cm4b4 d_cm4b3 d_cm4b2 d_cm4b1 d_cm4b0 d_tm4b4 d_tm4b3 d_tm4b2 d_tm4b1 d_tm4b0
.endc
.end
