# Shared helpers

namespace eval measure {}

proc measure::fail {message} {
    return -code error -errorcode MEASURE $message
}

# Check numbers
proc measure::number {value what} {
    if {![string is double -strict $value] || [regexp {[^0-9eE.+-]} $value]} {
        fail "$what: '$value' is not a finite number"
    }
    return $value
}

proc measure::positive {value what} {
    number $value $what
    if {$value <= 0} {
        fail "$what must be positive, not $value"
    }
    return $value
}

proc measure::numbers {values what} {
    foreach value $values {
        number $value $what
    }
    return $values
}

# Check a waveform against its time points
proc measure::waveform {time wave what} {
    if {[llength $time] < 2} {
        fail "$what: fewer than two time points"
    }
    if {[llength $wave] != [llength $time]} {
        fail "$what: [llength $wave] values against [llength $time] time points"
    }
    numbers $wave $what
    return
}

proc measure::rising {xs what} {
    numbers $xs $what
    set previous {}
    foreach x $xs {
        if {$previous ne {} && $x < $previous} {
            fail "$what: $x follows $previous, not in rising order"
        }
        set previous $x
    }
    return
}

# Find k with xs(k) <= x <= xs(k+1) in rising xs
proc measure::locate {xs x} {
    set low 0
    set high [expr {[llength $xs] - 1}]
    if {$x < [lindex $xs 0] || $x > [lindex $xs end]} {
        fail "$x is outside [lindex $xs 0] to [lindex $xs end]"
    }
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $xs $middle] <= $x} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return $low
}

proc measure::interpolate {xs ys x} {
    set k [locate $xs $x]
    set x0 [lindex $xs $k]
    set x1 [lindex $xs $k+1]
    set y0 [lindex $ys $k]
    set y1 [lindex $ys $k+1]
    if {$x1 == $x0} {
        return $y1
    }
    return [expr {$y0 + ($y1 - $y0) * double($x - $x0) / ($x1 - $x0)}]
}

# Cut a waveform to [t0, t1], with interpolated values at both edges
proc measure::clip {time wave t0 t1} {
    set first [locate $time $t0]
    set last [locate $time $t1]
    set times [list $t0]
    set values [list [interpolate $time $wave $t0]]
    for {set k [expr {$first + 1}]} {$k <= $last} {incr k} {
        set t [lindex $time $k]
        if {$t > $t0 && $t < $t1} {
            lappend times $t
            lappend values [lindex $wave $k]
        }
    }
    lappend times $t1
    lappend values [interpolate $time $wave $t1]
    return [list $times $values]
}

# Complex numbers as {re im}
proc measure::complex {value what} {
    if {[llength $value] != 2} {
        fail "$what: '$value' is not a complex pair"
    }
    numbers $value $what
    return $value
}

proc measure::cabs {a} {
    lassign $a re im
    return [expr {hypot($re, $im)}]
}

proc measure::cmul {a b} {
    lassign $a ar ai
    lassign $b br bi
    return [list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]]
}

proc measure::csub {a b} {
    lassign $a ar ai
    lassign $b br bi
    return [list [expr {$ar - $br}] [expr {$ai - $bi}]]
}

proc measure::conj {a} {
    lassign $a re im
    return [list $re [expr {-$im}]]
}

proc measure::polar {magnitude degrees} {
    set radians [expr {$degrees * acos(-1) / 180.0}]
    return [list [expr {$magnitude * cos($radians)}] [expr {$magnitude * sin($radians)}]]
}

# Print one figure
proc measure::figure {name value {format %.6g}} {
    number $value $name
    puts "$name = [format $format $value]"
}
