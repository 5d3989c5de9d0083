# Tests of the control logic netlist and flop list
package require tcltest
namespace import ::tcltest::*
configure -verbose {pass skip error} {*}$argv

set root [file normalize [file join [file dirname [info script]] .. ..]]
set script [file join $root flow ctrl_spice.tcl]
set work [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] ctrl_spice_test_[pid]]
file mkdir $work

# Write the kit's cells that the netlists below use
set cells [file join $work cells.spice]
set handle [open $cells w]
puts $handle [join {
    ".subckt sky130_fd_sc_hd__dfrtp_1 CLK D RESET_B VGND VNB VPB VPWR Q"
    ".ends"
    ".subckt sky130_fd_sc_hd__dfstp_1 CLK D SET_B VGND VNB VPB VPWR Q"
    ".ends"
    ".subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y"
    ".ends"
} \n]
close $handle

# Write a mapped design: ports, one inverter and flops on the given Q nets and net names
proc design {name flops netnames {flop_type sky130_fd_sc_hd__dfrtp_1}} {
    global work
    set cells [list {"inv": {"type": "sky130_fd_sc_hd__inv_1", "connections": {"A": [2], "Y": [3]}}}]
    set count 0
    foreach q $flops {
        lappend cells "\"flop[incr count]\": {\"type\": \"$flop_type\", \"connections\": {\"CLK\": \[2\], \"D\": \[3\], \"RESET_B\": \[4\], \"Q\": \[$q\]}}"
    }
    set text "{\"modules\": {\"stebra_ctrl\": {
        \"ports\": {\"clk\": {\"direction\": \"input\", \"bits\": \[2\]},
                   \"rst_n\": {\"direction\": \"input\", \"bits\": \[4\]},
                   \"mute\": {\"direction\": \"output\", \"bits\": \[3\]}},
        \"cells\": {[join $cells {, }]},
        \"netnames\": {$netnames}}}}"
    set path [file join $work $name.json]
    set handle [open $path w]
    puts $handle $text
    close $handle
    return $path
}

proc flops {json} {
    global script cells work
    set out [file join $work out.spice]
    set list [file join $work flops.txt]
    file delete $list
    exec [info nameofexecutable] $script $json $cells $out $list
    set handle [open $list]
    set text [read -nonewline $handle]
    close $handle
    return $text
}

set names {"clk": {"hide_name": 0, "bits": [2]},
    "count_q": {"hide_name": 0, "bits": [10, 11], "offset": 0},
    "released_q": {"hide_name": 0, "bits": [12]},
    "$auto$1": {"hide_name": 1, "bits": [12]}}

test spice-1.1 {flops are listed with their instance, cell and register bit} -body {
    puts "ctrl_spice.test: writing flop lists"
    flops [design plain {11 10 12} $names]
} -result "Xctrl2 sky130_fd_sc_hd__dfrtp_1 count_q\[1\]
Xctrl3 sky130_fd_sc_hd__dfrtp_1 count_q\[0\]
Xctrl4 sky130_fd_sc_hd__dfrtp_1 released_q"

test spice-1.2 {a bus with an offset, counted down or up} -body {
    set down {"state": {"hide_name": 0, "bits": [10, 11, 12], "offset": 4}}
    set up {"state": {"hide_name": 0, "bits": [10, 11, 12], "offset": 4, "upto": 1}}
    list [flops [design down {10 12} $down]] [flops [design up {10 12} $up]]
} -result [list "Xctrl2 sky130_fd_sc_hd__dfrtp_1 state\[4\]\nXctrl3 sky130_fd_sc_hd__dfrtp_1 state\[6\]" \
                "Xctrl2 sky130_fd_sc_hd__dfrtp_1 state\[6\]\nXctrl3 sky130_fd_sc_hd__dfrtp_1 state\[4\]"]

test spice-1.3 {the instances in the list are those of the subcircuit} -body {
    flops [design plain {12} $names]
    set handle [open [file join $work out.spice]]
    set text [read $handle]
    close $handle
    regexp -line {^Xctrl2 .* sky130_fd_sc_hd__dfrtp_1$} $text
} -result 1

test spice-2.1 {a flop that is not a dfrtp fails} -body {
    flops [design set {12} $names sky130_fd_sc_hd__dfstp_1]
} -returnCodes error -match glob -result {*flop1 is a sky130_fd_sc_hd__dfstp_1; every flop must be a dfrtp*}

test spice-2.2 {a Q net with two register names fails} -body {
    flops [design two {12} {"released_q": {"hide_name": 0, "bits": [12]}, "copy_q": {"hide_name": 0, "bits": [12]}}]
} -returnCodes error -match glob -result {*net 12 carries 2 register names*}

test spice-2.3 {a Q net with no visible name fails} -body {
    flops [design hidden {12} {"$auto$1": {"hide_name": 1, "bits": [12]}}]
} -returnCodes error -match glob -result {*net 12 carries 0 register names*}

test spice-2.4 {a design without flops fails} -body {
    flops [design none {} $names]
} -returnCodes error -match glob -result {*has no flops*}

file delete -force $work
cleanupTests
