# Control logic netlist to SPICE
# Usage: tclsh flow/ctrl_spice.tcl MAPPED.json KIT_CELLS.spice OUT.spice
package require json

lassign $argv json_path cells_path out_path
if {$out_path eq ""} {
    puts stderr "usage: ctrl_spice.tcl MAPPED.json KIT_CELLS.spice OUT.spice"
    exit 2
}

# Read the kit cells' port orders
set handle [open $cells_path]
set kit [dict create]
foreach line [split [read $handle] \n] {
    if {[regexp -nocase {^\.subckt\s+(\S+)\s+(.*)$} $line -> name ports]} {
        dict set kit $name [string trim $ports]
    }
}
close $handle

# Read the mapped design
set handle [open $json_path]
set design [json::json2dict [read $handle]]
close $handle
set module [dict get $design modules stebra_ctrl]

# Name every net bit after the port that carries it
set net_names [dict create 0 VSS 1 VDD]
set ports {}
foreach {port info} [dict get $module ports] {
    set bits [dict get $info bits]
    if {[llength $bits] != 1} { error "port $port is a bus; only single bits are handled" }
    set bit [lindex $bits 0]
    if {[dict exists $net_names $bit]} { error "port $port shares net $bit with [dict get $net_names $bit]" }
    dict set net_names $bit [string toupper $port]
    lappend ports [string toupper $port]
}
proc net {bit} {
    upvar net_names net_names
    if {[dict exists $net_names $bit]} { return [dict get $net_names $bit] }
    return n$bit
}

# Write the subcircuit
set lines [list "* stebra_ctrl, written by flow/ctrl_spice.tcl from the synthesised netlist" \
    ".subckt stebra_ctrl [join $ports] VDD VSS"]
set count 0
foreach {instance info} [dict get $module cells] {
    set type [dict get $info type]
    if {![dict exists $kit $type]} { error "cell $type of $instance is not in $cells_path" }
    set nodes {}
    foreach pin [dict get $kit $type] {
        switch -- $pin {
            VPWR - VPB { lappend nodes VDD }
            VGND - VNB { lappend nodes VSS }
            default {
                if {![dict exists $info connections $pin]} { error "$instance ($type) has no pin $pin" }
                lappend nodes [net [lindex [dict get $info connections $pin] 0]]
            }
        }
    }
    lappend lines "Xctrl[incr count] [join $nodes] $type"
}
if {$count == 0} { error "the mapped netlist has no cells" }
lappend lines ".ends stebra_ctrl"

set handle [open $out_path w]
puts $handle [join $lines \n]
close $handle
puts "ctrl_spice: $count cells to $out_path"
