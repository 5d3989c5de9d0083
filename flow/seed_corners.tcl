# Large-signal runs of chosen mismatch seeds at chosen corners
# Usage: tclsh flow/seed_corners.tcl [-seeds "2 5"] [-corners "ss_hot ff_cold"] [-bands "0 1"] [-note "why these seeds"]
set sweeps_here [file dirname [file normalize [info script]]]
source [file join $sweeps_here sweep_leads.tcl]

namespace eval seeds {
    variable corners $sweeps::corners
    variable figures {comp_db pae_pct vstress_v p1db_out_dbm p_vdd_mw p_vddpa_mw}
}

# Lay out one run's folder: header with the seed's draw, leaf netlists, the bank and the kit's init
proc seeds::prepare {name corner seed} {
    variable corners
    if {![dict exists $corners $corner]} {
        error "seed_corners: no corner '$corner'"
    }
    lassign [dict get $corners $corner] values rescap
    set folder [file join $sweeps::root build seed_corners $name]
    file delete -force $folder
    return [deck::own_setup $folder $values $rescap $seed]
}

# Take the seed's quiescent power at the corner, as the quiescent bench does
proc seeds::quiescent {setup vdd} {
    set log [deck::run $setup quiescent [join [concat [deck::pins 0 $vdd] {
        "Rsource rfin 0 50" "Rload rfout 0 50" ".tran 1n 500n"
        ".meas tran pvdd avg par('-v(vdd)*i(vsvdd)') from=400n to=500n"
        ".meas tran pvddpa avg par('-v(vddpa)*i(vsvddpa)') from=400n to=500n"
        ".control" "set num_threads=1" ".endc"}] \n]]
    set text [deck::read_file [file join [dict get $setup folder] quiescent.log]]
    set result {}
    foreach name {pvdd pvddpa} {
        if {![regexp -line "^$name\\s*=\\s*(\\S+)" $text -> value] || ![string is double -strict $value]} {
            error "seed_corners: no $name in the quiescent run of [dict get $setup folder]"
        }
        lappend result [expr {1e3 * $value}]
    }
    return $result
}

# Start the large-signal bench on a prepared folder, through the interface that sign-off gives it
proc seeds::start {setup band vdd} {
    set folder [dict get $setup folder]
    set command [list env SIGNOFF_DIR=$folder SIGNOFF_HEADER=[dict get $setup header] \
                     SIGNOFF_NETLIST=[dict get $setup cells] SIGNOFF_VDD=$vdd \
                     [info nameofexecutable] [file join $sweeps::root benches ls.tcl] $band]
    return [open [concat | $command [list 2>@1]] r]
}

# Read the figures that the bench printed; fail on a missing one
proc seeds::figures {folder} {
    variable figures
    set text [deck::read_file [file join $folder ls.out]]
    set result {}
    foreach name $figures {
        if {![regexp -line "^$name = (\\S+)$" $text -> value] || ![string is double -strict $value]} {
            error "seed_corners: no $name in [file join $folder ls.out]"
        }
        dict set result $name $value
    }
    return $result
}

proc seeds::main {arguments} {
    variable corners
    array set option {-seeds {2 5} -corners {ss_hot ff_cold} -bands {0 1} -jobs 2
        -note "2 and 5 gave the highest and the lowest quiescent power of the 12 samples at tt (schematic), 48.00 and 41.61 mW."}
    array set option $arguments
    set views [deck::views_text [deck::views]]
    deck::say_views $views
    set stamp [sweeps::stamp]

    # List the runs and take each seed's quiescent power
    set runs {}
    foreach corner $option(-corners) {
        foreach seed $option(-seeds) {
            foreach band $option(-bands) {
                set name ${corner}_seed${seed}_b$band
                set setup [prepare $name $corner $seed]
                if {![info exists idle($corner,$seed)]} {
                    set idle($corner,$seed) [quiescent $setup [lindex [dict get $corners $corner] 0 2]]
                    puts [format "seed_corners: %s, seed %d: quiescent %.2f + %.2f mW" $corner $seed {*}$idle($corner,$seed)]
                }
                set power $idle($corner,$seed)
                lappend runs [list $name $corner $seed $band $setup $power]
            }
        }
    }

    # Run the large-signal bench, a few at a time
    set rows {}
    set errors {}
    for {set i 0} {$i < [llength $runs]} {incr i $option(-jobs)} {
        set batch [lrange $runs $i [expr {$i + $option(-jobs) - 1}]]
        set channels {}
        foreach run $batch {
            lassign $run name corner seed band setup
            puts "seed_corners: ls_b$band at $corner, seed $seed"
            lappend channels [start $setup $band [lindex [dict get $corners $corner] 0 2]]
        }
        foreach channel $channels run $batch {
            deck::write [file join [dict get [lindex $run 4] folder] ls.out] [read $channel]
            if {[catch {close $channel} message]} {
                lappend errors "[lindex $run 0]: $message"
            }
        }
        foreach run $batch {
            lassign $run name corner seed band setup power
            set folder [dict get $setup folder]
            if {[catch {figures $folder} result]} {
                puts "seed_corners: $name failed; see [file join $folder ls.out]"
                lappend rows [list $corner $seed $band {*}[lmap p $power {format %.2f $p}] failed - - - - - -]
                continue
            }
            dict with result {}
            puts [format "seed_corners: %s: comp %.3f dB, PAE %.2f%%, vstress %.4f V, P1dB %.2f dBm" \
                      $name $comp_db $pae_pct $vstress_v $p1db_out_dbm]
            lappend rows [list $corner $seed $band {*}[lmap p $power {format %.2f $p}] ok \
                              [format %.3f $comp_db] [format %.2f $pae_pct] [format %.4f $vstress_v] \
                              [format %.2f $p1db_out_dbm] [format %.1f $p_vdd_mw] [format %.1f $p_vddpa_mw]]
        }
    }

    # Record the table
    set text [join [list "## Mismatch seeds at the corners" "" \
        "The large-signal bench (\`benches/ls.tcl\`, as sign-off runs it) on chosen mismatch samples at" \
        "sign-off corners, with the drawn cells' views $views. A seed is the sign-off tool's sample number: the kit's mismatch with" \
        "\`.option seed\` set to it, the same draw as the quiescent row's sample of that number on the same" \
        "circuit. The quiescent columns are the seed's own idle power at the corner; the DC columns are" \
        "taken at 14 dBm output." "" \
        "Seeds: $option(-note)" "" \
        "Run: \`tclsh flow/seed_corners.tcl -seeds \"$option(-seeds)\" -corners \"$option(-corners)\"\` on $stamp." "" \
        [sweeps::table {Corner Seed Band {Quiescent VDD (mW)} {Quiescent VDDPA (mW)} Run {Compression at 14 dBm (dB)} \
                            {PAE (%)} {Stress, 1.8 V (V)} {P1dB out (dBm)} {DC VDD at 14 dBm (mW)} {DC VDDPA at 14 dBm (mW)}} $rows]] \n]
    sweeps::record $sweeps::doc seed_corners $text
    puts "seed_corners: [llength $rows] rows in $sweeps::doc"
    if {[llength $errors]} {
        error "runs that failed: [join $errors {; }]"
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {seeds::main $argv} message]} {
        puts stderr "seed_corners: $message"
        exit 1
    }
}
