# Stebra datasheet
# Usage: tclsh flow/datasheet.tcl   (make datasheet, after both sign-off runs, make core and the model sweeps)

source [file join [file dirname [file normalize [info script]]] results.tcl]
source [file join [file dirname [file dirname [file normalize [info script]]]] benches measure measure.tcl]

namespace eval datasheet {
    variable flow [file dirname [file normalize [info script]]]
    variable root [file dirname $flow]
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

# Read S11 and S21 in dB from a run's sp.txt, which must span f_low to f_high
proc datasheet::sp_curve {path f_low f_high} {
    set s [measure::sparams [measure::read_wrdata $path]]
    set freq [dict get $s freq]
    if {[lindex $freq 0] > $f_low || [lindex $freq end] < $f_high} {
        error "$path spans [lindex $freq 0] to [lindex $freq end] Hz, not $f_low to $f_high Hz"
    }
    set curve {}
    foreach f $freq s11 [dict get $s s11] s21 [dict get $s s21] {
        lappend curve [list [expr {$f / 1e9}] [measure::db $s11] [measure::db $s21]]
    }
    return $curve
}

# Format a figure for a table
proc datasheet::number {value} {
    set text [format %.4g $value]
    if {[string match *e* $text]} {
        set text [format %.2e $value]
    }
    return $text
}

# Name the last commit of the design's own files, and any of them changed since
proc datasheet::commit_of {root} {
    set design {benches spice xschem layout signoff rtl flow :!flow/datasheet* :!flow/results.tcl :!flow/readme_results.tcl}
    set commit [string trim [exec git -C $root log -1 --format=%h -- {*}$design]]
    if {$commit eq ""} {
        error "no commit of the design's files in $root"
    }
    set changed [string trim [exec git -C $root status --porcelain -- {*}$design]]
    if {$changed ne ""} {
        append commit " with uncommitted changes to " [join [lmap line [split $changed \n] {string range $line 3 end}] ", "]
    }
    return $commit
}

proc datasheet::day_of {path} {
    clock format [file mtime $path] -format "%Y-%m-%d" -gmt 1
}

# Read one sign-off run: its values, table, verdict, figures and day
proc datasheet::read_run {folder name} {
    foreach part {spec/values.csv spec/table.md report.json} {
        if {![file isfile [file join $folder $part]]} {
            error "no [file join $folder $part]: run 'signoff run signoff/$name.toml' first"
        }
    }
    set report [::json::json2dict [results::read_text [file join $folder report.json]]]
    if {[dict get $report name] ne $name} {
        error "[file join $folder report.json] is a report of [dict get $report name], not $name"
    }
    dict create folder $folder name $name \
        values [read_values [file join $folder spec values.csv]] \
        table [read_table [file join $folder spec table.md]] \
        verdict [dict get $report verdict] figures [dict get $report figures] \
        day [day_of [file join $folder spec table.md]]
}

# Say where a row's figure comes from
proc datasheet::source_of {run row} {
    set bench [dict get $row bench]
    set fixed {
        model {the Verilog-A model}
        ctrl_tb {the RTL bench (Verilator)}
        ctrl_reset {the RTL reset test (Icarus)}
        ctrl_flow {the stock OpenROAD flow}
    }
    if {[dict exists $fixed $bench]} {
        return [dict get $fixed $bench]
    }
    set folder [file join [dict get $run folder] spec $bench tt]
    if {![file isdirectory $folder]} {
        set folder [lindex [lsort [glob -nocomplain -directory [file join [dict get $run folder] spec $bench] -type d *]] 0]
    }
    if {$folder eq "" || ![file isfile [file join $folder cells.spice]]} {
        error "no cells.spice of $bench in [dict get $run folder]: cannot say where row [dict get $row name] comes from"
    }
    set cells [cells_of [file join $folder cells.spice]]
    set parts {}
    foreach {key words} {extracted extracted schematic schematic} {
        if {[llength [dict get $cells $key]]} {
            lappend parts "$words [join [lsort [dict get $cells $key]] {, }]"
        }
    }
    return [join $parts "; "]
}

# Write one table of rows with their figure at each corner
proc datasheet::row_table {rows runs} {
    variable corners
    set lines [list "| Row | Limit | [join $corners { | }] | Unit | Source | Run | Status |" \
        "|---|---|[string repeat ---| [llength $corners]]---|---|---|---|"]
    foreach row $rows {
        set run [dict get $runs [dict get $row run]]
        set about [dict get $row about]
        if {![dict exists [dict get $run table] $about]} {
            error "row [dict get $row name] is not in the table of [dict get $run name]"
        }
        set entry [dict get [dict get $run table] $about]
        set by_corner [corner_values [dict get $run values] [dict get $row name]]
        set cells {}
        foreach corner $corners {
            if {![dict exists $by_corner $corner]} {
                lappend cells ""
                continue
            }
            set found [dict get $by_corner $corner]
            if {[llength $found] == 1} {
                lappend cells [number [lindex $found 0]]
            } else {
                lappend cells "[number [tcl::mathfunc::min {*}$found]] to [number [tcl::mathfunc::max {*}$found]] ([llength $found] samples)"
            }
        }
        if {[dict size $by_corner]} {
            set made "[dict get $run name], [dict get $run commit], [dict get $run day]"
        } else {
            set made ""
        }
        lappend lines "| [string map {| \\|} $about] | [dict get $entry limit] | [join $cells { | }] | [dict get $row unit] | [source_of $run $row] | $made | [dict get $entry status] |"
    }
    return $lines
}

# Write a gnuplot data file of blocks, one for each curve
proc datasheet::write_data {path blocks} {
    set handle [open $path w]
    foreach block $blocks {
        foreach point $block {
            puts $handle [join $point " "]
        }
        puts $handle "\n"
    }
    close $handle
}

proc datasheet::plot {script output settings} {
    variable flow
    set arguments {}
    dict for {name value} $settings {
        if {[string first ' $value] >= 0} {
            error "gnuplot setting $name holds a quote: $value"
        }
        lappend arguments "$name='$value'"
    }
    exec gnuplot -e [join $arguments "; "] [file join $flow $script] 2>@1
    if {![file isfile $output] || [file size $output] == 0} {
        error "gnuplot wrote no $output"
    }
    say "wrote $output"
}

proc datasheet::main {arguments} {
    variable root
    variable corners
    variable analog
    variable core
    variable sweeps
    variable scratch
    variable compression_columns
    variable twotone_columns

    # Read the options
    set sweep_folder $sweeps
    set output doc
    foreach {option value} $arguments {
        switch -- $option {
            -sweeps {set sweep_folder $value}
            -output {set output $value}
            default {error "unknown option $option (-sweeps FOLDER|none, -output FOLDER)"}
        }
    }
    cd $root
    if {[auto_execok gnuplot] eq ""} {
        error "no gnuplot on PATH (apt-get install gnuplot-nox)"
    }
    package require json
    file mkdir $scratch $output

    # Read both sign-off runs
    set commit [commit_of $root]
    set runs [dict create]
    foreach {key folder name} [list analog $analog stebra core $core stebra_core] {
        say "reading $folder"
        set run [read_run $folder $name]
        dict set run commit $commit
        dict set runs $key $run
    }
    set analog_run [dict get $runs analog]
    set core_run [dict get $runs core]

    # Read the rows of both configurations
    set locked {}
    set own {}
    foreach {file key list} {stebra.limits.toml analog locked stebra.toml analog own
                             stebra_core.limits.toml core locked stebra_core.toml core own} {
        foreach row [read_spec_rows [file join signoff $file]] {
            dict set row run $key
            lappend $list $row
        }
    }
    set rows_by_name [dict create]
    foreach row [concat $locked $own] {
        dict set rows_by_name [dict get $row name] $row
    }
    say "[llength $locked] rows of the specification, [llength $own] of the project"

    # Check the other inputs before writing anything
    set core_png [file join doc core.png]
    if {![file isfile $core_png]} {
        error "no $core_png: run make core"
    }
    set pending_path [file join signoff pending]
    set pending {}
    foreach line [split [string trim [results::read_text $pending_path]] \n] {
        if {![regexp {^(\S+)\s+(.+)$} $line -> key reason]} {
            error "$pending_path: cannot read '$line'"
        }
        lappend pending $key $reason
    }
    set compression [dict create]
    set twotone [dict create]
    if {$sweep_folder ne "none"} {
        if {![file isdirectory $sweep_folder]} {
            error "no $sweep_folder: the model's sweeps must be written first (or give -sweeps none, which the datasheet then states)"
        }
        foreach band {0 1} {
            foreach corner $corners {
                dict set compression $band $corner [read_sweep [file join $sweep_folder compression_b${band}_$corner.txt] $compression_columns]
                dict set twotone $band $corner [read_sweep [file join $sweep_folder twotone_b${band}_$corner.txt] $twotone_columns]
            }
        }
        say "read the model's sweeps in $sweep_folder"
    }

    # Figures by corner and band from ls
    set large [dict create]
    foreach corner $corners {
        foreach band {0 1} {
            dict set large $corner $band [results::bench_figures $analog ls_b$band $corner]
        }
    }
    set lines {}
    set run_line "Figures come from \`signoff run signoff/stebra.toml\` ([dict get $analog_run verdict], [dict get $analog_run day]) and \`signoff run signoff/stebra_core.toml\` ([dict get $core_run verdict], [dict get $core_run day]), both on commit $commit."
    lappend lines "<!-- Written by flow/datasheet.tcl from the sign-off runs of commit $commit ([dict get $analog_run day]) in $analog and $core[expr {$sweep_folder eq "none" ? ", without the model's sweeps" : " and the model's sweeps in $sweep_folder"}]; make datasheet rewrites it -->" ""

    # The design
    lappend lines "# Stebra datasheet" "" \
        "Stebra is a band-switchable class-AB power amplifier macro for a multiband IoT radio in SKY130.\
It delivers at least 14 dBm at 1 dB compression in band 0 (902 to 928 MHz) and band 1 (1710 to 1785 MHz)\
from one 50 ohm input to one 50 ohm output. A common-source driver on the 1.8 V supply feeds a cascode\
power stage (nfet_01v8 under nfet_g5v0d10v5) on 3.0 to 3.6 V. The input match and the output L-match\
retune with switched MIM capacitors. Each switch is an nfet_01v8 in its own deep n-well with a\
resistively floated body, a resistive gate feed and a balanced DC path, and the output bank stacks two\
of them in its branch. Every coil is a lumped model with a Q of 10 and is placed outside the drawn core." "" \
        "You select the band with BAND and power the amplifier down with PD.\
A replica bias generator sets the driver's and the power stage's currents and starts by itself when PD\
is released or a supply ramps up. A clocked sequencer runs every band change: it mutes the bias,\
changes the switch code 6 clocks later, waits for the switches to settle (24 clocks of 32 MHz when\
they turn on, 75 when they turn off) and releases the bias. PD mutes the bias at once, without the\
clock, and after PD falls the sequencer loads the present BAND before it releases the bias." ""

    lappend lines "## Ports" "" \
        "| Port | Direction | Domain | Function |" "|---|---|---|---|" \
        "| RFIN | input | RF | 50 ohm, DC-blocked inside, with a 10 kohm DC return to ground |" \
        "| RFOUT | output | RF | 50 ohm, DC-blocked inside, with a 10 kohm DC return to ground |" \
        "| BAND | input | VDD | 0 selects 902 to 928 MHz, 1 selects 1710 to 1785 MHz |" \
        "| PD | input | VDD | 1 turns the bias and the switch drivers off, without the clock; the PD current of Performance is with CLK stopped; a running CLK adds the logic's clocked current |" \
        "| CLK | input | VDD | sequencer clock, at most 32 MHz; start-up within 5 us needs about 28 MHz or more |" \
        "| RST_N | input | VDD | 0 resets the sequencer into its muted state |" \
        "| VDD | supply | 1.62 to 1.98 V | driver, bias, switch drivers, control logic |" \
        "| VDDPA | supply | 3.0 to 3.6 V | power stage and the bias block's VCASC leg |" \
        "| VSS | ground | | driver, bias, control logic, input match |" \
        "| VSSPA | ground | | power stage, output network, output bank |" "" \
        "BAND, PD and RST_N pass 20 kohm and 0.5 pF inside, so edges faster than about 10 ns are smoothed;\
CLK passes 2 kohm and 0.5 pF." ""

    # Corners
    lappend lines "## Operating corners" "" \
        "The sign-off runs take every row at four corners of process, supply and temperature, unless the\
row names fewer. The resistors and capacitors move with the process at the slow and fast corners." "" \
        "| Corner | Process | VDD (V) | VDDPA (V) | Temperature (C) | Resistors and capacitors |" "|---|---|---|---|---|---|" \
        "| tt | typical | 1.8 | 3.3 | 27 | typical |" \
        "| ss_hot | slow | 1.62 | 3.0 | 85 | high |" \
        "| ss_cold | slow | 1.62 | 3.0 | -20 | high |" \
        "| ff_cold | fast | 1.98 | 3.6 | -20 | low |" "" \
        "Leakage, and with it the PD current, is highest at fast and hot, which these corners leave out." ""

    # Performance
    lappend lines "## Performance" "" $run_line "" \
        "The Source column names the netlist that each row ran. In the whole-amplifier benches the power\
stage \`pwr\` and the output bank \`omn_bank\` run from their extracted layout with the fingers folded,\
and every other block from its schematic with estimated wire loads. The control logic is synthesised\
to the kit's standard cells. \`sp_b0\`, \`sp_b1\`, \`quiescent\`, \`function\`, \`function_switch\`,\
\`startup\`, \`model\` and the drive searches of \`ls_b0\` and \`ls_b1\` run it as XSPICE models of those\
cells, with only the three cells that drive MUTE, IMN_ON and OMN_ON as transistors, and the XSPICE\
models draw no current from the logic's divided rail. Only the run of \`ls_b0\` and \`ls_b1\` 3 dB\
beyond compression takes every cell of the logic as transistors. signoff calls such a mixed run\
\"on the schematic\" in its status. The rows of the drawn core run \`pwr\` and \`omn_bank\` alone from\
their extraction. The model rows come from the Verilog-A model, and the logic rows from the RTL bench and\
the stock OpenROAD flow. A blank cell is a corner that the row does not run at, and a row without\
figures has not run yet (see Pending items)." "" \
        "### Rows of the specification" "" {*}[row_table $locked $runs] "" \
        "### The project's own rows" "" {*}[row_table $own $runs] ""

    # Large signal on transistors
    lappend lines "## Large signal" "" \
        "The \`ls_b0\` and \`ls_b1\` benches drive the whole amplifier at 915 and 1750 MHz from a 50 ohm\
source into a 50 ohm load. Drive is the power available from the source, the small-signal gain is\
taken at -20 dBm drive, and each bench searches the drive for 14 dBm output and for 1 dB compression:" "" \
        "| Corner | Band | Small-signal gain (dB) | Output at 1 dB compression (dBm) | Drive for 14 dBm (dBm) | Compression at 14 dBm (dB) | PAE at 14 dBm (%) |" \
        "|---|---|---|---|---|---|---|"
    foreach corner $corners {
        foreach band {0 1} {
            set f [dict get $large $corner $band]
            lappend lines [format "| %s | %d | %.2f | %.2f | %.2f | %.2f | %.1f |" $corner $band [results::figure $f gain_small_db] \
                [results::figure $f p1db_out_dbm] [results::figure $f pin14_dbm] [results::figure $f comp_db] [results::figure $f pae_pct]]
        }
    }
    lappend lines "" "A negative compression means that the gain at 14 dBm output is above the small-signal gain." ""

    # Curves against drive
    lappend lines "## Output power, gain and PAE against drive" ""
    if {$sweep_folder eq "none"} {
        lappend lines "The model's sweeps were not given to this run of flow/datasheet.tcl, so the curves of\
output power, gain and PAE against drive and the two-tone IM3 are missing here. \`make datasheet\` reads\
them from $sweeps and fails without them." ""
    } else {
        foreach band {0 1} {
            set worst [worst_corner [dict get $analog_run values] [dict get $rows_by_name comp_b$band] $corners]
            set blocks {}
            foreach corner [list tt $worst] {
                set sweep [dict get $compression $band $corner]
                lappend blocks [lmap pin [dict get $sweep pin_dbm] pout [dict get $sweep pout_dbm] gain [dict get $sweep gain_db] pae [dict get $sweep pae_pct] {
                    list $pin $pout $gain $pae
                }]
            }
            set data [file join $scratch compression_b$band.dat]
            write_data $data $blocks
            set png [file join $output datasheet_drive_b$band.png]
            plot datasheet_drive.gp $png [dict create data $data output $png \
                heading "Band $band, model: tt and $worst" first tt second $worst \
                footer "flow/datasheet.tcl, model sweeps in $sweep_folder"]
            set notes [lsort -unique [concat {*}[lmap corner [list tt $worst] {dict get [dict get $compression $band $corner] comments}]]]
            lappend lines "!\[Band $band against drive\](datasheet_drive_b$band.png)" "" \
                "Band $band from the model's compression sweeps at tt (solid) and at $worst (dashed), where the\
sign-off run reads the most compression at 14 dBm.[expr {[llength $notes] ? " The sweep files note: [join [lmap note $notes {string trimright $note .}] {. }]." : ""}]" ""
        }

        # IM3 at 5 dBm per tone
        lappend lines "The model's two-tone sweeps give IM3 at 5 dBm output per tone, read between the sweeps' points:" "" \
            "| Band | [join $corners { | }] | Limit |" "|---|[string repeat ---| [llength $corners]]---|"
        foreach band {0 1} {
            set cells [lmap corner $corners {
                number [interpolate [dict get $twotone $band $corner pout_tone_dbm] [dict get $twotone $band $corner im3_dbc] 5]
            }]
            lappend lines "| $band | [join $cells { dBc | }] dBc | at most -30 dBc (stretch) |"
        }
        lappend lines ""
    }

    # S-parameters
    lappend lines "## S-parameters" ""
    foreach band {0 1} {
        set worst [worst_corner [dict get $analog_run values] [dict get $rows_by_name s21_b$band] $corners]
        set netlist [source_of $analog_run [dict get $rows_by_name s21_b$band]]
        set blocks {}
        foreach corner [list tt $worst] {
            lappend blocks [sp_curve [file join $analog spec sp_b$band $corner sp.txt] 0.1e9 6e9]
        }
        set data [file join $scratch sp_b$band.dat]
        write_data $data $blocks
        set png [file join $output datasheet_sp_b$band.png]
        lassign [expr {$band ? {1.71 1.785} : {0.902 0.928}}] low high
        plot datasheet_sp.gp $png [dict create data $data output $png low $low high $high \
            heading "Band $band state, sp_b$band: tt and $worst" first tt second $worst \
            footer "flow/datasheet.tcl, signoff run stebra of commit $commit, $netlist"]
        lappend lines "!\[Band $band S-parameters\](datasheet_sp_b$band.png)" "" \
            "S11 and S21 in the band $band state from 0.1 to 6 GHz, from the sign-off run's \`sp_b$band\` at tt\
(solid) and at $worst (dashed), where S21 at the band's centre is lowest ($netlist).\
The dotted lines mark the band." ""
    }

    # DC by supply
    set quiescent [dict create]
    foreach folder [lsort -dictionary [glob -nocomplain -directory [file join $analog spec quiescent] -type d tt_sample_*]] {
        set f [results::bench_figures $analog quiescent [file tail $folder]]
        foreach name {pvdd_mw pvddpa_mw pdiss_mw} {
            dict lappend quiescent $name [results::figure $f $name]
        }
    }
    if {![dict size $quiescent]} {
        error "no quiescent runs in [file join $analog spec quiescent]"
    }
    set spread {{values} {format "%.1f to %.1f" [tcl::mathfunc::min {*}$values] [tcl::mathfunc::max {*}$values]}}
    lappend lines "## DC power by supply" "" \
        "With no drive, at tt over [llength [dict get $quiescent pdiss_mw]] mismatch samples of the \`quiescent\` bench,\
VDD takes [apply $spread [dict get $quiescent pvdd_mw]] mW and VDDPA [apply $spread [dict get $quiescent pvddpa_mw]] mW,\
[apply $spread [dict get $quiescent pdiss_mw]] mW in all. At 14 dBm output the \`ls_b0\` and \`ls_b1\` benches read:" "" \
        "| Corner | Band | VDD (mW) | VDDPA (mW) | Total (mW) | PAE (%) |" "|---|---|---|---|---|---|"
    foreach corner $corners {
        foreach band {0 1} {
            set f [dict get $large $corner $band]
            set vdd [results::figure $f p_vdd_mw]
            set vddpa [results::figure $f p_vddpa_mw]
            lappend lines [format "| %s | %d | %.1f | %.1f | %.1f | %.1f |" $corner $band $vdd $vddpa [expr {$vdd + $vddpa}] [results::figure $f pae_pct]]
        }
    }
    lappend lines "" "VDD feeds the driver through VDRV, the bias block and the switch drivers. VDDPA feeds the\
power stage and the VCASC leg of the bias block." ""

    # Device stress
    lappend lines "## Device stress" "" \
        "The \`ls\` benches drive the amplifier 3 dB beyond its 1 dB compression point and take the peak\
voltages of every device. The 1.8 V devices must stay at or below 2.0 V. For nfet_g5v0d10v5 the kit's\
documentation (SkyWater SKY130 PDK documentation, Device Details, \"5.0V/10.5V NMOS FET\", operating\
voltages where the SPICE models are valid) gives Vds from 0 to 11.0 V and Vgs from 0 to 5.5 V. It gives\
no drain-to-gate limit, so Vdg is compared here with the 5.5 V given for Vgs." "" \
        "| Corner | Band | 1.8 V devices (V) | 5 V Vds (V) | 5 V Vgs (V) | 5 V Vdg (V) |" "|---|---|---|---|---|---|"
    set over {}
    foreach corner $corners {
        foreach band {0 1} {
            set f [dict get $large $corner $band]
            set vds [results::figure $f vstress_5v_vds_v]
            set vgs [results::figure $f vstress_5v_vgs_v]
            set vdg [results::figure $f vstress_5v_vdg_v]
            if {$vds > 11.0 || $vgs > 5.5 || $vdg > 5.5} {
                lappend over "$corner band $band"
            }
            lappend lines [format "| %s | %d | %.3f | %.2f | %.2f | %.2f |" $corner $band [results::figure $f vstress_v] $vds $vgs $vdg]
        }
    }
    if {[llength $over]} {
        lappend lines "" "A 5 V device exceeds the kit's range at [join $over {, }]."
    } else {
        lappend lines "" "Every 5 V peak lies inside the kit's range."
    }
    lappend lines ""

    # Second harmonic
    lappend lines "## Second harmonic" "" \
        "The \`ls\` benches read the second harmonic at 14 dBm output against the stretch row's -30 dBc:" "" \
        "| Band | [join $corners { | }] |" "|---|[string repeat ---| [llength $corners]]"
    foreach band {0 1} {
        set cells [lmap corner $corners {format "%.1f dBc" [results::figure [dict get $large $corner $band] hd2_dbc]}]
        lappend lines "| $band | [join $cells { | }] |"
    }
    lappend lines "" \
        "In band 0 the output bank's switched branch is the only path that shorts 2f0 at the port, and it\
reaches only 6.4 ohm there. Most of that is the loss of its 3.95 nH coil (4.5 ohm at 1830 MHz for a Q\
of 10). The branch's capacitance is fixed by band 0's match, so its coil is fixed by the resonance, and\
the figure stands." ""

    # Layout
    set area [dict create]
    dict for {name value} [dict get $core_run figures] {
        if {[regexp {^(\w+)\.area_um2$} $name -> cell]} {
            dict set area $cell $value
        }
    }
    foreach cell {pwr omn_bank} {
        if {![dict exists $area $cell]} {
            error "the report of $core has no $cell.area_um2"
        }
    }
    lappend lines "## Layout" "" \
        "The power stage \`pwr\` and the output bank \`omn_bank\` are drawn as the layout core. The coils\
and the other blocks are not drawn." "" \
        "!\[The drawn core\](core.png)" "" \
        "| Cell | Area (um2) |" "|---|---|" \
        [format "| \`pwr\` | %.0f |" [dict get $area pwr]] \
        [format "| \`omn_bank\` | %.0f |" [dict get $area omn_bank]] \
        [format "| core | %.0f |" [expr {[dict get $area pwr] + [dict get $area omn_bank]}]] "" \
        "The areas are \`CELL.area_um2\` of \`signoff run signoff/stebra_core.toml\` on commit $commit ([dict get $core_run day], [dict get $core_run verdict])." ""

    # Pending
    lappend lines "## Pending items" "" \
        "No release is cut while one of these stands in \`signoff/pending\`." "" \
        "| Item | Reason |" "|---|---|"
    foreach {key reason} $pending {
        lappend lines "| \`$key\` | [string map {| \\|} $reason] |"
    }
    lappend lines ""

    set path [file join $output datasheet.md]
    set handle [open $path w]
    puts -nonewline $handle [join $lines \n]
    close $handle
    say "wrote $path"
}

# Run only when tclsh was given this file, not when a test sources it
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {datasheet::main $argv} message]} {
        puts stderr "datasheet: $message"
        exit 1
    }
}
