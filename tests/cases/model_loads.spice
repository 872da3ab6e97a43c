* two made-up blocks for the next-stage load copier
.subckt counter dco_clk window count0 vdd vss
XMP1 clk_b dco_clk vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 m=1
XMN1 clk_b dco_clk vss vss sg13_lv_nmos w=0.75u l=0.13u ng=1 m=1
XMN2 sync_x dco_clk
+ sync_a vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMP3 count0 clk_b vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
Cwire dco_clk vss 3f
XC1 dco_clk window cap_cmim w=1u l=1u m=1
.ends
.subckt buffer dco_clk out_en clk_out vdd vss
XM1 clkb dco_clk vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XM2 clkb dco_clk vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XM3 clk_out clkb vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
.ends
.subckt quiet a y vdd vss
XM1 y a vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
.ends
