# Control netlist as XSPICE digital models
# Usage: tclsh flow/ctrl_xspice.tcl CTRL.spice KIT_CELLS.spice LIBERTY.lib FLOPS.txt OUT.spice [RELEASED.txt]
#    or: tclsh flow/ctrl_xspice.tcl -bands CTRL.spice KIT_CELLS.spice LIBERTY.lib FLOPS.txt OUT.spice RELEASED_B0.txt RELEASED_B1.txt
# Each kit cell becomes a lookup table or a flip-flop of XSPICE, except the cells that drive the
# subcircuit's outputs, which stay transistors on the logic supply. Flip-flops start cleared, in the
# released state of one band, or in that of the deck's parameter band.

source [file join [file dirname [file normalize [info script]]] ctrl_released.tcl]

namespace eval xspice {
    variable supplies {VGND VNB VPB VPWR}
    # explicit delays, near the kit cells' at tt with a light load; XSPICE's default is 1 ns
    variable gate_delay 60e-12
    variable flop_delay 300e-12
    variable bridge_delay 20e-12
    variable edge 100e-12
}

proc xspice::slurp {path} {
    if {![file isfile $path]} {
        error "ctrl_xspice: no file $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# Ports of a kit cell, in order
proc xspice::ports {library cell} {
    set start [string first "\n.subckt $cell " "\n$library"]
    if {$start < 0} {
        error "ctrl_xspice: $cell is not in the kit's cell netlist"
    }
    set end [string first \n $library $start]
    return [lrange [regexp -all -inline {\S+} [string range $library $start $end]] 2 end]
}

# Output pin and function of a kit cell from its Liberty entry
proc xspice::function {liberty cell} {
    set start [string first "cell (\"$cell\")" $liberty]
    if {$start < 0} {
        error "ctrl_xspice: $cell is not in the Liberty file"
    }
    set end [string first "cell (\"" $liberty [expr {$start + 10}]]
    if {$end < 0} {
        set end [string length $liberty]
    }
    set block [string range $liberty $start $end]
    set found {}
    foreach {match pin} [regexp -all -inline {pin \("(\w+)"\)} $block] {
        set at [string first $match $block]
        set next [string first "pin (\"" $block [expr {$at + 5}]]
        set body [string range $block $at [expr {$next < 0 ? "end" : $next}]]
        if {[regexp {direction\s*:\s*"output"} $body] && [regexp {function\s*:\s*"([^"]*)"} $body -> text]} {
            lappend found $pin $text
        }
    }
    if {[llength $found] != 2} {
        error "ctrl_xspice: $cell has [expr {[llength $found] / 2}] outputs with a function, not one"
    }
    return $found
}

# Truth table of a Liberty function over the inputs, the first input as the least significant bit
proc xspice::table {text inputs} {
    if {![regexp {^[\w\s()!&|^*+]+$} $text]} {
        error "ctrl_xspice: cannot read the function '$text'"
    }
    set expression [string map {& " && " | " || " * " && " + " || " ^ " ^ "} $text]
    foreach name [regexp -all -inline {[A-Za-z_]\w*} $text] {
        if {$name ni $inputs} {
            error "ctrl_xspice: the function '$text' names $name, which is no input"
        }
    }
    set expression [regsub -all {([A-Za-z_]\w*)} $expression {$value(\1)}]
    set bits ""
    for {set index 0} {$index < (1 << [llength $inputs])} {incr index} {
        set k 0
        foreach input $inputs {
            set value($input) [expr {($index >> $k) & 1}]
            incr k
        }
        append bits [expr "(!!($expression)) ? 1 : 0"]
    }
    return $bits
}

# Instances of the control subcircuit: dict name -> {cell pins}, pins a dict pin -> net
proc xspice::instances {control library} {
    set ports {}
    set instances [dict create]
    foreach line [split $control \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[string equal -nocase [lindex $words 0] .subckt]} {
            set ports [lrange $words 2 end]
        } elseif {[string toupper [string index [lindex $words 0] 0]] eq "X"} {
            set cell [lindex $words end]
            set pins [ports $library $cell]
            set nets [lrange $words 1 end-1]
            if {[llength $pins] != [llength $nets]} {
                error "ctrl_xspice: [lindex $words 0] has [llength $nets] nets for the [llength $pins] pins of $cell"
            }
            set map [dict create]
            foreach pin $pins net $nets {
                dict set map $pin $net
            }
            dict set instances [lindex $words 0] [list $cell $map]
        }
    }
    if {![llength $ports] || ![dict size $instances]} {
        error "ctrl_xspice: no control subcircuit with instances"
    }
    return [list $ports $instances]
}

# Released value of each flop instance from the flop list and a state file
proc xspice::initial {flops values} {
    set result [dict create]
    foreach row [released::states $flops $values] {
        dict set result [string tolower [lindex $row 0]] [lindex $row 3]
    }
    return $result
}

# Digital name of a net
proc xspice::digital {net} {
    return d_[string tolower $net]
}

# Write the subcircuit; starts: dict instance -> initial value or a parameter expression
proc xspice::netlist {control library liberty starts title} {
    variable supplies
    variable gate_delay
    variable flop_delay
    variable bridge_delay
    variable edge
    lassign [instances $control $library] ports instances
    set outputs {MUTE IMN_ON OMN_ON}
    foreach port $outputs {
        if {$port ni $ports} {
            error "ctrl_xspice: the control subcircuit has no output $port"
        }
    }

    # Sort the cells: those that drive an output stay transistors
    set analog {}
    set driven [dict create]
    set functions [dict create]
    foreach {name entry} $instances {
        lassign $entry cell pins
        if {[string match *dfrtp* $cell]} {
            set out Q
        } else {
            if {![dict exists $functions $cell]} {
                dict set functions $cell [function $liberty $cell]
            }
            set out [lindex [dict get $functions $cell] 0]
        }
        set net [dict get $pins $out]
        dict set driven $net $name
        if {$net in $outputs} {
            lappend analog $name
        }
    }

    # Name each net as the digital side sees it, bridging where a net changes sides
    set lines [list $title ".subckt stebra_ctrl [join $ports]"]
    set bridged_in {}
    set bridged_out {}
    foreach {name entry} $instances {
        lassign $entry cell pins
        set inside [expr {$name in $analog}]
        dict for {pin net} $pins {
            if {$pin in $supplies || ($inside && [dict exists $driven $net] && [dict get $driven $net] eq $name)} {
                continue
            }
            set source_analog [expr {![dict exists $driven $net] || [dict get $driven $net] in $analog}]
            if {!$inside && $source_analog && $net ni $bridged_in} {
                lappend bridged_in $net
            }
            if {$inside && !$source_analog && $net ni $bridged_out} {
                lappend bridged_out $net
            }
        }
    }
    foreach net $bridged_in {
        lappend lines "Ain_[string tolower $net] \[$net\] \[[digital $net]\] ctrl_adc"
    }
    foreach net $bridged_out {
        lappend lines "Aout_[string tolower $net] \[[digital $net]\] \[$net\] ctrl_dac"
    }

    # Write the cells
    set count 0
    foreach {name entry} $instances {
        lassign $entry cell pins
        if {$name in $analog} {
            set nets [lmap pin [ports $library $cell] {
                expr {$pin in {VGND VNB} ? "VSS" : $pin in {VPB VPWR} ? "VDD" : [dict get $pins $pin]}
            }]
            lappend lines "$name [join $nets] $cell"
            continue
        }
        set lower [string tolower $name]
        if {[string match *dfrtp* $cell]} {
            if {![dict exists $starts $lower]} {
                error "ctrl_xspice: no initial state for $name"
            }
            lappend lines "A${lower}_reset [digital [dict get $pins RESET_B]] ${lower}_clear ctrl_inverter" \
                "A$lower [digital [dict get $pins D]] [digital [dict get $pins CLK]] null ${lower}_clear [digital [dict get $pins Q]] null ${lower}_flop" \
                ".model ${lower}_flop d_dff(clk_delay=$flop_delay reset_delay=$flop_delay rise_delay=$gate_delay fall_delay=$gate_delay ic=[dict get $starts $lower])"
            continue
        }
        lassign [dict get $functions $cell] out text
        set inputs {}
        foreach pin [ports $library $cell] {
            if {$pin ni $supplies && $pin ne $out} {
                lappend inputs $pin
            }
        }
        set bits [table $text $inputs]
        set model lut_[regsub {^sky130_fd_sc_hd__} $cell {}]
        if {![dict exists $functions model:$model]} {
            dict set functions model:$model 1
            lappend lines ".model $model d_lut(table_values=\"$bits\" rise_delay=$gate_delay fall_delay=$gate_delay)"
        }
        lappend lines "A$lower \[[join [lmap pin $inputs {digital [dict get $pins $pin]}]]\] [digital [dict get $pins $out]] $model"
        incr count
    }
    lappend lines \
        ".model ctrl_inverter d_inverter(rise_delay=$gate_delay fall_delay=$gate_delay)" \
        ".model ctrl_adc adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=$bridge_delay fall_delay=$bridge_delay)" \
        ".model ctrl_dac dac_bridge(out_low=0 out_high={vdd} t_rise=$edge t_fall=$edge)" \
        ".ends stebra_ctrl"
    return [list [join $lines \n] [llength $analog] $count [llength $bridged_in] [llength $bridged_out]]
}

# Write the file
if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    set bands [expr {[lindex $argv 0] eq "-bands"}]
    set arguments [lrange $argv $bands end]
    if {($bands && [llength $arguments] != 7) || (!$bands && [llength $arguments] ni {5 6})} {
        puts stderr "usage: ctrl_xspice.tcl CTRL.spice KIT_CELLS.spice LIBERTY.lib FLOPS.txt OUT.spice ?RELEASED.txt?"
        puts stderr "   or: ctrl_xspice.tcl -bands CTRL.spice KIT_CELLS.spice LIBERTY.lib FLOPS.txt OUT.spice RELEASED_B0.txt RELEASED_B1.txt"
        exit 2
    }
    lassign $arguments control_path library_path liberty_path flops_path out zero_path one_path
    puts "ctrl_xspice: reading $control_path and the kit's cells"
    set flops [released::lines $flops_path]
    set starts [dict create]
    if {$bands} {
        set zero [xspice::initial $flops [released::lines $zero_path]]
        set one [xspice::initial $flops [released::lines $one_path]]
        dict for {instance value} $zero {
            set other [dict get $one $instance]
            dict set starts $instance [expr {$value == $other ? $value : ($value ? "{1-band}" : "{band}")}]
        }
        set from "released in the band of the parameter band, from $zero_path and $one_path"
    } elseif {$zero_path ne {}} {
        set starts [xspice::initial $flops [released::lines $zero_path]]
        set from "released, from $zero_path"
    } else {
        foreach row $flops {
            dict set starts [string tolower [lindex $row 0]] 0
        }
        set from "cleared"
    }
    set title "* stebra_ctrl as XSPICE digital models, flops $from; written by flow/ctrl_xspice.tcl from $control_path"
    lassign [xspice::netlist [xspice::slurp $control_path] [xspice::slurp $library_path] [xspice::slurp $liberty_path] $starts $title] \
        text analog digital inputs outputs
    set handle [open $out w]
    puts $handle $text
    close $handle
    puts "ctrl_xspice: $analog output cells as transistors, $digital lookup tables, [llength $flops] flops, $inputs bridges in and $outputs out, to $out"
}
