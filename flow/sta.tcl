# Static timing of tulvane_ctrl at one Liberty corner, taking CORNER, NETLIST and REPORT

set corner $::env(CORNER)
set liberty $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_${corner}.lib

read_liberty $liberty
read_verilog $::env(NETLIST)
link_design tulvane_ctrl
read_sdc [file join [file dirname [info script]] tulvane_ctrl.sdc]

set report $::env(REPORT)
set file [open $report w]
puts $file "corner $corner"
puts $file "netlist $::env(NETLIST)"
close $file

proc heading {text} {
    set file [open $::report a]
    puts $file "\n== $text"
    close $file
}

# summary first, then the paths behind it
report_worst_slack -max -digits 3 >> $report
report_worst_slack -min -digits 3 >> $report
report_tns -digits 3 >> $report
check_setup -verbose >> $report

heading "go toggle pulse width"
report_check_types -min_pulse_width -net go -max_count 2 -digits 3 >> $report

heading "worst setup paths"
report_checks -path_delay max -group_path_count 3 -fields {slew cap fanout} -digits 3 >> $report

heading "worst hold paths"
report_checks -path_delay min -group_path_count 3 -fields {slew cap fanout} -digits 3 >> $report

heading "go path"
report_checks -to [get_pins sequencer.go_capture_reg/D] -path_delay max -digits 3 >> $report
