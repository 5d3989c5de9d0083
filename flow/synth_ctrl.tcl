# Control logic synthesis
# Run as: yosys -c flow/synth_ctrl.tcl (reads LIBERTY and OUT from the environment; VERILOG too, if set)
yosys -import

set liberty $::env(LIBERTY)
set out $::env(OUT)

# Read and elaborate
puts "synth_ctrl: reading rtl/stebra_ctrl.sv"
read_slang rtl/stebra_ctrl.sv --top stebra_ctrl
hierarchy -check -top stebra_ctrl

# Map to the standard cells
# FSM recoding stays off, so every flop holds the RTL register bit that it is named after.
# The low-power isolation cells stay out of a plain logic block.
synth -top stebra_ctrl -flatten -nofsm
dfflibmap -liberty $liberty -dont_use *lpflow*
abc -liberty $liberty -dont_use *lpflow*
opt_clean -purge

# Buffer outputs that share a net: IMN_ON and OMN_ON carry the same code today
splitnets -ports
insbuf -buf sky130_fd_sc_hd__buf_1 A X
stat -liberty $liberty

# Write the mapped netlist
puts "synth_ctrl: writing $out"
write_json $out
if {[info exists ::env(VERILOG)]} {
    puts "synth_ctrl: writing $::env(VERILOG)"
    write_verilog -noattr -noexpr $::env(VERILOG)
}
