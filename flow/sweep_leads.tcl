# Lead inductance sweep
# Usage: tclsh flow/sweep_leads.tcl [-scales "0 1 2"]
set sweeps_here [file dirname [file normalize [info script]]]
source [file join $sweeps_here .. benches measure measure.tcl]
source [file join $sweeps_here .. benches deck.tcl]

# Shared procs: flow/sweep_load.tcl and flow/crossings.tcl source this file for them
namespace eval sweeps {
    variable root [file normalize [file join $::sweeps_here ..]]
    variable doc [file join $root doc sweeps.md]
    variable sections {sweep_leads sweep_load crossings seed_corners op_points settling model_sweeps}
    # Sign-off corners: transistors, temperature, VDD and VDDPA, then resistors and capacitors
    variable corners {
        tt      {{tt 27 1.8 3.3} {nom nom}}
        ss_hot  {{ss 85 1.62 3.0} {high high}}
        ss_cold {{ss -20 1.62 3.0} {high high}}
        ff_cold {{ff -20 1.98 3.6} {low low}}
    }
}

# Read a SPICE number with its scale suffix (1n, 0.2, 2.5meg, 1e-9)
proc sweeps::spice_number {text} {
    set scales {t 1e12 g 1e9 meg 1e6 k 1e3 mil 25.4e-6 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
    if {![regexp -nocase {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)([a-z]*)$} $text -> mantissa suffix]} {
        error "'$text' is not a SPICE number"
    }
    set suffix [string tolower $suffix]
    if {$suffix eq ""} {
        return [expr {double($mantissa)}]
    }
    foreach {name factor} $scales {
        if {[string match $name* $suffix]} {
            return [expr {$mantissa * $factor}]
        }
    }
    error "'$text' has an unknown scale '$suffix'"
}

# Write NAME.sp in the folder and run ngspice on it with the kit's init; fail on any ngspice error
# A run of the drawn cells names their views in a comment under the deck's title line.
proc sweeps::run {folder name text {views {}}} {
    if {$views ne {}} {
        set lines [split $text \n]
        set text [join [linsert $lines 1 "* views: $views"] \n]
    }
    deck::write [file join $folder $name.sp] $text
    deck::ngspice $folder $name
    return [file join $folder $name.sp]
}

# Name the commit and the date of a run
proc sweeps::stamp {} {
    variable root
    set commit [string trim [exec git -C $root rev-parse --short HEAD]]
    set changes [string trim [exec git -C $root status --porcelain]]
    set text "commit $commit"
    if {$changes ne ""} {
        append text " with uncommitted changes"
    }
    return "$text, run on [clock format [clock seconds] -format %Y-%m-%d]"
}

# Write a Markdown table from a header and rows of cells
proc sweeps::table {header rows} {
    set lines [list "| [join $header { | }] |" "|[string repeat ---| [llength $header]]"]
    foreach row $rows {
        if {[llength $row] != [llength $header]} {
            error "a table row of [llength $row] cells under [llength $header] columns"
        }
        lappend lines "| [join $row { | }] |"
    }
    return [join $lines \n]
}

# Replace one script's section of the sweep page, making the page when there is none
proc sweeps::record {path key text} {
    variable sections
    if {$key ni $sections} {
        error "no section '$key' on the sweep page"
    }
    set intro [join [list "# Sweeps" "" \
        "The scripts flow/sweep_leads.tcl, flow/sweep_load.tcl, flow/crossings.tcl, flow/seed_corners.tcl," \
        "flow/op_points.tcl, flow/settling.tcl and flow/model_sweeps.tcl write this page (\`make sweep-leads\`," \
        "\`make sweep-load\`, \`make crossings\`, \`make seed-corners\`, \`make op-points\`, \`make settling\` and" \
        "\`make model-sweeps\`). Each run replaces its own section, so change the scripts rather than the page." "" \
        "Each section of transistor runs names the view that they took of the drawn cells \`pwr\` and" \
        "\`omn_bank\`. The scripts take the drawn core's folded extraction (\`build/folded/\`, \`make" \
        "core-folded\`), or with SCHEMATIC=1 the schematics with the extraction's capacitance as estimated" \
        "wire loads (\`flow/wire_loads.tcl\`). Every other block is its schematic." ""] \n]
    if {![file exists $path]} {
        set page "$intro\n"
        foreach name $sections {
            append page "<!-- $name -->\nNot run yet.\n<!-- $name end -->\n\n"
        }
    } else {
        # Keep the page's introduction in step with the scripts
        set page [deck::read_file $path]
        set first [string first "<!-- " $page]
        if {$first >= 0} {
            set page "$intro\n[string range $page $first end]"
        }
    }
    set block "<!-- $key -->\n[string trim $text]\n<!-- $key end -->"
    set starts [regexp -all "<!-- $key -->" $page]
    set ends [regexp -all "<!-- $key end -->" $page]
    if {$starts == 0 && $ends == 0} {
        set page "[string trimright $page]\n\n$block\n"
    } elseif {$starts == 1 && $ends == 1 && [regexp -indices "<!-- $key -->.*<!-- $key end -->" $page span]} {
        set page [string replace $page [lindex $span 0] [lindex $span 1] $block]
    } else {
        error "$path: the markers of section '$key' are broken"
    }
    set handle [open $path w]
    puts -nonewline $handle "[string trimright $page]\n"
    close $handle
    return $path
}

namespace eval leads {
    variable bands {0 {915e6 902e6 928e6} 1 {1750e6 1710e6 1785e6}}
}

# Scale every inductor of the fixture text; scale 0 removes each one and joins its two nodes
proc leads::scale_fixture {text scale} {
    if {![string is double -strict $scale] || $scale < 0} {
        error "a lead scale is a number of at least 0, not '$scale'"
    }
    set lines [split $text \n]
    set kept {}
    set joins {}
    set count 0
    foreach line $lines {
        if {![regexp -nocase {^\s*l} $line]} {
            lappend kept $line
            continue
        }
        if {![regexp {^\s*(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*$} $line -> name a b value]} {
            error "an inductor line that is not 'name node node value': $line"
        }
        set henry [sweeps::spice_number $value]
        incr count
        if {$scale == 0} {
            # Keep the ground name when a lead ends on ground
            if {$b eq "0"} {
                dict set joins $a $b
            } else {
                dict set joins $b $a
            }
        } else {
            lappend kept "$name $a $b [format %.6g [expr {$henry * $scale}]]"
        }
    }
    if {$count == 0} {
        error "no inductor in the fixture"
    }

    # Rename the joined nodes in every element line
    set result {}
    foreach line $kept {
        if {[regexp {^\s*[*.+]} $line] || [string trim $line] eq ""} {
            lappend result $line
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        set renamed [list [lindex $words 0]]
        foreach word [lrange $words 1 end] {
            while {[dict exists $joins $word]} {
                set word [dict get $joins $word]
            }
            lappend renamed $word
        }
        lappend result [join $renamed]
    }
    set note [expr {$scale == 0 ? "shorted" : "scaled by $scale"}]
    return [join [linsert $result 1 "* copy with every lead inductance $note and every resistance kept"] \n]
}

# Run one band's S-parameters with a fixture copy and take its figures
proc leads::sparams {setup band fixture tag} {
    variable bands
    lassign [dict get $bands $band] centre low high
    set folder [dict get $setup folder]
    set name sp_b${band}_$tag
    set level [expr {$band ? "{vdd}" : "0"}]
    sweeps::run $folder $name [join [list "Stebra S-parameters, band $band, leads $tag" \
        ".include [dict get $setup header]" \
        ".include [dict get $setup cells]" \
        ".include [deck::standard_cells_file $setup]" \
        ".include $sweeps::root/spice/stebra.spice" \
        ".include $fixture" \
        "Vband band_s 0 $level" "Vpd pd_s 0 0" ".include $sweeps::root/benches/clock.inc" \
        ".include $sweeps::root/build/ctrl/stebra_ctrl_digital_b$band.spice" \
        "Vin rfin 0 dc 0 ac 1 portnum 1 z0 50" "Vout rfout 0 dc 0 ac 0 portnum 2 z0 50" \
        ".control" "set num_threads=1" "set wr_singlescale" "set wr_vecnames" \
        "sp lin 1181 0.1e9 6e9" "wrdata $name.txt s_1_1 s_2_1 s_1_2 s_2_2" ".endc" ".end"] \n] [dict get $setup views]
    set s [measure::sparams [measure::read_wrdata [file join $folder $name.txt]]]
    dict with s {}
    set stability [measure::stability_min $freq $s11 $s21 $s12 $s22 0.1e9 6e9]
    return [dict create s21_db [measure::s21_db $freq $s21 $centre] \
                s11_db [measure::worst_s11_db $freq $s11 $low $high] \
                k_min [dict get $stability k_min] k_freq [dict get $stability k_min_freq] \
                mu_min [dict get $stability mu_min] mu_freq [dict get $stability mu_min_freq]]
}

# Say how a stability minimum stands against the budget of 1.2 and the limit of 1
proc leads::stability_note {k_min mu_min} {
    measure::number $k_min k_min
    measure::number $mu_min mu_min
    set least [expr {min($k_min, $mu_min)}]
    if {$least <= 1} {
        return "**unstable: K or mu at or below 1**"
    }
    if {$least < 1.2} {
        return "under the 1.2 budget"
    }
    return ""
}

proc leads::main {arguments} {
    array set option {-scales {0 1 2}}
    array set option $arguments
    set corner {tt 27 1.8 3.3}
    set setup [deck::setup sweep_leads $corner]
    set folder [dict get $setup folder]
    set stamp [sweeps::stamp]
    puts "sweep_leads: tt, 27 C, VDD 1.8 V, VDDPA 3.3 V, in $folder"
    set original [deck::read_file [file join $sweeps::root benches stebra_fixture.inc]]

    # Run both bands at every scale
    set rows {}
    foreach scale $option(-scales) {
        set tag x$scale
        set fixture [file join $folder fixture_$tag.inc]
        deck::write $fixture [scale_fixture $original $scale]
        foreach band {0 1} {
            puts "sweep_leads: band $band, leads $tag"
            set result [sparams $setup $band $fixture $tag]
            dict with result {}
            puts [format "sweep_leads: band %d, leads %s: s21 %.2f dB, s11 %.2f dB, k_min %.3f at %.2f GHz, mu_min %.3f at %.2f GHz" \
                      $band $tag $s21_db $s11_db $k_min [expr {$k_freq / 1e9}] $mu_min [expr {$mu_freq / 1e9}]]
            lappend rows [list $scale $band [format %.2f $s21_db] [format %.2f $s11_db] \
                              [format %.3f $k_min] [format %.2f [expr {$k_freq / 1e9}]] \
                              [format %.3f $mu_min] [format %.2f [expr {$mu_freq / 1e9}]] \
                              [stability_note $k_min $mu_min]]
        }
    }

    # Record the table
    set text [join [list "## Package lead inductance" "" \
        "The whole amplifier's S-parameters at tt, 27 C, VDD 1.8 V and VDDPA 3.3 V, with every lead" \
        "inductance of the bench fixture scaled. At scale 1 each supply lead is 1 nH + 0.2 ohm and each" \
        "ground lead 0.1 nH + 0.05 ohm. Scale 0 shorts the inductances and keeps the resistances." \
        "S21 is taken at the band centre (915 or 1750 MHz), S11 is the worst in band, and K and mu are" \
        "the least from 0.1 to 6 GHz. Views of the drawn cells: [dict get $setup views]." "" \
        "Run: \`tclsh flow/sweep_leads.tcl\` on $stamp." "" \
        [sweeps::table {{Lead scale} Band {S21 (dB)} {S11 (dB)} {K min} {K at (GHz)} {mu min} {mu at (GHz)} Note} $rows]] \n]
    sweeps::record $sweeps::doc sweep_leads $text
    puts "sweep_leads: [llength $rows] rows in $sweeps::doc"
}

# Run only when tclsh was given this file, not when another script sources it
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {leads::main $argv} message]} {
        puts stderr "sweep_leads: $message"
        exit 1
    }
}
