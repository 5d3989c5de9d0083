# sw_branch measurement test
package require tcltest
namespace import ::tcltest::*
configure -verbose {pass skip error} {*}$argv

set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root benches measure measure.tcl]
source [file join $root benches deck.tcl]
set work [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] sw_branch_test_[pid]]
file mkdir $work

# Run the bench with the switches replaced by a known series R and C
proc run_standin {name r c {cells sw_branch_standin.spice}} {
    global root work
    set handle [open [file join $root benches sw_branch.sp]]
    set deck [read $handle]
    close $handle
    set cells_path [file join $root tests cases $cells]
    regsub -all -line {^\.include \.\./build/xschem/sw\.spice$} $deck ".include $cells_path" deck
    regsub -all -line {^\.include \.\./build/xschem/swdrv\.spice$} $deck {} deck
    regsub -all -line {^\.include \.\./} $deck ".include $root/" deck
    # The stand-ins have no wells, so the junction cards go too
    regsub -all -line {^XJ(PW|DN) .*$} $deck {} deck
    regsub -line {^\.param vdd=} $deck ".param r_standin=$r c_standin=$c\n.param vdd=" deck
    set path [file join $work $name.sp]
    set handle [open $path w]
    puts $handle $deck
    close $handle
    puts "sw_branch.test: running $name (R $r ohm, C $c F per switch)"
    set status [catch {deck::ngspice $work $name} log]
    set output [expr {$status ? "" : [deck::read_file $log]}]
    if {$status || ![regexp -line {^ron_ohm\s*=\s*(\S+)} $output]} {
        error "ngspice gave no figures for $name"
    }
    regexp -line {^ron_ohm\s*=\s*(\S+)} $output -> ron
    regexp -line {^coff_pf\s*=\s*(\S+)} $output -> coff
    return [list $ron $coff]
}

test sw_branch-1.1 {a pair of 1 ohm and 0.4 pF switches reads 2 ohm and 0.2 pF} -body {
    lassign [run_standin known 1.0 0.4p] ron coff
    list [expr {abs($ron - 2.0) < 0.02}] [expr {abs($coff - 0.2) < 0.002}]
} -result {1 1}

test sw_branch-1.2 {halving R and doubling C halves Ron and doubles Coff} -body {
    lassign [run_standin scaled 0.5 0.8p] ron coff
    list [expr {abs($ron - 1.0) < 0.01}] [expr {abs($coff - 0.4) < 0.004}]
} -result {1 1}

test sw_branch-2.1 {a missing switch cell gives no figure} -body {
    run_standin missing 1.0 0.4p nofile.spice
} -returnCodes error -match glob -result {ngspice gave no figures*}

file delete -force $work
cleanupTests
