# Tests of the control logic's released state and XSPICE view
package require tcltest
namespace import ::tcltest::*
configure -verbose {pass skip error} {*}$argv

set root [file normalize [file join [file dirname [info script]] .. ..]]
set argv0 {}
source [file join $root flow ctrl_released.tcl]
source [file join $root flow ctrl_xspice.tcl]

# Kit cells as the views read them: a flop whose Q inverter is driven from node qn, two gates
set library [join {
    ".subckt sky130_fd_sc_hd__dfrtp_1 CLK D RESET_B VGND VNB VPB VPWR Q"
    "X0 VGND qn Q VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u"
    "X1 VPWR qn Q VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u"
    "X2 qn m VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u"
    ".ends"
    ".subckt sky130_fd_sc_hd__nand2b_1 A_N B VGND VNB VPB VPWR Y"
    ".ends"
    ".subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y"
    ".ends"
    ".subckt sky130_fd_sc_hd__bad_1 A VGND VNB VPB VPWR Y"
    "X0 VGND a Y VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u"
    "X1 VPWR b Y VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u"
    ".ends"
} \n]

set liberty {
cell ("sky130_fd_sc_hd__inv_1") {
  pin ("A") { direction : "input"; }
  pin ("Y") { direction : "output"; function : "(!A)"; }
}
cell ("sky130_fd_sc_hd__nand2b_1") {
  pin ("A_N") { direction : "input"; }
  pin ("B") { direction : "input"; }
  pin ("Y") { direction : "output"; function : "(A_N) | (!B)"; }
}
}

# A sequencer of one flop: its Q through an inverter into MUTE's nand2b with PD
set control [join {
    "* test netlist"
    ".subckt stebra_ctrl CLK RST_N BAND PD MUTE IMN_ON OMN_ON VDD VSS"
    "Xctrl1 CLK BAND RST_N VSS VSS VDD VDD n5 sky130_fd_sc_hd__dfrtp_1"
    "Xctrl2 n5 VSS VSS VDD VDD n6 sky130_fd_sc_hd__inv_1"
    "Xctrl3 PD n6 VSS VSS VDD VDD MUTE sky130_fd_sc_hd__nand2b_1"
    "Xctrl4 n5 VSS VSS VDD VDD IMN_ON sky130_fd_sc_hd__inv_1"
    "Xctrl5 n5 VSS VSS VDD VDD OMN_ON sky130_fd_sc_hd__inv_1"
    ".ends stebra_ctrl"
} \n]

puts "ctrl_views.test: released state"
test views-1.1 {the node inside a flop is the gate that drives Q} -body {
    released::inverse_node $library sky130_fd_sc_hd__dfrtp_1
} -result qn

test views-1.2 {a cell whose Q has two gates, or no Q, or no entry, fails} -body {
    list [catch {released::inverse_node [string map {"a Y" "a Q" "b Y" "b Q" "A VGND" "Q VGND"} $library] sky130_fd_sc_hd__bad_1}] \
        [catch {released::inverse_node $library sky130_fd_sc_hd__inv_1}] \
        [catch {released::inverse_node $library sky130_fd_sc_hd__nokit_1}]
} -result {1 1 1}

test views-1.3 {a released 1 holds the inner node low and a 0 holds it high, in both orders} -body {
    list [released::levels {{Xctrl1 sky130_fd_sc_hd__dfrtp_1 released_q} {Xctrl2 sky130_fd_sc_hd__dfrtp_1 code_q}} \
              {{released_q 1} {code_q 0}} $library xdut.xctrl] \
        [released::levels {{Xctrl1 sky130_fd_sc_hd__dfrtp_1 released_q} {Xctrl2 sky130_fd_sc_hd__dfrtp_1 code_q}} \
              {{released_q 0} {code_q 1}} $library xdut.xctrl]
} -result {{xdut.xctrl.xctrl1.qn 0 xdut.xctrl.xctrl2.qn 1} {xdut.xctrl.xctrl1.qn 1 xdut.xctrl.xctrl2.qn 0}}

test views-1.4 {a missing or garbled released value fails} -body {
    list [catch {released::levels {{Xctrl1 sky130_fd_sc_hd__dfrtp_1 released_q}} {{code_q 1}} $library x}] \
        [catch {released::levels {{Xctrl1 sky130_fd_sc_hd__dfrtp_1 released_q}} {{released_q 2}} $library x}] \
        [catch {released::levels {} {} $library x}]
} -result {1 1 1}

puts "ctrl_views.test: XSPICE view"
test views-2.1 {a truth table takes the first input as its least significant bit} -body {
    list [xspice::table "(A_N) | (!B)" {A_N B}] [xspice::table "(A_N) | (!B)" {B A_N}] [xspice::table "(!A)" {A}]
} -result {1101 1011 10}

test views-2.2 {xor, and and or read as Liberty writes them} -body {
    list [xspice::table "A^B" {A B}] [xspice::table "(A&B)" {A B}] [xspice::table "(A|B)" {A B}]
} -result {0110 0001 0111}

test views-2.3 {a garbled function or one that names no input fails} -body {
    list [catch {xspice::table "A ? B" {A B}}] [catch {xspice::table "(A&C)" {A B}}]
} -result {1 1}

test views-2.4 {the cells that drive outputs stay transistors, the rest become models with bridges} -body {
    lassign [xspice::netlist $control $library $liberty {xctrl1 1} "* title"] text analog digital inputs outputs
    list $analog $digital $inputs $outputs \
        [regexp -line {^Xctrl3 PD n6 VSS VSS VDD VDD MUTE sky130_fd_sc_hd__nand2b_1$} $text] \
        [regexp -line {^Aout_n6 \[d_n6\] \[n6\] ctrl_dac$} $text] \
        [regexp -line {^Ain_clk \[CLK\] \[d_clk\] ctrl_adc$} $text] \
        [regexp -line {ic=1\)$} $text]
} -result {3 1 3 2 1 1 1 1}

test views-2.5 {a flop without an initial state, or a netlist without the outputs, fails} -body {
    list [catch {xspice::netlist $control $library $liberty {} "* title"}] \
        [catch {xspice::netlist [string map {MUTE MUTED} $control] $library $liberty {xctrl1 0} "* title"}]
} -result {1 1}

test views-2.6 {flop initial states come from the register values, garbled ones fail} -body {
    list [xspice::initial {{Xctrl1 sky130_fd_sc_hd__dfrtp_1 released_q}} {{released_q 1}}] \
        [catch {xspice::initial {{Xctrl1 sky130_fd_sc_hd__dfrtp_1 released_q}} {{released_q x}}}] \
        [catch {xspice::initial {{Xctrl1 sky130_fd_sc_hd__dfrtp_1 released_q}} {}}]
} -result {{xctrl1 1} 1 1}

cleanupTests
