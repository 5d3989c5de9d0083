# Switch settling after a band change
# Usage: tclsh flow/settling.tcl [-corners "ss_hot ss_cold tt"]
set sweeps_here [file dirname [file normalize [info script]]]
source [file join $sweeps_here sweep_leads.tcl]

namespace eval settling {
    variable corners $sweeps::corners
    # every switch S/D and gate node of both networks, and the switch drivers' outputs
    variable nodes {
        v(xdut.xbank.xbank.n1) v(xdut.xbank.xbank.n2) v(xdut.xbank.xbank.n3) v(xdut.ximn.nb1) v(xdut.ximn.nb2)
        v(xdut.g_out) v(xdut.sb_out) v(xdut.g_in) v(xdut.sb_in)
    }
    variable period 31.25e-9
    variable margin 1.25
    # The switches need their bias within 100 mV when the bias returns; the S/D nodes go on
    # settling through the bias's own start of 1.2-2 us.
    variable tolerance 0.1
    variable edge 100e-9
    variable stop 8e-6
}

# Run one band change at a corner from the sequencer released in band `from`
proc settling::run {corner from} {
    variable corners
    variable nodes
    variable edge
    variable stop
    if {![dict exists $corners $corner] || $from ni {0 1}} {
        error "settling: no corner '$corner' or band '$from'"
    }
    lassign [dict get $corners $corner] values rescap
    set vdd [lindex $values 2]
    set folder [file join $sweeps::root build settling ${corner}_from_b$from]
    file delete -force $folder
    set setup [deck::own_setup $folder $values $rescap]

    # Step BAND with the sequencer released in the old band and no drive
    set pins [lreplace [deck::pins $from $vdd] 0 0 \
                  "Vband band_s 0 pwl(0 [expr {$from * $vdd}] $edge [expr {$from * $vdd}] [expr {$edge + 1e-9}] [expr {(1 - $from) * $vdd}])"]
    set vectors [concat $nodes v(xdut.omn_on) v(xdut.mute)]
    set data [deck::transient $setup settle [concat $pins [list "Rsource rfin 0 50" "Rload rfout 0 50"]] \
                  $vectors "tran 2n $stop"]
    set time [measure::vector $data time]
    lassign [measure::clip $time [measure::vector $data v(xdut.omn_on)] $edge $stop] times code
    set t_code [measure::crossing $times $code [expr {$vdd / 2}]]
    lassign [measure::clip $time [measure::vector $data v(xdut.mute)] $t_code $stop] times mute
    set t_release [measure::crossing $times $mute [expr {$vdd / 2}]]

    # Take the slowest node while the bias is muted, against its level at the end of the run
    # The bias's restart couples into the input branch through its MIM and decays again through
    # the same resistors; that is no part of the switches' settling, so the window ends at the
    # mute's release.
    set worst {}
    foreach node $nodes {
        lassign [measure::clip $time [measure::vector $data $node] [lindex $time 0] $t_release] times wave
        set final [lindex [measure::vector $data $node] end]
        set time_settled [measure::settled_at $times $wave $t_code $final $settling::tolerance]
        if {$worst eq {} || $time_settled > [lindex $worst 1]} {
            set worst [list $node $time_settled]
        }
    }
    lassign $worst node time_settled
    puts [format "settling: %s from band %d: code changed %.0f ns after BAND, %s within 100 mV %.3f us later, mute released after %.3f us" \
              $corner $from [expr {1e9 * ($t_code - $edge)}] $node [expr {1e6 * $time_settled}] [expr {1e6 * ($t_release - $t_code)}]]
    return [list [expr {$t_code - $edge}] $node $time_settled]
}

# Clocks of 32 MHz for a settling time with the margin
proc settling::clocks {time} {
    variable period
    variable margin
    if {![string is double -strict $time] || $time < 0} {
        error "settling: '$time' is not a settling time"
    }
    return [expr {int(ceil($margin * $time / $period - 1e-9))}]
}

# Read the sequencer's waits from the RTL
proc settling::waits {path} {
    set text [deck::read_file $path]
    foreach name {SETTLE_ON_CYCLES SETTLE_OFF_CYCLES} {
        if {![regexp "localparam int $name = (\\d+);" $text -> value]} {
            error "settling: no $name in $path"
        }
        lappend waits $value
    }
    return $waits
}

proc settling::main {arguments} {
    array set option {-corners {ss_hot ss_cold tt}}
    array set option $arguments
    set views [deck::views_text [deck::views]]
    deck::say_views $views
    set stamp [sweeps::stamp]
    set rows {}
    set need {0 0}
    foreach corner $option(-corners) {
        foreach from {1 0} {
            lassign [run $corner $from] code_delay node time_settled
            set switches [expr {$from ? "on (band 0)" : "off (band 1)"}]
            set clocks [clocks $time_settled]
            lappend rows [list $corner $switches [format %.0f [expr {1e9 * $code_delay}]] "`$node`" \
                              [format %.3f [expr {1e6 * $time_settled}]] $clocks]
            if {[string match ss_* $corner]} {
                set index [expr {$from ? 0 : 1}]
                lset need $index [expr {max([lindex $need $index], $clocks)}]
            }
        }
    }
    lassign [waits [file join $sweeps::root rtl stebra_ctrl.sv]] wait_on wait_off
    set verdict [expr {$wait_on >= [lindex $need 0] && $wait_off >= [lindex $need 1] ? "cover" : "do not cover"}]
    set text [join [list "## Switch settling after a band change" "" \
        "\`make settling\` ($stamp) steps BAND with the sequencer released in the other band and no drive, at each" \
        "corner with the kit's ngspice init, and times every switch S/D and gate node of both networks from the" \
        "switch code's change to the last time, before the mute's release, that it comes within 100 mV of its level" \
        "at the end of the run. The switch drivers and the input switch are schematic, and the drawn cells are" \
        "$views. The wait adds 25% and counts clocks of 32 MHz." \
        "A node that is not within 100 mV at the release fails the run." "" \
        [sweeps::table {Corner Switches "Code after BAND (ns)" "Slowest node" "Within 100 mV (us)" "Wait (clocks)"} $rows] "" \
        "At the slow corners the waits come to [lindex $need 0] clocks when the switches turn on and [lindex $need 1] when they" \
        "turn off. The sequencer waits $wait_on and $wait_off clocks (\`rtl/stebra_ctrl.sv\`), so its waits $verdict them."] \n]
    sweeps::record $sweeps::doc settling $text
    puts "settling: recorded in $sweeps::doc"
    if {$verdict ne "cover"} {
        exit 1
    }
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    settling::main $argv
}
