* ============================================================================
* ref_smoke.sp  ref_top under d_cosim: output order, not a figure
* ============================================================================
* An ideal 62.5 MHz clk_div and the preset of loop_params.vh (C_INIT = 4). up is the inverse of
* U1's coarse bit 4 (1 while c <= 4), so the period check first flips at C_INIT + 1 and keeps the
* preset, and the master then climbs one fine code a decision. Run in a folder holding
* ref_top.vvp (benches/cosim/build.py).

* ----------------------------------------------------------------------------
* sources and bridges
* ----------------------------------------------------------------------------
Vck  ck   0 pulse(0 1.2 8n 50p 50p 7.95n 16n)
Vrst rst  0 pwl(0 0 20n 0 20.02n 1.2)
Vpre pre  0 1.2
* XSPICE bridges default to 1 ns: thresholds at mid-rail, 1 ps delays
abr [ck rst pre] [d_clk_div d_rst_n d_preset] adcb
.model adcb adc_bridge in_low=0.6 in_high=0.6 rise_delay=1e-12 fall_delay=1e-12
aup d_c_m1_4 d_up upinv
.model upinv d_inverter rise_delay=1e-12 fall_delay=1e-12

* ----------------------------------------------------------------------------
* digital side, one input and one output vector (order: build.py, PORTS)
* ----------------------------------------------------------------------------
adig [ d_clk_div d_up d_rst_n d_preset ] [ d_c_m1_15 d_c_m1_14 d_c_m1_13 d_c_m1_12 d_c_m1_11 d_c_m1_10 d_c_m1_9 d_c_m1_8 d_c_m1_7 d_c_m1_6 d_c_m1_5 d_c_m1_4 d_c_m1_3 d_c_m1_2 d_c_m1_1 d_c_m1_0 d_t_m1_15 d_t_m1_14 d_t_m1_13 d_t_m1_12 d_t_m1_11 d_t_m1_10 d_t_m1_9 d_t_m1_8 d_t_m1_7 d_t_m1_6 d_t_m1_5 d_t_m1_4 d_t_m1_3 d_t_m1_2 d_t_m1_1 d_t_m1_0 d_c_m2_15 d_c_m2_14 d_c_m2_13 d_c_m2_12 d_c_m2_11 d_c_m2_10 d_c_m2_9 d_c_m2_8 d_c_m2_7 d_c_m2_6 d_c_m2_5 d_c_m2_4 d_c_m2_3 d_c_m2_2 d_c_m2_1 d_c_m2_0 d_t_m2_15 d_t_m2_14 d_t_m2_13 d_t_m2_12 d_t_m2_11 d_t_m2_10 d_t_m2_9 d_t_m2_8 d_t_m2_7 d_t_m2_6 d_t_m2_5 d_t_m2_4 d_t_m2_3 d_t_m2_2 d_t_m2_1 d_t_m2_0 d_c_m3_15 d_c_m3_14 d_c_m3_13 d_c_m3_12 d_c_m3_11 d_c_m3_10 d_c_m3_9 d_c_m3_8 d_c_m3_7 d_c_m3_6 d_c_m3_5 d_c_m3_4 d_c_m3_3 d_c_m3_2 d_c_m3_1 d_c_m3_0 d_t_m3_15 d_t_m3_14 d_t_m3_13 d_t_m3_12 d_t_m3_11 d_t_m3_10 d_t_m3_9 d_t_m3_8 d_t_m3_7 d_t_m3_6 d_t_m3_5 d_t_m3_4 d_t_m3_3 d_t_m3_2 d_t_m3_1 d_t_m3_0 d_c_m4_15 d_c_m4_14 d_c_m4_13 d_c_m4_12 d_c_m4_11 d_c_m4_10 d_c_m4_9 d_c_m4_8 d_c_m4_7 d_c_m4_6 d_c_m4_5 d_c_m4_4 d_c_m4_3 d_c_m4_2 d_c_m4_1 d_c_m4_0 d_t_m4_15 d_t_m4_14 d_t_m4_13 d_t_m4_12 d_t_m4_11 d_t_m4_10 d_t_m4_9 d_t_m4_8 d_t_m4_7 d_t_m4_6 d_t_m4_5 d_t_m4_4 d_t_m4_3 d_t_m4_2 d_t_m4_1 d_t_m4_0 d_c_s15 d_c_s14 d_c_s13 d_c_s12 d_c_s11 d_c_s10 d_c_s9 d_c_s8 d_c_s7 d_c_s6 d_c_s5 d_c_s4 d_c_s3 d_c_s2 d_c_s1 d_c_s0 d_t_s15 d_t_s14 d_t_s13 d_t_s12 d_t_s11 d_t_s10 d_t_s9 d_t_s8 d_t_s7 d_t_s6 d_t_s5 d_t_s4 d_t_s3 d_t_s2 d_t_s1 d_t_s0 d_ld d_lock d_lol d_cal_fail d_trim_sat d_kb4 d_kb3 d_kb2 d_kb1 d_kb0 d_kv d_kr1 d_kr0 ] ametap_dig
.model ametap_dig d_cosim simulation="ivlng" sim_args=["ref_top.vvp"] delay=1e-12

.control
set num_threads=1
* eprint takes at most 93 nodes: U4's coarse word is left out
tran 10p 640n 0 20p
eprint d_c_m1_15 d_c_m1_14 d_c_m1_13 d_c_m1_12 d_c_m1_11 d_c_m1_10 d_c_m1_9 d_c_m1_8 d_c_m1_7 d_c_m1_6 d_c_m1_5 d_c_m1_4 d_c_m1_3 d_c_m1_2 d_c_m1_1 d_c_m1_0 d_t_m1_15 d_t_m1_14 d_t_m1_13 d_t_m1_12 d_t_m1_11 d_t_m1_10 d_t_m1_9 d_t_m1_8 d_t_m1_7 d_t_m1_6 d_t_m1_5 d_t_m1_4 d_t_m1_3 d_t_m1_2 d_t_m1_1 d_t_m1_0 d_t_m4_15 d_t_m4_14 d_t_m4_13 d_t_m4_12 d_t_m4_11 d_t_m4_10 d_t_m4_9 d_t_m4_8 d_t_m4_7 d_t_m4_6 d_t_m4_5 d_t_m4_4 d_t_m4_3 d_t_m4_2 d_t_m4_1 d_t_m4_0 d_c_s15 d_c_s14 d_c_s13 d_c_s12 d_c_s11 d_c_s10 d_c_s9 d_c_s8 d_c_s7 d_c_s6 d_c_s5 d_c_s4 d_c_s3 d_c_s2 d_c_s1 d_c_s0 d_t_s15 d_t_s14 d_t_s13 d_t_s12 d_t_s11 d_t_s10 d_t_s9 d_t_s8 d_t_s7 d_t_s6 d_t_s5 d_t_s4 d_t_s3 d_t_s2 d_t_s1 d_t_s0 d_ld d_lock d_cal_fail d_trim_sat d_kb4 d_kb3 d_kb2 d_kb1 d_kb0
.endc
.end
