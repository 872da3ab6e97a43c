* Behavioural stand-in of ring_enable, for loop bring-up only, never in a signed-off run
.subckt ring_enable ref_clk run track_mode en arm clear ref_cmp vdd vss
ainputs [ref_clk run track_mode] [d_ref d_run d_track] to_digital

* search start, toggling every rising edge while run is held
aenable_next [d_run d_start_n d_track_n] d_enable_next and3
astart d_enable_next d_ref null null d_start d_start_n rising
atrack_n d_track d_track_n inverter
aref_n d_ref d_ref_n inverter
astarted d_start d_ref_n null null d_started null rising

* tracking, held two rising edges after track_mode falls
atrack1 d_track d_ref null null d_track1 null rising
atrack2 d_track1 d_ref null null d_track2 null rising
atrack_arm d_track1 d_ref_n null null d_track_arm null rising

aen [d_start d_started d_track1 d_track2] d_en or4
aarm [d_started d_track_arm] d_arm or2
aclear d_en d_clear inverter

* ref_cmp matches the restart path: en flop, dco_clk buffer, divider flop
acompare d_ref d_compare compare_delay

aoutputs [d_en d_arm d_clear d_compare] [en arm clear ref_cmp] to_analog

.model to_digital adc_bridge in_low={0.45*vdd} in_high={0.55*vdd} rise_delay=2p fall_delay=2p
.model to_analog dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=50p t_fall=50p
.model rising d_dff clk_delay=50p set_delay=50p reset_delay=50p rise_delay=10p fall_delay=10p
.model inverter d_inverter rise_delay=10p fall_delay=10p
.model and3 d_and rise_delay=20p fall_delay=20p
.model or2 d_or rise_delay=20p fall_delay=20p
.model or4 d_or rise_delay=30p fall_delay=30p
.model compare_delay d_buffer rise_delay=190p fall_delay=190p
.ends ring_enable
