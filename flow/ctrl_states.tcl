# Released register states of the control logic
# Usage: tclsh flow/ctrl_states.tcl FLOPS.txt RUN_FOLDER OUT_PREFIX (writes OUT_PREFIX_b0.txt and _b1.txt)
lassign $argv flops_path folder prefix
if {$prefix eq ""} {
    puts stderr "usage: ctrl_states.tcl FLOPS.txt RUN_FOLDER OUT_PREFIX"
    exit 2
}
set root [file normalize [file join [file dirname [info script]] ..]]
file mkdir $folder

# Read the register bits from the flop list
set bits {}
set handle [open $flops_path]
foreach line [split [read $handle] \n] {
    if {[string trim $line] eq ""} { continue }
    if {[llength $line] != 3} { error "unreadable flop line '$line' in $flops_path" }
    lappend bits [lindex $line 2]
}
close $handle
if {![llength $bits]} { error "no flops in $flops_path" }

# Write a bench that runs to the released state and prints every bit
set lines {
    "`timescale 1ns / 1ps"
    "module ctrl_states;"
    "  logic clk = 0, rst_n = 0, band = 0, pd = 0;"
    "  logic mute, imn_on, omn_on;"
    "  integer handle, cycles;"
    "  string out;"
    "  stebra_ctrl dut (.*);"
    "  always #15.625 clk = ~clk;"
    "  initial begin"
    "    if (!$value$plusargs(\"band=%d\", band)) $fatal(1, \"ctrl_states: no +band\");"
    "    if (!$value$plusargs(\"out=%s\", out)) $fatal(1, \"ctrl_states: no +out\");"
    "    handle = $fopen(out, \"w\");"
    "    #40 rst_n = 1;"
    "    for (cycles = 0; cycles < 200 && mute; cycles++) begin @(posedge clk); #1; end"
    "    if (mute) $fatal(1, \"ctrl_states: the mute was not released\");"
    "    repeat (10) @(posedge clk);"
    "    #1 if (mute) $fatal(1, \"ctrl_states: the mute rose again\");"
}
foreach bit $bits {
    lappend lines "    \$fdisplay(handle, \"$bit %0d\", dut.$bit);"
}
lappend lines "    \$fclose(handle);" "    \$display(\"ctrl_states: released %0d clocks after reset\", cycles);" \
    "    \$finish;" "  end" "endmodule"
set bench [file join $folder ctrl_states.sv]
set handle [open $bench w]
puts $handle [join $lines \n]
close $handle

# Compile once, run each band
puts "ctrl_states: compiling [llength $bits] register bits"
exec iverilog -g2012 -o [file join $folder states.vvp] [file join $root rtl stebra_ctrl.sv] $bench 2>@1
foreach band {0 1} {
    file delete [file join $folder states.txt]
    set log [exec vvp -N [file join $folder states.vvp] +band=$band +out=[file join $folder states.txt] 2>@1]
    if {![regexp {ctrl_states: (released \d+ clocks after reset)} $log -> message]} { error "ctrl_states: band $band did not finish:\n$log" }
    puts "ctrl_states: band $band $message"
    set handle [open [file join $folder states.txt]]
    set text [string trim [read $handle]]
    close $handle
    if {[llength [split $text \n]] != [llength $bits] || ![regexp {^([^\s]+ [01]\n?)+$} $text]} {
        error "ctrl_states: band $band wrote unreadable states:\n$text"
    }
    file copy -force [file join $folder states.txt] ${prefix}_b$band.txt
    puts "ctrl_states: wrote ${prefix}_b$band.txt"
}
