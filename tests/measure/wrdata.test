# Tests of the wrdata reader

package require tcltest
namespace import ::tcltest::*
configure -verbose {pass skip error} {*}$argv

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root benches measure measure.tcl]
set cases [file join $root tests cases]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] measure_wrdata_[pid]]
file mkdir $scratch
configure -tmpdir $scratch

# Read real ngspice output
test wrdata-1.1 {a transient keeps its names, in order, scale first} -body {
    dict keys [measure::read_wrdata [file join $cases measure_rc.txt]]
} -result {time v(in) v(out) i(v1) v(mix)}

test wrdata-1.2 {a transient has one value a row in every vector} -body {
    set data [measure::read_wrdata [file join $cases measure_rc.txt]]
    lsort -unique [lmap name [dict keys $data] {llength [dict get $data $name]}]
} -result 1208

test wrdata-1.3 {the first row of the sine into RC} -body {
    set data [measure::read_wrdata [file join $cases measure_rc.txt]]
    list [lindex [dict get $data time] 0] [lindex [dict get $data v(in)] 0] [lindex [dict get $data v(mix)] 0]
} -result {0.00000000e+00 5.00000000e-01 1.10000000e+00}

test wrdata-1.4 {complex S-parameters come back as re im pairs} -body {
    set data [measure::read_wrdata [file join $cases measure_sp_rc.txt]]
    list [dict keys $data] [lindex [dict get $data s_1_1] 0] [lindex [dict get $data frequency] 0]
} -result {{frequency s_1_1 s_2_1 s_1_2 s_2_2} {9.19995223e-02 -2.89025586e-01} 5.00000000e+08}

test wrdata-1.5 {S-parameters without the scale listed again read the same} -body {
    set data [measure::read_wrdata [file join $cases measure_sp_pi.txt]]
    list [dict keys $data] [llength [dict get $data s_2_1]] [lindex [dict get $data s_2_1] 3]
} -result {{frequency s_1_1 s_2_1 s_1_2 s_2_2} 21 {3.16227825e-01 0.00000000e+00}}

# Find vectors by either name
test wrdata-2.1 {a node is found with or without v( ) and in any case} -body {
    set data [measure::read_wrdata [file join $cases measure_stress.txt]]
    list [lindex [measure::vector $data xdut.xpwr.mid] 0] [lindex [measure::vector $data V(XDUT.DRV_D) ] 0]
} -result {4.00000000e-01 1.10000000e+00}

test wrdata-2.2 {a missing vector fails and names those there} -body {
    measure::vector [measure::read_wrdata [file join $cases measure_stress.txt]] v(xdut.xpwr.gone)
} -returnCodes error -match glob -result {no vector 'v(xdut.xpwr.gone)' among: time, v(xdut.drv_d)*}

# Refuse bad files
test wrdata-3.1 {a missing file fails} -body {
    measure::read_wrdata [file join $cases no_such_case.txt]
} -returnCodes error -match glob -result {*no such file}

test wrdata-3.2 {an empty file fails} -body {
    measure::read_wrdata [makeFile "\n\n" empty.txt]
} -returnCodes error -match glob -result {*empty file}

test wrdata-3.3 {a header with no rows fails} -body {
    measure::read_wrdata [makeFile " time v(a)" header.txt]
} -returnCodes error -match glob -result {*a header and no data rows}

test wrdata-3.4 {a file without names fails} -body {
    measure::read_wrdata [makeFile " 0.0 1.0\n 1.0 2.0" nonames.txt]
} -returnCodes error -match glob -result {*holds numbers, not names*}

test wrdata-3.5 {a non-numeric value fails} -body {
    measure::read_wrdata [makeFile " time v(a)\n 0.0 1.0\n 1e-9 1.2x" letters.txt]
} -returnCodes error -match glob -result {*:3: a value that is not a number*}

test wrdata-3.6 {nan fails} -body {
    measure::read_wrdata [makeFile " time v(a)\n 0.0 nan" nan.txt]
} -returnCodes error -match glob -result {*:2: a value that is not a number*}

test wrdata-3.7 {a garbled number fails} -body {
    measure::read_wrdata [makeFile " time v(a)\n 0.0 1.0\n 1e-9 1.2.3" garbled.txt]
} -returnCodes error -match glob -result {*:3: '1.2.3' is not a number}

test wrdata-3.8 {a ragged row fails} -body {
    measure::read_wrdata [makeFile " time v(a) v(b)\n 0.0 1.0 2.0\n 1e-9 1.0" ragged.txt]
} -returnCodes error -match glob -result {*:3: 2 values under 3 names}

test wrdata-3.9 {a duplicate name fails} -body {
    measure::read_wrdata [makeFile " time v(a) v(b) v(a)\n 0.0 1.0 2.0 3.0" duplicate.txt]
} -returnCodes error -match glob -result {*'v(a)' stands twice*}

test wrdata-3.10 {a file written without wr_singlescale fails} -body {
    measure::read_wrdata [makeFile " time v(a) time v(b)\n 0.0 1.0 0.0 2.0" scales.txt]
} -returnCodes error -match glob -result {*'time' stands twice*}

test wrdata-3.11 {a scale and no vectors fails} -body {
    measure::read_wrdata [makeFile " time\n 0.0" scaleonly.txt]
} -returnCodes error -match glob -result {*a scale and no vectors}

# Cut a paused run at its stop time
test wrdata-4.1 {a cut between points ends on an interpolated value in every vector} -body {
    set data [dict create time {0.0 1.0 2.0 3.0} v(a) {0.0 10.0 30.0 60.0} v(b) {5.0 4.0 2.0 -1.0}]
    set cut [measure::cut $data 2.25]
    list [dict keys $cut] [dict get $cut time] [dict get $cut v(a)] [dict get $cut v(b)]
} -result {{time v(a) v(b)} {0.0 1.0 2.0 2.25} {0.0 10.0 30.0 37.5} {5.0 4.0 2.0 1.25}}

test wrdata-4.2 {a cut on a point keeps that point once, and a cut at the end changes nothing} -body {
    set data [dict create time {0.0 1.0 2.0 3.0} v(a) {0.0 10.0 30.0 60.0}]
    list [dict get [measure::cut $data 2.0] time] [dict get [measure::cut $data 2.0] v(a)] \
        [dict get [measure::cut $data 3.0] v(a)]
} -result {{0.0 1.0 2.0} {0.0 10.0 30.0} {0.0 10.0 30.0 60.0}}

test wrdata-4.3 {a real run cut at 5 ns ends there, its earlier points untouched} -body {
    set data [measure::read_wrdata [file join $cases measure_rc.txt]]
    set time [dict get $data time]
    set cut [measure::cut $data 5e-9]
    set last [expr {[llength [dict get $cut time]] - 2}]
    list [lindex [dict get $cut time] end] \
        [expr {[lrange [dict get $cut v(out)] 0 $last] eq [lrange [dict get $data v(out)] 0 $last]}] \
        [expr {[lindex $time $last] < 5e-9 && [lindex $time [expr {$last + 1}]] >= 5e-9}]
} -result {5e-9 1 1}

test wrdata-4.4 {a cut outside the run, a garbled time or complex values fail} -body {
    set data [dict create time {0.0 1.0 2.0} v(a) {0.0 1.0 2.0}]
    list [catch {measure::cut $data 2.5} message] $message \
        [catch {measure::cut $data 0.0} message] $message \
        [catch {measure::cut $data late} message] $message \
        [catch {measure::cut [dict create time {0.0 1.0} v(a) {{1 0} {2 0}}] 0.5} message] \
        [catch {measure::cut [dict create time {0.0 2.0 1.0} v(a) {0.0 1.0 2.0}] 0.5} message]
} -result {1 {cannot cut at 2.5 s a run from 0.0 to 2.0 s} 1 {cannot cut at 0.0 s a run from 0.0 to 2.0 s} 1 {t_end: 'late' is not a finite number} 1 1}

cleanupTests
file delete -force $scratch
