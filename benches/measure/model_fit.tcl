# Model fit and two-tone reading
# x is the model's input amplitude, sqrt(2 * 50 * P) for a drive P available from 50 ohm.

namespace eval model {
    variable points 128
}

proc model::fail {message} {
    return -code error -errorcode MEASURE "model: $message"
}

proc model::number {value what} {
    if {![string is double -strict $value] || [regexp {[^0-9eE.+-]} $value]} {
        fail "$what: '$value' is not a finite number"
    }
    return $value
}

# Input amplitude (V) of a drive in dBm available from 50 ohm, and back
proc model::amplitude {pin_dbm} {
    number $pin_dbm drive
    return [expr {sqrt(2 * 50 * 1e-3 * pow(10, $pin_dbm / 10.0))}]
}

proc model::drive_dbm {amplitude} {
    number $amplitude amplitude
    if {$amplitude <= 0} {
        fail "amplitude $amplitude is not positive"
    }
    return [expr {10 * log10($amplitude * $amplitude / (2 * 50 * 1e-3))}]
}

# Input voltage where the polynomial's slope is zero; a5 must be negative
proc model::peak {a3 a5} {
    number $a3 a3
    number $a5 a5
    if {$a5 >= 0} {
        fail "a5 must be negative, not $a5"
    }
    return [expr {sqrt((3 * $a3 + sqrt(9 * $a3 * $a3 - 20 * $a5)) / (-10 * $a5))}]
}

# Instantaneous curve y(x), before the gain
proc model::curve {a3 a5 x} {
    set limit [peak $a3 $a5]
    set x [expr {min(max($x, -$limit), $limit)}]
    return [expr {$x * (1 + $a3 * $x * $x + $a5 * $x * $x * $x * $x)}]
}

# Fundamental amplitude and mean |y| of y(A sin t), by the midpoint rule over a quarter period
proc model::describe {a3 a5 amplitude} {
    variable points
    number $amplitude amplitude
    if {$amplitude < 0} {
        fail "amplitude $amplitude is negative"
    }
    set limit [peak $a3 $a5]
    set fundamental 0.0
    set mean 0.0
    set step [expr {acos(-1) / 2 / $points}]
    for {set k 0} {$k < $points} {incr k} {
        set angle [expr {($k + 0.5) * $step}]
        set x [expr {min($amplitude * sin($angle), $limit)}]
        set y [expr {$x * (1 + $a3 * $x * $x + $a5 * $x * $x * $x * $x)}]
        set fundamental [expr {$fundamental + $y * sin($angle)}]
        set mean [expr {$mean + $y}]
    }
    set fundamental [expr {$fundamental * $step * 4 / acos(-1)}]
    set mean [expr {$mean * $step * 2 / acos(-1)}]
    return [list $fundamental $mean]
}

# Output power (dBm) of the model at a drive
proc model::pout {gain_db a3 a5 pin_dbm} {
    number $gain_db gain
    set x [amplitude $pin_dbm]
    set fundamental [lindex [describe $a3 $a5 $x] 0]
    if {$fundamental <= 0} {
        fail "no output at $pin_dbm dBm (a3 $a3, a5 $a5)"
    }
    return [expr {$pin_dbm + $gain_db + 20 * log10($fundamental / $x)}]
}

# Check a drive ramp: equal lengths, numbers, rising drive, at least count points
proc model::ramp {pin pout {count 3}} {
    if {[llength $pin] != [llength $pout] || [llength $pin] < $count} {
        fail "a ramp needs equal lists of at least $count drives and outputs, not [llength $pin] and [llength $pout]"
    }
    set previous {}
    foreach a $pin b $pout {
        number $a drive
        number $b output
        if {$previous ne {} && $a <= $previous} {
            fail "drive $a follows $previous, not rising"
        }
        set previous $a
    }
    return
}

# Count of a ramp's leading windows whose drive is at most top; the ramp must reach top
proc model::span {pin top} {
    number $top "top drive"
    if {![llength $pin]} {
        fail "an empty ramp"
    }
    set count 0
    foreach a $pin {
        if {[number $a drive] > $top} {
            break
        }
        incr count
    }
    if {$count == [llength $pin] && $a < $top} {
        fail "the ramp ends at $a dBm, below $top dBm"
    }
    return $count
}

# Slope of a ramp's output against its drive over 1 dB around a drive
proc model::slope {pin pout at} {
    ramp $pin $pout 2
    number $at drive
    set low [measure::interpolate $pin $pout [expr {$at - 0.5}]]
    set high [measure::interpolate $pin $pout [expr {$at + 0.5}]]
    return [expr {$high - $low}]
}

# Least squares start: below the peak the gain ratio is 1 + 3/4 a3 A^2 + 5/8 a5 A^4
proc model::first_guess {gain_db pin pout} {
    ramp $pin $pout
    set s11 0.0
    set s12 0.0
    set s22 0.0
    set r1 0.0
    set r2 0.0
    foreach a $pin b $pout {
        set u [expr {pow([amplitude $a], 2)}]
        set ratio [expr {pow(10, ($b - $a - $gain_db) / 20.0) - 1}]
        set p [expr {0.75 * $u}]
        set q [expr {0.625 * $u * $u}]
        set s11 [expr {$s11 + $p * $p}]
        set s12 [expr {$s12 + $p * $q}]
        set s22 [expr {$s22 + $q * $q}]
        set r1 [expr {$r1 + $p * $ratio}]
        set r2 [expr {$r2 + $q * $ratio}]
    }
    set determinant [expr {$s11 * $s22 - $s12 * $s12}]
    if {abs($determinant) <= 1e-12 * $s11 * $s22} {
        fail "the ramp's drives do not span enough to fit a3 and a5"
    }
    set a3 [expr {($r1 * $s22 - $r2 * $s12) / $determinant}]
    set a5 [expr {($s11 * $r2 - $s12 * $r1) / $determinant}]
    return [list $a3 $a5]
}

# Root mean square of the model's output error (dB) over the ramp
proc model::rms_error {gain_db a3 a5 pin pout} {
    set sum 0.0
    foreach a $pin b $pout {
        set sum [expr {$sum + pow([pout $gain_db $a3 $a5 $a] - $b, 2)}]
    }
    return [expr {sqrt($sum / [llength $pin])}]
}

# Minimise a function of n parameters from a start, with steps of the given sizes (Nelder-Mead)
proc model::minimise {function start sizes {iterations 400} {tolerance 1e-9}} {
    set n [llength $start]
    set simplex [list [list $start [{*}$function $start]]]
    for {set i 0} {$i < $n} {incr i} {
        set point $start
        lset point $i [expr {[lindex $point $i] + [lindex $sizes $i]}]
        lappend simplex [list $point [{*}$function $point]]
    }
    for {set iteration 0} {$iteration < $iterations} {incr iteration} {
        set simplex [lsort -real -index 1 $simplex]
        set best [lindex $simplex 0 1]
        set worst [lindex $simplex end 1]
        if {abs($worst - $best) <= $tolerance * (abs($best) + $tolerance)} {
            break
        }

        # Reflect the worst point through the centroid of the others
        set centroid [lrepeat $n 0.0]
        foreach vertex [lrange $simplex 0 end-1] {
            set centroid [lmap c $centroid p [lindex $vertex 0] {expr {$c + $p / $n}}]
        }
        set far [lindex $simplex end 0]
        set reflected [lmap c $centroid p $far {expr {2 * $c - $p}}]
        set value [{*}$function $reflected]
        if {$value < $best} {
            set expanded [lmap c $centroid p $far {expr {3 * $c - 2 * $p}}]
            set grown [{*}$function $expanded]
            lset simplex end [expr {$grown < $value ? [list $expanded $grown] : [list $reflected $value]}]
            continue
        }
        if {$value < [lindex $simplex end-1 1]} {
            lset simplex end [list $reflected $value]
            continue
        }

        # Contract towards the centroid, or shrink towards the best point
        set inner [lmap c $centroid p $far {expr {($c + $p) / 2}}]
        set shrunk [{*}$function $inner]
        if {$shrunk < $worst} {
            lset simplex end [list $inner $shrunk]
            continue
        }
        set origin [lindex $simplex 0 0]
        for {set i 1} {$i <= $n} {incr i} {
            set point [lmap o $origin p [lindex $simplex $i 0] {expr {($o + $p) / 2}}]
            lset simplex $i [list $point [{*}$function $point]]
        }
    }
    return [lindex [lsort -real -index 1 $simplex] 0]
}

# Cost of scaled parameters: a3 = b3 / scale^2, a5 = b5 / scale^4
proc model::cost {gain_db pin pout scale parameters} {
    lassign $parameters b3 b5
    if {$b5 >= 0} {
        return 1e6
    }
    return [rms_error $gain_db [expr {$b3 / $scale ** 2}] [expr {$b5 / $scale ** 4}] $pin $pout]
}

# Fit a3 and a5 to a ramp with the gain held; returns a dict a3 a5 rms worst worst_pin
proc model::fit {gain_db pin pout} {
    number $gain_db gain
    ramp $pin $pout 4
    set scale [amplitude [lindex $pin end]]
    lassign [first_guess $gain_db $pin $pout] a3 a5
    set b3 [expr {$a3 * $scale ** 2}]
    set b5 [expr {min($a5 * $scale ** 4, -1e-3)}]
    lassign [minimise [list cost $gain_db $pin $pout $scale] [list $b3 $b5] {0.05 0.05}] best
    lassign [minimise [list cost $gain_db $pin $pout $scale] $best {0.01 0.01}] best rms
    lassign $best b3 b5
    if {$b5 >= 0} {
        fail "no fit with a5 below zero"
    }
    set a3 [expr {$b3 / $scale ** 2}]
    set a5 [expr {$b5 / $scale ** 4}]
    set errors [lmap a $pin b $pout {expr {[pout $gain_db $a3 $a5 $a] - $b}}]
    lassign [worst $errors] index error
    return [dict create a3 $a3 a5 $a5 rms $rms worst $error worst_pin [lindex $pin $index]]
}

# Index and value of the entry of largest magnitude (the first of equals)
proc model::worst {values} {
    if {![llength $values]} {
        fail "no values to pick the worst from"
    }
    set index 0
    set found [number [lindex $values 0] value]
    for {set k 1} {$k < [llength $values]} {incr k} {
        set value [number [lindex $values $k] value]
        if {abs($value) > abs($found)} {
            set index $k
            set found $value
        }
    }
    return [list $index $found]
}

# Supply branch iq + kq |v(out)| from a supply at vsup: least squares on DC power against
# mean |v(out)| of the fitted curve; returns a dict iq kq worst_pct (largest relative miss)
proc model::supply_fit {gain_db a3 a5 pin power vsup} {
    ramp $pin $power 2
    number $vsup supply
    set gain [expr {pow(10, $gain_db / 20.0)}]
    set means [lmap a $pin {expr {$gain * [lindex [describe $a3 $a5 [amplitude $a]] 1]}}]
    set n [llength $pin]
    set sx 0.0
    set sy 0.0
    set sxx 0.0
    set sxy 0.0
    foreach x $means y $power {
        number $y power
        set sx [expr {$sx + $x}]
        set sy [expr {$sy + $y}]
        set sxx [expr {$sxx + $x * $x}]
        set sxy [expr {$sxy + $x * $y}]
    }
    set determinant [expr {$n * $sxx - $sx * $sx}]
    if {$determinant <= 1e-12 * $sxx * $n} {
        fail "the ramp's outputs do not span enough to fit the supply"
    }
    set slope [expr {($n * $sxy - $sx * $sy) / $determinant}]
    set offset [expr {($sy - $slope * $sx) / $n}]
    set misses [lmap x $means y $power {expr {100 * ($offset + $slope * $x - $y) / $y}}]
    return [dict create iq [expr {$offset / $vsup}] kq [expr {$slope / $vsup}] \
                worst_pct [lindex [worst $misses] 1]]
}

# The two tones f0 -+ spacing/2, their third-order products, and the run's base frequency
proc model::tones {f0 spacing} {
    number $f0 f0
    number $spacing spacing
    if {$spacing <= 0 || $spacing >= $f0} {
        fail "tone spacing $spacing against f0 $f0"
    }
    set base [expr {$spacing / 2.0}]
    set centre [expr {$f0 / $base}]
    if {abs($centre - round($centre)) > 1e-6} {
        fail "f0 $f0 is not a whole multiple of half the spacing, $base"
    }
    set centre [expr {round($centre)}]
    return [dict create base $base low [expr {$centre - 1}] high [expr {$centre + 1}] \
                im_low [expr {$centre - 3}] im_high [expr {$centre + 3}]]
}

# Two-tone reading of an output wave over whole periods of the base: per-tone power (dBm, the
# mean of both tones) and IM3 (dBc, the higher product against the mean tone)
proc model::two_tone {time wave f0 spacing r {periods 1}} {
    set plan [tones $f0 $spacing]
    set base [dict get $plan base]
    foreach name {low high im_low im_high} {
        set amplitude($name) [lindex [measure::harmonic $time $wave $base [dict get $plan $name] $periods] 0]
    }
    set tone [expr {($amplitude(low) ** 2 + $amplitude(high) ** 2) / 2}]
    if {$tone <= 0} {
        fail "no tones in the output"
    }
    set products {}
    # Products below 1e-9 of the tones are rounding, not distortion
    foreach name {im_low im_high} {
        if {$amplitude($name) <= 1e-9 * sqrt($tone)} {
            fail "no $name product above rounding to read"
        }
        lappend products [expr {10 * log10($amplitude($name) ** 2 / $tone)}]
    }
    return [dict create pout [expr {10 * log10($tone / (2.0 * $r) / 1e-3)}] \
                im3 [tcl::mathfunc::max {*}$products] im3_low [lindex $products 0] im3_high [lindex $products 1]]
}

# The .model line of one band's fit, at the precision that a rerun reproduces
proc model::card {name parameters} {
    set words [list .model $name stebra_pa]
    foreach key {gain_db a3 a5 iq kq} {
        if {![dict exists $parameters $key]} {
            fail "card $name lacks $key"
        }
        lappend words "$key=[format %.4g [number [dict get $parameters $key] $key]]"
    }
    return [join $words]
}
