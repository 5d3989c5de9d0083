# Reader of ngspice wrdata files

namespace eval measure {}

# The file must come from wrdata after "set wr_singlescale" and "set wr_vecnames". ngspice 45
# writes the scale once (real), a real vector as one column and a complex vector as two (real,
# imaginary) under its name repeated. A scale listed again as a vector comes back as a complex
# copy of itself and is dropped. Lines starting with * before the header are titles of saved cases.
proc measure::read_wrdata {path} {
    if {![file isfile $path]} {
        fail "$path: no such file"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    # Collect the lines that hold words
    set lines {}
    set number 0
    set started 0
    foreach line [split $text \n] {
        incr number
        if {[string trim $line] eq ""} {
            continue
        }
        if {!$started && [string index [string trimleft $line] 0] eq "*"} {
            continue
        }
        set started 1
        lappend lines $number $line
    }
    if {![llength $lines]} {
        fail "$path: empty file"
    }

    # Read the header
    set names [string tolower [lindex $lines 1]]
    if {[string is double -strict [lindex $names 0]]} {
        fail "$path: the first line holds numbers, not names (write it after 'set wr_vecnames')"
    }
    set groups [list [lindex $names 0] 1]
    set position 1
    while {$position < [llength $names]} {
        set name [lindex $names $position]
        if {[lindex $names $position+1] eq $name} {
            lappend groups $name 2
            incr position 2
        } else {
            lappend groups $name 1
            incr position 1
        }
    }
    if {[llength $groups] < 4} {
        fail "$path: a scale and no vectors"
    }

    # Read the rows
    set width [llength $names]
    set columns {}
    for {set c 0} {$c < $width} {incr c} {
        lappend columns {}
    }
    set rows 0
    foreach {number line} [lrange $lines 2 end] {
        if {[regexp {[^-0-9eE.+ \t\r]} $line]} {
            fail "$path:$number: a value that is not a number: [string range [string trim $line] 0 80]"
        }
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] != $width} {
            fail "$path:$number: [llength $words] values under $width names"
        }
        set c 0
        foreach word $words {
            if {![string is double -strict $word]} {
                fail "$path:$number: '$word' is not a number"
            }
            lset columns $c end+1 $word
            incr c
        }
        incr rows
    }
    if {$rows == 0} {
        fail "$path: a header and no data rows"
    }

    # Build the vectors
    set scale [lindex $groups 0]
    set data [dict create $scale [lindex $columns 0]]
    set column 1
    foreach {name wide} [lrange $groups 2 end] {
        if {$wide == 1} {
            set values [lindex $columns $column]
        } else {
            set values {}
            foreach re [lindex $columns $column] im [lindex $columns $column+1] {
                lappend values [list $re $im]
            }
        }
        incr column $wide
        if {[dict exists $data $name]} {
            if {$name eq $scale && $wide == 2 && [same_as_scale $values [dict get $data $scale]]} {
                continue
            }
            fail "$path: '$name' stands twice (several scales, or written without 'set wr_singlescale'?)"
        }
        dict set data $name $values
    }
    return $data
}

proc measure::same_as_scale {pairs scale} {
    foreach pair $pairs value $scale {
        lassign $pair re im
        if {$im != 0 || $re != $value} {
            return 0
        }
    }
    return 1
}

# Look a vector up as written, in any case, with or without v( )
proc measure::vector {data name} {
    set key [string tolower $name]
    set tries [list $key]
    if {[regexp {^v\((.*)\)$} $key -> bare]} {
        lappend tries $bare
    } else {
        lappend tries "v($key)"
    }
    foreach try $tries {
        if {[dict exists $data $try]} {
            return [dict get $data $try]
        }
    }
    fail "no vector '$name' among: [join [dict keys $data] {, }]"
}

# Cut every real vector of a transient at t_end, with values interpolated there, so that a run
# paused past its last cycle ends exactly where a plain run would have ended
proc measure::cut {data t_end} {
    set scale [lindex [dict keys $data] 0]
    set time [dict get $data $scale]
    rising $time $scale
    number $t_end t_end
    if {[llength $time] < 2 || $t_end <= [lindex $time 0] || $t_end > [lindex $time end]} {
        fail "cannot cut at $t_end s a run from [lindex $time 0] to [lindex $time end] s"
    }
    set last [locate $time $t_end]
    if {[lindex $time $last] == $t_end} {
        incr last -1
    }
    set result [dict create]
    dict for {name values} $data {
        waveform $time $values $name
        dict set result $name [concat [lrange $values 0 $last] [list [interpolate $time $values $t_end]]]
    }
    return $result
}
