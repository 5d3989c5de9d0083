# Drawn cell check of the command benches
package require tcltest
namespace import ::tcltest::*
configure -verbose {pass skip error} {*}$argv

set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root benches deck.tcl]
set work [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] deck_drawn_test_[pid]]
file mkdir $work

proc write {name text} {
    global work
    set path [file join $work $name]
    file mkdir [file dirname $path]
    deck::write $path $text
    return $path
}

# A configuration with two drawn cells, one cell whose layout is taken away and one plain cell
set config [write stebra.toml [join {
    "include = \"signoff/stebra.limits.toml\"  # locked"
    "[library]"
    "cells = [\"sw\", \"pwr\","
    "         \"omn_bank\"]"
    "schematic = \"build/xschem/{cell}.spice\""
    "layout = \"build/core/{cell}.mag\""
    "[[cell]]"
    "name = \"sw\""
    "layout = \"\""
    "[[cell]]"
    "name = \"omn_bank\""
    "schematic = \"build/core_schematic/omn_bank.spice\""
    "[[bench]]"
    "name = \"ls_b1\""
    "cell = [\"sw\", \"pwr\"]"} \n]]

# The deck as deck::run writes it: signoff's netlist first, then the project's own levels
set own [write spice/stebra.spice [join {"* stebra" ".include omn_bank.spice" ".subckt stebra A" "Xbank A omn_bank" ".ends"} \n]]
write spice/omn_bank.spice [join {"* omn_bank: switched band-0 branch" ".subckt omn_bank A" "R1 A 0 1" ".ends omn_bank"} \n]

proc run_with {cells} {
    global work own
    set netlist [write run/cells.spice [join [concat [list "* The cells of bench ls_b1"] $cells] \n]]
    set deck [write run/cw1.sp [join [list "Stebra cw1" ".include $netlist" ".include $own" ".end"] \n]]
    set ::env(SIGNOFF_DIR) [file join $work run]
    set result [deck::check_drawn [dict create cells $netlist] $deck]
    unset ::env(SIGNOFF_DIR)
    return $result
}

set pwr_layout {"* pwr, extracted by the project" "* pwr" ".subckt pwr D G VC VSS" "R1 D G 1" ".ends pwr"}
set pwr_schematic {"* pwr" ".subckt pwr D G VC VSS" "R1 D G 1" ".ends pwr"}
set bank_layout {"* omn_bank, extracted by the project" "* omn_bank" ".subckt omn_bank A" "R1 A 0 1" ".ends omn_bank"}
set bank_schematic {"* omn_bank" "* omn_bank: switched band-0 branch" ".subckt omn_bank A" "R1 A 0 1" ".ends omn_bank"}
set deck::config $config

test drawn-1.1 {the drawn cells are those with a layout} -body {
    deck::drawn_cells $config
} -result {omn_bank pwr}

test drawn-1.2 {a run on both extractions passes} -body {
    puts "deck_drawn.test: checking runs with signoff's netlists"
    run_with [concat $pwr_layout $bank_layout]
} -result {}

test drawn-1.3 {a schematic run passes} -body {
    run_with [concat $pwr_schematic $bank_schematic]
} -result {}

test drawn-2.1 {a drawn cell left out of the bench's cell key, so read from spice/, fails} -body {
    run_with $pwr_layout
} -returnCodes error -match glob -result {deck: the drawn cell omn_bank was read from */spice/omn_bank.spice, not from the netlist that signoff gave*}

test drawn-2.2 {a drawn cell read from its schematic beside an extraction fails, in either order} -body {
    list [catch {run_with [concat $pwr_layout $bank_schematic]} first] $first \
        [catch {run_with [concat $bank_layout $pwr_schematic]} second] $second
} -result {1 {deck: the drawn cell omn_bank was read from its schematic, while pwr comes from its layout} 1 {deck: the drawn cell pwr was read from its schematic, while omn_bank comes from its layout}}

test drawn-2.3 {a drawn cell defined nowhere fails} -body {
    set own [write spice/empty.spice "* nothing"]
    set result [catch {run_with $bank_layout} message]
    set own [file join $work spice stebra.spice]
    list $result $message
} -match glob -result {1 {deck: the drawn cell pwr is defined nowhere in *cw1.sp}}

test drawn-3.1 {a missing configuration fails} -body {
    deck::drawn_cells [file join $work none.toml]
} -returnCodes error -match glob -result {deck: no configuration *none.toml}

test drawn-3.2 {a garbled configuration fails} -body {
    deck::drawn_cells [write garbled.toml "\[library\]\ncells = \"pwr\"\n"]
} -returnCodes error -match glob -result {deck: *garbled.toml: cells is not a list: "pwr"}

test drawn-3.3 {a missing netlist file fails} -body {
    set deck [write run/lost.sp [join [list "Stebra lost" ".include [file join $work run nothing.spice]" ".end"] \n]]
    set ::env(SIGNOFF_DIR) [file join $work run]
    catch {deck::check_drawn [dict create cells [file join $work run nothing.spice]] $deck} message
    unset ::env(SIGNOFF_DIR)
    set message
} -match glob -result {deck: no file *nothing.spice}

test drawn-3.4 {a run by hand is not checked} -body {
    unset -nocomplain ::env(SIGNOFF_DIR)
    deck::check_drawn [dict create cells [file join $work none.spice]] [file join $work none.sp]
} -result {}

file delete -force $work
cleanupTests
