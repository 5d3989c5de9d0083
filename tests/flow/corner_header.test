# Tests of the corner header writer

package require tcltest
namespace import ::tcltest::*
configure -verbose {pass skip error} {*}$argv

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root benches deck.tcl]
unset -nocomplain env(SIGNOFF_DIR)
set scratch [makeDirectory corner_header]
set setup [dict create header [file join $scratch header.spice]]

proc header {corner rescap} {
    deck::corner_header $::setup $corner $rescap
    return [deck::read_file [dict get $::setup header]]
}

# Count the included files whose names match a pattern
proc includes {text pattern} {
    llength [regexp -all -line -inline "^\\.include \\S*$pattern\$" $text]
}

test corner-1.1 {fast devices with high resistors and capacitors} -body {
    set text [header {ff -20 1.98 3.6} {high high}]
    list [includes $text continuous/parameters_fet_ff.spice] [includes $text parameters_res_high.spice] \
        [includes $text parameters_cap_high.spice] [includes $text rescap/res_high__cap_high.spice] \
        [includes $text corners/ff.spice] [includes $text _tt.spice] [llength [regexp -all -line -inline {^\.include} $text]] \
        [regexp -line {^\.temp -20$} $text] [regexp -line {^\.param vdd=1.98$} $text] [regexp -line {^\.param vddpa=3.6$} $text]
} -result {1 1 1 1 1 0 13 1 1 1}

test corner-1.2 {slow devices with low resistors and capacitors} -body {
    set text [header {ss 85 1.62 3.0} {low low}]
    list [includes $text parameters_fet_ss.spice] [includes $text parameters_res_low.spice] \
        [includes $text parameters_cap_low.spice] [includes $text rescap/res_low__cap_low.spice] \
        [includes $text high] [regexp -line {^\.temp 85$} $text]
} -result {1 1 1 1 0 1}

test corner-1.3 {high resistors with low capacitors, and the other way round} -body {
    set one [header {tt 27 1.8 3.3} {high low}]
    set two [header {tt 27 1.8 3.3} {low high}]
    list [includes $one parameters_res_high.spice] [includes $one parameters_cap_low.spice] [includes $one res_high__cap_low.spice] \
        [includes $two parameters_res_low.spice] [includes $two parameters_cap_high.spice] [includes $two res_low__cap_high.spice]
} -result {1 1 1 1 1 1}

test corner-1.4 {nominal passives take the typical legacy file} -body {
    set text [header {tt 27 1.8 3.3} {nom nom}]
    list [includes $text parameters_res_nom.spice] [includes $text res_typical__cap_typical.spice] [includes $text res_typical__cap_typical__lin.spice]
} -result {1 1 1}

test corner-1.5 {no seed leaves mismatch off} -body {
    set text [header {tt 27 1.8 3.3} {nom nom}]
    list [regexp -line {^\.param MC_MM_SWITCH=0$} $text] [regexp -line {^\.option seed=1$} $text]
} -result {1 1}

test corner-1.6 {a seed turns mismatch on with its own draw} -body {
    deck::corner_header $::setup {ss 85 1.62 3.0} {high high} 6
    set text [deck::read_file [dict get $::setup header]]
    list [regexp -line {^\.param MC_MM_SWITCH=1$} $text] [regexp -line {^\.option seed=6$} $text] \
        [regexp -line {^\.param MC_PR_SWITCH=0$} $text] [includes $text parameters_fet_ss.spice]
} -result {1 1 1 1}

test corner-2.8 {a garbled seed} -body {
    deck::corner_header $::setup {tt 27 1.8 3.3} {nom nom} 0x6
} -returnCodes error -match glob -result {*mismatch seed*not '0x6'*}

test corner-2.9 {a seed of zero} -body {
    deck::corner_header $::setup {tt 27 1.8 3.3} {nom nom} 0
} -returnCodes error -match glob -result {*mismatch seed*not '0'*}

test corner-2.1 {a nominal resistor with a high capacitor has no legacy file} -body {
    header {tt 27 1.8 3.3} {nom high}
} -returnCodes error -match glob -result {*no legacy rescap file*}

test corner-2.2 {a kit that is not there} -setup {
    set saved $deck::pdk
    set deck::pdk /nokit
} -body {
    header {tt 27 1.8 3.3} {nom nom}
} -cleanup {
    set deck::pdk $saved
} -returnCodes error -match glob -result {*no kit file /nokit/*}

test corner-2.3 {an unknown process} -body {
    header {nokit 27 1.8 3.3} {nom nom}
} -returnCodes error -match glob -result {*no transistor corner 'nokit'*}

test corner-2.4 {a corner without its supplies} -body {
    header {tt 27 1.8} {nom nom}
} -returnCodes error -match glob -result {*is {process temp vdd vddpa}*}

test corner-2.5 {a garbled temperature} -body {
    header {tt hot 1.8 3.3} {nom nom}
} -returnCodes error -match glob -result {*'hot'*not a number*}

test corner-2.6 {an unknown resistor corner} -body {
    header {tt 27 1.8 3.3} {typical typical}
} -returnCodes error -match glob -result {*no resistor or capacitor corner 'typical'*}

test corner-2.7 {the sign-off tool's own header is left alone} -setup {
    set env(SIGNOFF_DIR) $scratch
} -body {
    header {tt 27 1.8 3.3} {nom nom}
} -cleanup {
    unset env(SIGNOFF_DIR)
} -returnCodes error -match glob -result {*sign-off tool writes the header*}

removeDirectory corner_header
cleanupTests
