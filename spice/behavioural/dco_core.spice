* Behavioural stand-in of dco_core, for loop bring-up only, never in a signed-off run
* f = f_fastest * band_ratio^band * (1 - fine_step*fine) * (1 - track_step*(track-64))
.subckt dco_core en band_sel0 band_sel1 band_sel2 band_sel3 band_sel4 band_sel5 band_sel6 band_sel7
+ fine0 fine1 fine2 fine3 fine4 fine5 fine6 track0 track1 track2 track3 track4 track5 track6
+ dco_clk vdd vss
+ params: f_fastest=1.67e9 band_ratio=0.82 fine_step=0.0026 track_step=0.0008 start_delay=270p

* thermometer band code: band b turns on paths b to 7, so the band is the count of paths 0 to 6 left off
bband band vss v = 7 - u(v(band_sel0)-{vdd}/2) - u(v(band_sel1)-{vdd}/2) - u(v(band_sel2)-{vdd}/2)
+ - u(v(band_sel3)-{vdd}/2) - u(v(band_sel4)-{vdd}/2) - u(v(band_sel5)-{vdd}/2) - u(v(band_sel6)-{vdd}/2)
bfine fine vss v = u(v(fine0)-{vdd}/2)*1 + u(v(fine1)-{vdd}/2)*2 + u(v(fine2)-{vdd}/2)*4 + u(v(fine3)-{vdd}/2)*8
+ + u(v(fine4)-{vdd}/2)*16 + u(v(fine5)-{vdd}/2)*32 + u(v(fine6)-{vdd}/2)*64
btrack track vss v = u(v(track0)-{vdd}/2)*1 + u(v(track1)-{vdd}/2)*2 + u(v(track2)-{vdd}/2)*4 + u(v(track3)-{vdd}/2)*8
+ + u(v(track4)-{vdd}/2)*16 + u(v(track5)-{vdd}/2)*32 + u(v(track6)-{vdd}/2)*64
bfrequency frequency vss v = {f_fastest}*pow({band_ratio}, v(band))*(1-{fine_step}*v(fine))*(1-{track_step}*(v(track)-64))

* en squared up and delayed through an RC: start_delay centres the restart error in the cold start, as ring_enable's replica does for the ring
ben_square en_square vss v = {vdd}*u(v(en)-{vdd}/2)
ren_delay en_square en_late 1k
cen_delay en_late vss {start_delay/693.1}

* phase in cycles on a 1 F integrator, reset while en is low
bphase vss phase i = u(v(en_late)-{vdd}/2)*v(frequency) - (1-u(v(en_late)-{vdd}/2))*v(phase)*1e10
cphase phase vss 1
bclk clk_raw vss v = {vdd}/2*(1+tanh(30*(sin(2*pi*v(phase))+0.05)))
rclk clk_raw dco_clk 1k
cclk dco_clk vss 10f
.ends dco_core
