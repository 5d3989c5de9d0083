# Control logic synthesis
# Run as: yosys -c flow/synth_ctrl.tcl (reads LIBERTY and OUT from the environment)
yosys -import

set liberty $::env(LIBERTY)
set out $::env(OUT)

# Read and elaborate
puts "synth_ctrl: reading rtl/stebra_ctrl.sv"
read_slang rtl/stebra_ctrl.sv --top stebra_ctrl
hierarchy -check -top stebra_ctrl

# Map to the standard cells
synth -top stebra_ctrl -flatten
dfflibmap -liberty $liberty
abc -liberty $liberty
opt_clean -purge
stat -liberty $liberty

# Write the mapped netlist
puts "synth_ctrl: writing $out"
write_json $out
