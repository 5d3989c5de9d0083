# Test of the check that drawn cells come from the cells under test
package require tcltest
namespace import ::tcltest::*
configure -verbose {pass skip error} {*}$argv

set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root benches measure measure.tcl]
source [file join $root benches deck.tcl]
set work [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] cells_test_[pid]]
file mkdir $work

# Write a cells file and a deck that includes it and perhaps a second copy
proc decks {name cells {extra {}}} {
    global work
    set path [file join $work $name.cells.spice]
    deck::write $path [join $cells \n]
    set lines [list "$name listing" ".include $path"]
    if {$extra ne {}} {
        set other [file join $work $name.extra.spice]
        deck::write $other [join $extra \n]
        lappend lines ".include $other"
    }
    deck::write [file join $work $name.sp] [join [concat $lines {"xdut a b bank" ".end"}] \n]
    return [list [file join $work $name.sp] $path]
}

set bank {".subckt bank a b" "R1 a b 1k" ".ends"}
set power {".SUBCKT pwr d g" "R1 d g 1k" ".ends"}

test cells-1.1 {cells defined once, by the cells file, in any case} -body {
    puts "cells.test: checking decks"
    lassign [decks good [concat $bank $power]] listing cells
    deck::check_cells $listing $cells {bank pwr}
} -result {}

test cells-2.1 {a second definition after the cells file fails} -body {
    lassign [decks twice $bank $bank] listing cells
    deck::check_cells $listing $cells bank
} -returnCodes error -match glob -result {deck: bank is defined 2 times in * and 1 times in *}

test cells-2.2 {a cell defined only outside the cells file fails} -body {
    lassign [decks outside $power $bank] listing cells
    deck::check_cells $listing $cells {pwr bank}
} -returnCodes error -match glob -result {deck: bank is defined 1 times in * and 0 times in *}

test cells-2.3 {a missing cells file fails} -body {
    lassign [decks missing $bank] listing cells
    file delete $cells
    deck::check_cells $listing $cells bank
} -returnCodes error -match glob -result {*no such file*}

test cells-2.4 {a name that only begins another cell's does not count} -body {
    lassign [decks prefix {".subckt bank_two a b" "R1 a b 1k" ".ends"}] listing cells
    deck::check_cells $listing $cells bank
} -returnCodes error -match glob -result {deck: bank is defined 0 times*}

file delete -force $work
cleanupTests
