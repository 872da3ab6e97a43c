* Behavioural stand-in of divider, for loop bring-up and the loop bench's settling run (the specification's two-run form)
.subckt divider dco_clk n0 n1 n2 n3 n4 clear div_clk vdd vss
ainputs [dco_clk n0 n1 n2 n3 n4 clear] [d_clk d_n0 d_n1 d_n2 d_n3 d_n4 d_clear] to_digital

* ripple counter, loaded with 1 by clear and after every output edge
aload [d_clear d_restart] d_load or2
acount0 d_one d_clk d_load null d_count0 d_count0_n tff
acount1 d_one d_count0_n null d_load d_count1 d_count1_n tff
acount2 d_one d_count1_n null d_load d_count2 d_count2_n tff
acount3 d_one d_count2_n null d_load d_count3 d_count3_n tff
acount4 d_one d_count3_n null d_load d_count4 d_count4_n tff
aone [vdd] [d_one] to_digital

* count equals n
amatch0 [d_count0 d_n0] d_match0 xnor
amatch1 [d_count1 d_n1] d_match1 xnor
amatch2 [d_count2 d_n2] d_match2 xnor
amatch3 [d_count3 d_n3] d_match3 xnor
amatch4 [d_count4 d_n4] d_match4 xnor
amatch [d_match0 d_match1 d_match2 d_match3 d_match4] d_match and5

* output retimed by dco_clk
aretime d_match d_clk null d_clear d_out d_out_n rising

* The restart pulse lasts 300 ps, so it covers the whole ripple of the count and
* still ends before the next dco_clk edge at 1.3 GHz.
aout_late d_out_n d_out_late restart_delay
arestart [d_out d_out_late] d_restart and2

aoutput [d_out] [div_clk] to_analog

.model to_digital adc_bridge in_low={0.45*vdd} in_high={0.55*vdd} rise_delay=2p fall_delay=2p
.model to_analog dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=50p t_fall=50p
.model rising d_dff clk_delay=50p set_delay=50p reset_delay=50p rise_delay=10p fall_delay=10p
.model tff d_tff clk_delay=50p set_delay=50p reset_delay=50p rise_delay=10p fall_delay=10p
.model xnor d_xnor rise_delay=20p fall_delay=20p
.model and5 d_and rise_delay=30p fall_delay=30p
.model and2 d_and rise_delay=20p fall_delay=20p
.model or2 d_or rise_delay=20p fall_delay=20p
.model restart_delay d_buffer rise_delay=300p fall_delay=300p
.ends divider
