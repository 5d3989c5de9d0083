# Tests of the settling script's arithmetic
package require tcltest
namespace import ::tcltest::*
configure -verbose {pass skip error} {*}$argv

set root [file normalize [file join [file dirname [info script]] .. ..]]
set argv0 {}
source [file join $root flow settling.tcl]
set work [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] settling_test_[pid]]
file mkdir $work

puts "settling.test: waits"
test settling-1.1 {a settling time becomes clocks of 32 MHz with 25% added, rounded up} -body {
    list [settling::clocks 2.5e-6] [settling::clocks 0.56e-6] [settling::clocks 0]
} -result {100 23 0}

test settling-1.2 {a negative or garbled time fails} -body {
    list [catch {settling::clocks -1e-6}] [catch {settling::clocks fast}]
} -result {1 1}

test settling-1.3 {the waits come from the RTL in the order on, off} -body {
    set path [file join $work rtl.sv]
    deck::write $path "  localparam int SETTLE_OFF_CYCLES = 100;\n  localparam int SETTLE_ON_CYCLES = 24;"
    settling::waits $path
} -result {24 100}

test settling-1.4 {an RTL without one of the waits fails} -body {
    set path [file join $work rtl.sv]
    deck::write $path "  localparam int SETTLE_ON_CYCLES = 24;"
    catch {settling::waits $path}
} -result 1

file delete -force $work
cleanupTests
