# Tests of the mean device levels and relative harmonic phases

package require tcltest
namespace import ::tcltest::*
configure -verbose {pass skip error} {*}$argv

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root benches measure measure.tcl]
set cases [file join $root tests cases]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance ? "ok" : "$value, not $expected +- $tolerance"}
}

# Load the ngspice case: rfin 0.95 + 0.85 sin, drv_d 0.6 + 0.5 cos, mid 0.4 V, vdd 1.8 V, 100 MHz
puts "levels.test: reading the stress case"
set deck [measure::read_netlist [file join $cases measure_stress.sp]]
set data [measure::read_wrdata [file join $cases measure_stress.txt]]
set devices [measure::low_voltage_devices $deck xdut amp]

test levels-1.1 {mean of a sine over whole cycles is its offset} -body {
    set time [measure::vector $data time]
    list [near [measure::mean $time [measure::vector $data v(rfin)] 0 20e-9] 0.95 1e-3] \
        [near [measure::mean $time [measure::vector $data v(xdut.drv_d)] 5e-9 15e-9] 0.6 1e-3]
} -result {ok ok}

test levels-1.2 {terminal levels of each device, ground as 0} -body {
    lmap row [measure::device_levels $devices $data 0 20e-9] {
        list [dict get $row path] {*}[lmap terminal {d g s b} {format %.3f [dict get $row $terminal]}]
    }
} -result {{xdut.xdrv.xm3 0.600 0.950 0.000 0.000} {xdut.xdrv.xm4 0.600 0.950 1.800 1.800} {xdut.xpwr.xm1 0.400 0.600 0.000 0.000}}

test levels-1.3 {range over drains and sources, in either device order} -body {
    set rows [measure::device_levels $devices $data 0 20e-9]
    list [lmap x [measure::level_range $rows {d s}] {format %.3f $x}] \
        [lmap x [measure::level_range [lreverse $rows] {d s}] {format %.3f $x}] \
        [lmap x [measure::level_range $rows g] {format %.3f $x}]
} -result {{0.000 1.800} {0.000 1.800} {0.600 0.950}}

test levels-1.4 {unequal rows give the same range both ways} -body {
    set a [dict create path a d 0.2 s 0.3]
    set b [dict create path b d 0.7 s -0.1]
    list [measure::level_range [list $a $b] {d s}] [measure::level_range [list $b $a] {d s}] [measure::level_range [list $b $a] d]
} -result {{-0.1 0.7} {-0.1 0.7} {0.2 0.7}}

test levels-1.6 {largest level change between windows, in either row order and window order} -body {
    set earlier [list [dict create path a d 0.80 s 0.85] [dict create path b d 0.83 s 0.90]]
    set later [list [dict create path a d 0.81 s 0.85] [dict create path b d 0.77 s 0.90]]
    list [near [measure::level_drift $earlier $later {d s}] -0.06 1e-12] \
        [near [measure::level_drift [lreverse $earlier] $later {d s}] -0.06 1e-12] \
        [near [measure::level_drift $later $earlier {d s}] 0.06 1e-12] \
        [near [measure::level_drift $earlier $later {s d}] -0.06 1e-12] \
        [near [measure::level_drift $earlier $later s] 0.0 1e-12]
} -result {ok ok ok ok ok}

test levels-1.7 {a node falling above a still lowest node counts} -body {
    set earlier [list [dict create path a d 0.80 s 0.90]]
    set later [list [dict create path a d 0.80 s 0.82]]
    near [measure::level_drift $earlier $later {d s}] -0.08 1e-12
} -result ok

test levels-1.8 {drift between two windows of the stress case} -body {
    set earlier [measure::device_levels $devices $data 0 10e-9]
    set later [measure::device_levels $devices $data 10e-9 20e-9]
    near [measure::level_drift $earlier $later {d s}] 0.0 1e-3
} -result ok

test levels-1.5 {2f0 phase against twice the fundamental's, from a sampled wave} -body {
    set f0 1e9
    set w [expr {2 * acos(-1) * $f0}]
    set time {}
    set wave {}
    for {set k 0} {$k <= 640} {incr k} {
        set t [expr {$k / (64.0 * $f0)}]
        lappend time $t
        lappend wave [expr {cos($w * $t + 0.3) + 0.5 * cos(2 * $w * $t + 0.6 + acos(-1) / 4)}]
    }
    lassign [measure::harmonic $time $wave $f0 1 10] - phase1
    lassign [measure::harmonic $time $wave $f0 2 10] - phase2
    list [near [measure::relative_phase_deg $phase1 $phase2 2] 45.0 0.01] \
        [near [measure::relative_phase_deg 0.1 0.0 2] [expr {360 - 0.2 * 180 / acos(-1)}] 1e-9] \
        [near [measure::relative_phase_deg 0.0 0.1 2] [expr {0.1 * 180 / acos(-1)}] 1e-9]
} -result {ok ok ok}

test levels-2.1 {a node with no waveform fails} -body {
    measure::device_levels $devices [dict remove $data v(xdut.xpwr.mid)] 0 20e-9
} -returnCodes error -match glob -result {xdut.xpwr.xm1: node xdut.xpwr.mid has no waveform}

test levels-2.2 {an empty device list and a window outside the run fail} -body {
    list [catch {measure::device_levels {} $data 0 20e-9} message] $message \
        [catch {measure::device_levels $devices $data 0 30e-9} message] [string match {window 0 to 30e-9 s is not inside*} $message]
} -result {1 {an empty device list} 1 1}

test levels-2.3 {a missing terminal and no rows fail} -body {
    list [catch {measure::level_range [list [dict create path a d 0.2]] {d s}} message] $message \
        [catch {measure::level_range {} d} message] $message
} -result {1 {a: no level for terminal 's'} 1 {no device levels}}

test levels-2.5 {drift over different devices, a garbled or missing level and no rows fail} -body {
    set a [dict create path a d 0.2 s 0.3]
    set b [dict create path b d 0.7 s -0.1]
    list [catch {measure::level_drift [list $a] [list $b] {d s}} message] $message \
        [catch {measure::level_drift [list $a] [list $a $b] {d s}} message] $message \
        [catch {measure::level_drift [list $a] [list [dict create path a d 0.2 s garbled]] {d s}} message] $message \
        [catch {measure::level_drift [list $a] [list [dict create path a d 0.2]] {d s}} message] $message \
        [catch {measure::level_drift {} {} d} message] $message
} -result {1 {the two windows hold different devices} 1 {the two windows hold different devices} 1 {a s level: 'garbled' is not a finite number} 1 {a: no level for terminal 's'} 1 {no device levels}}

test levels-2.4 {a phase that is not a number fails} -body {
    measure::relative_phase_deg 0.1 garbled 2
} -returnCodes error -match glob -result {*garbled*}

# The sequencer's mute in a measurement window
puts "levels.test: mute checks"
test levels-5.1 {a released mute reads its highest level in the window} -body {
    format %.3f [measure::released {0 1 2 3 4} {1.8 0.02 0.05 0.01 1.8} 1.8 1 3]
} -result 0.050

test levels-5.2 {a mute that rises inside the window fails, early or late} -body {
    list [catch {measure::released {0 1 2 3 4} {0 1.7 0 0 0} 1.8 0.5 3.5}] \
        [catch {measure::released {0 1 2 3 4} {0 0 0 1.7 0} 1.8 0.5 3.5}]
} -result {1 1}

test levels-5.3 {the threshold is half of the supply, not the whole of it} -body {
    list [catch {measure::released {0 1 2} {0.95 0.95 0.95} 1.8 0 2}] \
        [catch {measure::released {0 1 2} {0.85 0.85 0.85} 1.8 0 2}]
} -result {1 0}

test levels-5.4 {a window without samples or a garbled mute fails} -body {
    list [catch {measure::released {0 1 2} {0 0 0} 1.8 5 6}] \
        [catch {measure::released {0 1 2} {0 x 0} 1.8 0 2}] \
        [catch {measure::released {0 1 2} {0 0} 1.8 0 2}]
} -result {1 1 1}

cleanupTests
