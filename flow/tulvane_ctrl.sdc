# tulvane_ctrl on sg13g2_stdcell, synthesised netlist with no wires

# reference clock
# The clock tree is not built yet, so the clocks are ideal and the
# uncertainty stands for its skew.
create_clock -name ref_clk -period 20 [get_ports ref_clk]
set_clock_transition 0.2 [get_clocks ref_clk]
set_clock_uncertainty 0.1 [get_clocks ref_clk]

# go clocks the toggle
# The waveform is the shortest go the pin accepts, 1 ns high and 1 ns low
# with 0.5 ns edges, so the pulse-width check reads the toggle against it.
# The 40 ns spacing of rising go edges is the synchroniser's rule and not a
# timing check. The clock is propagated so that the check sees the edge.
create_clock -name go -period 2 -waveform {0 1} [get_ports go]
set_input_transition 0.5 [get_ports go]
set_propagated_clock [get_clocks go]

# The clocks are asynchronous. Paths stay allowed only so that the toggle's
# maximum delay to the synchroniser's first stage binds, which makes every go
# land on the first rising edge at least 2 ns after it. Every other path
# between the two is cut, the reset's release onto the toggle included,
# since a go at the release counts either way.
set_clock_groups -asynchronous -allow_paths -group ref_clk -group go
set_max_delay 2 -from [get_pins sequencer.go_toggle_reg/CLK] -to [get_pins sequencer.go_capture_reg/D]
# The hold cut names the pin, because in OpenSTA 3.1 a hold cut from the go
# clock also drops the toggle's pulse-width check.
set_false_path -hold -to [get_pins sequencer.go_capture_reg/D]
set_false_path -from [get_clocks ref_clk] -to [get_clocks go]

# rst_n is synchronised before it releases the logic, and ring_busy and the
# counter clear are built to take its edge at any phase.
set_input_delay -clock ref_clk 0 [get_ports rst_n]
set_false_path -from [get_ports rst_n]

# detector and counter
# fast settles 0.81 ns after the later of the detector's edges at typical
# (the detector bench), and we allow 1 ns more for ref_cmp and div_clk
# behind ref_clk and 1.2 ns for the slow corner. The counter bench checks
# that count is final 6 ns after window falls, and window falls up to
# 0.5 ns after the rising edge.
set_input_delay -clock ref_clk -max 3.0 [get_ports fast]
set_input_delay -clock ref_clk -min 0.0 [get_ports fast]
set_input_delay -clock ref_clk -max 6.5 [get_ports {count[*]}]
set_input_delay -clock ref_clk -min 0.0 [get_ports {count[*]}]

# register bus, launched by the host on the rising edge
set_input_delay -clock ref_clk -max 8.0 [get_ports {cfg_we cfg_addr[*] cfg_wdata[*]}]
set_input_delay -clock ref_clk -min 1.0 [get_ports {cfg_we cfg_addr[*] cfg_wdata[*]}]

set_driving_cell -lib_cell sg13g2_buf_2 -pin X [get_ports {rst_n fast count[*] cfg_we cfg_addr[*] cfg_wdata[*]}]

# outputs
# Every output to the analog blocks must settle within 2 ns of its edge.
# The falling-edge ones are checked against the rising edge after, and
# window, from a rising-edge flop, against the falling edge after.
set analog_outputs [get_ports {run track_mode n[*] band_sel[*] fine[*] track[*] count_clear out_en}]
set_load 0.02 [all_outputs]
set_output_delay -clock ref_clk -max 8.0 $analog_outputs
set_output_delay -clock ref_clk -min 0.0 $analog_outputs
set_output_delay -clock ref_clk -clock_fall -max 8.0 [get_ports window]
set_output_delay -clock ref_clk -clock_fall -min 0.0 [get_ports window]

# lock and mon_flag for the next rising edge, cfg_rdata half a period
set_output_delay -clock ref_clk -max 5.0 [get_ports {lock mon_flag}]
set_output_delay -clock ref_clk -min 0.0 [get_ports {lock mon_flag}]
set_output_delay -clock ref_clk -max 10.0 [get_ports {cfg_rdata[*]}]
set_output_delay -clock ref_clk -min 0.0 [get_ports {cfg_rdata[*]}]

# on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05
