# Stebra datasheet
# Usage: tclsh flow/datasheet.tcl   (make datasheet, after both sign-off runs, make core and the model sweeps)

source [file join [file dirname [file normalize [info script]]] results.tcl]

namespace eval datasheet {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable corners {tt ss_hot ss_cold ff_cold}
    variable analog build/signoff/stebra
    variable core build/signoff/stebra_core
    variable sweeps build/model/sweeps
    variable scratch build/datasheet
    variable compression_columns {pin_dbm pout_dbm gain_db pae_pct}
    variable twotone_columns {pout_tone_dbm im3_dbc}
}

proc datasheet::say {message} {
    puts "datasheet: $message"
    flush stdout
}

# Accept a finite number only (Tcl's own test takes nan and inf)
proc datasheet::finite {value} {
    regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value
}

# Read spec/values.csv of a sign-off run into a list of dicts
proc datasheet::read_values {path} {
    set lines [split [string trim [results::read_text $path]] \n]
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        error "$path: header '[lindex $lines 0]' is not row,where,value,unit,netlist"
    }
    set values {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [split $line ,]
        if {[llength $fields] != 5} {
            error "$path:$number: [llength $fields] fields, not 5"
        }
        lassign $fields row where value unit netlist
        if {$row eq "" || $where eq "" || ![finite $value]} {
            error "$path:$number: cannot read '$line'"
        }
        lappend values [dict create row $row where $where value $value unit $unit netlist $netlist]
    }
    if {![llength $values]} {
        error "$path: no values"
    }
    return $values
}

# Read spec/table.md into a dict from each row's words to its cells
proc datasheet::read_table {path} {
    set header "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |"
    set lines [split [string trim [results::read_text $path]] \n]
    if {[lindex $lines 0] ne $header || [lindex $lines 1] ne "|---|---|---|---|---|---|---|---|"} {
        error "$path does not start with the table's header"
    }
    set rows [dict create]
    set number 2
    foreach line [lrange $lines 2 end] {
        incr number

        # Split on the bars that are not escaped
        set cells [lmap cell [split [string map {\\| \x01} $line] |] {
            string map {\x01 |} [string trim $cell]
        }]
        if {[llength $cells] != 10 || [lindex $cells 0] ne "" || [lindex $cells end] ne ""} {
            error "$path:$number: not a row of 8 cells"
        }
        set cells [lrange $cells 1 end-1]
        dict set rows [lindex $cells 0] [dict create limit [lindex $cells 1] status [lindex $cells 7]]
    }
    if {![dict size $rows]} {
        error "$path: no rows"
    }
    return $rows
}

# Read the [[spec]] tables of a sign-off configuration; every other table ends one
proc datasheet::read_spec_rows {path} {
    set rows {}
    set row {}
    set inside 0
    set number 0
    foreach line [split [results::read_text $path] \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {[string index $line 0] eq "\["} {
            if {$inside} {
                lappend rows [check_spec_row $path $row]
            }
            set inside [expr {$line eq {[[spec]]}}]
            set row [dict create line $number]
            continue
        }
        if {!$inside} {
            continue
        }
        if {![regexp {^(\w+)\s*=\s*(.+)$} $line -> key text]} {
            error "$path:$number: cannot read '$line'"
        }
        dict set row $key [toml_value $path $number $text]
    }
    if {$inside} {
        lappend rows [check_spec_row $path $row]
    }
    return $rows
}

# Read a TOML value of one line: a string, a number, a boolean or an array of strings
proc datasheet::toml_value {path number text} {
    if {[regexp {^"((?:[^"\\]|\\.)*)"$} $text -> inner]} {
        return [string map {\\\" \" \\\\ \\} $inner]
    }
    if {[finite $text]} {
        return $text
    }
    if {$text in {true false}} {
        return [expr {$text eq "true"}]
    }
    if {[regexp {^\[(.*)\]$} $text -> inner]} {
        set items {}
        foreach item [split $inner ,] {
            set item [string trim $item]
            if {$item eq ""} {
                continue
            }
            if {![regexp {^"([^"]*)"$} $item -> word]} {
                error "$path:$number: cannot read the array item '$item'"
            }
            lappend items $word
        }
        return $items
    }
    if {[regexp {^"} $text] || [regexp {^\{} $text]} {
        error "$path:$number: cannot read the value '$text'"
    }
    return $text
}

proc datasheet::check_spec_row {path row} {
    foreach key {name figure about} {
        if {![dict exists $row $key]} {
            error "$path:[dict get $row line]: a \[\[spec\]\] without $key"
        }
    }
    if {![dict exists $row min] && ![dict exists $row max]} {
        error "$path:[dict get $row line]: row [dict get $row name] has neither min nor max"
    }
    if {![regexp {^(\w+)\.(\w+)$} [dict get $row figure] -> bench name]} {
        error "$path:[dict get $row line]: figure '[dict get $row figure]' is not BENCH.NAME"
    }
    dict set row bench $bench
    foreach {key default} {unit "" stretch 0} {
        if {![dict exists $row $key]} {
            dict set row $key $default
        }
    }
    return $row
}

# Say whether the lower or the higher value is worse for a row
proc datasheet::sense {row} {
    if {[dict exists $row min] && [dict exists $row max]} {
        return both
    }
    expr {[dict exists $row min] ? "min" : "max"}
}

# Pick the corner where a row is worst, from the values of one run; for a row with a window,
# the corner whose value lies furthest outside or closest to an edge
proc datasheet::worst_corner {values row corners} {
    set name [dict get $row name]
    set sense [sense $row]
    set worst ""
    foreach corner $corners {
        foreach entry $values {
            if {[dict get $entry row] ne $name || [dict get $entry where] ne $corner} {
                continue
            }
            set value [dict get $entry value]
            switch $sense {
                min {set badness [expr {-$value}]}
                max {set badness $value}
                both {
                    set badness [expr {max([dict get $row min] - $value, $value - [dict get $row max])}]
                }
            }
            if {$worst eq "" || $badness > $worst_badness} {
                set worst $corner
                set worst_badness $badness
            }
        }
    }
    if {$worst eq ""} {
        error "row $name has no value at any of $corners"
    }
    return $worst
}

# Collect a row's values by corner, with mismatch samples gathered under their corner
proc datasheet::corner_values {values name} {
    set result [dict create]
    foreach entry $values {
        if {[dict get $entry row] ne $name} {
            continue
        }
        set where [dict get $entry where]
        regexp {^(\S+) sample \d+$} $where -> where
        dict lappend result $where [dict get $entry value]
    }
    return $result
}

# Read a model sweep: the header names the columns, # lines are comments
proc datasheet::read_sweep {path columns} {
    set lines [split [string trim [results::read_text $path]] \n]
    set comments {}
    set header ""
    set table [dict create]
    foreach column $columns {
        dict set table $column {}
    }
    set rows 0
    set number 0
    foreach line $lines {
        incr number
        set line [string trim $line]
        if {$line eq ""} {
            continue
        }
        if {[string index $line 0] eq "#"} {
            lappend comments [string trim [string range $line 1 end]]
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        if {$header eq ""} {
            set header $words
            if {$header ne $columns} {
                error "$path:$number: header '$header' is not '$columns'"
            }
            continue
        }
        if {[llength $words] != [llength $columns]} {
            error "$path:$number: [llength $words] values under [llength $columns] columns"
        }
        foreach column $columns word $words {
            if {![finite $word]} {
                error "$path:$number: '$word' is not a number"
            }
            dict lappend table $column $word
        }
        incr rows
    }
    if {$header eq ""} {
        error "$path: no header"
    }
    if {$rows < 2} {
        error "$path: $rows rows, fewer than two"
    }
    set scale [dict get $table [lindex $columns 0]]
    foreach earlier [lrange $scale 0 end-1] later [lrange $scale 1 end] {
        if {$later <= $earlier} {
            error "$path: [lindex $columns 0] does not rise ($earlier then $later)"
        }
    }
    dict set table comments $comments
    return $table
}

# Interpolate ys at x on a rising xs, inside its range only
proc datasheet::interpolate {xs ys x} {
    if {$x < [lindex $xs 0] || $x > [lindex $xs end]} {
        error "$x lies outside [lindex $xs 0] to [lindex $xs end]"
    }
    for {set i 1} {$i < [llength $xs]} {incr i} {
        set x1 [lindex $xs $i]
        if {$x <= $x1} {
            set x0 [lindex $xs $i-1]
            set y0 [lindex $ys $i-1]
            set y1 [lindex $ys $i]
            return [expr {$y0 + ($y1 - $y0) * ($x - $x0) / double($x1 - $x0)}]
        }
    }
    return [lindex $ys end]
}

# Pick the corner with the highest IM3 at one output power per tone
proc datasheet::worst_im3 {sweeps pout} {
    set worst ""
    dict for {corner sweep} $sweeps {
        set im3 [interpolate [dict get $sweep pout_tone_dbm] [dict get $sweep im3_dbc] $pout]
        if {$worst eq "" || $im3 > $highest} {
            set worst $corner
            set highest $im3
        }
    }
    if {$worst eq ""} {
        error "no two-tone sweeps"
    }
    return [list $worst $highest]
}

# Read which cells a bench ran from layout, from schematic and from the kit's standard cells,
# from the comments that signoff writes above each cell in a run's cells.spice
proc datasheet::cells_of {path} {
    set marked {}
    set cells {}
    set previous ""
    foreach line [split [results::read_text $path] \n] {
        if {[regexp {^\* (\S+), extracted} $line -> cell]} {
            lappend marked $cell
        }
        if {[regexp -nocase {^\.subckt\s+(\S+)} $line -> cell] && $previous eq "* $cell"} {
            lappend cells $cell
        }
        set previous $line
    }
    if {![llength $cells]} {
        error "$path: no cells"
    }
    set result [dict create extracted {} schematic {} kit {}]
    foreach cell $cells {
        if {$cell in $marked} {
            dict lappend result extracted $cell
        } elseif {[string match sky130_fd_sc_* $cell]} {
            dict lappend result kit $cell
        } else {
            dict lappend result schematic $cell
        }
    }
    return $result
}
