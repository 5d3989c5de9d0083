# Output bank drive against ls
# Usage: tclsh flow/swbank_drive.tcl [RUNS]   (make swbank-drive)
# RUNS holds signoff sim's folders stebra.sim.ls_b0 and stebra.sim.ls_b1 (default: build/signoff).

namespace eval swdrive {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable corners {tt ss_hot ss_cold ff_cold}
    variable bands {0 1}
    variable quantities {f0 idrain_f0_ma 2f0 idrain_2f0_ma phase idrain_2f0_deg}
    # Each amplitude must lie within 5% of the current figure, and the 2f0 phase within 18 degrees
    # (5% of a turn) of it, taken the short way round the circle
    variable amplitude_limit 0.05
    variable phase_limit 18.0
}

# Accept a finite number only (Tcl's own test takes nan and inf)
proc swdrive::finite {value} {
    regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value
}

proc swdrive::read_text {path} {
    if {![file isfile $path]} {
        error "swbank_drive: no $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# Take the drive table from swbank.tcl's text: corner -> band -> {f0 2f0 phase}
proc swdrive::typed_table {text} {
    variable corners
    variable bands

    # Find the whole `set drive {...}` command
    set command {}
    foreach line [split $text \n] {
        if {$command eq {} && ![regexp {^\s*set\s+drive\s+\{} $line]} {
            continue
        }
        append command $line \n
        if {[info complete $command]} {
            break
        }
    }
    if {$command eq {}} {
        error "swbank_drive: no drive table in swbank.tcl"
    }
    if {![info complete $command] || [catch {llength $command} words] || $words != 3} {
        error "swbank_drive: the drive table in swbank.tcl is not one complete set command"
    }
    set table [lindex $command 2]
    if {[catch {dict size $table}]} {
        error "swbank_drive: the drive table is not a list of corners and their bands"
    }

    # Check every corner and band
    set typed [dict create]
    foreach corner $corners {
        if {![dict exists $table $corner]} {
            error "swbank_drive: no corner $corner in the drive table"
        }
        set entry [dict get $table $corner]
        if {[catch {dict size $entry}]} {
            error "swbank_drive: $corner: cannot read '$entry'"
        }
        foreach band $bands {
            if {![dict exists $entry $band]} {
                error "swbank_drive: no band $band at $corner in the drive table"
            }
            set values [dict get $entry $band]
            if {[llength $values] != 3 || ![finite [lindex $values 0]] || ![finite [lindex $values 1]]
                || ![finite [lindex $values 2]]} {
                error "swbank_drive: $corner band $band: '$values' is not three numbers"
            }
            dict set typed $corner $band $values
        }
    }
    return $typed
}

# Read the idrain figures from one run's log as {f0 2f0 phase}; each must be there exactly once
proc swdrive::run_figures {log} {
    variable quantities
    set text [read_text $log]
    set values {}
    foreach {quantity name} $quantities {
        set lines [regexp -all -line -inline "^\\s*$name\\s*=.*$" $text]
        if {![llength $lines]} {
            error "swbank_drive: no $name in $log"
        }
        if {[llength $lines] > 1} {
            error "swbank_drive: $name printed [llength $lines] times in $log"
        }
        if {![regexp "^\\s*$name\\s*=\\s*(\\S+)\\s*$" [lindex $lines 0] -> value] || ![finite $value]} {
            error "swbank_drive: cannot read '[string trim [lindex $lines 0]]' in $log"
        }
        lappend values $value
    }
    return $values
}

# Check that a run took pwr and omn_bank from their extraction, as swbank's drive assumes
proc swdrive::check_extracted {cells} {
    set text [read_text $cells]
    foreach cell {pwr omn_bank} {
        if {![regexp -line "^\\* $cell, extracted" $text]} {
            error "swbank_drive: $cells does not take $cell from its extraction"
        }
    }
    return
}

# Read one corner and band of signoff sim's ls runs under RUNS
proc swdrive::current_figures {runs corner band} {
    set folder [file join $runs stebra.sim.ls_b$band spec ls_b$band $corner]
    if {![file isdirectory $folder]} {
        error "swbank_drive: no run folder $folder"
    }
    check_extracted [file join $folder cells.spice]
    return [run_figures [file join $folder command.log]]
}

# Wrap a phase difference into (-180, 180] degrees
proc swdrive::phase_difference {typed current} {
    set difference [expr {fmod($typed - $current, 360.0)}]
    if {$difference > 180.0} {
        set difference [expr {$difference - 360.0}]
    } elseif {$difference <= -180.0} {
        set difference [expr {$difference + 360.0}]
    }
    return $difference
}

# Compare one corner and band: a row for each quantity with its deviation and verdict
# Amplitudes deviate by a fraction of the current figure, the phase by degrees.
proc swdrive::compare {corner band typed current} {
    variable quantities
    variable amplitude_limit
    variable phase_limit
    foreach values [list $typed $current] {
        if {[llength $values] != 3} {
            error "swbank_drive: $corner band $band: '$values' is not three figures"
        }
        foreach value $values {
            if {![finite $value]} {
                error "swbank_drive: $corner band $band: '$value' is not a number"
            }
        }
    }
    set rows {}
    foreach {quantity name} $quantities typed_value $typed current_value $current {
        if {$quantity eq "phase"} {
            set kind phase
            set deviation [phase_difference $typed_value $current_value]
            set limit $phase_limit
        } else {
            if {$current_value <= 0} {
                error "swbank_drive: $corner band $band: the current $name is $current_value, not positive"
            }
            set kind amplitude
            set deviation [expr {($typed_value - double($current_value)) / $current_value}]
            set limit $amplitude_limit
        }
        lappend rows [dict create corner $corner band $band quantity $quantity kind $kind typed $typed_value \
                          current $current_value deviation $deviation pass [expr {abs($deviation) <= $limit}]]
    }
    return $rows
}

# The row of one kind with the largest deviation either way
proc swdrive::worst {rows kind} {
    set found {}
    foreach row $rows {
        if {[dict get $row kind] ne $kind} {
            continue
        }
        if {$found eq {} || abs([dict get $row deviation]) > abs([dict get $found deviation])} {
            set found $row
        }
    }
    if {$found eq {}} {
        error "swbank_drive: no $kind rows"
    }
    return $found
}

proc swdrive::format_row {row} {
    set units {f0 "f0 (mA)" 2f0 "2f0 (mA)" phase "2f0 (deg)"}
    if {[dict get $row kind] eq "phase"} {
        set deviation [format "%+.2f deg" [dict get $row deviation]]
    } else {
        set deviation [format "%+.2f%%" [expr {100 * [dict get $row deviation]}]]
    }
    format "%-8s %4s  %-10s %10.4f %10.4f %11s  %s" [dict get $row corner] [dict get $row band] \
        [dict get $units [dict get $row quantity]] [dict get $row typed] [dict get $row current] $deviation \
        [expr {[dict get $row pass] ? "pass" : "FAIL"}]
}

# Compare every corner and band, printing each row as it comes; return the number of misses and
# missing runs
proc swdrive::main {arguments} {
    variable root
    variable corners
    variable bands
    variable amplitude_limit
    variable phase_limit
    set runs [expr {[llength $arguments] ? [lindex $arguments 0] : [file join $root build signoff]}]
    set typed [typed_table [read_text [file join $root benches swbank.tcl]]]

    puts "swbank drive against ls's idrain figures in $runs"
    puts "limits: amplitudes within [expr {100 * $amplitude_limit}]%, 2f0 phase within $phase_limit degrees"
    puts [format "%-8s %4s  %-10s %10s %10s %11s  %s" corner band figure typed current deviation result]
    set rows {}
    set misses 0
    set missing 0
    foreach corner $corners {
        foreach band $bands {
            if {[catch {current_figures $runs $corner $band} current]} {
                puts [format "%-8s %4s  missing: %s" $corner $band $current]
                incr missing
                continue
            }
            foreach row [compare $corner $band [dict get $typed $corner $band] $current] {
                puts [format_row $row]
                lappend rows $row
                if {![dict get $row pass]} {
                    incr misses
                }
            }
            flush stdout
        }
    }

    # Name the worst of each kind
    foreach kind {amplitude phase} {
        if {[llength $rows]} {
            puts "worst $kind: [format_row [worst $rows $kind]]"
        }
    }
    if {$missing} {
        puts "swbank drive: $missing of 8 runs missing or unread"
    }
    if {$misses} {
        puts "swbank drive: $misses figures beyond their limit; refresh the drive table in benches/swbank.tcl"
    }
    if {!$missing && !$misses} {
        puts "swbank drive: every figure within its limit"
    }
    return [expr {$missing + $misses}]
}

# Run only when tclsh was given this file, not when a test sources it
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {swdrive::main $argv} misses]} {
        puts stderr $misses
        exit 1
    }
    exit [expr {$misses > 0}]
}
