# Synthesis check of tulvane_ctrl on sg13g2_stdcell at typical (yosys -c)
yosys -import

set liberty $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
set sources {ctrl_regs ctrl_sequencer sar_search track_filter lock_detect freq_monitor code_map tulvane_ctrl}

read_slang {*}[lmap name $sources {string cat rtl/ $name .sv}] --top tulvane_ctrl
hierarchy -check -top tulvane_ctrl
synth -top tulvane_ctrl -flatten

# no combinational loops
check -assert

# no latches before or after mapping
select -assert-none t:\$dlatch t:\$_DLATCH*

# flip-flops named after their outputs, for the timing constraints
yosys rename -wire -suffix _reg t:\$_*DFF*

dfflibmap -liberty $liberty
abc -liberty $liberty
opt_clean
select -assert-none t:\$_DLATCH* t:sg13g2_dlh* t:sg13g2_dll*
select -assert-none t:\$_*

file mkdir build/logic
tee -o build/logic/synth_stat.txt stat -liberty $liberty
write_verilog -noattr build/logic/tulvane_ctrl_synth.v
