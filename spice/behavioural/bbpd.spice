* Behavioural stand-in of bbpd, for loop bring-up only, never in a signed-off run
.subckt bbpd ref_cmp div_clk arm clear fast vdd vss
ainputs [ref_cmp div_clk arm clear vdd] [d_ref d_div d_arm d_clear d_one] to_digital

* edge captures
areference d_arm d_ref null d_reset d_ref_seen null rising
adivided d_one d_div null d_reset d_div_seen null rising

* A captured reference edge is the decision, taking the divided side as it stands.
adecide d_div_seen d_ref_seen null null d_fast null rising

* reset once both have arrived, or by clear
aboth [d_ref_seen d_div_seen] d_both and2
aboth_late d_both d_both_late reset_delay
areset [d_both_late d_clear] d_reset or2

aoutput [d_fast] [fast] to_analog

.model to_digital adc_bridge in_low={0.45*vdd} in_high={0.55*vdd} rise_delay=2p fall_delay=2p
.model to_analog dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=50p t_fall=50p
.model rising d_dff clk_delay=50p set_delay=50p reset_delay=50p rise_delay=10p fall_delay=10p
.model and2 d_and rise_delay=20p fall_delay=20p
.model or2 d_or rise_delay=20p fall_delay=20p
.model reset_delay d_buffer rise_delay=300p fall_delay=30p
.ends bbpd
