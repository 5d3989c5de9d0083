# Tests of harmonics, power and steady state

package require tcltest
namespace import ::tcltest::*
configure -verbose {pass skip error} {*}$argv

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root benches measure measure.tcl]
set cases [file join $root tests cases]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance ? "ok" : "$value, not $expected +- $tolerance"}
}

proc degrees {radians} {
    expr {$radians * 180 / acos(-1)}
}

# Sample amplitude(cycle) * sin(2 pi f0 t) on a grid of points per cycle
proc sine {f0 cycles points amplitudes} {
    set time {}
    set wave {}
    for {set k 0} {$k <= $cycles * $points} {incr k} {
        set t [expr {double($k) / $points / $f0}]
        set a [lindex $amplitudes [expr {min($k / $points, $cycles - 1)}]]
        lappend time $t
        lappend wave [expr {$a * sin(2 * acos(-1) * $f0 * $t)}]
    }
    list $time $wave
}

# Load the ngspice case
set rc [measure::read_wrdata [file join $cases measure_rc.txt]]
set time [dict get $rc time]

# Known answers on ngspice output
test fourier-1.1 {a 1 V sine reads 1 V at -90 degrees} -body {
    lassign [measure::harmonic $time [dict get $rc v(in)] 100e6 1 4] magnitude phase
    list [near $magnitude 1.0 2e-4] [near [degrees $phase] -90 0.05]
} -result {ok ok}

test fourier-1.2 {a 1 V sine into 50 ohm is 10 dBm} -body {
    near [measure::power_dbm [lindex [measure::harmonic $time [dict get $rc v(in)] 100e6 1 4] 0] 50] 10.0 0.003
} -result ok

test fourier-1.3 {harmonic 0 is the mean} -body {
    near [lindex [measure::harmonic $time [dict get $rc v(in)] 100e6 0 4] 0] 0.5 1e-6
} -result ok

test fourier-1.4 {the RC output: 1/sqrt(1 + (w R C)^2) at -90 - atan(w R C)} -body {
    set x [expr {2 * acos(-1) * 100e6 * 50 * 10e-12}]
    lassign [measure::harmonic $time [dict get $rc v(out)] 100e6 1 4] magnitude phase
    list [near $magnitude [expr {1 / sqrt(1 + $x * $x)}] 2e-4] [near [degrees $phase] [expr {-90 - [degrees [expr {atan($x)}]]}] 0.05]
} -result {ok ok}

test fourier-1.5 {a cosine with 0.2 of harmonic 2 at -60 degrees} -body {
    lassign [measure::harmonic $time [dict get $rc v(mix)] 100e6 1 4] first first_phase
    lassign [measure::harmonic $time [dict get $rc v(mix)] 100e6 2 4] second second_phase
    list [near $first 1.0 2e-4] [near [degrees $first_phase] 0 0.05] [near $second 0.2 1e-4] [near [degrees $second_phase] -60 0.05]
} -result {ok ok ok ok}

test fourier-1.6 {harmonic 2 of the mix is -13.98 dBc, harmonic 3 nearly nothing} -body {
    list [near [measure::harmonic_dbc $time [dict get $rc v(mix)] 100e6 2 4] -13.979 0.01] \
        [expr {[measure::harmonic_dbc $time [dict get $rc v(mix)] 100e6 3 4] < -60}]
} -result {ok 1}

test fourier-1.7 {the source delivers 0.898 mW, so v * i(v1) is negative} -body {
    set x [expr {1 / (2 * acos(-1) * 100e6 * 10e-12)}]
    set expected [expr {-0.5 * 50 / (50 * 50 + $x * $x)}]
    near [measure::dc_power $time [dict get $rc v(in)] [dict get $rc i(v1)] 100e6 4] $expected 2e-6
} -result ok

test fourier-1.8 {the settled source is steady at 10 dBm} -body {
    near [measure::steady $time [dict get $rc v(in)] 100e6 50 2] 10.0 0.003
} -result ok

# Known answers on made-up data
test fourier-2.1 {power: 2 V into 50 ohm is 6 dB above 1 V, 1 V into 25 ohm 3 dB} -body {
    list [near [measure::power_dbm 1 50] 10.0 1e-9] [near [measure::power_dbm 2 50] 16.0206 1e-4] \
        [near [measure::power_dbm 1 25] 13.0103 1e-4]
} -result {ok ok ok}

test fourier-2.2 {dc power of two ramps is the mean of t^2} -body {
    near [measure::dc_power {0 0.5 1} {0 0.5 1} {0 0.5 1} 1 1] [expr {1 / 3.0}] 0.01
} -result ok

test fourier-2.3 {dc power of straight segments is exact} -body {
    near [measure::dc_power {0 1} {0 1} {0 1} 1 1] [expr {1 / 3.0}] 1e-12
} -result ok

test fourier-2.4 {a cosine on an uneven grid} -body {
    expr {srand(7)}
    set t {}
    set v {}
    set now 0.0
    while {$now < 5e-9} {
        lappend t $now
        lappend v [expr {0.7 * cos(2 * acos(-1) * 1e9 * $now + 0.3)}]
        set now [expr {$now + 2e-12 + 8e-12 * rand()}]
    }
    lassign [measure::harmonic $t $v 1e9 1 3] magnitude phase
    list [near $magnitude 0.7 0.001] [near $phase 0.3 0.002]
} -result {ok ok}

test fourier-2.5 {whole numbers in, fractions out} -body {
    list [measure::harmonic {0 1 2 3 4} {1 2 1 2 1} 0.25 0 1] [near [lindex [measure::harmonic {0 1 2 3 4} {0 1 0 -1 0} 0.25 1 1] 0] [expr {8 / acos(-1) ** 2}] 1e-9]
} -result {{1.5 0.0} ok}

# Steady state
test fourier-3.1 {windows 0.015 dB apart are steady, rising} -body {
    lassign [sine 1e9 4 200 [list 1 1 [expr {10 ** (0.015 / 20)}] [expr {10 ** (0.015 / 20)}]]] t v
    near [measure::steady $t $v 1e9 50 2] [expr {10 + 0.015}] 0.002
} -result ok

test fourier-3.2 {windows 0.015 dB apart are steady, falling} -body {
    lassign [sine 1e9 4 200 [list 1 1 [expr {10 ** (-0.015 / 20)}] [expr {10 ** (-0.015 / 20)}]]] t v
    near [measure::steady $t $v 1e9 50 2] [expr {10 - 0.015}] 0.002
} -result ok

test fourier-3.3 {windows 0.03 dB apart are not steady, rising} -body {
    lassign [sine 1e9 4 200 [list 1 1 [expr {10 ** (0.03 / 20)}] [expr {10 ** (0.03 / 20)}]]] t v
    measure::steady $t $v 1e9 50 2
} -returnCodes error -match glob -result {not steady: *}

test fourier-3.4 {windows 0.03 dB apart are not steady, falling} -body {
    lassign [sine 1e9 4 200 [list 1 1 [expr {10 ** (-0.03 / 20)}] [expr {10 ** (-0.03 / 20)}]]] t v
    measure::steady $t $v 1e9 50 2
} -returnCodes error -match glob -result {not steady: *}

test fourier-3.5 {a run shorter than two windows fails} -body {
    lassign [sine 1e9 3 200 {1 1 1}] t v
    measure::steady $t $v 1e9 50 2
} -returnCodes error -match glob -result {*the run starts at 0*}

# Bad input
test fourier-4.1 {a window beyond the data fails} -body {
    measure::harmonic $time [dict get $rc v(in)] 100e6 1 7
} -returnCodes error -match glob -result {7 cycles of 100e6 Hz before * need data from -*}

test fourier-4.2 {a window ending after the run fails} -body {
    measure::harmonic $time [dict get $rc v(in)] 100e6 1 2 61e-9
} -returnCodes error -match glob -result {the window ends at 61e-9 s, after the run*}

test fourier-4.3 {a fraction of a cycle fails} -body {
    measure::harmonic $time [dict get $rc v(in)] 100e6 1 2.5
} -returnCodes error -match glob -result {a window is a whole number of cycles*}

test fourier-4.4 {a negative f0 fails} -body {
    measure::harmonic $time [dict get $rc v(in)] -100e6 1 2
} -returnCodes error -match glob -result {f0 must be positive*}

test fourier-4.5 {a waveform shorter than its time fails} -body {
    measure::harmonic $time [lrange [dict get $rc v(in)] 1 end] 100e6 1 2
} -returnCodes error -match glob -result {*1207 values against 1208 time points}

test fourier-4.6 {time going backwards fails} -body {
    measure::harmonic {0 2e-9 1e-9 3e-9} {0 1 0 1} 1e9 1 1
} -returnCodes error -match glob -result {time: 1e-9 follows 2e-9*}

test fourier-4.7 {a garbled value fails} -body {
    measure::dc_power {0 1e-9} {1 1} {1 x} 1e9 1
} -returnCodes error -match glob -result {current: 'x' is not a finite number}

test fourier-4.8 {no power in dBm for a zero amplitude} -body {
    measure::power_dbm 0 50
} -returnCodes error -match glob -result {amplitude must be positive*}

# Printed figures
test fourier-5.1 {a figure prints as name = number} -body {
    measure::figure pout_dbm 10.00001
} -output "pout_dbm = 10\n"

test fourier-5.2 {a figure that is not a number is not printed} -body {
    measure::figure pout_dbm nan
} -returnCodes error -output {} -match glob -result {pout_dbm: 'nan' is not a finite number}

test fourier-5.3 {the package loads by name} -body {
    set child [interp create]
    $child eval [list lappend auto_path [file join $root benches measure]]
    set version [$child eval {package require measure}]
    list $version [$child eval {info commands measure::harmonic}]
} -cleanup {
    interp delete $child
} -result {1.0 ::measure::harmonic}

cleanupTests
