# Control sequencer testbench runner
# Usage: tclsh benches/ctrl_tb.tcl (builds in $SIGNOFF_DIR when sign-off starts it, else build/ctrl_tb)
set root [file normalize [file join [file dirname [info script]] ..]]
if {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
    set folder [file normalize $env(SIGNOFF_DIR)]
} else {
    set folder [file join $root build ctrl_tb]
}
set objects [file join $folder ctrl_tb_obj]
file delete -force $objects
file mkdir $objects

# Build the bench and the RTL
puts "ctrl_tb: building in $objects"
flush stdout
set build [list verilator --binary --timing -Wall -Wno-BLKSEQ -Wno-ZERODLY -j 2 --top-module ctrl_tb \
    -Mdir $objects -o ctrl_tb [file join $root benches ctrl_tb.sv] [file join $root rtl stebra_ctrl.sv]]
if {[catch {exec {*}$build 2>@1} message]} {
    puts $message
    puts stderr "ctrl_tb: the build failed"
    exit 1
}

# Run it, passing its lines through; it must reach its count of failures
set channel [open [list | [file join $objects ctrl_tb] 2>@1] r]
set failures {}
while {[gets $channel line] >= 0} {
    puts $line
    flush stdout
    if {[regexp {^failures = (\d+)$} $line -> count]} { set failures $count }
}
if {[catch {close $channel} message]} {
    puts stderr "ctrl_tb: the run failed: $message"
    exit 1
}
if {$failures eq ""} {
    puts stderr "ctrl_tb: the run ended without its count of failures"
    exit 1
}
