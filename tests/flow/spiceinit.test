# Kit ngspice init test
package require tcltest
namespace import ::tcltest::*
configure -verbose {pass skip error} {*}$argv

set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root benches measure measure.tcl]
source [file join $root benches deck.tcl]
unset -nocomplain env(SIGNOFF_DIR)
set work [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] spiceinit_test_[pid]]
file mkdir $work

# Write a divider deck that prints one figure
proc divider {name} {
    global work
    deck::write [file join $work $name.sp] [join {"divider" "V1 a 0 1" "R1 a b 1k" "R2 b 0 3k" \
        ".control" "set num_threads=1" "op" "print v(b)" ".endc" ".end"} \n]
}

test spiceinit-1.1 {a project run loads the kit's init and prints its modes} -body {
    puts "spiceinit.test: running the divider deck through deck::ngspice"
    divider plain
    set log [deck::ngspice $work plain]
    list [file exists [file join $work .spiceinit]] \
        [regexp -line {Compatibility modes selected: hs a} [deck::read_file $log]] \
        [regexp -line {v\(b\) = 7\.5\d*e-01} [deck::read_file $log]]
} -result {1 1 1}

test spiceinit-1.2 {a log without the mode line fails} -body {
    puts "spiceinit.test: running ngspice bare, in a folder without .spiceinit"
    set bare [file join $work bare]
    file mkdir $bare
    divider bare
    file rename [file join $work bare.sp] [file join $bare bare.sp]
    set here [pwd]
    cd $bare
    catch {exec env HOME=$bare ngspice -b bare.sp > bare.log 2>@1}
    cd $here
    deck::check_modes [file join $bare bare.log]
} -returnCodes error -match glob -result {*lacks "Compatibility modes selected: hs a"*}

test spiceinit-1.3 {a missing log fails} -body {
    deck::check_modes [file join $work nolog.log]
} -returnCodes error -match glob -result {deck: no ngspice log*}

test spiceinit-1.4 {a kit without its init fails} -body {
    set deck::pdk [file join $work nokit]
    deck::spiceinit $work
} -returnCodes error -match glob -result {deck: no kit ngspice init*}

file delete -force $work
cleanupTests
