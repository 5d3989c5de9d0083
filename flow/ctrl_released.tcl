# Released state of the sequencer as initial conditions
# Usage: tclsh flow/ctrl_released.tcl FLOPS.txt RELEASED.txt KIT_CELLS.spice PATH OUT.ic

namespace eval released {}

# Read "key value..." lines, skipping blanks and comments
proc released::lines {path} {
    if {![file isfile $path]} {
        error "ctrl_released: no file $path"
    }
    set handle [open $path]
    set rows {}
    foreach line [split [read $handle] \n] {
        set line [string trim $line]
        if {$line eq {} || [string index $line 0] eq "*" || [string index $line 0] eq "#"} {
            continue
        }
        lappend rows [regexp -all -inline {\S+} $line]
    }
    close $handle
    return $rows
}

# Ports and device lines of one cell of a netlist
proc released::cell {library cell} {
    set start [string first "\n.subckt $cell " "\n$library"]
    set end [string first "\n.ends" "\n$library" [expr {$start + 1}]]
    if {$start < 0 || $end < 0} {
        error "ctrl_released: $cell is not in the cell netlist"
    }
    set text [split [string range $library $start [expr {$end - 2}]] \n]
    return [list [lrange [regexp -all -inline {\S+} [lindex $text 0]] 2 end] [lrange $text 1 end]]
}

# The node inside a flop cell that holds the inverse of Q: the one gate that drives Q
proc released::inverse_node {library cell} {
    lassign [cell $library $cell] ports body
    if {"Q" ni $ports} {
        error "ctrl_released: $cell has no pin Q"
    }
    set gates {}
    foreach line $body {
        set words [regexp -all -inline {\S+} $line]
        if {[string toupper [string index [lindex $words 0] 0]] ne "X" || [llength $words] < 6} {
            continue
        }
        lassign $words name drain gate source
        if {"Q" in [list $drain $source] && $gate ni $gates} {
            lappend gates $gate
        }
    }
    if {[llength $gates] != 1} {
        error "ctrl_released: Q of $cell is driven by gates [list $gates], not by one node"
    }
    return [lindex $gates 0]
}

# Each flop's instance, cell, register bit and released value, from the flop list and a state file
proc released::states {flops values} {
    set state [dict create]
    foreach row $values {
        if {[llength $row] != 2 || [lindex $row 1] ni {0 1}} {
            error "ctrl_released: '[join $row]' is not a register bit and 0 or 1"
        }
        dict set state [lindex $row 0] [lindex $row 1]
    }
    if {![llength $flops]} {
        error "ctrl_released: no flops"
    }
    if {[dict size $state] != [llength $flops]} {
        error "ctrl_released: [dict size $state] released values for [llength $flops] flops"
    }
    set rows {}
    foreach row $flops {
        if {[llength $row] != 3} {
            error "ctrl_released: '[join $row]' is not an instance, a cell and a register bit"
        }
        lassign $row instance cell register
        if {![dict exists $state $register]} {
            error "ctrl_released: no released value for $register"
        }
        lappend rows [list $instance $cell $register [dict get $state $register]]
    }
    return $rows
}

# Levels of each flop's inner node in the released state
proc released::levels {flops values library path} {
    set inner {}
    set nodes [dict create]
    foreach row [states $flops $values] {
        lassign $row instance cell register value
        if {![dict exists $nodes $cell]} {
            dict set nodes $cell [inverse_node $library $cell]
        }
        lappend inner [format "%s.%s.%s" $path [string tolower $instance] [dict get $nodes $cell]] [expr {!$value}]
    }
    return $inner
}

# Write a level as 0 or the supply
proc released::level {value} {
    return [expr {$value ? "{vdd}" : 0}]
}

# Write the file
if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    if {[llength $argv] != 5} {
        puts stderr "usage: ctrl_released.tcl FLOPS.txt RELEASED.txt KIT_CELLS.spice PATH OUT"
        exit 2
    }
    lassign $argv flops_path values_path library_path path out
    if {![file isfile $library_path]} {
        puts stderr "ctrl_released: no file $library_path"
        exit 1
    }
    set handle [open $library_path]
    set library [read $handle]
    close $handle
    set inner [released::levels [released::lines $flops_path] [released::lines $values_path] $library $path]
    set title "* Released state of the sequencer from $values_path, written by flow/ctrl_released.tcl"

    # Set the transient's initial conditions
    set lines [list $title]
    foreach {node value} $inner {
        lappend lines ".ic v($node)=[released::level $value]"
    }
    set handle [open $out w]
    puts $handle [join $lines \n]
    close $handle
    puts "ctrl_released: [expr {[llength $inner] / 2}] flops to $out"
}
