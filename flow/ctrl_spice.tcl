# Control logic netlist to SPICE
# Usage: tclsh flow/ctrl_spice.tcl MAPPED.json KIT_CELLS.spice OUT.spice [FLOPS.txt]
package require json

lassign $argv json_path cells_path out_path flops_path
if {$out_path eq ""} {
    puts stderr "usage: ctrl_spice.tcl MAPPED.json KIT_CELLS.spice OUT.spice \[FLOPS.txt\]"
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

# Name the register bit that a flop's Q net carries, from the visible net names
proc register_bit {module bit} {
    set ports [dict get $module ports]
    set found {}
    foreach {name info} [dict get $module netnames] {
        if {[dict get $info hide_name] || [dict exists $ports $name]} { continue }
        set bits [dict get $info bits]
        set index [lsearch -exact $bits $bit]
        if {$index < 0} { continue }
        if {[llength $bits] == 1} {
            lappend found $name
        } else {
            set offset [expr {[dict exists $info offset] ? [dict get $info offset] : 0}]
            if {[dict exists $info upto] && [dict get $info upto]} {
                lappend found "$name\[[expr {$offset + [llength $bits] - 1 - $index}]\]"
            } else {
                lappend found "$name\[[expr {$offset + $index}]\]"
            }
        }
    }
    if {[llength $found] != 1} { error "net $bit carries [llength $found] register names ([join $found {, }]), not one" }
    return [lindex $found 0]
}

# Write the subcircuit
set lines [list "* stebra_ctrl, written by flow/ctrl_spice.tcl from the synthesised netlist" \
    ".subckt stebra_ctrl [join $ports] VDD VSS"]
set count 0
set flops {}
foreach {instance info} [dict get $module cells] {
    set type [dict get $info type]
    if {![dict exists $kit $type]} { error "cell $type of $instance is not in $cells_path" }
    set name Xctrl[incr count]

    # List the flops; the analog decks force their state through dfrtp's inner node alone
    set pins [dict get $kit $type]
    if {[lsearch -regexp $pins {^(CLK|CLK_N|GATE|GATE_N)$}] >= 0} {
        if {![string match sky130_fd_sc_hd__dfrtp_* $type]} { error "$instance is a $type; every flop must be a dfrtp" }
        lappend flops "$name $type [register_bit $module [lindex [dict get $info connections Q] 0]]"
    }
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
    lappend lines "$name [join $nodes] $type"
}
if {$count == 0} { error "the mapped netlist has no cells" }
lappend lines ".ends stebra_ctrl"

set handle [open $out_path w]
puts $handle [join $lines \n]
close $handle
puts "ctrl_spice: $count cells to $out_path"

# Write the flop list
if {$flops_path ne ""} {
    if {![llength $flops]} { error "the mapped netlist has no flops" }
    set handle [open $flops_path w]
    puts $handle [join $flops \n]
    close $handle
    puts "ctrl_spice: [llength $flops] flops to $flops_path"
}
