* Behavioural stand-in of monitor_counter, for loop bring-up and the loop bench's settling run (the specification's two-run form)
.subckt monitor_counter dco_clk window count_clear
+ count0 count1 count2 count3 count4 count5 count6 count7 count8 vdd vss
ainputs [dco_clk window count_clear vdd] [d_clk d_window d_clear d_one] to_digital

* The window moves on a falling dco_clk edge, so the gated clock never gets a short pulse.
aclk_n d_clk d_clk_n inverter
aopen d_window d_clk_n null d_clear d_open null rising
agate [d_clk d_open] d_gated and2

* ripple counter
acount0 d_one d_gated null d_clear d_count0 d_count0_n tff
acount1 d_one d_count0_n null d_clear d_count1 d_count1_n tff
acount2 d_one d_count1_n null d_clear d_count2 d_count2_n tff
acount3 d_one d_count2_n null d_clear d_count3 d_count3_n tff
acount4 d_one d_count3_n null d_clear d_count4 d_count4_n tff
acount5 d_one d_count4_n null d_clear d_count5 d_count5_n tff
acount6 d_one d_count5_n null d_clear d_count6 d_count6_n tff
acount7 d_one d_count6_n null d_clear d_count7 d_count7_n tff
acount8 d_one d_count7_n null d_clear d_count8 null tff

aoutputs [d_count0 d_count1 d_count2 d_count3 d_count4 d_count5 d_count6 d_count7 d_count8]
+ [count0 count1 count2 count3 count4 count5 count6 count7 count8] to_analog

.model to_digital adc_bridge in_low={0.45*vdd} in_high={0.55*vdd} rise_delay=2p fall_delay=2p
.model to_analog dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=50p t_fall=50p
.model rising d_dff clk_delay=50p set_delay=50p reset_delay=50p rise_delay=10p fall_delay=10p
.model tff d_tff clk_delay=50p set_delay=50p reset_delay=50p rise_delay=10p fall_delay=10p
.model inverter d_inverter rise_delay=10p fall_delay=10p
.model and2 d_and rise_delay=20p fall_delay=20p
.ends monitor_counter
