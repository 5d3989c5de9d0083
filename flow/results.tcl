# Sign-off run readers

namespace eval results {
    namespace export read_text bench_figures figure replace_block
}

proc results::read_text {path} {
    if {![file isfile $path]} {
        error "no $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# Read the figures that a bench printed at a corner, as name = number lines; ngspice's measures
# pad the name with spaces
proc results::bench_figures {run bench corner} {
    set folder [file join $run spec $bench $corner]
    set log [lindex [glob -nocomplain -directory $folder command.log run.log] 0]
    if {$log eq ""} {
        error "no log of $bench at $corner in $folder"
    }
    set figures [dict create]
    foreach {- name value} [regexp -all -line -inline {^(\w+)\s+=\s+(\S+)\s*$} [read_text $log]] {
        dict set figures $name $value
    }
    return $figures
}

proc results::figure {figures name} {
    if {![dict exists $figures $name] || ![string is double -strict [dict get $figures $name]]} {
        error "no figure $name"
    }
    return [dict get $figures $name]
}

# Replace the block between <!-- NAME: ... --> and <!-- NAME end --> in the text
proc results::replace_block {text name block} {
    if {![regexp -indices "<!-- $name:.*?<!-- $name end -->" $text span]} {
        error "README.md has no $name markers"
    }
    return [string replace $text [lindex $span 0] [lindex $span 1] $block]
}
