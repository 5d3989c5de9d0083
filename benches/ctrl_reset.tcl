# Control logic reset test
# Usage: tclsh benches/ctrl_reset.tcl (runs in $SIGNOFF_DIR when sign-off starts it, else build/ctrl_reset)
set root [file normalize [file join [file dirname [info script]] ..]]
if {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
    set folder [file normalize $env(SIGNOFF_DIR)]
} else {
    set folder [file join $root build ctrl_reset]
}
file mkdir $folder
cd $root
set kit [file join $env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd]

proc stop {message} {
    puts stderr "ctrl_reset: $message"
    exit 1
}

# Synthesise the RTL to kit cells with the project's script
set netlist [file join $folder stebra_ctrl.v]
puts "ctrl_reset: synthesising to $netlist"
flush stdout
set env(LIBERTY) [file join $kit lib sky130_fd_sc_hd__tt_025C_1v80.lib]
set env(OUT) [file join $folder stebra_ctrl.json]
set env(VERILOG) $netlist
if {[catch {exec yosys -q -l [file join $folder synth.log] -c flow/synth_ctrl.tcl 2>@1} message]} {
    stop "synthesis failed: $message"
}

# Run the test on the gate-level netlist with the kit's cell models, then on the RTL
set bench [file join $root benches ctrl_reset.sv]
set runs [list gate-level [list -DFUNCTIONAL -DUNIT_DELAY=#1 [file join $kit verilog primitives.v] \
    [file join $kit verilog sky130_fd_sc_hd.v] $netlist $bench] \
    RTL [list [file join $root rtl stebra_ctrl.sv] $bench]]
set total 0
foreach {name sources} $runs {
    set program [file join $folder [string tolower $name].vvp]
    if {[catch {exec iverilog -g2012 -o $program {*}$sources 2>@1} message]} {
        stop "the $name build failed: $message"
    }
    if {[catch {exec vvp -N $program 2>@1} log]} {
        stop "the $name run failed: $log"
    }
    puts $log
    if {![regexp {ctrl_reset: (\d+) unknown outputs in (\d+) samples} $log -> count samples] || $samples == 0} {
        stop "the $name run ended without its count"
    }
    puts "ctrl_reset: $name, $count unknown outputs"
    incr total $count
}
puts "unknown_outputs = $total"
