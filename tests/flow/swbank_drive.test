# Tests of the swbank drive comparison
package require tcltest
namespace import ::tcltest::*
configure -verbose {pass skip error} {*}$argv

set root [file normalize [file join [file dirname [info script]] .. ..]]
set argv0 {}
source [file join $root flow swbank_drive.tcl]
set scratch [makeDirectory swbank_drive]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance ? "ok" : "$value, not $expected"}
}

proc write {path text} {
    file mkdir [file dirname $path]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

# A drive table as swbank.tcl writes it
set table {set drive {
    tt      {0 {75.0572 57.2895 14.8692} 1 {81.376 26.4934 15.2199}}
    ss_hot  {0 {63.9519 54.3191 11.3736} 1 {69.9341 34.234 10.951}}
    ss_cold {0 {71.5979 56.649 8.93292} 1 {82.6952 36.6099 4.62289}}
    ff_cold {0 {83.9695 55.2056 16.691} 1 {84.834 16.924 7.97658}}
}
}

# One ls run folder as signoff sim leaves it
proc run_folder {runs corner band log {view extracted}} {
    set folder [file join $runs stebra.sim.ls_b$band spec ls_b$band $corner]
    write [file join $folder command.log] $log
    write [file join $folder cells.spice] "* The cells of bench ls_b$band\n* pwr, $view by the project\n* pwr\n.subckt pwr D G VC VSS\n.ends\n* omn_bank, $view by the project\n"
    return $folder
}

set good_log "ls: small-signal gain 23.069 dB\nidrain_dc_ma = 45.159\nidrain_f0_ma = 75.4066\nidrain_2f0_ma = 55.4179\nidrain_2f0_deg = 13.3485\n"

puts "swbank_drive.test: typed table"
test typed-1.1 {the table of swbank.tcl among other lines} -body {
    set typed [swdrive::typed_table "# Output bank\nset corners \$deck::corners\n\n$table\nset bands {0 915e6 1 1750e6}\n"]
    list [dict get $typed tt 0] [dict get $typed ff_cold 1] [lsort [dict keys $typed]]
} -result {{75.0572 57.2895 14.8692} {84.834 16.924 7.97658} {ff_cold ss_cold ss_hot tt}}

test typed-1.2 {the committed swbank.tcl reads} -body {
    set typed [swdrive::typed_table [swdrive::read_text [file join $root benches swbank.tcl]]]
    llength [dict keys $typed]
} -result 4

test typed-2.1 {a table without a corner fails} -body {
    swdrive::typed_table [string map {"    ss_cold {0 {71.5979 56.649 8.93292} 1 {82.6952 36.6099 4.62289}}\n" ""} $table]
} -returnCodes error -match glob -result {*no corner ss_cold*}

test typed-2.2 {a band with two numbers fails} -body {
    swdrive::typed_table [string map {"1 {84.834 16.924 7.97658}" "1 {84.834 16.924}"} $table]
} -returnCodes error -match glob -result {*ff_cold band 1: '84.834 16.924' is not three numbers*}

test typed-2.3 {a garbled number fails} -body {
    swdrive::typed_table [string map {63.9519 63,95} $table]
} -returnCodes error -match glob -result {*ss_hot band 0*not three numbers*}

test typed-2.4 {a band missing from a corner fails} -body {
    swdrive::typed_table [string map {" 1 {69.9341 34.234 10.951}" ""} $table]
} -returnCodes error -match glob -result {*no band 1 at ss_hot*}

test typed-2.5 {a file without the table, or with an unclosed one, fails} -body {
    list [catch {swdrive::typed_table "set bands {0 915e6}\n"} first] $first \
        [catch {swdrive::typed_table [string range $table 0 end-3]} second] $second
} -match glob -result {1 {*no drive table*} 1 {*not one complete set command*}}

puts "swbank_drive.test: run logs"
test run-1.1 {the three idrain figures, in order} -body {
    set folder [run_folder [file join $scratch good] tt 0 $good_log]
    swdrive::run_figures [file join $folder command.log]
} -result {75.4066 55.4179 13.3485}

test run-1.2 {a corner of the runs folder} -body {
    set runs [file join $scratch good]
    run_folder $runs ff_cold 1 "idrain_2f0_deg = 7.5\nidrain_f0_ma = 84.1\nidrain_2f0_ma = 17.2\n"
    swdrive::current_figures $runs ff_cold 1
} -result {84.1 17.2 7.5}

test run-2.1 {a missing corner fails} -body {
    swdrive::current_figures [file join $scratch good] ss_hot 0
} -returnCodes error -match glob -result {*no run folder*ls_b0*ss_hot*}

test run-2.2 {a log without the 2f0 phase fails} -body {
    set folder [run_folder [file join $scratch nophase] tt 1 "idrain_f0_ma = 81\nidrain_2f0_ma = 26\n"]
    swdrive::current_figures [file join $scratch nophase] tt 1
} -returnCodes error -match glob -result {*no idrain_2f0_deg in*}

test run-2.3 {an unparsed figure line fails} -body {
    run_folder [file join $scratch garbled] tt 0 [string map {"= 55.4179" "= 55.4179 mA"} $good_log]
    swdrive::current_figures [file join $scratch garbled] tt 0
} -returnCodes error -match glob -result {*cannot read 'idrain_2f0_ma = 55.4179 mA'*}

test run-2.4 {a nan figure fails} -body {
    run_folder [file join $scratch nan] tt 0 [string map {"= 75.4066" "= nan"} $good_log]
    swdrive::current_figures [file join $scratch nan] tt 0
} -returnCodes error -match glob -result {*cannot read 'idrain_f0_ma = nan'*}

test run-2.5 {a figure printed twice fails} -body {
    run_folder [file join $scratch twice] tt 0 "$good_log\nidrain_f0_ma = 70\n"
    swdrive::current_figures [file join $scratch twice] tt 0
} -returnCodes error -match glob -result {*idrain_f0_ma printed 2 times*}

test run-2.6 {a missing log fails} -body {
    set folder [run_folder [file join $scratch nolog] tt 0 $good_log]
    file delete [file join $folder command.log]
    swdrive::current_figures [file join $scratch nolog] tt 0
} -returnCodes error -match glob -result {*no *command.log*}

test run-2.7 {a run on the schematic core fails} -body {
    run_folder [file join $scratch schematic] tt 0 $good_log schematic
    swdrive::current_figures [file join $scratch schematic] tt 0
} -returnCodes error -match glob -result {*does not take pwr from its extraction*}

puts "swbank_drive.test: deviations"
test phase-1.1 {phase differences wrap the short way round} -body {
    list [swdrive::phase_difference 359 1] [swdrive::phase_difference 1 359] \
        [swdrive::phase_difference 14.8692 13.3485] [swdrive::phase_difference 10 190] [swdrive::phase_difference 190 10]
} -match glob -result {-2.0 2.0 1.520* 180.0 180.0}

test compare-1.1 {known deviations: amplitudes as fractions of the current figure, the phase in degrees} -body {
    set rows [swdrive::compare tt 0 {75.0572 57.2895 14.8692} {75.4066 55.4179 13.3485}]
    list [lmap row $rows {dict get $row quantity}] \
        [near [dict get [lindex $rows 0] deviation] -0.0046335 1e-6] \
        [near [dict get [lindex $rows 1] deviation] 0.0337724 1e-6] \
        [near [dict get [lindex $rows 2] deviation] 1.5207 1e-4] \
        [lmap row $rows {dict get $row pass}]
} -result {{f0 2f0 phase} ok ok ok {1 1 1}}

test compare-1.2 {a factor of 2 either way fails} -body {
    set up [swdrive::compare tt 0 {150.8132 55.4179 13.3485} {75.4066 55.4179 13.3485}]
    set down [swdrive::compare tt 0 {75.4066 27.70895 13.3485} {75.4066 55.4179 13.3485}]
    list [near [dict get [lindex $up 0] deviation] 1.0 1e-12] [lmap row $up {dict get $row pass}] \
        [near [dict get [lindex $down 1] deviation] -0.5 1e-12] [lmap row $down {dict get $row pass}]
} -result {ok {0 1 1} ok {1 0 1}}

test compare-1.3 {a swapped sign fails for the amplitude and the phase} -body {
    set rows [swdrive::compare ss_hot 1 {-69.9341 34.234 -45} {69.9341 34.234 45}]
    list [near [dict get [lindex $rows 0] deviation] -2.0 1e-12] [dict get [lindex $rows 2] deviation] \
        [lmap row $rows {dict get $row pass}]
} -result {ok -90.0 {0 1 0}}

test compare-1.4 {the limits sit at 5% and 18 degrees} -body {
    set inside [swdrive::compare tt 1 {104.9 95.1 17.9} {100 100 0}]
    set outside [swdrive::compare tt 1 {105.1 94.9 18.1} {100 100 0}]
    set wrapped [swdrive::compare tt 1 {100 100 350} {100 100 8}]
    list [lmap row $inside {dict get $row pass}] [lmap row $outside {dict get $row pass}] \
        [lmap row $wrapped {dict get $row pass}]
} -result {{1 1 1} {0 0 0} {1 1 1}}

test compare-2.1 {a garbled or short figure list fails} -body {
    list [catch {swdrive::compare tt 0 {75 55 x} {75 55 13}} first] $first \
        [catch {swdrive::compare tt 0 {75 55 13} {75 55}} second] $second \
        [catch {swdrive::compare tt 0 {75 55 13} {0 55 13}} third] $third
} -match glob -result {1 {*'x' is not a number*} 1 {*'75 55' is not three figures*} 1 {*not positive*}}

puts "swbank_drive.test: worst"
test worst-1.1 {the largest deviation either way, in both orders} -body {
    set a [swdrive::compare tt 0 {103 100 10} {100 100 0}]
    set b [swdrive::compare ff_cold 1 {96 100 -12} {100 100 0}]
    set first [swdrive::worst [concat $a $b] amplitude]
    set second [swdrive::worst [concat $b $a] amplitude]
    set phase_first [swdrive::worst [concat $a $b] phase]
    set phase_second [swdrive::worst [concat $b $a] phase]
    list [dict get $first corner] [dict get $second corner] [near [dict get $first deviation] -0.04 1e-12] \
        [dict get $phase_first corner] [dict get $phase_second corner] [dict get $phase_first deviation]
} -result {ff_cold ff_cold ok ff_cold ff_cold -12.0}

test worst-1.2 {a larger positive deviation wins over a smaller negative one} -body {
    set a [swdrive::compare tt 0 {100 106 10} {100 100 0}]
    set b [swdrive::compare ss_cold 1 {98 100 -5} {100 100 0}]
    list [dict get [swdrive::worst [concat $a $b] amplitude] quantity] \
        [dict get [swdrive::worst [concat $b $a] amplitude] quantity] \
        [dict get [swdrive::worst [concat $b $a] phase] corner]
} -result {2f0 2f0 tt}

test worst-2.1 {no rows fails} -body {
    swdrive::worst {} amplitude
} -returnCodes error -match glob -result {*no amplitude rows*}

puts "swbank_drive.test: whole script"
set committed [swdrive::typed_table [swdrive::read_text [file join $root benches swbank.tcl]]]

# Write ls runs that repeat the committed table, leaving out one corner and band
proc whole_runs {name {left_out {}}} {
    global scratch committed
    set runs [file join $scratch $name]
    dict for {corner entry} $committed {
        dict for {band values} $entry {
            if {[list $corner $band] ne $left_out} {
                lassign $values f0 second phase
                run_folder $runs $corner $band "idrain_f0_ma = $f0\nidrain_2f0_ma = $second\nidrain_2f0_deg = $phase\n"
            }
        }
    }
    return $runs
}

proc script {runs} {
    global root
    set status [catch {exec [info nameofexecutable] [file join $root flow swbank_drive.tcl] $runs 2>@1} output]
    return [list $status $output]
}

test main-1.1 {runs that repeat the table pass} -body {
    lassign [script [whole_runs same]] status output
    list $status [regexp -all -line {^(tt|ss_hot|ss_cold|ff_cold) .* pass$} $output] [string match "*every figure within its limit*" $output]
} -result {0 24 1}

test main-2.1 {a missing corner fails after the other rows are printed} -body {
    lassign [script [whole_runs short {ss_cold 1}]] status output
    list $status [regexp -all -line {^(tt|ss_hot|ss_cold|ff_cold) .* pass$} $output] [string match "*ss_cold     1  missing: swbank_drive: no run folder*" $output]
} -result {1 21 1}

test main-2.2 {a missing runs folder fails} -body {
    lassign [script [file join $scratch nowhere]] status output
    list $status [regexp -all -line {^(tt|ss_hot|ss_cold|ff_cold) .* pass$} $output] [regexp -all -line {missing:} $output]
} -result {1 0 8}

cleanupTests
