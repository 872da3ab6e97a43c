* Behavioural stand-in of out_buffer, for loop bring-up only, never in a signed-off run
.subckt out_buffer dco_clk out_en clk_out vdd vss
bgate gated vss v = {vdd}*u(v(out_en)-{vdd}/2)*u(v(dco_clk)-{vdd}/2)
rgate gated clk_out 50
.ends out_buffer
