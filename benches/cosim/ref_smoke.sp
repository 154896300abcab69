* ametap ref_top smoke deck: a test of the d_cosim path and of the output vector's order, not a
* signed figure. An ideal 62.5 MHz clk_div, up held at 1 (line early), preset start from
* loop_params.vh. Run in a folder holding ref_top.vvp (benches/cosim/build.py).
Vck ck 0 pulse(0 1.2 8n 50p 50p 7.95n 16n)
Vup upa 0 1.2
Vrst rst 0 pwl(0 0 20n 0 20.02n 1.2)
Vpre pre 0 1.2
* bridges: thresholds at mid-rail, 1 ps delays (XSPICE defaults to 1 ns)
abr [ck upa rst pre] [d_clk_div d_up d_rst_n d_preset] adcb
.model adcb adc_bridge in_low=0.6 in_high=0.6 rise_delay=1e-12 fall_delay=1e-12
* ONE input vector, ONE output vector (order: benches/cosim/build.py PORTS)
adig [ d_clk_div d_up d_rst_n d_preset ] [ d_cm23 d_cm22 d_cm21 d_cm20 d_cm19 d_cm18 d_cm17 d_cm16 d_cm15 d_cm14 d_cm13 d_cm12 d_cm11 d_cm10 d_cm9 d_cm8 d_cm7 d_cm6 d_cm5 d_cm4 d_cm3 d_cm2 d_cm1 d_cm0 d_tm15 d_tm14 d_tm13 d_tm12 d_tm11 d_tm10 d_tm9 d_tm8 d_tm7 d_tm6 d_tm5 d_tm4 d_tm3 d_tm2 d_tm1 d_tm0 d_cs23 d_cs22 d_cs21 d_cs20 d_cs19 d_cs18 d_cs17 d_cs16 d_cs15 d_cs14 d_cs13 d_cs12 d_cs11 d_cs10 d_cs9 d_cs8 d_cs7 d_cs6 d_cs5 d_cs4 d_cs3 d_cs2 d_cs1 d_cs0 d_ts15 d_ts14 d_ts13 d_ts12 d_ts11 d_ts10 d_ts9 d_ts8 d_ts7 d_ts6 d_ts5 d_ts4 d_ts3 d_ts2 d_ts1 d_ts0 d_ld d_lock d_lol d_cal_fail ] ametap_dig
.model ametap_dig d_cosim simulation="ivlng" sim_args=["ref_top.vvp"] delay=1e-12
.control
set num_threads=1
tran 10p 200n 0 20p
eprint d_cm0 d_cm6 d_cm7 d_cm23 d_tm0 d_tm11 d_tm12 d_tm13 d_tm15 d_cs6 d_cs7 d_ts11 d_ts12 d_ts13 d_ld d_lock d_cal_fail
.endc
.end
