* Tulvane analog blocks, wired as in the signal flow of the architecture
.subckt tulvane_analog ref_in run track_mode
+ band_sel0 band_sel1 band_sel2 band_sel3 band_sel4 band_sel5 band_sel6 band_sel7
+ fine0 fine1 fine2 fine3 fine4 fine5 fine6
+ track0 track1 track2 track3 track4 track5 track6
+ n0 n1 n2 n3 n4 window count_clear out_en
+ ref_clk fast count0 count1 count2 count3 count4 count5 count6 count7 count8
+ clk_out vdd vss

xref_buffer ref_in ref_clk vdd vss ref_buffer

xring_enable ref_clk run track_mode en arm clear ref_cmp vdd vss ring_enable

xdco_core en band_sel0 band_sel1 band_sel2 band_sel3 band_sel4 band_sel5 band_sel6 band_sel7
+ fine0 fine1 fine2 fine3 fine4 fine5 fine6 track0 track1 track2 track3 track4 track5 track6
+ dco_clk vdd vss dco_core

xdivider dco_clk n0 n1 n2 n3 n4 clear div_clk vdd vss divider

xbbpd ref_cmp div_clk arm clear fast vdd vss bbpd

xmonitor_counter dco_clk window count_clear
+ count0 count1 count2 count3 count4 count5 count6 count7 count8 vdd vss monitor_counter

xout_buffer dco_clk out_en clk_out vdd vss out_buffer
.ends tulvane_analog
