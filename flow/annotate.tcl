# Schematic of a drawn cell with its estimated wire loads
# Usage: tclsh flow/annotate.tcl CELL OUTPUT SCHEMATIC [SUBCIRCUITS ...]
set annotate_here [file dirname [file normalize [info script]]]
source [file join $annotate_here .. benches deck.tcl]

namespace eval annotate {
    variable table [file join $::annotate_here wire_loads.tcl]
}

# Read the wire-load table: a list of {name node node value about} for the cell
proc annotate::loads {path cell} {
    if {![file isfile $path]} {
        error "annotate: no wire-load table $path"
    }
    set wire_loads {}
    namespace eval table [list source $path]
    if {![info exists table::wire_loads]} {
        error "annotate: $path sets no wire_loads"
    }
    set rows [set table::wire_loads]
    namespace delete table
    if {[llength $rows] % 6} {
        error "annotate: $path: the table is not in rows of six"
    }
    set names {}
    set found {}
    foreach {owner name a b value about} $rows {
        if {![regexp {^Cw_\w+$} $name] || $name in $names} {
            error "annotate: $path: '$name' is not a new name Cw_..."
        }
        lappend names $name
        if {![regexp -nocase {^[0-9.]+(e[-+]?[0-9]+)?[fp]?$} $value] || [string trim $about] eq ""} {
            error "annotate: $path: $name needs a capacitance and what it stands for, not '$value' '$about'"
        }
        if {[string equal -nocase $a $b]} {
            error "annotate: $path: $name joins $a to itself"
        }
        if {$owner eq $cell} {
            lappend found [list $name $a $b $value $about]
        }
    }
    if {![llength $found]} {
        error "annotate: $path has no wire loads for $cell"
    }
    return $found
}

# Join continuation lines and return the lines of one subcircuit: {ports body-lines}
proc annotate::subckt {text cell} {
    set lines {}
    foreach line [split [deck::restored $text] \n] {
        if {[string index $line 0] eq "+" && [llength $lines]} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    set inside 0
    set body {}
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {!$inside && $first eq ".subckt" && [string equal -nocase [lindex $words 1] $cell]} {
            set inside 1
            set ports [lrange $words 2 end]
        } elseif {$inside && $first eq ".ends"} {
            return [list $ports $body]
        } elseif {$inside} {
            lappend body $line
        }
    }
    error "annotate: no subcircuit $cell"
}

# Split an element line into its name, nodes, reference and the rest, kept as written
proc annotate::element {line} {
    set words [regexp -all -inline {\S+} $line]
    set name [lindex $words 0]
    switch -- [string tolower [string index $name 0]] {
        x {
            set head {}
            foreach word [lrange $words 1 end] {
                if {[string first = $word] >= 0} {
                    break
                }
                lappend head $word
            }
            if {[llength $head] < 2} {
                error "annotate: cannot read the instance '$line'"
            }
            set nodes [lrange $head 0 end-1]
            set count [llength $head]
        }
        r - c - l - d {
            set nodes [lrange $words 1 2]
            set count 2
        }
        m {
            set nodes [lrange $words 1 4]
            set count 4
        }
        default {
            error "annotate: cannot flatten the element '$line'"
        }
    }
    regexp {^\s*\S+} $line lead
    set rest [string range $line [string length $lead] end]
    for {set i 0} {$i < $count} {incr i} {
        regexp {^\s*\S+} $rest word
        set rest [string range $rest [string length $word] end]
    }
    if {[string index $name 0] in {x X}} {
        set reference [lindex $words [llength $nodes]+1]
    } else {
        set reference {}
    }
    return [list $name $nodes $reference $rest]
}

# Write one instance's subcircuit into the cell: its ports on the instance's nodes, its own
# nodes and elements named instance_name, as the extraction names them
proc annotate::flatten {line definitions} {
    lassign [element $line] instance nodes reference rest
    set key [string tolower [lindex [regexp -all -inline {\S+} $line] end]]
    if {![dict exists $definitions $key]} {
        error "annotate: the instance $instance is a $key, whose subcircuit is not given"
    }
    lassign [dict get $definitions $key] ports body
    if {[llength $ports] != [llength $nodes]} {
        error "annotate: the instance $instance has [llength $nodes] nodes and $key [llength $ports] ports"
    }
    set prefix [string tolower $instance]
    set map {}
    foreach port $ports node $nodes {
        dict set map [string tolower $port] $node
    }
    set lines [list "* $instance ($key), flattened"]
    foreach inner $body {
        if {[string trim $inner] eq "" || [string index [string trim $inner] 0] in {* .}} {
            continue
        }
        lassign [element $inner] name inner_nodes inner_reference inner_rest
        set renamed {}
        foreach node $inner_nodes {
            set lower [string tolower $node]
            if {[dict exists $map $lower]} {
                lappend renamed [dict get $map $lower]
            } elseif {$lower eq "0"} {
                lappend renamed 0
            } else {
                lappend renamed ${prefix}_$lower
            }
        }
        set lower [string tolower $name]
        set new [expr {[string index $lower 0] eq "x" ? "${prefix}_$lower" : "[string index $lower 0]${prefix}_$lower"}]
        lappend lines [join [concat $new $renamed $inner_reference [list [string trim $inner_rest]]]]
    }
    return $lines
}

# Write the annotated cell: its schematic, the instances that a wire load reaches into flattened,
# and a commented capacitor for each wire load
proc annotate::cell {cell schematic subcircuits} {
    variable table
    set loads [loads $table $cell]
    lassign [subckt [deck::read_file $schematic] $cell] ports body
    set definitions {}
    foreach path $subcircuits {
        set text [deck::read_file $path]
        foreach name [regexp -all -inline -nocase -line {^\**\s*\.subckt\s+(\S+)} $text] {
            if {[string match -nocase "*subckt*" $name]} {
                continue
            }
            dict set definitions [string tolower $name] [subckt $text $name]
        }
    }

    # Find the nets of the cell and the instances that a load reaches into
    set nets [lmap port $ports {string tolower $port}]
    set instances {}
    foreach line $body {
        if {[string trim $line] eq "" || [string index [string trim $line] 0] in {* .}} {
            continue
        }
        lassign [element $line] name nodes
        lappend nets {*}[lmap node $nodes {string tolower $node}]
        lappend instances [string tolower $name]
    }
    set flatten {}
    foreach load $loads {
        lassign $load name a b
        foreach node [list $a $b] {
            set lower [string tolower $node]
            if {$lower in $nets} {
                continue
            }
            if {[regexp {^(x[^_]+)_(\w+)$} $lower -> instance inner] && $instance in $instances} {
                lappend flatten $instance
                continue
            }
            error "annotate: $name: $node is no net of $cell"
        }
    }

    # Write the body with those instances flattened, then the loads
    set lines {}
    foreach line $body {
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] && [string tolower [lindex $words 0]] in $flatten} {
            lappend lines {*}[flatten $line $definitions]
        } else {
            lappend lines $line
        }
    }
    set made {}
    foreach line $lines {
        if {[regexp {^\s*[^*.\s]} $line]} {
            lassign [element $line] - nodes
            lappend made {*}[lmap node $nodes {string tolower $node}]
        }
    }
    lappend lines "* estimated wire loads, from flow/wire_loads.tcl"
    foreach load $loads {
        lassign $load name a b value about
        foreach node [list $a $b] {
            if {[string tolower $node] ni $made} {
                error "annotate: $name: $node is not a net of $cell once flattened"
            }
        }
        lappend lines "* $about" "$name $a $b $value"
    }
    set title "* $cell, schematic with estimated wire loads: generated by flow/annotate.tcl from [deck::relative $schematic] and flow/wire_loads.tcl"
    return [join [concat [list $title ".subckt $cell [join $ports]"] $lines [list ".ends $cell"]] \n]\n
}

proc annotate::main {arguments} {
    if {[llength $arguments] < 3} {
        error "usage: annotate.tcl CELL OUTPUT SCHEMATIC \[SUBCIRCUITS ...\]"
    }
    lassign $arguments cell output schematic
    set text [cell $cell $schematic [lrange $arguments 3 end]]
    file mkdir [file dirname $output]
    set handle [open $output w]
    puts -nonewline $handle $text
    close $handle
    set count [regexp -all -line {^Cw_} $text]
    puts "annotate: $cell: $count wire loads; wrote $output"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {annotate::main $argv} message]} {
        puts stderr "annotate: $message"
        exit 1
    }
}
