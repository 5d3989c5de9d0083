# Folded extraction test
package require tcltest
namespace import ::tcltest::*
configure -verbose {pass skip error} {*}$argv

set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root flow fold.tcl]
set work [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] fold_test_[pid]]
file mkdir $work

proc write {name text} {
    global work
    set path [file join $work $name]
    set channel [open $path w]
    puts $channel $text
    close $channel
    return $path
}

# The folded transistor lines of a result, as lists of words
proc transistors {result} {
    lmap line [split [dict get $result text] \n] {
        expr {[regexp {nf=} $line] ? [regexp -all -inline {\S+} $line] : [continue]}
    }
}

# One schematic transistor of three fingers; the middle finger is turned round
set schematic [write amp.spice [join {
    "* amp"
    ".subckt amp D G S B"
    "XM1 D G S B sky130_fd_pr__nfet_01v8 L=0.15 W=15 nf=3 ad='W*0.29' mult=1 m=1"
    "XR1 D G B sky130_fd_pr__res_high_po W=0.35 L=19"
    ".ends"} \n]]
set extracted [write amp_ext.spice [join {
    "* amp, extracted by Magic"
    ".subckt amp D G S B"
    "X0 D G S B sky130_fd_pr__nfet_01v8 ad=1 pd=3 as=2 ps=4 w=5 l=0.15"
    "X1 S G D B sky130_fd_pr__nfet_01v8 ad=5 pd=7"
    "+ as=6 ps=8 w=5 l=0.15"
    "X2 D G S B sky130_fd_pr__nfet_01v8 ad=9 pd=11 as=10 ps=12 w=5 l=0.15"
    "X3 D G B sky130_fd_pr__res_high_po_0p35 l=19"
    "Cw0 D S 1.5e-15"
    "Cw1 G B 2.5e-16"
    ".ends amp"} \n]]

test fold-1.1 {three fingers fold into one instance with W, nf and the junctions of each side} -body {
    puts "fold.test: folding three fingers, one turned round"
    set result [fold::fold amp $extracted $schematic]
    list [transistors $result] [dict get $result fingers] [dict get $result devices] [dict get $result apart]
} -result {{{xm1 D G S B sky130_fd_pr__nfet_01v8 ad=16 as=17 pd=22 ps=23 w=15 l=0.15 nf=3}} 3 1 0}

test fold-1.2 {every other line and every capacitor is kept} -body {
    set text [dict get [fold::fold amp $extracted $schematic] text]
    list [regexp -line {^X3 D G B sky130_fd_pr__res_high_po_0p35 l=19$} $text] \
        [regexp -line {^Cw0 D S 1.5e-15$} $text] [regexp -line {^Cw1 G B 2.5e-16$} $text] \
        [regexp -line {^\.subckt amp D G S B$} $text] [regexp -line {^\.ends amp$} $text]
} -result {1 1 1 1 1}

# Two parallel transistors in a subcircuit, named as signoff flattens them
set parallel [write pair.spice [join {
    ".subckt pair A B VSS"
    "X1 A B VSS half"
    ".ends"
    ".subckt half D S B"
    "XM1 D n S B sky130_fd_pr__nfet_01v8 L=0.15 W=10 nf=2"
    "XM2 D n S B sky130_fd_pr__nfet_01v8 L=0.15 W=10 nf=2"
    ".ends"} \n]]
set parallel_ext [write pair_ext.spice [join {
    ".subckt pair A B VSS"
    "X0 A x1_n B VSS sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=2 ps=2 w=5 l=0.15"
    "X1 B x1_n A VSS sky130_fd_pr__nfet_01v8 ad=4 pd=4 as=8 ps=8 w=5 l=0.15"
    "X2 A x1_n B VSS sky130_fd_pr__nfet_01v8 ad=16 pd=16 as=32 ps=32 w=5 l=0.15"
    "X3 A x1_n B VSS sky130_fd_pr__nfet_01v8 ad=64 pd=64 as=128 ps=128 w=5 l=0.15"
    ".ends"} \n]]

test fold-2.1 {parallel transistors of a subcircuit each take their own fingers} -body {
    puts "fold.test: folding four fingers into two parallel transistors of an instance"
    transistors [fold::fold pair $parallel_ext $parallel]
} -result {{x1_xm1 A x1_n B VSS sky130_fd_pr__nfet_01v8 ad=9 as=6 pd=9 ps=6 w=10 l=0.15 nf=2} {x1_xm2 A x1_n B VSS sky130_fd_pr__nfet_01v8 ad=80 as=160 pd=80 ps=160 w=10 l=0.15 nf=2}}

# A finger of another width and one of another length on the same nets
set odd [write odd_ext.spice [join {
    ".subckt amp D G S B"
    "X0 D G S B sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=5 l=0.15"
    "X1 D G S B sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=3 l=0.15"
    "X2 D G S B sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=5 l=0.15"
    "X3 D G S B sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=5 l=0.5"
    "X4 D G S B sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=5 l=0.15"
    ".ends"} \n]]

test fold-3.1 {fingers of another width or length stay apart} -body {
    puts "fold.test: fingers of unequal width and length"
    set result [fold::fold amp $odd $schematic]
    set text [dict get $result text]
    list [lindex [transistors $result] 0 end-2] [lindex [transistors $result] 0 end] [dict get $result apart] \
        [regexp -line {^X1 D G S B sky130_fd_pr__nfet_01v8 .* w=3 l=0.15$} $text] \
        [regexp -line {^X3 D G S B sky130_fd_pr__nfet_01v8 .* w=5 l=0.5$} $text]
} -result {w=15 nf=3 2 1 1}

test fold-3.2 {a transistor short of fingers fails} -body {
    set short [write short_ext.spice [join {
        ".subckt amp D G S B"
        "X0 D G S B sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=5 l=0.15"
        "X1 D G S B sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=5 l=0.15"
        ".ends"} \n]]
    fold::fold amp $short $schematic
} -returnCodes error -match glob -result {*xm1 needs 3 fingers of 5 um on d g s b; 2 are left}

test fold-3.3 {a finger on other nets is not taken} -body {
    set moved [write moved_ext.spice [join {
        ".subckt amp D G S B"
        "X0 D G S B sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=5 l=0.15"
        "X1 D G D B sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=5 l=0.15"
        "X2 D G S B sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=5 l=0.15"
        ".ends"} \n]]
    fold::fold amp $moved $schematic
} -returnCodes error -match glob -result {*xm1 needs 3 fingers*; 2 are left}

test fold-4.1 {a missing extraction fails} -body {
    fold::fold amp [file join $work none.spice] $schematic
} -returnCodes error -match glob -result {fold: no file *none.spice}

test fold-4.2 {a missing schematic fails} -body {
    fold::fold amp $extracted [file join $work none.spice]
} -returnCodes error -match glob -result {*none.spice: no such file}

test fold-4.3 {a garbled finger fails} -body {
    set garbled [write garbled_ext.spice [join {
        ".subckt amp D G S B"
        "X0 D G S B sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=x ps=1 w=5 l=0.15"
        ".ends"} \n]]
    fold::fold amp $garbled $schematic
} -returnCodes error -match glob -result {*X0 as: 'x' is not a number}

test fold-4.4 {a finger without its junctions fails} -body {
    set bare [write bare_ext.spice [join {
        ".subckt amp D G S B"
        "X0 D G S B sky130_fd_pr__nfet_01v8 w=5 l=0.15"
        ".ends"} \n]]
    fold::fold amp $bare $schematic
} -returnCodes error -match glob -result {*X0 has no ad}

test fold-4.5 {an extraction without the cell or its end fails} -body {
    set other [write other_ext.spice ".subckt other A B\n.ends"]
    set open [write open_ext.spice ".subckt amp D G S B\nX0 D G S B sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=5 l=0.15"]
    list [catch {fold::fold amp $other $schematic} first] $first [catch {fold::fold amp $open $schematic} second] $second
} -match glob -result {1 {*no .subckt amp} 1 {*never closed by .ends}}

test fold-4.6 {a schematic transistor with m fails} -body {
    set copies [write copies.spice ".subckt amp D G S B\nXM1 D G S B sky130_fd_pr__nfet_01v8 L=0.15 W=15 nf=3 m=2\n.ends"]
    fold::fold amp $extracted $copies
} -returnCodes error -match glob -result {*xm1 has m=2; repeat the instance instead}

# A switch in its own wells, as the bank draws it: the p-well to deep n-well term goes
set switch [write switch.spice [join {
    ".subckt switch D S G PW DNW VSS"
    "XM1 D G S PW sky130_fd_pr__nfet_01v8 L=0.15 W=10 nf=2"
    ".ends"} \n]]
set switch_ext [write switch_ext.spice [join {
    ".subckt switch D S G PW DNW VSS"
    "X0 D G S PW sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=5 l=0.15"
    "X1 S G D PW sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=5 l=0.15"
    "Cw0 DNW PW 9.5e-14"
    "Cw1 DNW VSS 1.15e-13"
    "Cw2 D PW 1e-14"
    ".ends"} \n]]

test fold-6.1 {the capacitor between a p-well and its deep n-well is left out, the others kept} -body {
    puts "fold.test: leaving out the p-well to deep n-well capacitor"
    set result [fold::fold switch $switch_ext $switch {pw:dnw}]
    set text [dict get $result text]
    list [dict get $result capacitors] [dict get $result dropped] [format %.3g [dict get $result dropped_farad]] \
        [regexp -line {^Cw0 } $text] [regexp -line {^Cw1 DNW VSS 1.15e-13$} $text] [regexp -line {^Cw2 D PW 1e-14$} $text]
} -result {2 1 9.5e-14 0 1 1}

test fold-6.2 {without a junction every capacitor stays} -body {
    set result [fold::fold switch $switch_ext $switch]
    list [dict get $result capacitors] [dict get $result dropped]
} -result {3 0}

test fold-6.3 {a junction with no capacitor fails} -body {
    fold::fold switch $switch_ext $switch {PW:VSS2}
} -returnCodes error -match glob -result {*switch_ext.spice: no capacitor between PW and VSS2}

test fold-6.4 {a junction whose p-well is no transistor's body fails} -body {
    fold::fold switch $switch_ext $switch {DNW:PW}
} -returnCodes error -match glob -result {fold: junction DNW:PW: DNW is the body of no transistor}

test fold-6.5 {a junction that is not a pair of nets fails} -body {
    fold::fold switch $switch_ext $switch {PW}
} -returnCodes error -result {fold: junction 'PW' is not PWELL:DNWELL}

test fold-6.6 {a garbled capacitor value on a junction fails} -body {
    set garbled [write garbled_cap_ext.spice [join {
        ".subckt switch D S G PW DNW VSS"
        "X0 D G S PW sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=5 l=0.15"
        "X1 S G D PW sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=5 l=0.15"
        "Cw0 DNW PW 95fF"
        ".ends"} \n]]
    fold::fold switch $garbled $switch {PW:DNW}
} -returnCodes error -match glob -result {*Cw0: '95fF' is not a number}

test fold-5.1 {the command writes the folded netlist and reports it} -body {
    puts "fold.test: running flow/fold.tcl as a command"
    set out [file join $work out amp.spice]
    set report [exec [info nameofexecutable] [file join $root flow fold.tcl] amp $extracted $schematic $out]
    list $report [llength [split [string trim [fold::read_file $out]] \n]]
} -match glob -result {{fold: amp: 3 fingers into 1 transistors, 0 fingers apart, 2 capacitors kept; wrote *amp.spice} 7}

test fold-5.3 {the command reports the capacitors it leaves out} -body {
    puts "fold.test: running flow/fold.tcl with a junction"
    set out [file join $work out switch.spice]
    set report [exec [info nameofexecutable] [file join $root flow fold.tcl] switch $switch_ext $switch $out PW:DNW]
    list $report [regexp -line {^\* 1 p-well to deep n-well capacitors left out \(95.0 fF\)} [fold::read_file $out]]
} -match glob -result {{fold: switch: 2 fingers into 1 transistors, 0 fingers apart, 2 capacitors kept, 1 left out between p-well and deep n-well (95.0 fF, in the junction cards); wrote *switch.spice} 1}

test fold-5.2 {the command fails on a missing file} -body {
    exec [info nameofexecutable] [file join $root flow fold.tcl] amp [file join $work none.spice] $schematic [file join $work out x.spice]
} -returnCodes error -match glob -result {fold: no file *}

file delete -force $work
cleanupTests
