# Tests of the operating-point classification

package require tcltest
namespace import ::tcltest::*
configure -verbose {pass skip error} {*}$argv

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root flow op_points.tcl]

set modes "Note: Compatibility modes selected: hs a\n"

# How the operating point was found
test method-1.1 {a plain operating point} -body {
    points::op_method "$modes\nInitial Transient Solution\npout_v = 1.5"
} -result direct

test method-1.2 {a singular matrix rescued by the transient operating point} -body {
    points::op_method "$modes\nWarning: singular matrix:  check node rfout\nNote: Starting dynamic gmin stepping\nWarning: Dynamic gmin stepping failed\nNote: Starting true gmin stepping\nWarning: True gmin stepping failed\nNote: Starting source stepping\nWarning: source stepping failed\nNote: Transient op started\nNote: Transient op finished successfully"
} -result {transient op}

test method-1.3 {a transient operating point that failed} -body {
    points::op_method "$modes\nNote: Starting source stepping\nWarning: source stepping failed\nNote: Transient op started\ndoAnalyses: TRAN:  Timestep too small"
} -result failed

test method-1.4 {gmin stepping that worked, dynamic or true} -body {
    list [points::op_method "$modes\nNote: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed"] \
        [points::op_method "$modes\nNote: Starting dynamic gmin stepping\nWarning: Dynamic gmin stepping failed\nNote: Starting true gmin stepping\nNote: True gmin stepping completed"]
} -result {{gmin stepping} {gmin stepping}}

test method-1.5 {source stepping that worked} -body {
    points::op_method "$modes\nNote: Starting dynamic gmin stepping\nWarning: Dynamic gmin stepping failed\nNote: Starting true gmin stepping\nWarning: True gmin stepping failed\nNote: Starting source stepping\nNote: Source stepping completed"
} -result {source stepping}

test method-2.1 {text that is not an ngspice log} -body {
    points::op_method "garbled"
} -returnCodes error -match glob -result {*not an ngspice log*}

# How far the transient got
test transient-1.1 {a run with its figure} -body {
    points::transient_result "$modes\npout_v              =  1.234567e+00 at=  2.0e-08"
} -result ran

test transient-1.2 {a run stopped by a timestep} -body {
    points::transient_result "$modes\ndoAnalyses: TRAN:  Timestep too small; time = 1e-10, timestep = 1.25e-22: trouble with node \"pd\"\npout_v = 1.2"
} -match glob -result {stopped: doAnalyses: TRAN:  Timestep too small*trouble with node "pd"}

test transient-1.3 {a run without its figure} -body {
    points::transient_result "$modes\nNo. of Data Rows : 12"
} -result {stopped: no result}

test transient-1.4 {a figure that is not a number} -body {
    points::transient_result "$modes\npout_v = failed"
} -result {stopped: no result}

cleanupTests
