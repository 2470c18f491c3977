yosys -import

if {[info exists ::env(PDK_ROOT)]} { set pdk_root $::env(PDK_ROOT) } else { set pdk_root /opt/pdk }
set lib $pdk_root/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set out build/synth
if {[info exists ::env(SYNTH_DIR)]} { set out $::env(SYNTH_DIR) }

# Cells kept out of the mapping: low-power-flow, probe and spare cells, and
# the minimum-size _0 variants.
set dont_use {
    -dont_use *lpflow*
    -dont_use *probe*
    -dont_use *macro_sparecell*
    -dont_use *_0
}

# The kit cells as black boxes, so that the RTL can instantiate the clock gate.
read_liberty -lib $lib
read_slang --top capo_null_cal rtl/capo_null_cal.sv
hierarchy -check -top capo_null_cal

# -nofsm keeps the 3-bit binary state register (FSM recoding to one-hot
# would add three flops).
synth -top capo_null_cal -flatten -nofsm
# Map flops to kit flops (async-clear rising and falling edge flops).
dfflibmap -liberty $lib {*}$dont_use
abc -liberty $lib {*}$dont_use
opt_clean
# Constant drivers become kit tie cells.
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
opt_clean -purge
check -assert
tee -o $out/capo_null_cal.stat stat -liberty $lib

write_verilog -noattr -noexpr -nohex -nodec $out/capo_null_cal.v
# Only the top module goes to JSON (the kit black boxes are not needed).
select capo_null_cal
write_json -selected $out/capo_null_cal.json
select -clear
