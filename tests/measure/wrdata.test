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

cleanupTests
file delete -force $scratch
