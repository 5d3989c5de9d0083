# Harmonics, power and steady state over whole cycles

namespace eval measure {
    variable steady_db 0.02
}

# Window of the last N whole cycles of f0 that ends at t_end (default: the end of the run)
proc measure::window {time f0 cycles {t_end {}}} {
    positive $f0 f0
    if {![string is integer -strict $cycles] || $cycles < 1} {
        fail "a window is a whole number of cycles, at least 1, not '$cycles'"
    }
    rising $time time
    set period [expr {1.0 / $f0}]
    set slack [expr {1e-6 * $period}]
    set first [lindex $time 0]
    set last [lindex $time end]
    if {$t_end eq {}} {
        set t_end $last
    }
    number $t_end t_end
    if {$t_end > $last + $slack} {
        fail "the window ends at $t_end s, after the run ($last s)"
    }
    set t_end [expr {min($t_end, $last)}]
    set t_start [expr {$t_end - $cycles * $period}]
    if {$t_start < $first - $slack} {
        fail "$cycles cycles of $f0 Hz before $t_end s need data from $t_start s; the run starts at $first s"
    }
    return [list [expr {max($t_start, $first)}] $t_end]
}

# Complex amplitude {magnitude phase} of harmonic h, so that A cos(h w0 t + phi) gives {A phi}
proc measure::harmonic {time wave f0 h cycles {t_end {}}} {
    waveform $time $wave waveform
    if {![string is integer -strict $h] || $h < 0} {
        fail "harmonic number '$h'"
    }
    lassign [window $time $f0 $cycles $t_end] t0 t1
    lassign [clip $time $wave $t0 $t1] times values

    # Integrate each straight segment times exp(-j w t) exactly
    set w [expr {2 * acos(-1) * $f0 * $h}]
    set re 0.0
    set im 0.0
    set ta [lindex $times 0]
    set va [lindex $values 0]
    foreach tb [lrange $times 1 end] vb [lrange $values 1 end] {
        set dt [expr {$tb - $ta}]
        if {$dt > 0} {
            set x [expr {$w * $dt / 2.0}]
            if {$x < 1e-3} {
                set sinc [expr {1 - $x * $x / 6}]
                set odd [expr {$x / 3 - $x * $x * $x / 30}]
            } else {
                set sinc [expr {sin($x) / $x}]
                set odd [expr {(sin($x) - $x * cos($x)) / ($x * $x)}]
            }
            set centre [expr {($ta + $tb) / 2.0}]
            set even [expr {($va + $vb) / 2.0 * $dt * $sinc}]
            set quad [expr {-($vb - $va) * $dt / 2.0 * $odd}]
            set c [expr {cos($w * $centre)}]
            set s [expr {sin($w * $centre)}]
            set re [expr {$re + $even * $c + $quad * $s}]
            set im [expr {$im + $quad * $c - $even * $s}]
        }
        set ta $tb
        set va $vb
    }
    set gain [expr {($h == 0 ? 1.0 : 2.0) / ($t1 - $t0)}]
    return [list [expr {$gain * hypot($re, $im)}] [expr {atan2($im, $re)}]]
}

# Power in dBm of a sine of peak amplitude (V) into r (ohm)
proc measure::power_dbm {amplitude r} {
    positive $amplitude amplitude
    positive $r "load resistance"
    return [expr {10 * log10($amplitude * $amplitude / (2.0 * $r) / 1e-3)}]
}

proc measure::harmonic_dbc {time wave f0 h cycles {t_end {}}} {
    set first [lindex [harmonic $time $wave $f0 1 $cycles $t_end] 0]
    set other [lindex [harmonic $time $wave $f0 $h $cycles $t_end] 0]
    if {$first <= 0 || $other <= 0} {
        fail "harmonic $h ($other) against a fundamental of $first: no dBc"
    }
    return [expr {20 * log10($other / $first)}]
}

# Mean of v * i over the window, exact for straight segments
proc measure::dc_power {time v i f0 cycles {t_end {}}} {
    waveform $time $v voltage
    waveform $time $i current
    lassign [window $time $f0 $cycles $t_end] t0 t1
    lassign [clip $time $v $t0 $t1] times volts
    lassign [clip $time $i $t0 $t1] - amps
    set sum 0.0
    set ta [lindex $times 0]
    set va [lindex $volts 0]
    set ia [lindex $amps 0]
    foreach tb [lrange $times 1 end] vb [lrange $volts 1 end] ib [lrange $amps 1 end] {
        set dv [expr {$vb - $va}]
        set di [expr {$ib - $ia}]
        set sum [expr {$sum + ($tb - $ta) * ($va * $ia + ($va * $di + $ia * $dv) / 2.0 + $dv * $di / 3.0)}]
        set ta $tb
        set va $vb
        set ia $ib
    }
    return [expr {$sum / ($t1 - $t0)}]
}

# Fundamental power of the last window, after comparing it with the window before
proc measure::steady {time wave f0 r cycles {tolerance {}}} {
    variable steady_db
    if {$tolerance eq {}} {
        set tolerance $steady_db
    }
    positive $tolerance tolerance
    lassign [window $time $f0 $cycles] last_start last_end
    lassign [window $time $f0 $cycles $last_start] before_start before_end
    set last [power_dbm [lindex [harmonic $time $wave $f0 1 $cycles $last_end] 0] $r]
    set before [power_dbm [lindex [harmonic $time $wave $f0 1 $cycles $before_end] 0] $r]
    if {abs($last - $before) > $tolerance} {
        fail [format "not steady: windows of %d cycles give %.4f then %.4f dBm (%+.4f dB, more than %g dB)" \
                  $cycles $before $last [expr {$last - $before}] $tolerance]
    }
    return $last
}
