# Whole amplifier from its own operating point, at every corner, in both bands, into several loads
# Usage: tclsh flow/op_points.tcl [-corners "tt ss_hot ss_cold ff_cold"] [-bands "0 1"] [-stop 20e-9]
set sweeps_here [file dirname [file normalize [info script]]]
source [file join $sweeps_here sweep_leads.tcl]

namespace eval points {
    variable corners $sweeps::corners
    # Port loads: the name in the table, then the SPICE lines from RFOUT
    variable loads {
        {50 ohm} {{Rload rfout 0 50}}
        {19 ohm + 5 pF} {{Rload rfout nload 19} {Cload nload 0 5p}}
        {10 ohm + 2 nH} {{Rload rfout nload 10} {Lload nload 0 2n}}
        {100 ohm // 2 pF} {{Rload rfout 0 100} {Cload rfout 0 2p}}
        {500 ohm} {{Rload rfout 0 500}}
    }
    variable bands {0 915e6 1 1750e6}
}

# Say how ngspice found the operating point, from its log
proc points::op_method {text} {
    if {![regexp {Compatibility modes selected} $text]} {
        error "op_points: not an ngspice log"
    }
    if {[regexp {Transient op started} $text]} {
        return [expr {[regexp {Transient op finished successfully} $text] ? "transient op" : "failed"}]
    }
    foreach {start failed name} {
        {Starting source stepping} {source stepping failed} {source stepping}
        {Starting true gmin stepping} {True gmin stepping failed} {gmin stepping}
        {Starting dynamic gmin stepping} {Dynamic gmin stepping failed} {gmin stepping}
    } {
        if {[regexp $start $text]} {
            return [expr {[regexp $failed $text] ? "failed" : $name}]
        }
    }
    return "direct"
}

# Say how far the transient got: "ran" or the reason it stopped
proc points::transient_result {text} {
    if {[regexp -line {^.*[Tt]imestep too small.*$} $text line]} {
        return "stopped: [string trim $line]"
    }
    if {[regexp -line {^(Error|ERROR)\M.*$} $text line]} {
        return "stopped: [string trim $line]"
    }
    if {[regexp -line {^\s*pout_v\s*=\s*(\S+)} $text -> value] && [string is double -strict $value]} {
        return ran
    }
    return "stopped: no result"
}

# Run one corner, band and load; return its row
proc points::run {setup corner band load lines stop} {
    variable bands
    set f0 [dict get $bands $band]
    set vdd [lindex [dict get $points::corners $corner] 0 2]
    set name op_b${band}_[regsub -all {[^a-z0-9]+} [string tolower $load] _]
    set step [expr {1.0 / ($f0 * 64)}]

    # Drive at -3 dBm available from 50 ohm, and take the output's peak in the last 5 ns
    set amplitude [expr {2 * sqrt(2 * 50 * 1e-3 * pow(10, -3 / 10.0))}]
    set body [concat [deck::pins $band $vdd] [list \
                          "Vsource rfin_s 0 dc 0 sin(0 $amplitude $f0)" "Rsource rfin_s rfin 50"] $lines \
                  [list ".tran $step $stop" ".meas tran pout_v max v(rfout) from=[expr {$stop - 5e-9}] to=$stop" \
                       ".control" "set num_threads=1" ".endc"]]
    set status [catch {deck::run $setup $name [join $body \n]} message]
    set log [file join [dict get $setup folder] $name.log]
    if {![file isfile $log]} {
        error "op_points: no log for $name ($message)"
    }
    set text [deck::read_file $log]
    set method [op_method $text]
    set result [transient_result $text]
    if {$status && $result eq "ran"} {
        set result "stopped: $message"
    }
    set peak -
    if {$result eq "ran"} {
        regexp -line {^\s*pout_v\s*=\s*(\S+)} $text -> peak
        set peak [format %.3f $peak]
    }
    puts "op_points: $corner, band $band, $load: operating point $method, transient $result"
    return [list $corner $band $load $method $result $peak]
}

proc points::main {arguments} {
    variable corners
    variable loads
    array set option {-corners {tt ss_hot ss_cold ff_cold} -bands {0 1} -stop 20e-9}
    array set option $arguments
    set views [deck::views_text [deck::views]]
    deck::say_views $views
    set stamp [sweeps::stamp]

    # Run every corner, band and load
    set rows {}
    set failures 0
    foreach corner $option(-corners) {
        if {![dict exists $corners $corner]} {
            error "op_points: no corner '$corner'"
        }
        lassign [dict get $corners $corner] values rescap
        set setup [deck::own_setup [file join $sweeps::root build op_points $corner] $values $rescap]
        foreach band $option(-bands) {
            foreach {load lines} $loads {
                set row [run $setup $corner $band $load $lines $option(-stop)]
                if {[lindex $row 3] ne "direct" || [lindex $row 4] ne "ran"} {
                    incr failures
                }
                lappend rows $row
            }
        }
    }

    # Record the table
    set text [join [list "## Operating point with reactive port loads" "" \
        "The whole amplifier in a plain transient from its own operating point (no .ic, no uic), with the" \
        "bench fixture's leads and 50 ohm pin drives, PD low, -3 dBm available at the band centre from" \
        "50 ohm, and the load named at RFOUT. The operating point column says how ngspice found it:" \
        "directly, or only by gmin stepping, source stepping or a transient operating point. The output's" \
        "peak is taken over the last 5 ns of the run, at the sign-off corners. Views of the drawn cells:" \
        "$views." "" \
        "Run: \`tclsh flow/op_points.tcl\` on $stamp, [expr {1e9 * $option(-stop)}] ns a run." "" \
        [sweeps::table {Corner Band Load {Operating point} Transient {Output peak (V)}} $rows]] \n]
    sweeps::record $sweeps::doc op_points $text
    puts "op_points: [llength $rows] runs, $failures not direct or not run through, in $sweeps::doc"
    if {$failures} {
        error "$failures runs did not find their operating point directly or stopped"
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {points::main $argv} message]} {
        puts stderr "op_points: $message"
        exit 1
    }
}
