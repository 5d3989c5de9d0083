# Test of the output network's drain and bank currents
package require tcltest
namespace import ::tcltest::*
configure -verbose {pass skip error} {*}$argv

set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root benches measure measure.tcl]
source [file join $root benches deck.tcl]
source [file join $root benches omn_current.tcl]
unset -nocomplain env(SIGNOFF_DIR)
set work [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] omn_current_test_[pid]]
file mkdir $work

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance ? "ok" : "$value, not $expected +- $tolerance"}
}

# Drive omn's drain with a known current (80 mA at 1750 MHz and 20 mA at 2f0, 30 degrees ahead of
# twice the fundamental) and put 20 ohm in place of the bank
set f0 1750e6
set omn xomn
set vectors [concat [omn_current::drain_vectors $omn] [omn_current::bank_vectors $omn] v(bk)]
deck::write [file join $work known.sp] [join [list "omn current known answer" \
    ".lib $deck::pdk/sky130A/libs.tech/combined/sky130.lib.spice tt" \
    ".include $root/spice/coil.spice" ".include $root/spice/omn.spice" \
    "Vdd vddpa 0 3.3" "Xomn d rfout bk vddpa 0 omn" "Rload rfout 0 50" "Rbank bk 0 20" \
    "Bdrain d 0 i=min(1,time*$f0/5)*(0.08*cos(2*pi*$f0*time)+0.02*cos(4*pi*$f0*time+30*pi/180))" \
    .control "set num_threads=1" "set wr_singlescale" "set wr_vecnames" "save [join $vectors]" \
    "tran [expr {1 / (128 * $f0)}] [expr {40 / $f0}] 0 [expr {1 / (128 * $f0)}]" \
    "wrdata known.txt [join $vectors]" .endc .end] \n]
puts "omn_current.test: running omn with a known drain current"
deck::ngspice $work known
set data [measure::read_wrdata [file join $work known.txt]]
set time [measure::vector $data time]

test omn_current-1.1 {the drain current is the source's, in size and relative phase} -body {
    set sink [omn_current::drain $data [omn_current::drain_vectors $omn]]
    lassign [measure::harmonic $time $sink $f0 1 10] i1 phase1
    lassign [measure::harmonic $time $sink $f0 2 10] i2 phase2
    list [near $i1 0.08 0.0008] [near $i2 0.02 0.0002] [near [measure::relative_phase_deg $phase1 $phase2 2] 30 0.5]
} -result {ok ok ok}

test omn_current-1.2 {the bank current gives the power of 20 ohm} -body {
    set bank [measure::vector $data v(bk)]
    set power [measure::dc_power $time $bank [omn_current::bank $data [omn_current::bank_vectors $omn]] $f0 10]
    set expected 0.0
    foreach h {1 2 3} {
        set v [lindex [measure::harmonic $time $bank $f0 $h 10] 0]
        set expected [expr {$expected + $v * $v / 40.0}]
    }
    list [expr {$power > 0}] [near $power $expected [expr {0.01 * $expected}]]
} -result {1 ok}

test omn_current-2.1 {a missing vector fails} -body {
    omn_current::drain [dict remove $data @c.xomn.xct.c1\[i\]] [omn_current::drain_vectors $omn]
} -returnCodes error -match glob -result {no vector '@c.xomn.xct.c1\[i\]'*}

test omn_current-2.2 {a short vector list fails} -body {
    omn_current::bank $data [lrange [omn_current::bank_vectors $omn] 0 0]
} -returnCodes error -result {omn_current: 1 bank vectors, not 2}

file delete -force $work
cleanupTests
