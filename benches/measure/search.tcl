# Crossings and drive-ramp figures

namespace eval measure {}

# x where y first reaches target, linear between the two samples around it
proc measure::crossing {x y target} {
    if {[llength $x] < 2 || [llength $x] != [llength $y]} {
        fail "a crossing needs x and y of equal length, at least two points"
    }
    rising $x x
    numbers $y y
    number $target target
    for {set k 0} {$k < [llength $x] - 1} {incr k} {
        set ya [expr {[lindex $y $k] - $target}]
        set yb [expr {[lindex $y $k+1] - $target}]
        if {$ya == 0} {
            return [lindex $x $k]
        }
        if {($ya < 0 && $yb >= 0) || ($ya > 0 && $yb <= 0)} {
            set xa [lindex $x $k]
            set xb [lindex $x $k+1]
            return [expr {$xa + ($xb - $xa) * double($ya) / ($ya - $yb)}]
        }
    }
    fail "no crossing of $target (y spans [tcl::mathfunc::min {*}$y] to [tcl::mathfunc::max {*}$y])"
}

proc measure::gains {pin pout} {
    if {[llength $pin] < 2 || [llength $pin] != [llength $pout]} {
        fail "a drive ramp needs pin and pout of equal length, at least two points"
    }
    rising $pin pin
    numbers $pout pout
    return [lmap a $pin b $pout {expr {$b - $a}}]
}

# Gain of the weakest drives (dB), the mean of the first count points
proc measure::small_signal_gain {pin pout {count 1}} {
    set gain [gains $pin $pout]
    if {![string is integer -strict $count] || $count < 1 || $count > [llength $gain]} {
        fail "small-signal gain from $count of [llength $gain] points"
    }
    set sum 0.0
    foreach g [lrange $gain 0 $count-1] {
        set sum [expr {$sum + $g}]
    }
    return [expr {$sum / $count}]
}

# Output power (dBm) where the gain is 1 dB below gain_small
proc measure::p1db {pin pout {gain_small {}}} {
    set gain [gains $pin $pout]
    if {$gain_small eq {}} {
        set gain_small [lindex $gain 0]
    }
    number $gain_small "small-signal gain"
    set at [crossing $pin $gain [expr {$gain_small - 1.0}]]
    return [expr {$at + $gain_small - 1.0}]
}

# Input power (dBm) that gives target output
proc measure::pin_for_pout {pin pout target} {
    gains $pin $pout
    return [crossing $pin $pout $target]
}

# Compression (dB, positive when compressed) at target output
proc measure::compression_at {pin pout target {gain_small {}}} {
    set gain [gains $pin $pout]
    if {$gain_small eq {}} {
        set gain_small [lindex $gain 0]
    }
    number $gain_small "small-signal gain"
    set at [crossing $pin $pout $target]
    return [expr {$gain_small - ($target - $at)}]
}

# Run at the drive where figure reaches target, by secant steps from two guesses. run is a
# command prefix that takes the drive in dBm and returns a dict with pin; figure is a lambda of
# that dict. A first guess within tolerance is the answer, each step is held within 4 dB of the
# last drive, and eight runs are the most.
proc measure::secant {run figure target first second {tolerance 0.02}} {
    number $target target
    number $first "first drive"
    number $second "second drive"
    set a [{*}$run $first]
    set fa [number [apply $figure $a] figure]
    if {abs($fa - $target) < $tolerance} {
        return $a
    }
    set b [{*}$run $second]
    set fb [number [apply $figure $b] figure]
    for {set i 0} {$i < 6} {incr i} {
        if {abs($fb - $target) < $tolerance} {
            return $b
        }
        set step [expr {[dict get $b pin] - [dict get $a pin]}]
        if {$step == 0} {
            fail "two runs at the same drive, [dict get $b pin] dBm"
        }
        set slope [expr {($fb - $fa) / $step}]
        if {$slope <= 0.05} {
            fail "no progress towards $target (slope $slope)"
        }
        set next [expr {[dict get $b pin] + ($target - $fb) / $slope}]
        set next [expr {max(min($next, [dict get $b pin] + 4), [dict get $b pin] - 4)}]
        set a $b
        set fa $fb
        set b [{*}$run $next]
        set fb [number [apply $figure $b] figure]
    }
    fail "no drive within $tolerance of $target after 8 runs"
}
