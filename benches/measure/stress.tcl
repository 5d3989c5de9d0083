# Voltage stress of the 1.8 V and 5 V devices of a netlist

namespace eval measure {
    variable low_voltage_models {
        sky130_fd_pr__nfet_01v8 sky130_fd_pr__nfet_01v8_lvt
        sky130_fd_pr__pfet_01v8 sky130_fd_pr__pfet_01v8_lvt sky130_fd_pr__pfet_01v8_hvt
    }
    variable high_voltage_models {sky130_fd_pr__nfet_g5v0d10v5 sky130_fd_pr__pfet_g5v0d10v5}
}

# Read a netlist file with its .include files in line. The first line of a deck is its title
# (pass title 0 for a file of cells), and an included file ends at its .end line, as in ngspice.
proc measure::read_netlist {path {title 1} {depth 0}} {
    if {$depth > 20} {
        fail "$path: includes nest more than 20 deep"
    }
    if {![file isfile $path]} {
        fail "$path: no such file"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set folder [file dirname $path]
    set lines {}
    set raw [split $text \n]
    if {$title} {
        set raw [lrange $raw 1 end]
        lappend lines "* title"
    }
    foreach line $raw {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$depth > 0 && $first eq ".end"} {
            break
        }
        if {$first in {.include .inc}} {
            set name [string trim [lindex $words 1] {'"}]
            if {$name eq {}} {
                fail "$path: '$line' names no file"
            }
            if {[file pathtype $name] ne "absolute"} {
                set name [file join $folder $name]
            }
            lappend lines "* include $name" [read_netlist $name 0 [expr {$depth + 1}]]
            continue
        }
        lappend lines $line
    }
    return [join $lines \n]
}

# Join continuations, drop comments and control blocks; xschem's commented top cell counts
proc measure::logical_lines {text} {
    set joined {}
    set top_cell 0
    foreach raw [split $text \n] {
        set line [string trim $raw]
        if {[regexp -nocase {^\*\*\.(subckt|ends)\M} $line]} {
            set line [string range $line 2 end]
            set top_cell [string equal -nocase -length 7 $line .subckt]
        } elseif {$top_cell && [string match {\*+*} $line]} {
            set line [string range $line 1 end]
        } elseif {$line eq {} || [string index $line 0] eq "*"} {
            continue
        } else {
            set top_cell 0
        }
        regsub {(\s\$|;|//).*$} $line {} line
        set line [string trim $line]
        if {$line eq {}} {
            continue
        }
        if {[string index $line 0] eq "+"} {
            if {![llength $joined]} {
                fail "a continuation line with nothing to continue: $line"
            }
            lset joined end "[lindex $joined end] [string range $line 1 end]"
        } else {
            lappend joined $line
        }
    }

    set result {}
    set control 0
    foreach line $joined {
        set line [string tolower $line]
        set first [lindex [regexp -inline {^\S+} $line] 0]
        if {$control} {
            set control [expr {$first ne ".endc"}]
            continue
        }
        switch -- $first {
            .control { set control 1 }
            .end { break }
            .include - .inc {
                fail "'$line' is not read in line (use measure::read_netlist)"
            }
            default { lappend result $line }
        }
    }
    return $result
}

# Split a line into words, keeping quoted and braced expressions whole
proc measure::words {line} {
    regsub -all {\s*=\s*} $line = line
    set words {}
    set word {}
    set closing {}
    foreach char [split $line {}] {
        if {$closing ne {}} {
            append word $char
            if {$char eq [lindex $closing end]} {
                set closing [lrange $closing 0 end-1]
            } elseif {$char eq "\{"} {
                lappend closing "\}"
            }
        } elseif {[string is space $char]} {
            if {$word ne {}} {
                lappend words $word
                set word {}
            }
        } else {
            append word $char
            switch -- $char {
                ' { lappend closing ' }
                \" { lappend closing \" }
                \{ { lappend closing \} }
            }
        }
    }
    if {$closing ne {}} {
        fail "an unclosed quote or brace in: $line"
    }
    if {$word ne {}} {
        lappend words $word
    }
    return $words
}

# The words before parameters
proc measure::plain_words {words} {
    set plain {}
    foreach word $words {
        if {$word eq "params:" || [string first = $word] >= 0} {
            break
        }
        lappend plain $word
    }
    return $plain
}

# Parse into subcircuits, top-level instances and global nets
proc measure::parse_netlist {text} {
    set subckts [dict create]
    set top {}
    set globals {}
    set stack {}
    foreach line [logical_lines $text] {
        set words [words $line]
        set first [lindex $words 0]
        if {$first eq ".subckt"} {
            set plain [plain_words $words]
            if {[llength $plain] < 2} {
                fail "'$line': a subcircuit with no name"
            }
            lappend stack [list [lindex $plain 1] [lrange $plain 2 end] {}]
        } elseif {$first eq ".ends"} {
            if {![llength $stack]} {
                fail "'$line' with no .subckt open"
            }
            lassign [lindex $stack end] name ports elements
            set stack [lrange $stack 0 end-1]
            if {![dict exists $subckts $name]} {
                dict set subckts $name [list $ports $elements]
            }
        } elseif {$first eq ".global"} {
            lappend globals {*}[lrange $words 1 end]
        } elseif {[string index $first 0] in {x m}} {
            if {[llength $stack]} {
                set cell [lindex $stack end]
                lset cell 2 end+1 $words
                lset stack end $cell
            } else {
                lappend top $words
            }
        }
    }
    if {[llength $stack]} {
        fail ".subckt [lindex $stack end 0] is never closed by .ends"
    }
    return [list $subckts $top $globals]
}

proc measure::instance_parts {words} {
    set plain [plain_words $words]
    set name [lindex $plain 0]
    if {[string index $name 0] eq "m"} {
        if {[llength $plain] < 6} {
            fail "'[join $words]': a MOS line needs d g s b and a model"
        }
        return [list $name [lrange $plain 1 4] [lindex $plain 5]]
    }
    if {[llength $plain] < 2} {
        fail "'[join $words]': an instance with no subcircuit"
    }
    return [list $name [lrange $plain 1 end-1] [lindex $plain end]]
}

# Every 1.8 V device under the instance path top (xdut or xdut.xpwr; empty for the whole deck),
# with ngspice's flat node names. Undefined subcircuits that match none of the opaque patterns
# are an error, so that a missing cell never drops its devices silently.
proc measure::low_voltage_devices {text top {subckt {}} {opaque {sky130_fd_pr__*}}} {
    variable low_voltage_models
    return [devices_of $text $top $low_voltage_models "1.8 V" $subckt $opaque]
}

# Every 5 V device (g5v0d10v5) under the instance path top, as low_voltage_devices
proc measure::high_voltage_devices {text top {subckt {}} {opaque {sky130_fd_pr__*}}} {
    variable high_voltage_models
    return [devices_of $text $top $high_voltage_models "5 V" $subckt $opaque]
}

# Devices of the given models; each carries the subcircuits that hold it, outermost first
proc measure::devices_of {text top models label subckt opaque} {
    lassign [parse_netlist $text] subckts elements globals
    set top [string tolower $top]
    set context [dict create prefix {} nets {} cells {}]
    if {$top ne {}} {
        foreach name [split $top .] {
            set found {}
            foreach words $elements {
                if {[lindex $words 0] eq $name} {
                    set found $words
                    break
                }
            }
            if {$found eq {}} {
                fail "no instance $name at [expr {[dict get $context prefix] eq {} ? {the top level} : [string trimright [dict get $context prefix] .]}]"
            }
            lassign [instance_parts $found] - nodes reference
            if {![dict exists $subckts $reference]} {
                fail "instance [dict get $context prefix]$name: subcircuit $reference is not defined"
            }
            set context [enter $subckts $context $globals $name $nodes $reference]
            set elements [lindex [dict get $subckts $reference] 1]
        }
        if {$subckt ne {} && $reference ne [string tolower $subckt]} {
            fail "instance $top is a $reference, not a [string tolower $subckt]"
        }
    }
    set devices {}
    walk $subckts $globals $opaque $models $elements $context devices 0
    if {![llength $devices]} {
        fail "no $label device under [expr {$top eq {} ? {the top level} : $top}]"
    }
    return $devices
}

proc measure::net {context globals node} {
    if {$node in {0 gnd}} {
        return 0
    }
    if {$node in $globals} {
        return $node
    }
    if {[dict exists $context nets $node]} {
        return [dict get $context nets $node]
    }
    return [dict get $context prefix]$node
}

proc measure::enter {subckts context globals name nodes reference} {
    lassign [dict get $subckts $reference] ports
    set path [dict get $context prefix]$name
    if {[llength $nodes] != [llength $ports]} {
        fail "$path: [llength $nodes] nodes for the [llength $ports] ports of $reference"
    }
    set nets [dict create]
    foreach port $ports node $nodes {
        dict set nets $port [net $context $globals $node]
    }
    set cells [expr {[dict exists $context cells] ? [dict get $context cells] : {}}]
    return [dict create prefix $path. nets $nets cells [linsert $cells end $reference]]
}

proc measure::walk {subckts globals opaque models elements context list_name depth} {
    upvar 1 $list_name devices
    if {$depth > 50} {
        fail "subcircuits nest more than 50 deep at [dict get $context prefix]: one instantiates itself"
    }
    foreach words $elements {
        lassign [instance_parts $words] name nodes reference
        set path [dict get $context prefix]$name
        set base [regsub {__model$} $reference {}]
        if {$base in $models} {
            if {[llength $nodes] != 4} {
                fail "$path: a $reference with [llength $nodes] nodes, not d g s b"
            }
            set device [dict create path $path model $base cells [dict get $context cells]]
            foreach terminal {d g s b} node $nodes {
                dict set device $terminal [net $context $globals $node]
            }
            lappend devices $device
        } elseif {[string index $name 0] eq "m"} {
            continue
        } elseif {[dict exists $subckts $reference]} {
            set inner [enter $subckts $context $globals $name $nodes $reference]
            walk $subckts $globals $opaque $models [lindex [dict get $subckts $reference] 1] $inner devices [expr {$depth + 1}]
        } else {
            set known 0
            foreach pattern $opaque {
                if {[string match -nocase $pattern $reference]} {
                    set known 1
                }
            }
            if {!$known} {
                fail "$path: subcircuit $reference is not defined"
            }
        }
    }
    return
}

# Vector names to save for the devices
proc measure::stress_vectors {devices} {
    if {![llength $devices]} {
        fail "an empty device list"
    }
    set names {}
    foreach device $devices {
        foreach terminal {d g s b} {
            set node [dict get $device $terminal]
            if {$node ne "0" && "v($node)" ni $names} {
                lappend names "v($node)"
            }
        }
    }
    return $names
}

# Peak |Vgs|, |Vds| and |Vgd| of each device over [t_start, t_end]
proc measure::device_stress {devices data t_start t_end} {
    if {![llength $devices]} {
        fail "an empty device list"
    }
    set time [vector $data time]
    rising $time time
    number $t_start t_start
    number $t_end t_end
    if {$t_start >= $t_end || $t_start < [lindex $time 0] || $t_end > [lindex $time end]} {
        fail "window $t_start to $t_end s is not inside the run ([lindex $time 0] to [lindex $time end] s)"
    }
    set count [llength [lindex [clip $time $time $t_start $t_end] 0]]
    set waves [dict create 0 [lrepeat $count 0.0]]
    set rows {}
    foreach device $devices {
        foreach terminal {d g s} {
            set node [dict get $device $terminal]
            if {![dict exists $waves $node]} {
                if {[catch {vector $data $node} wave]} {
                    fail "[dict get $device path]: node $node has no waveform"
                }
                waveform $time $wave "v($node)"
                dict set waves $node [lindex [clip $time $wave $t_start $t_end] 1]
            }
            set $terminal [dict get $waves $node]
        }
        set vgs 0.0
        set vds 0.0
        set vgd 0.0
        foreach vd $d vg $g vs $s {
            set vgs [expr {max($vgs, abs($vg - $vs))}]
            set vds [expr {max($vds, abs($vd - $vs))}]
            set vgd [expr {max($vgd, abs($vg - $vd))}]
        }
        set cells [expr {[dict exists $device cells] ? [dict get $device cells] : {}}]
        lappend rows [dict create path [dict get $device path] model [dict get $device model] \
                          cells $cells vgs $vgs vds $vds vgd $vgd]
    }
    return $rows
}

# Worst device by max(|Vgs|, |Vds|), and the worst |Vgd| beside it
proc measure::worst_stress {rows} {
    if {![llength $rows]} {
        fail "an empty device list"
    }
    set worst {}
    foreach row $rows {
        set vgs [dict get $row vgs]
        set vds [dict get $row vds]
        set value [expr {max($vgs, $vds)}]
        if {$worst eq {} || $value > [dict get $worst value]} {
            dict set worst value $value
            dict set worst path [dict get $row path]
            dict set worst kind [expr {$vgs >= $vds ? "vgs" : "vds"}]
        }
        if {![dict exists $worst vgd] || [dict get $row vgd] > [dict get $worst vgd]} {
            dict set worst vgd [dict get $row vgd]
            dict set worst vgd_path [dict get $row path]
        }
    }
    dict set worst devices [llength $rows]
    return $worst
}

# Worst stress of the devices held by any of the named subcircuits, and of the rest; both
# groups must hold a device
proc measure::split_stress {rows cells} {
    set cells [string tolower $cells]
    set inside {}
    set outside {}
    foreach row $rows {
        if {![dict exists $row cells]} {
            fail "[dict get $row path]: a row without its subcircuits"
        }
        set held 0
        foreach cell [dict get $row cells] {
            if {[string tolower $cell] in $cells} {
                set held 1
            }
        }
        if {$held} {
            lappend inside $row
        } else {
            lappend outside $row
        }
    }
    if {![llength $inside]} {
        fail "no device inside [join $cells {, }]"
    }
    if {![llength $outside]} {
        fail "no device outside [join $cells {, }]"
    }
    return [dict create inside [worst_stress $inside] outside [worst_stress $outside]]
}

# Peak |Vds|, |Vgs| and |Vgd| over the rows, each with its device
proc measure::peak_each {rows} {
    if {![llength $rows]} {
        fail "an empty device list"
    }
    set peaks [dict create]
    foreach kind {vds vgs vgd} {
        set best {}
        foreach row $rows {
            if {$best eq {} || [dict get $row $kind] > [lindex $best 0]} {
                set best [list [dict get $row $kind] [dict get $row path]]
            }
        }
        dict set peaks $kind $best
    }
    return $peaks
}

# Peak-to-peak swing of a waveform over [t_start, t_end]
proc measure::swing {time wave t_start t_end} {
    waveform $time $wave "the swing's waveform"
    number $t_start t_start
    number $t_end t_end
    if {$t_start >= $t_end || $t_start < [lindex $time 0] || $t_end > [lindex $time end]} {
        fail "window $t_start to $t_end s is not inside the run ([lindex $time 0] to [lindex $time end] s)"
    }
    set values [lindex [clip $time $wave $t_start $t_end] 1]
    return [expr {[tcl::mathfunc::max {*}$values] - [tcl::mathfunc::min {*}$values]}]
}
