# Test runner

set tests [file dirname [file normalize [info script]]]

# Find the test files
proc find {folder} {
    set found [lsort [glob -nocomplain -directory $folder -types f *.test]]
    foreach inner [lsort [glob -nocomplain -directory $folder -types d *]] {
        lappend found {*}[find $inner]
    }
    return $found
}

set passed 0
set failed 0
set misses {}
set hard 0

foreach file [find $tests] {
    set name [string range $file [string length [file dirname $tests]]+1 end]
    puts "== $name"
    flush stdout

    # Run one file and read its results as they come
    set counts [dict create pass 0 fail 0 skip 0]
    set summary {}
    set failures {}
    set channel [open [list | [info nameofexecutable] $file 2>@1] r]
    while {[gets $channel line] >= 0} {
        puts $line
        flush stdout
        if {[regexp {^\+\+\+\+ (\S+) PASSED$} $line -> test]} {
            dict incr counts pass
        } elseif {[regexp {^==== (\S+) FAILED$} $line -> test]} {
            dict incr counts fail
            lappend failures $test
        } elseif {[regexp {^\+\+\+\+ (\S+) SKIPPED: } $line -> test]} {
            # A skipped test did not run, so it counts as failed
            dict incr counts skip
            lappend failures $test
        } elseif {[regexp {^\S+:\tTotal\t(\d+)\tPassed\t(\d+)\tSkipped\t(\d+)\tFailed\t(\d+)$} $line -> total p s f]} {
            set summary [list $total $p $s $f]
        }
    }
    set status [catch {close $channel} message]

    # Check the counts against tcltest's summary; a file that stops early counts as a failure
    set broken {}
    if {$status} {
        set broken "exited with an error: [lindex [split $message \n] end]"
    } elseif {$summary eq {}} {
        set broken "stopped before its summary"
    } elseif {$summary ne [list [expr {[dict get $counts pass] + [dict get $counts fail] + [dict get $counts skip]}] \
                               [dict get $counts pass] [dict get $counts skip] [dict get $counts fail]]} {
        set broken "summary $summary does not match the tests seen"
    }
    incr passed [dict get $counts pass]
    incr failed [expr {[dict get $counts fail] + [dict get $counts skip]}]
    # A name ending in -miss is a known miss: counted and listed, but it leaves the exit code alone
    foreach test $failures {
        if {[string match *-miss $test]} {
            lappend misses $test
        } else {
            incr hard
        }
    }
    if {$broken ne {}} {
        puts "!! $name $broken"
        incr failed
        incr hard
    }
}

if {[llength $misses]} {
    puts "known misses: [join $misses {, }]"
}
puts "$passed passed, $failed failed"
exit [expr {$hard > 0}]
