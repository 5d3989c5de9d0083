# Tests of the model fit and the two-tone reading

package require tcltest
namespace import ::tcltest::*
configure -verbose {pass skip error} {*}$argv

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root benches measure measure.tcl]
source [file join $root benches measure model_fit.tcl]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance ? "ok" : "$value, not $expected +- $tolerance"}
}

# A ramp of a known model: 20 dB, a3 0.5 /V2, a5 -0.8 /V4 (peak at 0.849 V, 3.6 dBm)
set pin {}
set pout {}
for {set p -30} {$p <= 0} {incr p} {
    lappend pin $p
    lappend pout [model::pout 20 0.5 -0.8 $p]
}

# Drives and amplitudes
test model-1.1 {amplitudes of 10 and -10 dBm available from 50 ohm} -body {
    list [near [model::amplitude 10] 1.0 1e-12] [near [model::amplitude -10] 0.1 1e-12] [near [model::drive_dbm 1.0] 10 1e-12]
} -result {ok ok ok}

test model-1.2 {a negative amplitude has no drive} -body {
    model::drive_dbm -0.1
} -returnCodes error -match glob -result {*not positive*}

# The curve
test model-2.1 {peak where the slope is zero, with and without a cubic term} -body {
    list [near [model::peak 0 -0.2] 1.0 1e-12] [near [model::peak [expr {-1 / 3.0}] -1e-12] 1.0 1e-6]
} -result {ok ok}

test model-2.2 {the curve is odd and held beyond the peak} -body {
    list [near [model::curve 0 -0.2 0.5] [expr {0.5 * (1 - 0.2 * 0.0625)}] 1e-12] \
        [near [model::curve 0 -0.2 -0.5] [expr {-0.5 * (1 - 0.2 * 0.0625)}] 1e-12] \
        [near [model::curve 0 -0.2 3.0] 0.8 1e-12]
} -result {ok ok ok}

test model-2.3 {a positive a5 is refused} -body {
    model::peak 0.1 0.2
} -returnCodes error -match glob -result {*a5 must be negative*}

test model-2.4 {fundamental and mean of a cubic below its peak} -body {
    lassign [model::describe 0.1 -1e-6 0.5] fundamental mean
    set pi [expr {acos(-1)}]
    list [near $fundamental [expr {0.5 + 0.75 * 0.1 * 0.125 + 0.625 * -1e-6 * 0.03125}] 1e-6] \
        [near $mean [expr {2 / $pi * (0.5 + 2 / 3.0 * 0.1 * 0.125 - 8 / 15.0 * 1e-6 * 0.03125)}] 1e-5]
} -result {ok ok}

test model-2.5 {a hard drive gives the square wave of the held peak} -body {
    near [lindex [model::describe 0 -0.2 1000] 0] [expr {4 / acos(-1) * 0.8}] 0.01
} -result ok

test model-2.6 {output power: the gain is added, expansion raises it} -body {
    list [near [model::pout 20 0 -1e-12 -30] -10 1e-9] \
        [expr {[model::pout 20 0.5 -1e-3 -3] > -3 + 20 + 0.1}] [expr {[model::pout 20 -0.5 -1e-3 -3] < -3 + 20 - 0.1}]
} -result {ok 1 1}

# Fitting
test model-3.1 {least squares start recovers the known model} -body {
    lassign [model::first_guess 20 $pin $pout] a3 a5
    list [near $a3 0.5 1e-6] [near $a5 -0.8 1e-6]
} -result {ok ok}

test model-3.2 {the fit recovers the known model} -body {
    set fit [model::fit 20 $pin $pout]
    list [near [dict get $fit a3] 0.5 0.005] [near [dict get $fit a5] -0.8 0.01] [expr {[dict get $fit rms] < 1e-3}]
} -result {ok ok 1}

test model-3.3 {a compressing ramp gives a negative cubic term} -body {
    set down [lmap p $pin {model::pout 20 -0.5 -0.3 $p}]
    set fit [model::fit 20 $pin $down]
    list [near [dict get $fit a3] -0.5 0.005] [near [dict get $fit a5] -0.3 0.01]
} -result {ok ok}

test model-3.4 {a bowl's minimum} -body {
    lassign [model::minimise {apply {{p} {lassign $p x y; expr {($x - 1) ** 2 + 10 * ($y + 2) ** 2}}}} {0 0} {0.5 0.5}] best
    list [near [lindex $best 0] 1 1e-3] [near [lindex $best 1] -2 1e-3]
} -result {ok ok}

test model-3.5 {a ramp with a garbled output fails} -body {
    model::fit 20 $pin [lreplace $pout 3 3 nan]
} -returnCodes error -match glob -result {*not a finite number*}

test model-3.6 {a ramp of unequal lists fails} -body {
    model::fit 20 $pin [lrange $pout 1 end]
} -returnCodes error -match glob -result {*equal lists*}

test model-3.7 {a ramp that falls back fails} -body {
    model::fit 20 [lreverse $pin] $pout
} -returnCodes error -match glob -result {*not rising*}

test model-3.8 {too short a ramp fails} -body {
    model::fit 20 {-20 -10} {0 10}
} -returnCodes error -match glob -result {*at least 4*}

# Ramp range and slope
test model-3.9 {windows up to a drive, on a sample and between two} -body {
    list [model::span $pin -10] [model::span $pin -9.5] [model::span $pin 0]
} -result {21 21 31}

test model-3.10 {a ramp that ends below the top fails} -body {
    model::span $pin 0.5
} -returnCodes error -match glob -result {*ends at 0 dBm, below 0.5 dBm*}

test model-3.11 {a garbled drive in the ramp fails} -body {
    model::span {-30 -20 x -10} -5
} -returnCodes error -match glob -result {*'x' is not a finite number*}

test model-3.12 {slope of a known line, and of a compressing stand-in} -body {
    set line [lmap p $pin {expr {0.8 * $p + 20}}]
    list [near [model::slope $pin $line -12.3] 0.8 1e-9] \
        [near [model::slope {-4 -3 -2 -1} {10 11 11.5 12} -2.5] 0.5 1e-9] [near [model::slope {-4 -3 -2 -1} {10 11 11.5 12} -3] 0.75 1e-9]
} -result {ok ok ok}

test model-3.13 {a slope beyond the ramp fails} -body {
    model::slope $pin $pout -0.2
} -returnCodes error -match glob -result {*outside*}

# Worst pick
test model-4.1 {the largest magnitude, in both orders} -body {
    list [model::worst {0.2 -0.5}] [model::worst {-0.5 0.2}] [model::worst {0.3 0.1 0.7}]
} -result {{1 -0.5} {0 -0.5} {2 0.7}}

test model-4.2 {no values fails} -body {
    model::worst {}
} -returnCodes error -match glob -result {*no values*}

# Supply branch
test model-5.1 {iq and kq of a made supply} -body {
    set power [lmap p $pin {expr {3.3 * (0.012 + 0.004 * 10 * [lindex [model::describe 0.5 -0.8 [model::amplitude $p]] 1])}}]
    set fit [model::supply_fit 20 0.5 -0.8 $pin $power 3.3]
    list [near [dict get $fit iq] 0.012 1e-9] [near [dict get $fit kq] 0.004 1e-9] [near [dict get $fit worst_pct] 0 1e-6]
} -result {ok ok ok}

test model-5.2 {a missing supply value fails} -body {
    model::supply_fit 20 0.5 -0.8 $pin [lrange $pin 1 end] 3.3
} -returnCodes error -match glob -result {*equal lists*}

# Two tones
test model-6.1 {tones and products 5 MHz apart around 915 MHz} -body {
    model::tones 915e6 5e6
} -result {base 2500000.0 low 365 high 367 im_low 363 im_high 369}

test model-6.2 {a centre off the tones' grid fails} -body {
    model::tones 915.1e6 5e6
} -returnCodes error -match glob -result {*not a whole multiple*}

proc two_tone_wave {lower upper} {
    set time {}
    set wave {}
    set pi [expr {acos(-1)}]
    for {set k 0} {$k <= 12800} {incr k} {
        set t [expr {$k / 64e2 / 2.0}]
        lappend time $t
        lappend wave [expr {cos(2 * $pi * 95 * $t) + cos(2 * $pi * 105 * $t + 1) + $lower * cos(2 * $pi * 85 * $t) + $upper * cos(2 * $pi * 115 * $t + 2)}]
    }
    return [list $time $wave]
}

test model-6.3 {IM3 is the higher product, in both orders} -body {
    lassign [two_tone_wave 0.01 0.02] time wave
    set first [model::two_tone $time $wave 100 10 50]
    lassign [two_tone_wave 0.02 0.01] time wave
    set second [model::two_tone $time $wave 100 10 50]
    list [near [dict get $first im3] [expr {20 * log10(0.02)}] 1e-3] [near [dict get $second im3] [expr {20 * log10(0.02)}] 1e-3] \
        [near [dict get $first im3_low] [expr {20 * log10(0.01)}] 1e-3] [near [dict get $first pout] 10 5e-3]
} -result {ok ok ok ok}

test model-6.4 {a wave without products fails} -body {
    lassign [two_tone_wave 0 0] time wave
    model::two_tone $time $wave 100 10 50
} -returnCodes error -match glob -result {*product*}

test model-6.5 {a garbled wave fails} -body {
    lassign [two_tone_wave 0.01 0.02] time wave
    model::two_tone $time [lreplace $wave 5 5 x] 100 10 50
} -returnCodes error -match glob -result {*not a finite number*}

# Card
test model-7.1 {a card line at four digits} -body {
    model::card stebra_b0 {gain_db 22.52634 a3 0.123456 a5 -1.5 iq 0.0123456 kq 0.0045}
} -result {.model stebra_b0 stebra_pa gain_db=22.53 a3=0.1235 a5=-1.5 iq=0.01235 kq=0.0045}

test model-7.2 {a card without kq fails} -body {
    model::card stebra_b0 {gain_db 22.5 a3 0.1 a5 -1.5 iq 0.01}
} -returnCodes error -match glob -result {*lacks kq*}

cleanupTests
