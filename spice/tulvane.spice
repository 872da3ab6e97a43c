* Tulvane top: analog blocks and the logic as RTL in d_cosim
* The deck defines the d_cosim model tulvane_logic (compiled tulvane_ctrl) and .param vdd.
.subckt tulvane ref_in rst_n go cfg_we cfg_addr2 cfg_addr1 cfg_addr0
+ cfg_wdata15 cfg_wdata14 cfg_wdata13 cfg_wdata12 cfg_wdata11 cfg_wdata10 cfg_wdata9 cfg_wdata8
+ cfg_wdata7 cfg_wdata6 cfg_wdata5 cfg_wdata4 cfg_wdata3 cfg_wdata2 cfg_wdata1 cfg_wdata0
+ clk_out lock mon_flag vdd vss

xanalog ref_in run track_mode
+ band_sel0 band_sel1 band_sel2 band_sel3 band_sel4 band_sel5 band_sel6 band_sel7
+ fine0 fine1 fine2 fine3 fine4 fine5 fine6
+ track0 track1 track2 track3 track4 track5 track6
+ n0 n1 n2 n3 n4 window count_clear out_en
+ ref_clk fast count0 count1 count2 count3 count4 count5 count6 count7 count8
+ clk_out vdd vss tulvane_analog

* into the logic
aref_clk [ref_clk fast count8 count7 count6 count5 count4 count3 count2 count1 count0]
+ [d_ref_clk d_fast d_count8 d_count7 d_count6 d_count5 d_count4 d_count3 d_count2 d_count1 d_count0] logic_input
aport [rst_n go cfg_we cfg_addr2 cfg_addr1 cfg_addr0
+ cfg_wdata15 cfg_wdata14 cfg_wdata13 cfg_wdata12 cfg_wdata11 cfg_wdata10 cfg_wdata9 cfg_wdata8
+ cfg_wdata7 cfg_wdata6 cfg_wdata5 cfg_wdata4 cfg_wdata3 cfg_wdata2 cfg_wdata1 cfg_wdata0]
+ [d_rst_n d_go d_cfg_we d_cfg_addr2 d_cfg_addr1 d_cfg_addr0
+ d_cfg_wdata15 d_cfg_wdata14 d_cfg_wdata13 d_cfg_wdata12 d_cfg_wdata11 d_cfg_wdata10 d_cfg_wdata9 d_cfg_wdata8
+ d_cfg_wdata7 d_cfg_wdata6 d_cfg_wdata5 d_cfg_wdata4 d_cfg_wdata3 d_cfg_wdata2 d_cfg_wdata1 d_cfg_wdata0] logic_input

* logic input pins
cpin_ref_clk ref_clk vss 5f
cpin_fast fast vss 2f
cpin_count0 count0 vss 2f
cpin_count1 count1 vss 2f
cpin_count2 count2 vss 2f
cpin_count3 count3 vss 2f
cpin_count4 count4 vss 2f
cpin_count5 count5 vss 2f
cpin_count6 count6 vss 2f
cpin_count7 count7 vss 2f
cpin_count8 count8 vss 2f

* ports in the order of tulvane_ctrl, vectors MSB first
alogic [d_ref_clk d_rst_n d_go d_cfg_we d_cfg_addr2 d_cfg_addr1 d_cfg_addr0
+ d_cfg_wdata15 d_cfg_wdata14 d_cfg_wdata13 d_cfg_wdata12 d_cfg_wdata11 d_cfg_wdata10 d_cfg_wdata9 d_cfg_wdata8
+ d_cfg_wdata7 d_cfg_wdata6 d_cfg_wdata5 d_cfg_wdata4 d_cfg_wdata3 d_cfg_wdata2 d_cfg_wdata1 d_cfg_wdata0
+ d_fast d_count8 d_count7 d_count6 d_count5 d_count4 d_count3 d_count2 d_count1 d_count0]
+ [d_rdata15 d_rdata14 d_rdata13 d_rdata12 d_rdata11 d_rdata10 d_rdata9 d_rdata8
+ d_rdata7 d_rdata6 d_rdata5 d_rdata4 d_rdata3 d_rdata2 d_rdata1 d_rdata0
+ d_run d_track_mode
+ d_band_sel7 d_band_sel6 d_band_sel5 d_band_sel4 d_band_sel3 d_band_sel2 d_band_sel1 d_band_sel0
+ d_fine6 d_fine5 d_fine4 d_fine3 d_fine2 d_fine1 d_fine0
+ d_track6 d_track5 d_track4 d_track3 d_track2 d_track1 d_track0
+ d_n4 d_n3 d_n2 d_n1 d_n0 d_window d_count_clear d_out_en d_lock d_mon_flag] tulvane_logic

* out of the logic: flip-flop outputs with a standard cell's drive
alogic_out [d_run d_track_mode
+ d_band_sel7 d_band_sel6 d_band_sel5 d_band_sel4 d_band_sel3 d_band_sel2 d_band_sel1 d_band_sel0
+ d_fine6 d_fine5 d_fine4 d_fine3 d_fine2 d_fine1 d_fine0
+ d_track6 d_track5 d_track4 d_track3 d_track2 d_track1 d_track0
+ d_n4 d_n3 d_n2 d_n1 d_n0 d_window d_count_clear d_out_en d_lock d_mon_flag]
+ [o_run o_track_mode
+ o_band_sel7 o_band_sel6 o_band_sel5 o_band_sel4 o_band_sel3 o_band_sel2 o_band_sel1 o_band_sel0
+ o_fine6 o_fine5 o_fine4 o_fine3 o_fine2 o_fine1 o_fine0
+ o_track6 o_track5 o_track4 o_track3 o_track2 o_track1 o_track0
+ o_n4 o_n3 o_n2 o_n1 o_n0 o_window o_count_clear o_out_en lock mon_flag] logic_output
rdrive_run o_run run 1k
rdrive_track_mode o_track_mode track_mode 1k
rdrive_band_sel0 o_band_sel0 band_sel0 1k
rdrive_band_sel1 o_band_sel1 band_sel1 1k
rdrive_band_sel2 o_band_sel2 band_sel2 1k
rdrive_band_sel3 o_band_sel3 band_sel3 1k
rdrive_band_sel4 o_band_sel4 band_sel4 1k
rdrive_band_sel5 o_band_sel5 band_sel5 1k
rdrive_band_sel6 o_band_sel6 band_sel6 1k
rdrive_band_sel7 o_band_sel7 band_sel7 1k
rdrive_fine0 o_fine0 fine0 1k
rdrive_fine1 o_fine1 fine1 1k
rdrive_fine2 o_fine2 fine2 1k
rdrive_fine3 o_fine3 fine3 1k
rdrive_fine4 o_fine4 fine4 1k
rdrive_fine5 o_fine5 fine5 1k
rdrive_fine6 o_fine6 fine6 1k
rdrive_track0 o_track0 track0 1k
rdrive_track1 o_track1 track1 1k
rdrive_track2 o_track2 track2 1k
rdrive_track3 o_track3 track3 1k
rdrive_track4 o_track4 track4 1k
rdrive_track5 o_track5 track5 1k
rdrive_track6 o_track6 track6 1k
rdrive_n0 o_n0 n0 1k
rdrive_n1 o_n1 n1 1k
rdrive_n2 o_n2 n2 1k
rdrive_n3 o_n3 n3 1k
rdrive_n4 o_n4 n4 1k
rdrive_window o_window window 1k
rdrive_count_clear o_count_clear count_clear 1k
rdrive_out_en o_out_en out_en 1k

* equal thresholds: an unknown between them would reach the RTL as two clock edges
.model logic_input adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=10p fall_delay=10p
.model logic_output dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=60p t_fall=60p
.ends tulvane
