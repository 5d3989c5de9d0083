# Bank well junction capacitance
# Usage: tclsh flow/junction_ac.tcl ?-bank FOLDED? ?CORNER ...?
# Reads the capacitance from switch 1's p-well to its deep n-well at 915 MHz, once on the folded
# bank inside omn_branch and once on omn_branch's junction card alone (default corner tt).

namespace eval junction {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable frequency 915e6
}
source [file join $junction::root benches deck.tcl]

proc junction::fail {message} {
    return -code error -errorcode JUNCTION "junction_ac: $message"
}

# Rewrite omn_branch with switch 1's wells as ports, and take its junction card's line
proc junction::probe {branch} {
    set text [deck::read_file $branch]
    set header {^\.subckt omn_branch BK CTL SB VDD VSSPA$}
    if {![regexp -line $header $text]} {
        fail "$branch: no .subckt omn_branch BK CTL SB VDD VSSPA"
    }
    if {![regexp -line {^\.ends omn_branch$} $text]} {
        fail "$branch: .subckt omn_branch is never closed by .ends omn_branch"
    }
    if {![regexp -line {^XJ1 pw1 dnw1 sw_pw2dn (area=\S+ perim=\S+)$} $text -> size]} {
        fail "$branch: no card XJ1 from pw1 to dnw1"
    }
    regsub -line $header $text {.subckt omn_branch_probe BK CTL SB VDD VSSPA pw1 dnw1} text
    regsub -line {^\.ends omn_branch$} $text {.ends omn_branch_probe} text
    return [list $text $size]
}

# Write the deck: each circuit drives its p-well with 1 V AC and holds its deep n-well at VDD
# through a source whose current gives the capacitance. The switches are off (CTL low, S/D at
# 0.45 VDD), as in band 1.
proc junction::deck {folder bank branch} {
    variable frequency
    variable root
    if {![file isfile $bank]} {
        fail "no folded bank $bank; run make core-folded"
    }
    lassign [probe $branch] probe size
    deck::write [file join $folder probe.spice] $probe
    set omega [expr {2 * acos(-1) * $frequency}]
    set lines [list "Well junction capacitance of switch 1" \
        ".include [file join $folder header.spice]" \
        ".include [file join $root spice sw_pw2dn.spice]" \
        ".include $bank" \
        ".include [file join $folder probe.spice]" \
        "* folded bank inside omn_branch" \
        "Vbk bk 0 0" "Vctl ctl 0 0" "Vsb sb 0 {0.45*vdd}" "Vvdd vdd 0 {vdd}" "Vvsspa vsspa 0 0" \
        "Vpw pw 0 dc 0 ac 1" "Vdnw dnw 0 {vdd}" \
        "Xbranch bk ctl sb vdd vsspa pw dnw omn_branch_probe" \
        "* omn_branch's card alone" \
        "Vpw_card pw_card 0 dc 0 ac 1" "Vdnw_card dnw_card 0 {vdd}" \
        "XJ pw_card dnw_card sw_pw2dn $size" \
        .control "set num_threads=1" "ac lin 1 $frequency $frequency" \
        "let branch = imag(i(vdnw)) / $omega * 1e15" \
        "let card = imag(i(vdnw_card)) / $omega * 1e15" \
        {echo "c_branch_ff = $&branch"} {echo "c_card_ff = $&card"} .endc .end]
    deck::write [file join $folder junction.sp] [join $lines \n]
    return junction
}

# Read one capacitance from the run's log
proc junction::figure {log name} {
    set text [deck::read_file $log]
    if {![regexp -line "^c_${name}_ff = (\\S+)\$" $text -> value]} {
        fail "$log: no c_${name}_ff"
    }
    if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]} {
        fail "$log: c_${name}_ff '$value' is not a number"
    }
    if {$value <= 0} {
        fail "$log: c_${name}_ff is $value, not a capacitance"
    }
    return $value
}

# Run one corner in the folder; returns the branch's and the card's capacitance in fF
proc junction::run {folder corner bank branch} {
    if {![dict exists $deck::corners $corner]} {
        fail "no corner '$corner' (known: [dict keys $deck::corners])"
    }
    file mkdir $folder
    deck::corner_header [dict create header [file join $folder header.spice]] [dict get $deck::corners $corner]
    set name [deck $folder $bank $branch]
    set log [deck::ngspice $folder $name]
    list [figure $log branch] [figure $log card]
}

proc junction::main {arguments} {
    variable root
    variable frequency
    set bank [file join $root build folded omn_bank.spice]
    if {[lindex $arguments 0] eq "-bank"} {
        if {[llength $arguments] < 2} {
            fail "-bank needs a file"
        }
        set bank [file normalize [lindex $arguments 1]]
        set arguments [lrange $arguments 2 end]
    }
    set corners [expr {[llength $arguments] ? $arguments : {tt}}]
    set branch [file join $root spice omn_branch.spice]
    foreach corner $corners {
        puts "junction_ac: running $corner"
        flush stdout
        lassign [run [file join $root build junction $corner] $corner $bank $branch] inside card
        puts [format "junction_ac: %s, %g MHz, switch 1 p-well to deep n-well: %.1f fF in omn_branch, %.1f fF from the card alone, %.1f fF more" \
                  $corner [expr {$frequency / 1e6}] $inside $card [expr {$inside - $card}]]
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {junction::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
