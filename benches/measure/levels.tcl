# Mean node levels of devices and relative harmonic phases

namespace eval measure {}

# Mean of a waveform over [t0, t1], exact for straight segments
proc measure::mean {time wave t0 t1} {
    waveform $time $wave waveform
    number $t0 t_start
    number $t1 t_end
    if {$t0 >= $t1 || $t0 < [lindex $time 0] || $t1 > [lindex $time end]} {
        fail "window $t0 to $t1 s is not inside the run ([lindex $time 0] to [lindex $time end] s)"
    }
    lassign [clip $time $wave $t0 $t1] times values
    set sum 0.0
    foreach ta [lrange $times 0 end-1] tb [lrange $times 1 end] va [lrange $values 0 end-1] vb [lrange $values 1 end] {
        set sum [expr {$sum + ($tb - $ta) * ($va + $vb) / 2.0}]
    }
    return [expr {$sum / ($t1 - $t0)}]
}

# Mean level of each terminal (d g s b) of each device over [t0, t1]
proc measure::device_levels {devices data t0 t1} {
    if {![llength $devices]} {
        fail "an empty device list"
    }
    set time [vector $data time]
    set means [dict create 0 0.0]
    set rows {}
    foreach device $devices {
        set row [dict create path [dict get $device path]]
        foreach terminal {d g s b} {
            set node [dict get $device $terminal]
            if {![dict exists $means $node]} {
                if {[catch {vector $data $node} wave]} {
                    fail "[dict get $device path]: node $node has no waveform"
                }
                dict set means $node [mean $time $wave $t0 $t1]
            }
            dict set row $terminal [dict get $means $node]
        }
        lappend rows $row
    }
    return $rows
}

# Lowest and highest mean level over the rows, of the given terminals
proc measure::level_range {rows terminals} {
    if {![llength $rows]} {
        fail "no device levels"
    }
    set values {}
    foreach row $rows {
        foreach terminal $terminals {
            if {![dict exists $row $terminal]} {
                fail "[dict get $row path]: no level for terminal '$terminal'"
            }
            lappend values [number [dict get $row $terminal] "[dict get $row path] $terminal level"]
        }
    }
    return [list [tcl::mathfunc::min {*}$values] [tcl::mathfunc::max {*}$values]]
}

# Largest change, with its sign, of any terminal's mean level between two windows over the same
# devices. Every node counts, not only the lowest: a node still falling can become the lowest.
proc measure::level_drift {earlier later terminals} {
    if {![llength $earlier] || ![llength $later]} {
        fail "no device levels"
    }
    set before [dict create]
    foreach row $earlier {
        dict set before [dict get $row path] $row
    }
    if {[dict size $before] != [llength $later]} {
        fail "the two windows hold different devices"
    }
    set worst {}
    foreach row $later {
        set path [dict get $row path]
        if {![dict exists $before $path]} {
            fail "the two windows hold different devices"
        }
        foreach terminal $terminals {
            set levels {}
            foreach side [list [dict get $before $path] $row] {
                if {![dict exists $side $terminal]} {
                    fail "$path: no level for terminal '$terminal'"
                }
                lappend levels [number [dict get $side $terminal] "$path $terminal level"]
            }
            set change [expr {[lindex $levels 1] - [lindex $levels 0]}]
            if {$worst eq {} || abs($change) > abs($worst)} {
                set worst $change
            }
        }
    }
    return $worst
}

# Phase of harmonic h against h times the fundamental's (radians in, degrees in [0, 360) out)
proc measure::relative_phase_deg {phase1 phase h} {
    number $phase1 phase1
    number $phase phase
    set degrees [expr {($phase - $h * $phase1) * 180.0 / acos(-1)}]
    set degrees [expr {fmod(fmod($degrees, 360.0) + 360.0, 360.0)}]
    return [expr {$degrees >= 360.0 - 1e-9 ? 0.0 : $degrees}]
}

# Highest level of the sequencer's mute between t0 and t1; fail when it reaches half the supply,
# since the bias is then muted where the bench measures
proc measure::released {time mute supply t0 t1} {
    waveform $time $mute mute
    positive $supply supply
    lassign [clip $time $mute $t0 $t1] times values
    if {[llength $values] < 2} {
        fail "no mute samples between $t0 s and $t1 s"
    }
    set highest [tcl::mathfunc::max {*}$values]
    if {$highest >= 0.5 * $supply} {
        fail [format "the bias is muted (mute at %.3f V of %.3f V) between %g s and %g s" $highest $supply $t0 $t1]
    }
    return $highest
}
