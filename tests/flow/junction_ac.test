# Well junction capacitance test
package require tcltest
namespace import ::tcltest::*
configure -verbose {pass skip error} {*}$argv

set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root flow junction_ac.tcl]
set work [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] junction_ac_test_[pid]]
file mkdir $work

proc write {name text} {
    global work
    set path [file join $work $name]
    deck::write $path $text
    return $path
}

# A bank with a known capacitor from switch 1's p-well to its deep n-well and the wells' feeds
proc standin {name capacitance} {
    write $name [join [list \
        ".subckt omn_bank BK CTL SB VDD VSSPA PW1 DNW1 PW2 DNW2" \
        "C1 PW1 DNW1 $capacitance" "R1 PW1 VSSPA 20k" "R2 DNW1 VDD 20k" \
        "R3 PW2 VSSPA 20k" "R4 DNW2 VDD 20k" "C2 DNW1 VSSPA 200f" ".ends omn_bank"] \n]
}
set branch [file join $root spice omn_branch.spice]

test junction_ac-1.1 {a known 100 fF reads on top of the card} -body {
    puts "junction_ac.test: 100 fF stand-in at tt"
    lassign [junction::run [file join $work known] tt [standin known.spice 100f] $branch] inside card
    list [expr {abs($inside - $card - 100.0) < 0.5}] [expr {$card > 150 && $card < 300}]
} -result {1 1}

test junction_ac-1.2 {twice the capacitor reads twice the difference} -body {
    puts "junction_ac.test: 200 fF stand-in at tt"
    lassign [junction::run [file join $work twice] tt [standin twice.spice 200f] $branch] inside card
    expr {abs($inside - $card - 200.0) < 1.0}
} -result 1

test junction_ac-2.1 {a missing bank fails} -body {
    junction::run [file join $work missing] tt [file join $work none.spice] $branch
} -returnCodes error -match glob -result {junction_ac: no folded bank *none.spice; run make core-folded}

test junction_ac-2.2 {a branch without its junction card fails} -body {
    set bare [write bare_branch.spice ".subckt omn_branch BK CTL SB VDD VSSPA\nXbank BK CTL SB VDD VSSPA pw1 dnw1 pw2 dnw2 omn_bank\n.ends omn_branch"]
    junction::run [file join $work bare] tt [standin bare.spice 100f] $bare
} -returnCodes error -match glob -result {*bare_branch.spice: no card XJ1 from pw1 to dnw1}

test junction_ac-2.3 {a log without a figure or with a garbled one fails} -body {
    set none [write none.log "c_card_ff = 209.4"]
    set garbled [write garbled.log "c_branch_ff = nan"]
    set negative [write negative.log "c_branch_ff = -95.2"]
    list [catch {junction::figure $none branch} first] $first [catch {junction::figure $garbled branch} second] $second \
        [catch {junction::figure $negative branch} third] $third
} -match glob -result {1 {*none.log: no c_branch_ff} 1 {*garbled.log: c_branch_ff 'nan' is not a number} 1 {*negative.log: c_branch_ff is -95.2, not a capacitance}}

test junction_ac-2.4 {an unknown corner fails} -body {
    junction::run [file join $work corner] typical [standin corner.spice 100f] $branch
} -returnCodes error -match glob -result {junction_ac: no corner 'typical'*}

file delete -force $work
cleanupTests
