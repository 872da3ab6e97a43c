* Behavioural stand-in of ref_buffer, for loop bring-up only, never in a signed-off run
.subckt ref_buffer ref_in ref_clk vdd vss
bsquare ref_raw vss v = {vdd}/2*(1+tanh(40*(v(ref_in,vss)-0.3)))
rsquare ref_raw ref_clk 1k
csquare ref_clk vss 20f
.ends ref_buffer
