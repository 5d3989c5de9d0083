# Deck writing and ngspice runs for the command benches

namespace eval deck {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable pdk [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
    variable config [file join $root signoff stebra.toml]
    # the views line last printed, and the name it is printed under (the script's, when empty)
    variable said {}
    variable who {}
    # sign-off corners: process, temperature, VDD, VDDPA
    variable corners {
        tt      {tt 27 1.8 3.3}
        ss_hot  {ss 85 1.62 3.0}
        ss_cold {ss -20 1.62 3.0}
        ff_cold {ff -20 1.98 3.6}
    }
    # their resistor and capacitor corners
    variable rescaps {tt {nom nom} ss_hot {high high} ss_cold {high high} ff_cold {low low}}
}

# Set up the run folder, header and cells: from signoff when it runs the bench, else from build/
# Outside sign-off each drawn cell comes from its folded extraction, or with SCHEMATIC=1 from its
# schematic, and the header is written as sign-off writes it.
proc deck::setup {name corner {rescap {nom nom}} {seed {}}} {
    variable root
    if {[info exists ::env(SIGNOFF_DIR)]} {
        set folder $::env(SIGNOFF_DIR)
        set header $::env(SIGNOFF_HEADER)
        set cells $::env(SIGNOFF_NETLIST)
        set setup [dict create folder $folder header $header cells $cells]
    } else {
        lassign $corner process temp
        set tag ${process}_$temp
        if {$rescap ne {nom nom}} {
            append tag _[join $rescap _]
        }
        if {$seed ne {}} {
            append tag _seed$seed
        }
        set setup [own_setup [file join $root build bench $name $tag] $corner $rescap $seed]
    }
    foreach key {header cells} {
        if {![file isfile [dict get $setup $key]]} {
            error "deck: no file [dict get $setup $key]"
        }
    }
    if {![dict exists $setup views]} {
        dict set setup views [given_views [dict get $setup cells]]
    }
    return $setup
}

# Lay out a run folder outside sign-off: sign-off's header, the cells in the asked views and the
# kit's init; view is extracted, schematic, or empty for the one that SCHEMATIC asks for
proc deck::own_setup {folder corner {rescap {nom nom}} {seed {}} {view {}}} {
    set drawn [views $view]
    file mkdir $folder
    set setup [dict create folder $folder header [file join $folder header.spice] \
                   cells [file join $folder cells.spice] views [views_text $drawn] drawn $drawn]
    header $setup $corner $rescap $seed
    write [dict get $setup cells] [cells_text $drawn]
    spiceinit $folder
    say_views [dict get $setup views]
    return $setup
}

# The view that the environment asks for: SCHEMATIC=1 for the schematic, else the extraction
proc deck::view_asked {} {
    if {![info exists ::env(SCHEMATIC)]} {
        return extracted
    }
    switch -- [string trim $::env(SCHEMATIC)] {
        "" - 0 {
            return extracted
        }
        1 {
            return schematic
        }
    }
    error "deck: SCHEMATIC is 1 for the schematic, or 0 or unset for the extraction, not '$::env(SCHEMATIC)'"
}

# The netlist of each drawn cell in one view: a dict cell -> {view path}
proc deck::views {{view {}}} {
    variable config
    if {$view eq {}} {
        set view [view_asked]
    }
    if {$view ni {extracted schematic}} {
        error "deck: a view is extracted or schematic, not '$view'"
    }
    set drawn [dict create]
    foreach cell [drawn_cells $config] {
        set path [view_path $cell $view]
        if {![file isfile $path]} {
            if {$view eq "extracted"} {
                error "deck: no $path; run make core-folded, or set SCHEMATIC=1 to run the schematics"
            }
            error "deck: no $path; run make annotated"
        }
        dict set drawn $cell [list $view $path]
    }
    return $drawn
}

# The schematic view carries the estimated wire loads of flow/wire_loads.tcl (make annotated)
proc deck::view_path {cell view} {
    variable root
    if {$view eq "extracted"} {
        return [file join $root build folded $cell.spice]
    }
    return [file join $root build annotated $cell.spice]
}

# Say which view each drawn cell came from, with its file under the project's root
proc deck::views_text {drawn} {
    variable root
    set parts {}
    dict for {cell entry} $drawn {
        lassign $entry view path
        set shown [relative $path]
        if {$view eq "extracted"} {
            lappend parts "$cell extracted ($shown)"
        } else {
            lappend parts "$cell schematic with estimated wire loads ($shown, SCHEMATIC=1)"
        }
    }
    if {![llength $parts]} {
        error "deck: no drawn cells in $deck::config"
    }
    return [join $parts ", "]
}

proc deck::relative {path} {
    variable root
    set path [file normalize $path]
    set base [file normalize $root]/
    if {[string first $base $path] == 0} {
        return [string range $path [string length $base] end]
    }
    return $path
}

# Say the views of a sign-off run from the comments that signoff puts above each drawn cell
proc deck::given_views {cells} {
    variable config
    if {[catch {
        set drawn [lmap cell [drawn_cells $config] {string tolower $cell}]
        set found [definitions $cells $drawn]
        set parts {}
        foreach cell $drawn {
            if {![dict exists $found $cell]} {
                lappend parts "$cell not among the cells"
            } elseif {[lsearch -regexp -nocase [lindex [dict get $found $cell] 1] "^\\*+\\s*$cell, extracted by"] >= 0} {
                lappend parts "$cell extracted"
            } else {
                lappend parts "$cell schematic"
            }
        }
        set text "[join $parts {, }], as sign-off gave them ($cells)"
    }]} {
        set text "as sign-off gave them ($cells)"
    }
    return $text
}

# Print a run's views once, as the first line of the script that runs it
proc deck::say_views {text} {
    variable said
    variable who
    if {$text eq $said} {
        return
    }
    set said $text
    set prefix $who
    if {$prefix eq {}} {
        set prefix [expr {[info exists ::argv0] ? [file rootname [file tail $::argv0]] : "deck"}]
    }
    puts "$prefix: views: $text"
    flush stdout
}

# The cells of a run: every leaf of build/xschem that is not drawn (none with leaves 0), then the
# drawn cells in their views
proc deck::cells_text {drawn {leaves 1}} {
    variable root
    set text "* views: [views_text $drawn]\n"
    if {$leaves} {
        set paths [lsort [glob -nocomplain [file join $root build xschem *.spice]]]
        if {![llength $paths]} {
            error "deck: no leaf netlists in build/xschem; run make netlists"
        }
        foreach path $paths {
            if {[file rootname [file tail $path]] ni [dict keys $drawn]} {
                append text [restored [read_file $path]] \n
            }
        }
    }
    dict for {cell entry} $drawn {
        lassign $entry view path
        set body [read_file $path]
        if {![regexp -nocase -line "^\\**\\s*\\.subckt\\s+$cell\\M" $body]} {
            error "deck: $path defines no subcircuit $cell"
        }
        append text [restored $body] \n
    }
    return $text
}

# A netlist with xschem's commented top subcircuit lines restored and its .end taken out
proc deck::restored {text} {
    set text [regsub -all -line {^\*\*(\.(subckt|ends))} $text {\1}]
    return [regsub -all -line {^\.end$} $text {}]
}

# Write a run's header as sign-off does: the kit's corner files, then the options of the
# configuration's [spice] table
proc deck::header {setup corner {rescap {nom nom}} {seed {}}} {
    variable config
    set path [corner_header $setup $corner $rescap $seed]
    set options [spice_options $config]
    if {$options ne {}} {
        set handle [open $path a]
        puts $handle ".option $options"
        close $handle
    }
    return $path
}

# The options that sign-off adds to every header, from the configuration's [spice] table
proc deck::spice_options {config} {
    set section {}
    foreach line [split [read_file $config] \n] {
        set line [string trim [regsub {#.*$} $line {}]]
        if {[regexp {^\[\[?\s*([\w.]+)\s*\]\]?$} $line -> section]} {
            continue
        }
        if {$section eq "spice" && [regexp {^options\s*=\s*"([^"]*)"$} $line -> options]} {
            return $options
        }
    }
    return {}
}

# Every leaf netlist of build/xschem, with xschem's commented top subcircuit lines restored
proc deck::leaf_netlists {} {
    variable root
    set paths [lsort [glob -nocomplain [file join $root build xschem *.spice]]]
    if {![llength $paths]} {
        error "deck: no leaf netlists in build/xschem; run make netlists"
    }
    set text ""
    foreach path $paths {
        append text [restored [read_file $path]] \n
    }
    return $text
}

# Copy one xschem leaf into a run folder with its top subcircuit lines restored
proc deck::leaf {name folder} {
    variable root
    set source [file join $root build xschem $name.spice]
    if {![file isfile $source]} {
        error "deck: no $source; run make netlists"
    }
    set body [regsub -all -line {^\*\*(\.(subckt|ends))} [read_file $source] {\1}]
    set path [file join $folder $name.spice]
    write $path [regsub -all -line {^\.end$} $body {}]
    return $path
}

# Fail unless each named cell is defined once in the whole deck, and that once by the cells
# under test, so that a drawn cell is never simulated from its schematic (needs measure)
proc deck::check_cells {listing cells names} {
    set deck [measure::read_netlist $listing]
    set own [measure::read_netlist $cells 0]
    foreach name $names {
        set pattern "^\\s*\\.subckt\\s+$name\\M"
        set everywhere [regexp -all -nocase -line $pattern $deck]
        set inside [regexp -all -nocase -line $pattern $own]
        if {$everywhere != 1 || $inside != 1} {
            error "deck: $name is defined $everywhere times in $listing and $inside times in $cells; it must come once, from the cells under test"
        }
    }
}

# The standard cells that the control netlist uses, copied from the kit's library
proc deck::standard_cells {} {
    variable root
    variable pdk
    set control [read_file [file join $root build ctrl stebra_ctrl.spice]]
    set used [lsort -unique [regexp -all -inline {sky130_fd_sc_hd__\w+} $control]]
    set library [read_file [file join $pdk sky130A libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]]
    set text ""
    foreach cell $used {
        if {![regexp -nocase "\n(\\.subckt $cell .*?\n\\.ends\[^\n\]*)" $library -> body]} {
            error "deck: $cell is not in the kit's standard-cell netlist"
        }
        append text $body \n
    }
    return $text
}

proc deck::read_file {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

proc deck::write {path text} {
    set handle [open $path w]
    puts $handle $text
    close $handle
}

# Source lines for the logic pins of a run in one band, the amplifier powered up: the clock
# running and the sequencer starting from its released state in that band, as XSPICE models or,
# where its devices' stress is wanted, as transistors held by initial conditions
proc deck::pins {band vdd {view digital}} {
    variable root
    if {$band ni {0 1} || ![string is double -strict $vdd] || $view ni {digital transistors}} {
        error "deck: pins take band 0 or 1, a supply and the view digital or transistors, not '$band', '$vdd' and '$view'"
    }
    set files [expr {$view eq "digital" ? [list stebra_ctrl_digital_b$band.spice] : [list stebra_ctrl.spice released_b$band.ic]}]
    set lines [list "Vband band_s 0 [expr {$band * $vdd}]" "Vpd pd_s 0 0" ".include [file join $root benches clock.inc]"]
    foreach name $files {
        set path [file join $root build ctrl $name]
        if {![file isfile $path]} {
            error "deck: no file $path; run make ctrl"
        }
        lappend lines ".include $path"
    }
    return $lines
}

# Run one transient with the given sources and read back the vectors it wrote (needs measure)
# With a pause time, the analysis must run past it: the run pauses at its first point after that
# time, read from a node that carries the time, and its vectors are cut there.
proc deck::transient {setup name sources vectors analysis {before {}} {pause {}}} {
    set saved $vectors
    if {$pause ne {}} {
        lappend sources "Bclock clock 0 v=time"
        lappend before "stop when v(clock) > $pause"
        lappend saved v(clock)
    }
    set lines [concat $sources [list .control "set num_threads=1" "set wr_singlescale" "set wr_vecnames"] \
        $before [list "save [join $saved]" $analysis "wrdata $name.txt [join $vectors]" .endc]]
    run $setup $name [join $lines \n] [expr {$pause ne {}}]
    set data [measure::read_wrdata [file join [dict get $setup folder] $name.txt]]
    if {$pause ne {}} {
        set data [measure::cut $data $pause]
    }
    return $data
}

# Write the circuit without models, for reading its devices
proc deck::listing {setup} {
    variable root
    set folder [dict get $setup folder]
    set path [file join $folder listing.sp]
    write $path [join [list "Stebra circuit listing" [views_comment $setup] \
        ".include [dict get $setup cells]" \
        ".include [standard_cells_file $setup]" \
        ".include $root/build/ctrl/stebra_ctrl.spice" \
        ".include $root/spice/stebra.spice" \
        ".include $root/benches/stebra_fixture.inc" ".end"] \n]
    return $path
}

proc deck::standard_cells_file {setup} {
    set path [file join [dict get $setup folder] standard_cells.spice]
    if {![file exists $path]} {
        write $path [standard_cells]
    }
    return $path
}

# The comment line that names a run's views, for the top of each deck it writes
proc deck::views_comment {setup} {
    if {[dict exists $setup views]} {
        return "* views: [dict get $setup views]"
    }
    return "* views: [given_views [dict get $setup cells]]"
}

# Write the deck NAME.sp in the folder and run ngspice on it; fail on any ngspice error
proc deck::run {setup name body {paused 0}} {
    variable root
    set folder [dict get $setup folder]
    set cells [standard_cells_file $setup]
    set text [join [list "Stebra $name" \
        [views_comment $setup] \
        ".include [dict get $setup header]" \
        ".include [dict get $setup cells]" \
        ".include $cells" \
        ".include $root/spice/stebra.spice" \
        ".include $root/benches/stebra_fixture.inc" \
        $body ".end"] \n]
    write [file join $folder $name.sp] $text
    check_drawn $setup [file join $folder $name.sp]
    ngspice $folder $name $paused
    return [file join $folder $name.sp]
}

# The cells that have a layout in a sign-off configuration
proc deck::drawn_cells {config} {
    if {![file isfile $config]} {
        error "deck: no configuration $config"
    }
    set library {}
    set default {}
    set own [dict create]
    set section {}
    set name {}
    set pending {}
    foreach line [split [read_file $config] \n] {
        regsub {#.*$} $line {} line
        set line [string trim $line]

        # join arrays written over several lines
        if {$pending ne {}} {
            append pending " " $line
            if {[string first \] $line] < 0} {
                continue
            }
            set line $pending
            set pending {}
        } elseif {[regexp {^\w+\s*=\s*\[} $line] && [string first \] $line] < 0} {
            set pending $line
            continue
        }
        if {$line eq {}} {
            continue
        }
        if {[regexp {^\[\[?\s*([\w.]+)\s*\]\]?$} $line -> section]} {
            set name {}
            continue
        }
        if {![regexp {^(\w+)\s*=\s*(.*)$} $line -> key value]} {
            error "deck: $config: cannot read '$line'"
        }
        switch -- $section/$key {
            library/cells {
                if {![regexp {^\[(.*)\]$} $value -> items]} {
                    error "deck: $config: cells is not a list: $value"
                }
                set library [regexp -all -inline {[^\s",]+} $items]
            }
            library/layout {
                set default [string trim $value {"}]
            }
            cell/name {
                set name [string trim $value {"}]
                dict set own $name layout $default
                dict set own $name given 0
            }
            cell/layout {
                if {$name eq {}} {
                    error "deck: $config: a \[\[cell\]\] gives its layout before its name"
                }
                dict set own $name layout [string trim $value {"}]
                dict set own $name given 1
            }
        }
    }
    set drawn {}
    foreach cell [lsort -unique [concat $library [dict keys $own]]] {
        set layout $default
        if {[dict exists $own $cell] && [dict get $own $cell given]} {
            set layout [dict get $own $cell layout]
        }
        if {$layout ne {}} {
            lappend drawn $cell
        }
    }
    return $drawn
}

# Where each of the cells is first defined in a deck, following its includes as ngspice does
# (the kit's files aside): a dict cell -> {file comments}, with the comment lines just above
proc deck::definitions {path cells {found {}} {depth 0}} {
    variable pdk
    if {$depth > 20} {
        error "deck: includes nest more than 20 deep at $path"
    }
    if {![file isfile $path]} {
        error "deck: no file $path"
    }
    set above {}
    foreach line [split [read_file $path] \n] {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first in {.include .inc}} {
            set file [string trim [lindex $words 1] {'"}]
            if {[file pathtype $file] ne "absolute"} {
                set file [file join [file dirname $path] $file]
            }
            if {![string match [file normalize $pdk]/* [file normalize $file]]} {
                set found [definitions $file $cells $found [expr {$depth + 1}]]
            }
        } elseif {$first eq ".subckt"} {
            set cell [string tolower [lindex $words 1]]
            if {$cell in $cells && ![dict exists $found $cell]} {
                dict set found $cell [list [file normalize $path] $above]
            }
        } elseif {$first eq ".end" && $depth > 0} {
            break
        }
        if {[string index $first 0] eq "*"} {
            lappend above [string trim $line]
        } elseif {$first ne {}} {
            set above {}
        }
    }
    return $found
}

# Fail when a drawn cell of a sign-off run is not the netlist that signoff gave for it, or is
# its schematic while other cells come from their layout. The deck includes spice/stebra.spice,
# whose cells (omn_bank among them) lose to the first definition, signoff's, only when the
# bench lists them in its cell key. A run started by hand must read each drawn cell from its
# own cells, in the view that its setup chose.
proc deck::check_drawn {setup deck} {
    variable config
    if {![info exists ::env(SIGNOFF_DIR)]} {
        if {[dict exists $setup drawn]} {
            check_views $setup $deck
        }
        return
    }
    set drawn [lmap cell [drawn_cells $config] {string tolower $cell}]
    set netlist [file normalize [dict get $setup cells]]
    set found [definitions $deck $drawn]
    set layout {}
    set schematic {}
    foreach cell $drawn {
        if {![dict exists $found $cell]} {
            error "deck: the drawn cell $cell is defined nowhere in $deck"
        }
        lassign [dict get $found $cell] file above
        if {$file ne $netlist} {
            error "deck: the drawn cell $cell was read from $file, not from the netlist that signoff gave; list it in the bench's cell key"
        }
        if {[lsearch -regexp -nocase $above "^\\*+\\s*$cell, extracted by"] >= 0} {
            lappend layout $cell
        } else {
            lappend schematic $cell
        }
    }
    if {[llength $layout] && [llength $schematic]} {
        error "deck: the drawn cell [lindex $schematic 0] was read from its schematic, while [lindex $layout 0] comes from its layout"
    }
}

# Fail when a run's deck reads a drawn cell from elsewhere than its cells, or in another view
proc deck::check_views {setup deck} {
    set drawn [dict get $setup drawn]
    set cells [file normalize [dict get $setup cells]]
    set found [definitions $deck [lmap cell [dict keys $drawn] {string tolower $cell}]]
    dict for {cell entry} $drawn {
        set view [lindex $entry 0]
        set key [string tolower $cell]
        if {![dict exists $found $key]} {
            error "deck: the drawn cell $cell is defined nowhere in $deck"
        }
        lassign [dict get $found $key] file above
        if {$file ne $cells} {
            error "deck: the drawn cell $cell was read from $file, not from the run's cells $cells"
        }
        set extracted [expr {[lsearch -regexp -nocase $above "^\\*+\\s*$cell, extracted by"] >= 0}]
        if {$extracted != ($view eq "extracted")} {
            error "deck: the drawn cell $cell in $cells is not its $view view"
        }
    }
}

# Lay the kit's ngspice init in a run folder as .spiceinit; signoff lays its own in its runs
# The kit's models need ngbehavior=hsa for their nf and W convention; without it the same
# amplifier reads about 1 dB less S21 in band 1.
proc deck::spiceinit {folder} {
    variable pdk
    if {[info exists ::env(SIGNOFF_DIR)]} {
        return
    }
    set init [file join $pdk sky130A libs.tech ngspice spinit]
    if {![file isfile $init]} {
        error "deck: no kit ngspice init at $init"
    }
    file copy -force $init [file join $folder .spiceinit]
}

# Run ngspice in batch on NAME.sp in the folder; fail on an error or a log without the kit's modes
# With paused set, the deck ends its transient with a `stop when time > T` line, and the run must
# pause there: an interrupted run passes only when the log shows that condition met.
proc deck::ngspice {folder name {paused 0}} {
    spiceinit $folder
    set log [file join $folder $name.log]
    set here [pwd]
    cd $folder
    set status [catch {exec ngspice -b $name.sp > $log 2>@1} message]
    cd $here
    set output [read_file $log]
    set stopped [regexp -line {^\s*\d+\s*:\s*condition met: stop\s+when\s} $output]
    if {$status || [regexp -line {^(Error|ERROR)\M.*$} $output line] || [regexp {simulation(s)? aborted} $output line]} {
        error "deck: ngspice failed on $name ([expr {$status ? $message : $line}]); see $log"
    }
    if {[regexp {simulation(s)? interrupted} $output line] && !($paused && $stopped)} {
        error "deck: ngspice failed on $name ($line); see $log"
    }
    if {$paused && !$stopped} {
        error "deck: $name never met its stop condition; see $log"
    }
    check_modes $log
    return $log
}

# Fail when a run's log lacks the line that the kit's init prints
proc deck::check_modes {log} {
    if {![file isfile $log]} {
        error "deck: no ngspice log $log"
    }
    if {![regexp -line {^\s*Note: Compatibility modes selected: hs a\s*$} [read_file $log]]} {
        error "deck: $log lacks \"Compatibility modes selected: hs a\"; the kit's ngspice init was not loaded"
    }
}

# Write the run's header from the kit's corner files, with the resistor and capacitor corners
# chosen apart from the transistors' (rescap: {nom nom}, {low low}, {high high}, {low high} or
# {high low}, resistors first); a seed turns on the devices' mismatch with that draw
proc deck::corner_header {setup corner {rescap {nom nom}} {seed {}}} {
    variable pdk
    if {[info exists ::env(SIGNOFF_DIR)]} {
        error "deck: the sign-off tool writes the header of its own runs"
    }
    if {[llength $corner] != 4 || [llength $rescap] != 2} {
        error "deck: a corner is {process temp vdd vddpa} and rescap {res cap}, not '$corner' and '$rescap'"
    }
    lassign $corner process temp vdd vddpa
    lassign $rescap res cap
    if {$process ni {tt ss ff sf fs}} {
        error "deck: no transistor corner '$process'"
    }
    foreach value [list $temp $vdd $vddpa] {
        if {![string is double -strict $value]} {
            error "deck: '$value' in corner '$corner' is not a number"
        }
    }
    foreach value $rescap {
        if {$value ni {nom low high}} {
            error "deck: no resistor or capacitor corner '$value'"
        }
    }
    if {$seed ne "" && ![regexp {^[1-9][0-9]*$} $seed]} {
        error "deck: a mismatch seed is a whole number from 1, not '$seed'"
    }

    # Pick the legacy rescap file (the kit pairs typical only with typical)
    if {($res eq "nom") != ($cap eq "nom")} {
        error "deck: the kit has no legacy rescap file for res $res with cap $cap"
    }
    set legacy [expr {$res eq "nom" ? "res_typical__cap_typical" : "res_${res}__cap_$cap"}]

    # List the files as the sign-off tool does, and check that each one is there
    set kit [file join $pdk sky130A libs.tech combined]
    set files [list continuous/parameters_fet_$process.spice continuous/parameters_res_$res.spice \
                   continuous/parameters_cap_$cap.spice]
    foreach part {global fet bjt diodes resistors capacitors} {
        lappend files continuous/models_$part.spice
    }
    lappend files corners/$process.spice corners/$process/specialized_cells.spice \
        rescap/$legacy.spice rescap/${legacy}__lin.spice
    set mismatch [expr {$seed ne ""}]
    set lines [list "* $process, res $res, cap $cap, $temp C" ".param MC_MM_SWITCH=$mismatch" ".param MC_PR_SWITCH=0" \
                   ".param corner_factor=1" ".param process_mc_factor=1" ".param mismatch_factor=1"]
    foreach name $files {
        set path [file join $kit $name]
        if {![file isfile $path]} {
            error "deck: no kit file $path"
        }
        lappend lines ".include $path"
    }
    lappend lines ".option seed=[expr {$mismatch ? $seed : 1}]" ".temp $temp" ".param vdd=$vdd" ".param vddpa=$vddpa"
    write [dict get $setup header] [join $lines \n]
    return [dict get $setup header]
}
