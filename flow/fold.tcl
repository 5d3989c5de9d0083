# Folded extraction
# Usage: tclsh flow/fold.tcl CELL EXTRACTED SCHEMATIC OUT ?PWELL:DNWELL ...?

namespace eval fold {
    variable here [file dirname [file normalize [info script]]]
}
source [file join $fold::here .. benches measure common.tcl]
source [file join $fold::here .. benches measure stress.tcl]

proc fold::fail {message} {
    return -code error -errorcode FOLD "fold: $message"
}

proc fold::read_file {path} {
    if {![file isfile $path]} {
        fail "no file $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc fold::number {value what} {
    if {![string is double -strict $value]} {
        fail "$what: '$value' is not a number"
    }
    return $value
}

# Split a parameter list into a dict, lower case names
proc fold::parameters {words what} {
    set values [dict create]
    foreach word $words {
        if {![regexp {^([^=]+)=(.+)$} $word -> name value]} {
            fail "$what: '$word' is not name=value"
        }
        dict set values [string tolower $name] $value
    }
    return $values
}

# Read the cell from Magic's netlist: its header, transistor fingers and other lines
proc fold::read_extraction {path cell} {
    set lines {}
    foreach raw [split [read_file $path] \n] {
        set line [string trim $raw]
        if {[string index $line 0] eq "+"} {
            if {![llength $lines]} {
                fail "$path: a continuation with nothing to continue"
            }
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } elseif {$line ne {} && [string index $line 0] ne "*"} {
            lappend lines $line
        }
    }
    set header {}
    set fingers {}
    set others {}
    set inside 0
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt"} {
            if {[string equal -nocase [lindex $words 1] $cell]} {
                set header $line
                set inside 1
            }
        } elseif {$first eq ".ends"} {
            if {$inside} {
                return [list $header $fingers $others]
            }
        } elseif {$inside} {
            set plain {}
            foreach word $words {
                if {[string first = $word] >= 0} {
                    break
                }
                lappend plain $word
            }
            set model [lindex $plain end]
            if {[string match -nocase x* $first] && [regexp -nocase {^sky130_fd_pr__[np]fet} $model]} {
                if {[llength $plain] != 6} {
                    fail "$path: '$line' is not a transistor with d g s b"
                }
                set values [parameters [lrange $words 6 end] "$path: [lindex $words 0]"]
                foreach name {w l ad as pd ps} {
                    if {![dict exists $values $name]} {
                        fail "$path: [lindex $words 0] has no $name"
                    }
                    number [dict get $values $name] "$path: [lindex $words 0] $name"
                }
                foreach name {nf m mult} {
                    if {[dict exists $values $name] && [dict get $values $name] != 1} {
                        fail "$path: [lindex $words 0] has $name=[dict get $values $name], not one finger"
                    }
                }
                lassign [lrange $plain 1 4] d g s b
                lappend fingers [dict create line $line model [string tolower $model] d $d g $g s $s b $b \
                    w [dict get $values w] l [dict get $values l] ad [dict get $values ad] \
                    as [dict get $values as] pd [dict get $values pd] ps [dict get $values ps]]
            } else {
                lappend others $line
            }
        }
    }
    if {$header eq {}} {
        fail "$path: no .subckt $cell"
    }
    fail "$path: .subckt $cell is never closed by .ends"
}

# Every transistor of the cell's schematic, flattened, with nets named as in the extraction
# (the inner net n of instance x1 is x1_n)
proc fold::read_schematic {path cell} {
    lassign [measure::parse_netlist [measure::read_netlist $path 0]] subckts top globals
    set cell [string tolower $cell]
    if {![dict exists $subckts $cell]} {
        fail "$path: no .subckt $cell"
    }
    set devices {}
    set context [dict create prefix {} nets [dict create]]
    foreach port [lindex [dict get $subckts $cell] 0] {
        dict set context nets $port $port
    }
    walk $subckts $globals [lindex [dict get $subckts $cell] 1] $context devices $path
    return $devices
}

proc fold::walk {subckts globals elements context list_name path} {
    upvar 1 $list_name devices
    foreach words $elements {
        lassign [measure::instance_parts $words] name nodes reference
        set flat [string map {. _} [dict get $context prefix]$name]
        if {[regexp {^sky130_fd_pr__[np]fet} $reference]} {
            if {[llength $nodes] != 4} {
                fail "$path: $flat is a $reference with [llength $nodes] nodes"
            }
            set values [parameters [lrange $words [llength [measure::plain_words $words]] end] "$path: $flat"]
            foreach name {w l nf} {
                if {![dict exists $values $name]} {
                    fail "$path: $flat has no $name"
                }
                number [dict get $values $name] "$path: $flat $name"
            }
            foreach name {m mult} {
                if {[dict exists $values $name] && [dict get $values $name] != 1} {
                    fail "$path: $flat has $name=[dict get $values $name]; repeat the instance instead"
                }
            }
            set device [dict create name $flat model $reference w [dict get $values w] l [dict get $values l] nf [dict get $values nf]]
            foreach terminal {d g s b} node $nodes {
                dict set device $terminal [string map {. _} [measure::net $context $globals $node]]
            }
            lappend devices $device
        } elseif {[dict exists $subckts $reference]} {
            walk $subckts $globals [lindex [dict get $subckts $reference] 1] \
                [measure::enter $subckts $context $globals $name $nodes $reference] devices $path
        }
    }
}

# Fingers and devices fold together when model, length, finger width, gate, body and the
# pair of source and drain nets agree
proc fold::key {model l w g b d s} {
    set pair [lsort [list [string tolower $d] [string tolower $s]]]
    list $model [format %.4f $l] [format %.4f $w] [string tolower $g] [string tolower $b] {*}$pair
}

# Split PWELL:DNWELL pairs, each p-well the body of a schematic transistor
proc fold::junction_pairs {junctions devices} {
    set bodies [lsort -unique [lmap device $devices {string tolower [dict get $device b]}]]
    set pairs {}
    foreach junction $junctions {
        if {![regexp {^([^:\s]+):([^:\s]+)$} $junction -> well deep]} {
            fail "junction '$junction' is not PWELL:DNWELL"
        }
        if {[string tolower $well] ni $bodies} {
            fail "junction $junction: $well is the body of no transistor"
        }
        lappend pairs [list $well $deep]
    }
    return $pairs
}

# Take out the capacitors between each p-well and its own deep n-well; returns the lines kept,
# the count taken out and their sum in farad
proc fold::drop_junctions {others pairs path} {
    set kept {}
    set found [dict create]
    set total 0.0
    foreach line $others {
        set words [regexp -all -inline {\S+} $line]
        set pair [lsort [string tolower [lrange $words 1 2]]]
        set match {}
        if {[string match -nocase c* [lindex $words 0]]} {
            foreach candidate $pairs {
                if {$pair eq [lsort [string tolower $candidate]]} {
                    set match $candidate
                }
            }
        }
        if {$match eq {}} {
            lappend kept $line
            continue
        }
        set value [number [lindex $words 3] "$path: [lindex $words 0]"]
        set total [expr {$total + $value}]
        dict incr found $match
    }
    foreach pair $pairs {
        if {![dict exists $found $pair]} {
            fail "$path: no capacitor between [join $pair { and }]"
        }
    }
    return [list $kept [tcl::mathop::+ 0 {*}[dict values $found]] $total]
}

proc fold::fold {cell extracted schematic {junctions {}}} {
    lassign [read_extraction $extracted $cell] header fingers others
    set devices [read_schematic $schematic $cell]

    # The junction cards one level up carry the wells' capacitance, bias-dependent and with the
    # kit's corners, so Magic's fixed p-well over deep n-well term must go or it counts twice
    set pairs [junction_pairs $junctions $devices]
    lassign [drop_junctions $others $pairs $extracted] others dropped dropped_farad

    # Group the fingers
    set groups [dict create]
    foreach finger $fingers {
        dict with finger {
            dict lappend groups [key $model $l $w $g $b $d $s] $finger
        }
    }

    # Give each schematic transistor its own fingers, in order, as one instance with nf; m would
    # give all copies one mismatch draw. Fingers that no transistor takes stay as they are.
    set folded {}
    foreach device $devices {
        dict with device {
            set per_finger [expr {$w / $nf}]
            set group_key [key $model $l $per_finger $g $b $d $s]
        }
        set count [dict get $device nf]
        if {$count != int($count) || $count < 1} {
            fail "$schematic: [dict get $device name] has nf=$count"
        }
        set count [expr {int($count)}]
        set available [expr {[dict exists $groups $group_key] ? [llength [dict get $groups $group_key]] : 0}]
        if {$available < $count} {
            fail "$extracted: [dict get $device name] needs $count fingers of [format %g $per_finger] um on\
                [dict get $device d] [dict get $device g] [dict get $device s] [dict get $device b]; $available are left"
        }
        set taken [lrange [dict get $groups $group_key] 0 $count-1]
        dict set groups $group_key [lrange [dict get $groups $group_key] $count end]

        # Sum the junctions on each side, by the net that each finger has there
        set drain [dict get $device d]
        set first [lindex $taken 0]
        set ad 0.0; set as 0.0; set pd 0.0; set ps 0.0; set width 0.0
        foreach finger $taken {
            set width [expr {$width + [dict get $finger w]}]
            if {[string equal -nocase [dict get $finger d] $drain]} {
                set ad [expr {$ad + [dict get $finger ad]}]
                set pd [expr {$pd + [dict get $finger pd]}]
                set as [expr {$as + [dict get $finger as]}]
                set ps [expr {$ps + [dict get $finger ps]}]
            } else {
                set ad [expr {$ad + [dict get $finger as]}]
                set pd [expr {$pd + [dict get $finger ps]}]
                set as [expr {$as + [dict get $finger ad]}]
                set ps [expr {$ps + [dict get $finger pd]}]
            }
        }

        # Name the nets as the extraction does
        set nets {}
        foreach terminal {d g s b} {
            set wanted [dict get $device $terminal]
            set net $wanted
            foreach candidate [list [dict get $first d] [dict get $first g] [dict get $first s] [dict get $first b]] {
                if {[string equal -nocase $candidate $wanted]} {
                    set net $candidate
                }
            }
            lappend nets $net
        }
        lappend folded [format "%s %s %s ad=%.6g as=%.6g pd=%.6g ps=%.6g w=%.6g l=%s nf=%d" \
            [dict get $device name] [join $nets] [dict get $first model] $ad $as $pd $ps $width [dict get $first l] $count]
    }

    # Fingers left over stay as they were
    set apart {}
    dict for {group_key left} $groups {
        foreach finger $left {
            lappend apart [dict get $finger line]
        }
    }
    set lines [list "* $cell, extracted by Magic, fingers folded by flow/fold.tcl"]
    if {$dropped} {
        lappend lines [format "* %d p-well to deep n-well capacitors left out (%.1f fF), in the junction cards instead" \
                           $dropped [expr {1e15 * $dropped_farad}]]
    }
    lappend lines $header {*}$folded {*}$apart {*}$others ".ends $cell"
    set capacitors [llength [lsearch -all -regexp $others {^[Cc]}]]
    return [dict create text [join $lines \n]\n fingers [llength $fingers] devices [llength $folded] \
                apart [llength $apart] capacitors $capacitors dropped $dropped dropped_farad $dropped_farad]
}

proc fold::main {arguments} {
    if {[llength $arguments] < 4} {
        fail "usage: tclsh flow/fold.tcl CELL EXTRACTED SCHEMATIC OUT ?PWELL:DNWELL ...?"
    }
    lassign $arguments cell extracted schematic out
    set result [fold $cell $extracted $schematic [lrange $arguments 4 end]]
    file mkdir [file dirname $out]
    set channel [open $out w]
    puts -nonewline $channel [dict get $result text]
    close $channel
    set wells {}
    if {[dict get $result dropped]} {
        set wells [format ", %d left out between p-well and deep n-well (%.1f fF, in the junction cards)" \
                       [dict get $result dropped] [expr {1e15 * [dict get $result dropped_farad]}]]
    }
    puts [format "fold: %s: %d fingers into %d transistors, %d fingers apart, %d capacitors kept%s; wrote %s" \
              $cell [dict get $result fingers] [dict get $result devices] [dict get $result apart] \
              [dict get $result capacitors] $wells $out]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {fold::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
