# Tests of the supply correlation over mismatch samples

package require tcltest
namespace import ::tcltest::*
configure -verbose {pass skip error} {*}$argv

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root flow supply_correlation.tcl]
set scratch [makeDirectory correlation]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance ? "ok" : "$value, not $expected"}
}

# Write sample folders with run logs as signoff leaves them
proc samples {name rows} {
    global scratch
    set folder [file join $scratch $name]
    file delete -force $folder
    foreach row $rows {
        lassign $row number text
        file mkdir [file join $folder tt_sample_$number]
        set handle [open [file join $folder tt_sample_$number run.log] w]
        puts $handle "  Measurements for Transient Analysis\n$text\nTotal analysis time (seconds) = 0.3"
        close $handle
    }
    return $folder
}

# Known answers
test pearson-1.1 {a known correlation of 0.8} -body {
    near [correlation::pearson {1 2 3 4} {1 3 2 4}] 0.8 1e-12
} -result ok

test pearson-1.2 {either list first, and either order of the pairs} -body {
    list [near [correlation::pearson {1 3 2 4} {1 2 3 4}] 0.8 1e-12] \
        [near [correlation::pearson {4 3 2 1} {4 2 3 1}] 0.8 1e-12]
} -result {ok ok}

test pearson-1.3 {falling together reads -1, and scale and offset change nothing} -body {
    list [near [correlation::pearson {1 2 3} {30 20 10}] -1 1e-12] \
        [near [correlation::pearson {1 2 3 4} {12 16 14 18}] 0.8 1e-12]
} -result {ok ok}

test pearson-1.4 {whole numbers do not divide as integers} -body {
    near [correlation::pearson {1 2 3} {1 3 2}] 0.5 1e-12
} -result ok

test spread-1.1 {mean and sample sigma} -body {
    lassign [correlation::spread {2 4 4 4 5 5 7 9}] mean sigma
    list [near $mean 5 1e-12] [near $sigma 2.13808993529939 1e-9]
} -result {ok ok}

# Inputs that must fail
test pearson-2.1 {lists of unequal length} -body {
    correlation::pearson {1 2 3} {1 2}
} -returnCodes error -match glob -result {*3 values against 2*}

test pearson-2.2 {a value that is not a number} -body {
    correlation::pearson {1 2 x} {1 2 3}
} -returnCodes error -match glob -result {*'x' is not a number*}

test pearson-2.3 {a list with no spread} -body {
    correlation::pearson {1 1 1} {1 2 3}
} -returnCodes error -match glob -result {*no spread*}

test pearson-2.4 {too few pairs} -body {
    correlation::pearson {1 2} {2 1}
} -returnCodes error -match glob -result {*fewer than three*}

# Reading the run folders
test read-1.1 {samples in numeric order with both supplies} -body {
    set folder [samples good {
        {10 "pvdd_mw             =  1.300000e+01\npvddpa_mw           =  3.100000e+01"}
        {2 "pvdd_mw = 14\npvddpa_mw = 29.5"}
        {1 "pvdd_mw = 12.5\npvddpa_mw = 30"}}]
    correlation::read_samples $folder
} -result {{1 12.5 30} {2 14 29.5} {10 1.300000e+01 3.100000e+01}}

test read-1.2 {correlation from the folders} -body {
    set folder [samples four {
        {1 "pvdd_mw = 1\npvddpa_mw = 1"} {2 "pvdd_mw = 2\npvddpa_mw = 3"}
        {3 "pvdd_mw = 3\npvddpa_mw = 2"} {4 "pvdd_mw = 4\npvddpa_mw = 4"}}]
    set rows [correlation::read_samples $folder]
    near [correlation::pearson [lmap row $rows {lindex $row 1}] [lmap row $rows {lindex $row 2}]] 0.8 1e-12
} -result ok

test read-2.1 {a log without the VDDPA figure} -body {
    correlation::read_samples [samples missing {
        {1 "pvdd_mw = 1\npvddpa_mw = 1"} {2 "pvdd_mw = 2\npvddpa_mw = 3"} {3 "pvdd_mw = 3"}}]
} -returnCodes error -match glob -result {*no pvddpa_mw in*tt_sample_3*}

test read-2.2 {a garbled figure} -body {
    correlation::read_samples [samples garbled {
        {1 "pvdd_mw = 1\npvddpa_mw = 1"} {2 "pvdd_mw = nan\npvddpa_mw = 3"} {3 "pvdd_mw = 3\npvddpa_mw = 2"}}]
} -returnCodes error -match glob -result {*pvdd_mw in*is 'nan', not a number*}

test read-2.3 {a sample folder without its log} -body {
    set folder [samples nolog {{1 "pvdd_mw = 1\npvddpa_mw = 1"} {2 "pvdd_mw = 2\npvddpa_mw = 3"}}]
    file mkdir [file join $folder tt_sample_3]
    correlation::read_samples $folder
} -returnCodes error -match glob -result {*no run.log in*}

test read-2.4 {an empty or missing folder} -body {
    correlation::read_samples [file join $scratch nowhere]
} -returnCodes error -match glob -result {*0 sample folders*}

cleanupTests
