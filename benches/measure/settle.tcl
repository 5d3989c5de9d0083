# Settling of the fundamental power

namespace eval measure {}

# Powers of windows of `cycles` cycles ending every `step` cycles after t_from up to t_to, and the
# time from t_from to the end of the first window from which every later one stays within
# tolerance_db of final. A window with no fundamental at all reads -Inf dBm.
proc measure::settle {time wave f0 r cycles step t_from t_to final tolerance_db} {
    waveform $time $wave waveform
    rising $time time
    positive $f0 f0
    positive $r "load resistance"
    foreach {value what} [list $cycles cycles $step step] {
        if {![string is integer -strict $value] || $value < 1} {
            fail "$what must be a whole number of cycles, at least 1, not '$value'"
        }
    }
    number $t_from t_from
    number $t_to t_to
    number $final final
    positive $tolerance_db tolerance

    # Check that the data cover every window
    set period [expr {1.0 / $f0}]
    set slack [expr {1e-6 * $period}]
    set first [lindex $time 0]
    set last [lindex $time end]
    if {$t_to <= $t_from} {
        fail "settling from $t_from s to $t_to s runs backwards"
    }
    if {$t_to > $last + $slack} {
        fail "settling up to $t_to s needs data the run does not have (it ends at $last s)"
    }
    set count [expr {int(floor(($t_to - $t_from) / ($step * $period) + 1e-6))}]
    if {$count < 1} {
        fail "no window of $step cycles ends between $t_from s and $t_to s"
    }
    set earliest [expr {$t_from + $step * $period - $cycles * $period}]
    if {$earliest < $first - $slack} {
        fail "the first window starts at $earliest s, before the run ($first s)"
    }

    # Measure each window on its own stretch of the data
    # Each window gets a slice, because harmonic checks every point it is given and a whole record
    # is checked once above.
    set ends {}
    set powers {}
    for {set k 1} {$k <= $count} {incr k} {
        set t_end [expr {min($t_from + $k * $step * $period, $last)}]
        set t_start [expr {max($t_end - $cycles * $period, $first)}]
        set low [locate $time $t_start]
        set high [expr {min([locate $time $t_end] + 1, [llength $time] - 1)}]
        set magnitude [lindex [harmonic [lrange $time $low $high] [lrange $wave $low $high] $f0 1 $cycles $t_end] 0]
        lappend ends $t_end
        lappend powers [expr {$magnitude > 0 ? [power_dbm $magnitude $r] : "-Inf"}]
    }

    # Find the last window outside the band
    set outside -1
    for {set k [expr {$count - 1}]} {$k >= 0} {incr k -1} {
        set power [lindex $powers $k]
        if {$power eq "-Inf" || abs($power - $final) > $tolerance_db} {
            set outside $k
            break
        }
    }
    if {$outside == $count - 1} {
        fail [format "never settles: the last window, ending at %g s, reads %s dBm against %.4f +- %g dBm" \
                  [lindex $ends end] [lindex $powers end] $final $tolerance_db]
    }
    set entry [lindex $ends $outside+1]
    return [dict create time [expr {$entry - $t_from}] ends $ends powers $powers]
}

# Time from t_from until a level stays within tolerance of final for the rest of the record
proc measure::settled_at {time wave t_from final tolerance} {
    waveform $time $wave level
    number $t_from t_from
    number $final final
    positive $tolerance tolerance
    if {$t_from < [lindex $time 0] || $t_from >= [lindex $time end]} {
        fail "settling from $t_from s lies outside the record ([lindex $time 0] to [lindex $time end] s)"
    }
    if {abs([lindex $wave end] - $final) > $tolerance} {
        fail "the level ends at [lindex $wave end], not within $tolerance of $final"
    }

    # Walk back to the last sample outside the band, then to where the level entered it
    set last [expr {[llength $time] - 1}]
    for {set k $last} {$k > 0} {incr k -1} {
        if {[lindex $time $k-1] < $t_from || abs([lindex $wave $k-1] - $final) > $tolerance} {
            break
        }
    }
    if {$k == 0 || [lindex $time $k-1] < $t_from} {
        return 0.0
    }
    set outside [expr {[lindex $wave $k-1] - $final}]
    set edge [expr {$outside > 0 ? $final + $tolerance : $final - $tolerance}]
    set entered [crossing [lrange $time $k-1 $k] [lrange $wave $k-1 $k] $edge]
    return [expr {$entered - $t_from}]
}
