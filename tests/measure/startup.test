# Tests of the start-up time

package require tcltest
namespace import ::tcltest::*
configure -verbose {pass skip error} {*}$argv

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root benches measure measure.tcl]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance ? "ok" : "$value, not $expected +- $tolerance"}
}

proc figures {result} {
    list [format %.4g [expr {[dict get $result t90] * 1e6}]] [format %.4g [dict get $result final_err_pct]] [dict get $result settled]
}

# Known answers, time in us and current in mA
test startup-1.1 {a rise from below enters the band at 0.9 mA} -body {
    figures [measure::startup {0 1.5e-6 2.5e-6 5e-6} {0 0 1e-3 1e-3} 1e-3 1e-6]
} -result {1.4 0 1}

test startup-1.2 {an overshoot leaves the band's top edge at 1.1 mA} -body {
    figures [measure::startup {0 1.5e-6 2.5e-6 3.5e-6 5e-6} {0 0 1.3e-3 1e-3 1e-3} 1e-3 1e-6]
} -result {2.167 0 1}

test startup-1.3 {an undershoot after entering counts from its last exit} -body {
    figures [measure::startup {0 2e-6 3e-6 4e-6 5e-6} {0 1e-3 0.5e-3 1e-3 1e-3} 1e-3 1e-6]
} -result {2.8 0 1}

test startup-1.4 {a negative reference, as a supply current reads} -body {
    figures [measure::startup {0 1.5e-6 2.5e-6 5e-6} {0 0 -1e-3 -1e-3} -1e-3 1e-6]
} -result {1.4 0 1}

test startup-1.5 {inside the band from t0 on} -body {
    figures [measure::startup {0 1e-6 5e-6} {0.95e-3 1.05e-3 1.02e-3} 1e-3 0.5e-6]
} -result {0 2 1}

test startup-1.6 {never in the band: the rest of the run plus 1 ms} -body {
    figures [measure::startup {0 1e-6 5e-6} {0 0.5e-3 0.5e-3} 1e-3 1e-6]
} -result {1004 50 0}

test startup-1.7 {in the band and out again at the end} -body {
    figures [measure::startup {0 2e-6 4e-6 5e-6} {0 1e-3 1e-3 1.5e-3} 1e-3 1e-6]
} -result {1004 50 0}

test startup-1.8 {a block that stays at leakage fails with a large error} -body {
    figures [measure::startup {0 1e-6 5e-6} {1e-9 1e-9 1e-9} 1e-3 1e-6]
} -result {1004 100 0}

# Bad input
test startup-2.1 {a zero reference fails} -body {
    measure::startup {0 1e-6 5e-6} {0 0 0} 0 1e-6
} -returnCodes error -match glob -result {a reference current of 0}

test startup-2.2 {t0 after the run fails} -body {
    measure::startup {0 1e-6 5e-6} {0 0 0} 1e-3 6e-6
} -returnCodes error -match glob -result {t0 = 6e-6 s is not inside the run*}

test startup-2.3 {a short current fails} -body {
    measure::startup {0 1e-6 5e-6} {0 0} 1e-3 1e-6
} -returnCodes error -match glob -result {current: 2 values against 3 time points}

test startup-2.4 {a garbled current fails} -body {
    measure::startup {0 1e-6 5e-6} {0 - 0} 1e-3 1e-6
} -returnCodes error -match glob -result {current: '-' is not a finite number}

cleanupTests
