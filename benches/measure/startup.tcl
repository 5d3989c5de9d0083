# Start-up time against a reference current

namespace eval measure {
    variable startup_band 0.10
    variable never_extra 1e-3
}

# Time after t0 from which current stays within the band around reference. A run that ends
# outside the band gets the rest of the run plus 1 ms, so the row fails with a number.
proc measure::startup {time current reference t0} {
    variable startup_band
    variable never_extra
    waveform $time $current current
    rising $time time
    number $reference reference
    number $t0 t0
    if {$reference == 0} {
        fail "a reference current of 0"
    }
    set first [lindex $time 0]
    set last [lindex $time end]
    if {$t0 < $first || $t0 >= $last} {
        fail "t0 = $t0 s is not inside the run ($first to $last s)"
    }
    lassign [clip $time $current $t0 $last] times values
    set limit [expr {$startup_band * abs($reference)}]
    set final [lindex $values end]
    set final_err [expr {100.0 * abs($final - $reference) / abs($reference)}]

    if {abs($final - $reference) > $limit} {
        return [dict create t90 [expr {$last - $t0 + $never_extra}] final_err_pct $final_err settled 0]
    }

    # Find the last point outside the band
    set outside -1
    for {set k [expr {[llength $values] - 1}]} {$k >= 0} {incr k -1} {
        if {abs([lindex $values $k] - $reference) > $limit} {
            set outside $k
            break
        }
    }
    if {$outside < 0} {
        return [dict create t90 0.0 final_err_pct $final_err settled 1]
    }
    set ia [lindex $values $outside]
    set ib [lindex $values $outside+1]
    set ta [lindex $times $outside]
    set tb [lindex $times $outside+1]
    set edge [expr {$ia > $reference ? $reference + $limit : $reference - $limit}]
    set entry [expr {$ta + ($tb - $ta) * double($ia - $edge) / ($ia - $ib)}]
    return [dict create t90 [expr {$entry - $t0}] final_err_pct $final_err settled 1]
}
