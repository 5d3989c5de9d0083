# Paused ngspice runs
package require tcltest
namespace import ::tcltest::*
configure -verbose {pass skip error} {*}$argv

set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root benches measure measure.tcl]
source [file join $root benches deck.tcl]
unset -nocomplain env(SIGNOFF_DIR)
set work [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] deck_pause_test_[pid]]
file mkdir $work

# Write an RC deck that runs to 11 ns in 0.1 ns steps, with an optional stop condition
proc rc {name {condition {}}} {
    global work
    set lines [list "rc" "V1 a 0 sin(0 1 130meg)" "R1 a b 1k" "C1 b 0 1p" "Bclock clock 0 v=time" \
                   .control "set num_threads=1" "set wr_singlescale" "set wr_vecnames"]
    if {$condition ne {}} {
        lappend lines "stop when $condition"
    }
    lappend lines "tran 0.1n 11n 0 0.1n" "wrdata $name.txt v(b)" .endc .end
    deck::write [file join $work $name.sp] [join $lines \n]
}

# The deck's own grid has points at 9.828 and 9.928 ns; a condition on the time itself would add
# one at 9.9 ns
test deck-pause-1.1 {a run paused by its condition passes and ends at the next point of its own grid} -body {
    puts "deck_pause.test: running the RC deck paused at 9.9 ns"
    rc paused {v(clock) > 9.9e-9}
    deck::ngspice $work paused 1
    set time [measure::vector [measure::read_wrdata [file join $work paused.txt]] time]
    list [format %.4g [lindex $time end]] [format %.4g [lindex $time end-1]]
} -result {9.928e-09 9.828e-09}

test deck-pause-1.2 {the same pause fails a run that was not meant to pause} -body {
    puts "deck_pause.test: running the paused RC deck as a plain run"
    rc unexpected {v(clock) > 9.9e-9}
    deck::ngspice $work unexpected
} -returnCodes error -match glob -result {deck: ngspice failed on unexpected (*interrupted)*}

test deck-pause-1.3 {a run that never meets its condition fails} -body {
    puts "deck_pause.test: running the RC deck with a condition past its end"
    rc never {v(clock) > 20e-9}
    deck::ngspice $work never 1
} -returnCodes error -match glob -result {deck: never never met its stop condition*}

test deck-pause-1.4 {a run without a stop condition still fails when it pauses nothing} -body {
    puts "deck_pause.test: running the RC deck without a condition, paused expected"
    rc plain
    deck::ngspice $work plain 1
} -returnCodes error -match glob -result {deck: plain never met its stop condition*}

test deck-pause-1.5 {a missing deck fails even when a pause is expected} -body {
    deck::ngspice $work missing 1
} -returnCodes error -match glob -result {deck: ngspice failed on missing*}

file delete -force $work
cleanupTests
