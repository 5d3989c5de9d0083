# Tests of the control logic flow figures
package require tcltest
namespace import ::tcltest::*
configure -verbose {pass skip error} {*}$argv

set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root flow ctrl_flow_report.tcl]
set cases [file join $root tests cases]
set work [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] ctrl_flow_test_[pid]]
file mkdir $work

set slow [file join $cases ctrl_sta_slow.txt]
set fast [file join $cases ctrl_sta_fast.txt]
set route [file join $cases ctrl_route.txt]

# Write a copy of a case with some text replaced
proc edited {case name map} {
    global work
    set handle [open $case]
    set text [read $handle]
    close $handle
    set edited [string map $map $text]
    if {$edited eq $text} { error "the edit of $name changed nothing" }
    set path [file join $work $name]
    set handle [open $path w]
    puts -nonewline $handle $edited
    close $handle
    return $path
}

test flow-1.1 {known reports give both corners' worst slacks and no violations} -body {
    puts "flow_report.test: reading the known reports"
    ctrl_flow::figures [list slow $slow fast $fast] $route
} -result {setup_slack_ns 17.2374 hold_slack_ns 0.0877 violations 0}

test flow-1.2 {one corner alone} -body {
    ctrl_flow::read_corner $slow slow
} -result {setup 17.2374 hold 0.8104 antennas 0}

test flow-1.3 {the worse setup slack wins from either corner, negative included} -body {
    set worse_fast [edited $fast fast_setup.txt {{worst slack max 18.0678} {worst slack max -1.5}}]
    set worse_slow [edited $slow slow_setup.txt {{worst slack max 17.2374} {worst slack max 18.5}}]
    list [dict get [ctrl_flow::figures [list slow $slow fast $worse_fast] $route] setup_slack_ns] \
         [dict get [ctrl_flow::figures [list slow $worse_slow fast $fast] $route] setup_slack_ns]
} -result {-1.5 18.0678}

test flow-1.4 {the worse hold slack wins from either corner} -body {
    set worse_slow [edited $slow slow_hold.txt {{worst slack min 0.8104} {worst slack min -0.3}}]
    set better_fast [edited $fast fast_hold.txt {{worst slack min 0.0877} {worst slack min 0.9}}]
    list [dict get [ctrl_flow::figures [list slow $worse_slow fast $fast] $route] hold_slack_ns] \
         [dict get [ctrl_flow::figures [list slow $slow fast $better_fast] $route] hold_slack_ns]
} -result {-0.3 0.8104}

test flow-1.5 {route and antenna violations add up} -body {
    set antennas [edited $fast fast_antennas.txt {{Found 0 net violations.} {Found 2 net violations.}
        {Found 0 pin violations.} {Found 3 pin violations.}}]
    set routed [edited $route route_3.txt {{Number of violations = 0.} {Number of violations = 3.}}]
    dict get [ctrl_flow::figures [list slow $slow fast $antennas] $routed] violations
} -result 5

test flow-1.6 {the router's last count is the one read} -body {
    ctrl_flow::route_violations $route
} -result 0

test flow-2.1 {a missing report fails} -body {
    ctrl_flow::figures [list slow [file join $work none.txt] fast $fast] $route
} -returnCodes error -match glob -result {ctrl_flow: no report *none.txt}

test flow-2.2 {a garbled slack fails} -body {
    set garbled [edited $slow slow_garbled.txt {{worst slack max 17.2374} {worst slack max 17.2x74}}]
    ctrl_flow::figures [list slow $garbled fast $fast] $route
} -returnCodes error -match glob -result {ctrl_flow: unreadable setup slack at slow*}

test flow-2.3 {an infinite slack, as an unconstrained design prints, fails} -body {
    set infinite [edited $fast fast_inf.txt {{worst slack min 0.0877} {worst slack min INF}}]
    ctrl_flow::figures [list slow $slow fast $infinite] $route
} -returnCodes error -match glob -result {ctrl_flow: unreadable hold slack at fast*}

test flow-2.4 {a report cut short fails} -body {
    set short [edited $slow slow_short.txt {{ctrl_flow: done slow} {}}]
    ctrl_flow::figures [list slow $short fast $fast] $route
} -returnCodes error -match glob -result {ctrl_flow: 'ctrl_flow: done slow' appears 0 times*}

test flow-2.5 {a report of the other corner fails} -body {
    ctrl_flow::figures [list slow $fast fast $fast] $route
} -returnCodes error -match glob -result {ctrl_flow: 'ctrl_flow: done slow' appears 0 times*}

test flow-2.6 {a missing antenna count fails} -body {
    set missing [edited $fast fast_no_antennas.txt {{[INFO ANT-0001] Found 0 pin violations.} {}}]
    ctrl_flow::figures [list slow $slow fast $missing] $route
} -returnCodes error -match glob -result {ctrl_flow: unreadable antenna count at fast*}

test flow-2.7 {a route log without its count fails} -body {
    set missing [edited $route route_none.txt {{[INFO DRT-0199]} {[INFO DRT-0000]}}]
    ctrl_flow::figures [list slow $slow fast $fast] $missing
} -returnCodes error -match glob -result {ctrl_flow: no route violation count in *}

test flow-2.8 {a garbled route count fails} -body {
    set garbled [edited $route route_garbled.txt {{Number of violations = 0.} {Number of violations = zero.}}]
    ctrl_flow::route_violations $garbled
} -returnCodes error -match glob -result {ctrl_flow: unreadable route count in *}

test flow-2.9 {a section printed twice fails} -body {
    set twice [edited $slow slow_twice.txt {{ctrl_flow: hold slow} "ctrl_flow: hold slow\nworst slack min 0.9\nctrl_flow: hold slow"}]
    ctrl_flow::read_corner $twice slow
} -returnCodes error -match glob -result {ctrl_flow: 'ctrl_flow: hold slow' appears 2 times*}

test flow-2.10 {no corners fail} -body {
    ctrl_flow::figures {} $route
} -returnCodes error -result {ctrl_flow: no corner reports}

file delete -force $work
cleanupTests
