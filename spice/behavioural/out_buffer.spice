* Behavioural stand-in of out_buffer, for loop bring-up and the loop bench's settling run (the specification's two-run form)
.subckt out_buffer dco_clk out_en clk_out vdd vss
bgate gated vss v = {vdd}*u(v(out_en)-{vdd}/2)*u(v(dco_clk)-{vdd}/2)
rgate gated clk_out 50
.ends out_buffer
