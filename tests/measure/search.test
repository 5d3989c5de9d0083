# Tests of crossings and drive-ramp figures

package require tcltest
namespace import ::tcltest::*
configure -verbose {pass skip error} {*}$argv

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root benches measure measure.tcl]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance ? "ok" : "$value, not $expected +- $tolerance"}
}

# Ramp with 20 dB of gain up to -5 dBm in, then 0.5 dB less for every dB more:
# gain 19 dB at -3 dBm in (P1dB 16 dBm out), 14 dBm out at -6 dBm in, 15.25 dBm out at -4.5 dBm in
set pin {}
set pout {}
for {set p -30} {$p <= 10} {incr p} {
    lappend pin $p
    lappend pout [expr {$p + 20 - ($p > -5 ? 0.5 * ($p + 5) : 0)}]
}

# Crossings
test search-1.1 {a rising crossing} -body {
    measure::crossing {0 1 2} {0 10 20} 15
} -result 1.5

test search-1.2 {a falling crossing} -body {
    measure::crossing {0 1 2} {20 10 0} 15
} -result 0.5

test search-1.3 {a sample on the target} -body {
    measure::crossing {0 1 2} {0 10 20} 10
} -result 1.0

test search-1.4 {the first of two crossings} -body {
    measure::crossing {0 1 2 3} {0 10 0 10} 5
} -result 0.5

# Drive ramp
test search-2.1 {small-signal gain from the first point and from three} -body {
    list [measure::small_signal_gain $pin $pout] [measure::small_signal_gain $pin $pout 3]
} -result {20.0 20.0}

test search-2.2 {output P1dB} -body {
    near [measure::p1db $pin $pout] 16.0 1e-9
} -result ok

test search-2.3 {output P1dB against a gain given from another run} -body {
    near [measure::p1db $pin $pout 19.5] 16.5 1e-9
} -result ok

test search-2.4 {the drive for 14 dBm out} -body {
    near [measure::pin_for_pout $pin $pout 14.0] -6.0 1e-9
} -result ok

test search-2.5 {compression at 15.25 dBm out, against the ramp and against another gain} -body {
    list [near [measure::compression_at $pin $pout 15.25] 0.25 1e-9] [near [measure::compression_at $pin $pout 15.25 20.5] 0.75 1e-9]
} -result {ok ok}

test search-2.6 {no compression before 14 dBm out} -body {
    near [measure::compression_at $pin $pout 14.0] 0.0 1e-9
} -result ok

# Bad input
test search-3.1 {no crossing fails} -body {
    measure::crossing {0 1 2} {0 10 20} 25
} -returnCodes error -match glob -result {no crossing of 25 (y spans 0 to 20)}

test search-3.2 {a ramp that never compresses by 1 dB fails} -body {
    measure::p1db {-20 -10 0} {0 10 19.5}
} -returnCodes error -match glob -result {no crossing of 19.0*}

test search-3.3 {a target output beyond the ramp fails} -body {
    measure::pin_for_pout $pin $pout 30
} -returnCodes error -match glob -result {no crossing of 30*}

test search-3.4 {unequal lengths fail} -body {
    measure::p1db {-20 -10 0} {0 10}
} -returnCodes error -match glob -result {a drive ramp needs pin and pout of equal length*}

test search-3.5 {a drive that falls back fails} -body {
    measure::crossing {0 2 1} {0 10 20} 5
} -returnCodes error -match glob -result {x: 1 follows 2*}

test search-3.6 {a garbled power fails} -body {
    measure::pin_for_pout {-20 -10 0} {0 ten 20} 5
} -returnCodes error -match glob -result {pout: 'ten' is not a finite number}

# Secant search on a stand-in amplifier: flat gain up to -5 dBm in, then 0.5 dB of compression
# for every dB more, so 1 dB of compression lies at -3 dBm
set runs 0
proc standin {pin} {
    incr ::runs
    dict create pin $pin drop [expr {$pin > -5 ? 0.5 * ($pin + 5) : 0.0}]
}
set drop {run {dict get $run drop}}

test search-4.1 {the secant finds 1 dB of compression} -body {
    near [dict get [measure::secant standin $drop 1.0 -4 -1] pin] -3.0 0.04
} -result ok

test search-4.2 {guesses in the other order give the same drive} -body {
    near [dict get [measure::secant standin $drop 1.0 -1 -4] pin] -3.0 0.04
} -result ok

test search-4.3 {a linear figure takes three runs} -setup {set runs 0} -body {
    set run [measure::secant standin {run {expr {2.0 * [dict get $run pin] + 3}}} 13.0 0 1]
    list [near [dict get $run pin] 5.0 0.01] $runs
} -result {ok 3}

test search-4.4 {a figure that falls with drive fails} -body {
    measure::secant standin {run {expr {-[dict get $run drop]}}} 1.0 -4 -1
} -returnCodes error -match glob -result {no progress towards 1.0*}

test search-4.5 {a figure that never reaches its target stops after eight runs} -setup {set runs 0} -body {
    list [catch {measure::secant standin {run {expr {[dict get $run pin] > 0 ? 2.0 : 0.0}}} 1.0 -2 1} message] $message $runs
} -result {1 {no drive within 0.02 of 1.0 after 8 runs} 8}

test search-4.6 {a garbled figure fails} -body {
    measure::secant standin {run {return ten}} 1.0 -4 -1
} -returnCodes error -result {figure: 'ten' is not a finite number}

test search-4.7 {a garbled guess fails} -body {
    measure::secant standin $drop 1.0 -4 x
} -returnCodes error -result {second drive: 'x' is not a finite number}

test search-4.8 {a first guess within tolerance is the answer, after one run} -setup {set runs 0} -body {
    set run [measure::secant standin {run {expr {2.0 * [dict get $run pin] + 3}}} 13.0 4.995 6]
    list [dict get $run pin] $runs
} -result {4.995 1}

test search-4.9 {a first guess just outside tolerance takes the second} -setup {set runs 0} -body {
    set run [measure::secant standin {run {expr {2.0 * [dict get $run pin] + 3}}} 13.0 4.985 5.002]
    list [dict get $run pin] $runs
} -result {5.002 2}

cleanupTests
