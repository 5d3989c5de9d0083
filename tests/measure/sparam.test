# Tests of the S-parameter figures

package require tcltest
namespace import ::tcltest::*
configure -verbose {pass skip error} {*}$argv

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root benches measure measure.tcl]
set cases [file join $root tests cases]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] measure_sparam_[pid]]
file mkdir $scratch
configure -tmpdir $scratch

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance ? "ok" : "$value, not $expected +- $tolerance"}
}

proc rounded {point} {
    dict map {key value} $point {format %.4f $value}
}

# Textbook FET at 2 GHz (Pozar, Microwave Engineering, example on stability): K 0.607, |Delta| 0.696
set fet [list [measure::polar 0.894 -60.6] [measure::polar 3.122 123.6] [measure::polar 0.020 62.4] [measure::polar 0.781 -27.6]]

# Matched 10 dB attenuator: S21 = S12 = a = 10^(-1/2), Delta = -a^2, K = (1 + a^4) / (2 a^2), mu = 1 / a^2
set a [expr {10 ** -0.5}]
set pad [list {0 0} [list $a 0] [list $a 0] {0 0}]

# S11 = 0.5, S22 = 0, S21 = S12 = 0.5: Delta = -0.25, K = 0.8125 / 0.5, mu = 0.75 / 0.375, mu' = 1 / 0.75
set half {{0.5 0} {0.5 0} {0.5 0} {0 0}}

# One point
test sparam-1.1 {the matched attenuator worked by hand} -body {
    rounded [measure::stability_point {*}$pad]
} -result {k 5.0500 delta 0.1000 mu 10.0000 mu_prime 10.0000}

test sparam-1.2 {the textbook FET is potentially unstable} -body {
    set point [measure::stability_point {*}$fet]
    list [near [dict get $point k] 0.607 0.001] [near [dict get $point delta] 0.696 0.001] \
        [expr {[dict get $point mu] < 1 && [dict get $point mu_prime] < 1}]
} -result {ok ok 1}

test sparam-1.3 {an unequal two-port worked by hand} -body {
    rounded [measure::stability_point {*}$half]
} -result {k 1.6250 delta 0.2500 mu 2.0000 mu_prime 1.3333}

test sparam-1.4 {swapped ports keep K and Delta and trade mu for mu'} -body {
    lassign $half s11 s21 s12 s22
    rounded [measure::stability_point $s22 $s12 $s21 $s11]
} -result {k 1.6250 delta 0.2500 mu 1.3333 mu_prime 2.0000}

test sparam-1.5 {swapped FET ports keep K and change mu} -body {
    lassign $fet s11 s21 s12 s22
    set forward [measure::stability_point $s11 $s21 $s12 $s22]
    set backward [measure::stability_point $s22 $s12 $s21 $s11]
    list [near [dict get $backward k] [dict get $forward k] 1e-12] \
        [expr {abs([dict get $backward mu] - [dict get $forward mu]) > 0.05}] \
        [near [dict get $backward mu] [dict get $forward mu_prime] 1e-12]
} -result {ok 1 ok}

# Least over a sweep, worst first and worst last
test sparam-2.1 {k_min and mu_min with the worst point first} -body {
    set sweep [list $fet $half $pad]
    set result [measure::stability_min {1e9 2e9 3e9} {*}[lmap n {0 1 2 3} {lmap p $sweep {lindex $p $n}}] 1e9 3e9]
    list [near [dict get $result k_min] 0.6071 1e-4] [dict get $result k_min_freq] \
        [near [dict get $result mu_min] 0.8628 1e-4] [dict get $result mu_min_freq] \
        [near [dict get $result delta_max] 0.6964 1e-4]
} -result {ok 1e9 ok 1e9 ok}

test sparam-2.2 {k_min and mu_min with the worst point last} -body {
    set sweep [list $pad $half $fet]
    set result [measure::stability_min {1e9 2e9 3e9} {*}[lmap n {0 1 2 3} {lmap p $sweep {lindex $p $n}}] 1e9 3e9]
    list [near [dict get $result k_min] 0.6071 1e-4] [dict get $result k_min_freq] \
        [near [dict get $result mu_min] 0.8628 1e-4] [dict get $result mu_min_freq]
} -result {ok 3e9 ok 3e9}

test sparam-2.3 {a range that leaves the worst point out} -body {
    set sweep [list $pad $half $fet]
    set result [measure::stability_min {1e9 2e9 3e9} {*}[lmap n {0 1 2 3} {lmap p $sweep {lindex $p $n}}] 1e9 2e9]
    list [near [dict get $result k_min] 1.625 1e-4] [near [dict get $result mu_min] 2.0 1e-4] \
        [near [dict get $result mu_prime_min] 1.3333 1e-4]
} -result {ok ok ok}

# S21 and S11
test sparam-3.1 {S21 interpolates in dB and ignores sign} -body {
    list [near [measure::s21_db {1e9 2e9} {{1 0} {-0.1 0}} 1.5e9] -10.0 1e-9] \
        [near [measure::s21_db {1e9 2e9} {{2 0} {0 2}} 1.2e9] 6.0206 1e-4]
} -result {ok ok}

test sparam-3.2 {worst S11 takes interpolated band edges} -body {
    near [measure::worst_s11_db {1e9 2e9 3e9} {{0.1 0} {0.316228 0} {0.0316228 0}} 1.2e9 1.8e9] -12.0 1e-4
} -result ok

test sparam-3.3 {worst S11 at the first point of the band} -body {
    near [measure::worst_s11_db {1e9 2e9 3e9 4e9} {{0.1 0} {0.5 0} {0.2 0} {0.1 0}} 2e9 3e9] -6.0206 1e-4
} -result ok

test sparam-3.4 {worst S11 at the last point of the band} -body {
    near [measure::worst_s11_db {1e9 2e9 3e9 4e9} {{0.1 0} {0.2 0} {0.5 0} {0.1 0}} 2e9 3e9] -6.0206 1e-4
} -result ok

# A delay of 0.8 ns over 10 MHz steps, across the phase's wrap near 1750 MHz
proc delayed {freqs delay {sign 1}} {
    lmap f $freqs {
        set phase [expr {-$sign * 2 * acos(-1) * $f * $delay}]
        list [expr {3 * cos($phase)}] [expr {3 * sin($phase)}]
    }
}

test sparam-3.5 {group delay of a known delay, at a sweep point and between two} -body {
    set freqs {1.74e9 1.75e9 1.76e9}
    list [near [measure::group_delay $freqs [delayed $freqs 0.8e-9] 1.75e9] 0.8e-9 1e-15] \
        [near [measure::group_delay $freqs [delayed $freqs 0.8e-9] 1.745e9] 0.8e-9 1e-15] \
        [near [measure::group_delay $freqs [delayed $freqs 0.8e-9] 1.76e9] 0.8e-9 1e-15]
} -result {ok ok ok}

test sparam-3.6 {a leading phase gives a negative delay} -body {
    set freqs {0.91e9 0.92e9}
    near [measure::group_delay $freqs [delayed $freqs 0.3e-9 -1] 0.915e9] -0.3e-9 1e-15
} -result ok

test sparam-3.7 {one sweep point has no group delay} -body {
    measure::group_delay {1e9} {{1 0}} 1e9
} -returnCodes error -match glob -result {*needs two sweep points}

test sparam-3.8 {a garbled S21 fails} -body {
    measure::group_delay {1e9 2e9} {{1 0} {1 x}} 1.5e9
} -returnCodes error -match glob -result {*not a finite number*}

# ngspice .sp output
test sparam-4.1 {the ngspice pi attenuator: -10 dB, K 5.05, mu 10} -body {
    set s [measure::sparams [measure::read_wrdata [file join $cases measure_sp_pi.txt]]]
    set result [measure::stability_min [dict get $s freq] [dict get $s s11] [dict get $s s21] [dict get $s s12] [dict get $s s22] 0.5e9 1.5e9]
    list [near [measure::s21_db [dict get $s freq] [dict get $s s21] 915e6] -10.0 1e-4] \
        [near [dict get $result k_min] 5.05 1e-4] [near [dict get $result mu_min] 10.0 1e-3]
} -result {ok ok ok}

test sparam-4.2 {the ngspice series C: S11 = Z / (Z + 100), mu' < mu} -body {
    set s [measure::sparams [measure::read_wrdata [file join $cases measure_sp_rc.txt]]]
    set x [expr {100 * 2 * acos(-1) * 0.9e9 * 10e-12}]
    set s11 [expr {-10 * log10(1 + $x * $x)}]
    set y [expr {100 * 2 * acos(-1) * 1e9 * 10e-12}]
    set s21 [expr {-10 + 20 * log10($y / sqrt(1 + $y * $y))}]
    set result [measure::stability_min [dict get $s freq] [dict get $s s11] [dict get $s s21] [dict get $s s12] [dict get $s s22] 0.5e9 1.5e9]
    list [near [measure::worst_s11_db [dict get $s freq] [dict get $s s11] 0.9e9 1.0e9] $s11 1e-3] \
        [near [measure::s21_db [dict get $s freq] [dict get $s s21] 1e9] $s21 1e-3] \
        [expr {[dict get $result mu_prime_min] < [dict get $result mu_min]}]
} -result {ok ok 1}

# Bad input
test sparam-5.1 {a transient is not an S-parameter run} -body {
    measure::sparams [measure::read_wrdata [file join $cases measure_rc.txt]]
} -returnCodes error -match glob -result {no vector 'frequency'*}

test sparam-5.2 {real S-parameters fail} -body {
    measure::sparams [measure::read_wrdata [makeFile " frequency s_1_1 s_2_1 s_1_2 s_2_2\n 1e9 0.1 0.2 0.3 0.4" real.txt]]
} -returnCodes error -match glob -result {s_1_1 is real*}

test sparam-5.3 {S21 outside the sweep fails} -body {
    measure::s21_db {1e9 2e9} {{1 0} {1 0}} 3e9
} -returnCodes error -match glob -result {3e9 is outside 1e9 to 2e9}

test sparam-5.4 {a range outside the sweep fails} -body {
    measure::stability_min {1e9 2e9} {{0 0} {0 0}} {{0.3 0} {0.3 0}} {{0.3 0} {0.3 0}} {{0 0} {0 0}} 0.1e9 2e9
} -returnCodes error -match glob -result {range 0.1e9 to 2e9 Hz is not inside the sweep*}

test sparam-5.5 {a unilateral two-port has no K} -body {
    measure::stability_point {0.1 0} {3 0} {0 0} {0.1 0}
} -returnCodes error -match glob -result {S12 S21 is 0*}

test sparam-5.6 {one S-parameter short fails} -body {
    measure::stability_min {1e9 2e9} {{0 0} {0 0}} {{0.3 0}} {{0.3 0} {0.3 0}} {{0 0} {0 0}} 1e9 2e9
} -returnCodes error -match glob -result {1 S-parameter points against 2 frequencies}

test sparam-5.7 {a garbled complex value fails} -body {
    measure::stability_point {0.1} {0.3 0} {0.3 0} {0.1 0}
} -returnCodes error -match glob -result {S-parameter: '0.1' is not a complex pair}

test sparam-5.8 {falling frequencies fail} -body {
    measure::s21_db {2e9 1e9} {{1 0} {1 0}} 1.5e9
} -returnCodes error -match glob -result {frequency: 1e9 follows 2e9*}

cleanupTests
file delete -force $scratch
