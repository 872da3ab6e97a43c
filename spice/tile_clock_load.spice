* Tile-clock load, a pi of kit MIM and poly

.subckt tile_clock_load clk_out vss
* 0.5 pF, 18.2 um square
XC1 clk_out vss cap_cmim w=18.2e-6 l=18.2e-6 m=1
* 100 ohm, 0.5 um of rppd at 2 um width
XR1 clk_out far vss rppd w=2e-6 l=0.5e-6 m=1 b=0
* 0.5 pF at the far end
XC2 far vss cap_cmim w=18.2e-6 l=18.2e-6 m=1
.ends tile_clock_load
