# Two-port figures from S-parameters

namespace eval measure {}

# Pull frequency and the four S-parameters out of a wrdata dict of an .sp run
proc measure::sparams {data} {
    set freq [vector $data frequency]
    set result [dict create freq $freq]
    foreach {key name} {s11 s_1_1 s21 s_2_1 s12 s_1_2 s22 s_2_2} {
        set values [vector $data $name]
        if {[llength [lindex $values 0]] != 2} {
            fail "$name is real; an .sp run writes it complex"
        }
        dict set result $key $values
    }
    check_sweep $freq [dict get $result s11] [dict get $result s21] [dict get $result s12] [dict get $result s22]
    return $result
}

proc measure::check_sweep {freq args} {
    if {[llength $freq] < 1} {
        fail "no frequency points"
    }
    rising $freq frequency
    set previous 0
    foreach f $freq {
        if {$f <= $previous} {
            fail "frequency $f after $previous: frequencies must be positive and rise"
        }
        set previous $f
    }
    foreach values $args {
        if {[llength $values] != [llength $freq]} {
            fail "[llength $values] S-parameter points against [llength $freq] frequencies"
        }
        foreach value $values {
            complex $value S-parameter
        }
    }
    return
}

proc measure::db {value} {
    set magnitude [cabs $value]
    if {$magnitude <= 0} {
        fail "a magnitude of 0 has no dB"
    }
    return [expr {20 * log10($magnitude)}]
}

# |S21| in dB at f, linear in dB between sweep points
proc measure::s21_db {freq s21 f} {
    check_sweep $freq $s21
    number $f frequency
    set levels [lmap value $s21 {db $value}]
    if {[llength $freq] == 1} {
        if {$f != [lindex $freq 0]} {
            fail "$f Hz is not the one sweep point [lindex $freq 0] Hz"
        }
        return [lindex $levels 0]
    }
    return [interpolate $freq $levels $f]
}

# Group delay of S21 at f, from the phase step between the two sweep points around it
proc measure::group_delay {freq s21 f} {
    check_sweep $freq $s21
    number $f frequency
    if {[llength $freq] < 2} {
        fail "a group delay needs two sweep points"
    }
    set k [expr {min([locate $freq $f], [llength $freq] - 2)}]
    set step [lindex $freq $k+1]
    lassign [lindex $s21 $k] ar ai
    lassign [lindex $s21 $k+1] br bi
    if {hypot($ar, $ai) <= 0 || hypot($br, $bi) <= 0} {
        fail "S21 of 0 has no phase"
    }

    # Take the step's phase from the ratio of the two points, so that it needs no unwrapping
    set phase [expr {atan2($bi * $ar - $br * $ai, $br * $ar + $bi * $ai)}]
    return [expr {-$phase / (2 * acos(-1) * ($step - [lindex $freq $k]))}]
}

# Largest |S11| in dB over the sweep points in the band and both band edges
proc measure::worst_s11_db {freq s11 f_low f_high} {
    check_sweep $freq $s11
    number $f_low "band start"
    number $f_high "band end"
    if {$f_low > $f_high} {
        fail "band from $f_low to $f_high Hz runs backwards"
    }
    set levels [lmap value $s11 {db $value}]
    set worst [interpolate $freq $levels $f_low]
    set worst [expr {max($worst, [interpolate $freq $levels $f_high])}]
    foreach f $freq level $levels {
        if {$f >= $f_low && $f <= $f_high} {
            set worst [expr {max($worst, $level)}]
        }
    }
    return $worst
}

# Rollett K, |Delta| and Edwards-Sinsky mu (port 1) and mu' (port 2) of one point
proc measure::stability_point {s11 s21 s12 s22} {
    foreach value [list $s11 $s21 $s12 $s22] {
        complex $value S-parameter
    }
    set delta [csub [cmul $s11 $s22] [cmul $s12 $s21]]
    set loop [cabs [cmul $s12 $s21]]
    if {$loop == 0} {
        fail "S12 S21 is 0: K is undefined for a unilateral two-port"
    }
    set a11 [cabs $s11]
    set a22 [cabs $s22]
    set ad [cabs $delta]
    set k [expr {(1 - $a11 ** 2 - $a22 ** 2 + $ad ** 2) / (2 * $loop)}]
    set mu [expr {(1 - $a11 ** 2) / ([cabs [csub $s22 [cmul $delta [conj $s11]]]] + $loop)}]
    set mu_prime [expr {(1 - $a22 ** 2) / ([cabs [csub $s11 [cmul $delta [conj $s22]]]] + $loop)}]
    return [dict create k $k delta $ad mu $mu mu_prime $mu_prime]
}

# Least K, mu and mu' (and largest |Delta|) over the sweep points from f_low to f_high
proc measure::stability_min {freq s11 s21 s12 s22 f_low f_high} {
    check_sweep $freq $s11 $s21 $s12 $s22
    number $f_low "range start"
    number $f_high "range end"
    set slack [expr {1e-9 * $f_high}]
    if {$f_low > $f_high || $f_low < [lindex $freq 0] - $slack || $f_high > [lindex $freq end] + $slack} {
        fail "range $f_low to $f_high Hz is not inside the sweep ([lindex $freq 0] to [lindex $freq end] Hz)"
    }
    set result {}
    foreach f $freq a $s11 b $s21 c $s12 d $s22 {
        if {$f < $f_low - $slack || $f > $f_high + $slack} {
            continue
        }
        set point [stability_point $a $b $c $d]
        foreach {key name} {k k_min mu mu_min mu_prime mu_prime_min} {
            set value [dict get $point $key]
            if {![dict exists $result $name] || $value < [dict get $result $name]} {
                dict set result $name $value
                dict set result ${name}_freq $f
            }
        }
        set value [dict get $point delta]
        if {![dict exists $result delta_max] || $value > [dict get $result delta_max]} {
            dict set result delta_max $value
            dict set result delta_max_freq $f
        }
    }
    if {![dict size $result]} {
        fail "no sweep point from $f_low to $f_high Hz"
    }
    return $result
}
