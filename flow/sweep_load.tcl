# Load-line sweep of the power stage
# Usage: tclsh flow/sweep_load.tcl [-loads "25 30 35 40 45 50"]
source [file join [file dirname [file normalize [info script]]] sweep_leads.tcl]

namespace eval load {
    variable f0 915e6
    variable corners {{ss 85 1.62 3.0} {tt 27 1.8 3.3}}
    variable coarse {-20 -10 -6 -3 0 2 4 6 8 10 12 14}
    # P1dB that the drain must give at ss: 15.5 dBm at the port plus the 0.5 dB output loss budget
    variable target 16.0
    variable cycles 80
    variable window 10
}

# Pick the ideal element that cancels the drain's susceptance at f, from its impedance {re im}
proc load::resonator {impedance f} {
    measure::complex $impedance "drain impedance"
    measure::positive $f frequency
    lassign $impedance re im
    set magnitude [expr {$re * $re + $im * $im}]
    if {$magnitude == 0} {
        measure::fail "a drain impedance of 0 has no admittance"
    }
    set susceptance [expr {-$im / $magnitude}]
    set w [expr {2 * acos(-1) * $f}]
    if {$susceptance > 0} {
        return [list inductor [expr {1.0 / ($w * $susceptance)}] $susceptance]
    }
    if {$susceptance < 0} {
        return [list capacitor [expr {-$susceptance / $w}] $susceptance]
    }
    return [list none 0 0]
}

# Write the bench around pwr: bias, gate drive and feed coil, then the given load lines
proc load::bench {setup title source load_lines} {
    return [join [list "Stebra load line, $title" \
        ".include [dict get $setup header]" \
        ".include [dict get $setup cells]" \
        ".include $sweeps::root/spice/coil.spice" \
        "* plain supplies: the amplifier decouples both on chip, so the package leads are left out" \
        "Vvdd vdd 0 {vdd}" "Vvddpa vddpa 0 {vddpa}" "Vpd pd 0 0" \
        "* bias as in the amplifier; VGD and VDRV stay unloaded" \
        "Xbias vdd vddpa 0 pd vgd vgp vcasc vdrv bias" \
        "* gate feed of 5 kohm from VGP, as in the interstage" \
        "Rfeed vgp g 5k" \
        "* 50 ohm source and DC block (bench elements)" \
        $source "Rsource src sin 50" "Cin sin g 20p" \
        "Xpwr d g vcasc 0 pwr" \
        "* the amplifier's feed coil" \
        "Xfeed vddpa d coil ind=7n" \
        {*}$load_lines] \n]
}

# Measure the drain's own impedance at f0 with a current probe and no load
proc load::drain_impedance {setup} {
    variable f0
    set folder [dict get $setup folder]
    set text [bench $setup "drain impedance" "Vsource src 0 dc 0 ac 0" [list \
        "* 1 A into the drain (bench element)" "Iprobe 0 d dc 0 ac 1" \
        ".control" "set num_threads=1" "set wr_singlescale" "set wr_vecnames" \
        "ac lin 1 $f0 $f0" "wrdata drain_z.txt v(d)" ".endc" ".end"]]
    sweeps::run $folder drain_z $text [dict get $setup views]
    set data [measure::read_wrdata [file join $folder drain_z.txt]]
    set values [measure::vector $data v(d)]
    if {[llength $values] != 1} {
        measure::fail "drain_z.txt: [llength $values] points, not one"
    }
    return [lindex $values 0]
}

# Convert available input power (dBm from 50 ohm) to the source's open-circuit amplitude
proc load::amplitude {pin} {
    return [expr {2 * sqrt(2 * 50 * 1e-3 * pow(10, $pin / 10.0))}]
}

# Run every load at its drives in one deck; runs is a list of {load pin}
proc load::ramp {setup name element runs} {
    variable f0
    variable cycles
    variable window
    set folder [dict get $setup folder]
    set step [expr {1.0 / ($f0 * 64)}]
    set stop [expr {$cycles / $f0}]
    lassign [lindex $runs 0] first_load
    set lines [list {*}$element \
        "* plain resistive load through a DC block (bench elements)" \
        "Cload d nl 200p" "Rload nl 0 $first_load" \
        ".control" "set num_threads=1" "set wr_singlescale" "set wr_vecnames" \
        "save v(nl) v(d) i(vvddpa)"]
    set count 0
    foreach run $runs {
        lassign $run resistance pin
        incr count
        lappend lines "alter rload = $resistance" \
            [format "alter @vsource\[sin\] = \[ 0 %.6g %.6g \]" [amplitude $pin] $f0] \
            "tran $step $stop 0 $step" "wrdata ${name}_$count.txt v(nl) v(d) i(vvddpa)" "destroy all"
    }
    lappend lines ".endc" ".end"
    set text [bench $setup "$name, [llength $runs] runs" "Vsource src 0 dc 0 sin(0 0 $f0)" $lines]
    puts "sweep_load: $name, [llength $runs] runs"
    sweeps::run $folder $name $text [dict get $setup views]

    # Take each run's steady figures
    set results {}
    set count 0
    foreach run $runs {
        lassign $run resistance pin
        incr count
        set data [measure::read_wrdata [file join $folder ${name}_$count.txt]]
        set time [measure::vector $data time]
        set ones [lrepeat [llength $time] 1.0]
        set drain [measure::vector $data v(d)]
        set current [lmap value [measure::vector $data i(vvddpa)] {expr {-$value}}]
        lassign [measure::window $time $f0 [expr {2 * $window}]] t0 t1
        set result [dict create load $resistance pin $pin \
            pout [measure::steady $time [measure::vector $data v(nl)] $f0 $resistance $window] \
            current [measure::dc_power $time $ones $current $f0 [expr {2 * $window}]] \
            drain_dc [measure::dc_power $time $ones $drain $f0 [expr {2 * $window}]] \
            drain_peak [tcl::mathfunc::max {*}[lindex [measure::clip $time $drain $t0 $t1] 1]]]
        puts [format "sweep_load: %g ohm, pin %6.2f dBm: pout %6.2f dBm, gain %6.2f dB, %.1f mA" \
                  $resistance $pin [dict get $result pout] [expr {[dict get $result pout] - $pin}] \
                  [expr {1e3 * [dict get $result current]}]]
        lappend results $result
    }
    return $results
}

# Find the 1 dB compression point of one load's ramp, with the DC figures at its drive
proc load::compression {results vddpa} {
    set results [lsort -real -index 0 [lmap result $results {list [dict get $result pin] $result}]]
    set results [lmap pair $results {lindex $pair 1}]
    set pin [lmap result $results {dict get $result pin}]
    set pout [lmap result $results {dict get $result pout}]
    set gain [measure::small_signal_gain $pin $pout]
    set p1db [measure::p1db $pin $pout $gain]
    set pin_p1db [expr {$p1db - $gain + 1.0}]
    set figures [dict create gain $gain p1db $p1db pin $pin_p1db]
    foreach key {current drain_dc drain_peak} {
        dict set figures $key [measure::interpolate $pin [lmap result $results {dict get $result $key}] $pin_p1db]
    }
    dict set figures feed_drop [expr {$vddpa - [dict get $figures drain_dc]}]
    dict set figures efficiency [expr {100 * 1e-3 * pow(10, $p1db / 10.0) / ($vddpa * [dict get $figures current])}]
    return $figures
}

# Find the largest load whose P1dB reaches target, or {} when none does
proc load::largest_meeting {rows target} {
    measure::number $target target
    set best {}
    foreach {resistance p1db} $rows {
        measure::number $resistance load
        measure::number $p1db P1dB
        if {$p1db >= $target && ($best eq {} || $resistance > $best)} {
            set best $resistance
        }
    }
    return $best
}

# List drives 0.5 dB apart around a first estimate of the compressed drive, without the coarse ones
proc load::fine_drives {centre coarse} {
    measure::number $centre "compressed drive"
    set drives {}
    for {set k -3} {$k <= 3} {incr k} {
        set pin [expr {round(4 * ($centre + 0.5 * $k)) / 4.0}]
        set near 0
        foreach other [concat $coarse $drives] {
            if {abs($other - $pin) < 0.2} {
                set near 1
            }
        }
        if {!$near} {
            lappend drives $pin
        }
    }
    return $drives
}

# Run one corner: the drain's element, a coarse ramp, then finer drives around each compression
proc load::corner {corner loads} {
    variable f0
    variable coarse
    lassign $corner process temp vdd vddpa
    set setup [deck::setup sweep_load $corner]
    puts "sweep_load: $process, $temp C, VDD $vdd V, VDDPA $vddpa V, in [dict get $setup folder]"

    # Cancel the drain's susceptance at f0
    set impedance [drain_impedance $setup]
    lassign [resonator $impedance $f0] kind value susceptance
    switch $kind {
        inductor {
            set element [list "* ideal inductor that resonates the drain at f0 (bench element)" \
                             "Lres nl 0 [format %.6g $value]"]
            set label [format "an ideal %.3g nH inductor" [expr {$value * 1e9}]]
        }
        capacitor {
            set element [list "* ideal capacitor that resonates the feed coil's excess at f0 (bench element)" \
                             "Cres d 0 [format %.6g $value]"]
            set label [format "an ideal %.3g pF capacitor" [expr {$value * 1e12}]]
        }
        default {
            set element {}
            set label "nothing"
        }
    }
    puts [format "sweep_load: drain %.2f %+.2fj ohm at f0, susceptance %.2f mS; cancelled by %s" \
              {*}$impedance [expr {1e3 * $susceptance}] $label]

    # Ramp every load coarsely, then finely around its compression
    set runs {}
    foreach resistance $loads {
        foreach pin $coarse {
            lappend runs [list $resistance $pin]
        }
    }
    set results [ramp $setup coarse $element $runs]
    set runs {}
    foreach resistance $loads {
        set own [lmap result $results {expr {[dict get $result load] == $resistance ? $result : [continue]}}]
        set first [compression $own $vddpa]
        foreach pin [fine_drives [dict get $first pin] $coarse] {
            lappend runs [list $resistance $pin]
        }
    }
    lappend results {*}[ramp $setup fine $element $runs]

    # Take each load's compression point from both ramps
    set rows {}
    foreach resistance $loads {
        set own [lmap result $results {expr {[dict get $result load] == $resistance ? $result : [continue]}}]
        set figures [compression $own $vddpa]
        puts [format "sweep_load: %g ohm: P1dB %.2f dBm at %.2f dBm in, %.1f mA, feed drop %.3f V" $resistance \
                  [dict get $figures p1db] [dict get $figures pin] [expr {1e3 * [dict get $figures current]}] \
                  [dict get $figures feed_drop]]
        lappend rows $resistance $figures
    }
    return [dict create corner $corner rows $rows impedance $impedance susceptance $susceptance label $label]
}

proc load::main {arguments} {
    variable corners
    variable target
    variable f0
    array set option {-loads {25 30 35 40 45 50}}
    array set option $arguments
    foreach resistance $option(-loads) {
        measure::positive $resistance load
    }
    set views [deck::views_text [deck::views]]
    deck::say_views $views
    set stamp [sweeps::stamp]
    set sections {}
    set summary {}
    foreach corner $corners {
        set run [corner $corner $option(-loads)]
        lassign $corner process temp vdd vddpa
        set table {}
        set pairs {}
        foreach {resistance figures} [dict get $run rows] {
            dict with figures {}
            lappend table [list $resistance [format %.2f $gain] [format %.2f $p1db] [format %.2f $pin] \
                               [format %.1f [expr {1e3 * $current}]] [format %.1f $efficiency] \
                               [format %.3f $feed_drop] [format %.2f $drain_peak]]
            lappend pairs $resistance $p1db
        }
        if {$process eq "ss"} {
            set best [largest_meeting $pairs $target]
            set largest [tcl::mathfunc::max {*}$option(-loads)]
            if {$best eq {}} {
                set summary "No load reaches $target dBm at $process, $temp C."
            } elseif {$best == $largest} {
                set summary "The largest load swept, $largest ohm, reaches $target dBm at $process, $temp C, so the limit lies above the sweep."
            } else {
                set summary "The largest load that reaches $target dBm at $process, $temp C is $best ohm."
            }
        }
        lassign [dict get $run impedance] re im
        lappend sections "### $process, $temp C, VDD $vdd V, VDDPA $vddpa V" "" \
            [format "Without a load the drain reads %.1f%+.1fj ohm (%.2f mS of susceptance), which %s cancels." \
                 $re $im [expr {1e3 * [dict get $run susceptance]}] [dict get $run label]] "" \
            [sweeps::table {{Load (ohm)} {Gain (dB)} {P1dB (dBm)} {Pin at P1dB (dBm)} {IDDPA (mA)} {Drain efficiency (%)} {Feed-coil drop (V)} {Drain peak (V)}} $table] ""
    }

    # Record the tables
    set text [join [list "## Load line at 915 MHz" "" \
        "The power stage \`pwr\` alone, biased by the \`bias\` block, its gate fed with 5 kohm from VGP" \
        "and driven from 50 ohm through a DC block. The supplies are plain sources without package" \
        "leads. The drain is fed from VDDPA through the 7 nH feed" \
        "coil and loaded through a DC block by a plain resistor. An ideal element in the bench cancels" \
        "the drain's susceptance at 915 MHz (device, wiring and feed coil together), so the drain sees" \
        "the resistor and the losses of the coil and the device. P1dB is the power into the resistor" \
        "at 1 dB below the gain at -20 dBm, from steady CW runs 2 to 4 dB apart and then 0.5 dB apart" \
        "around the compression. Current, efficiency, feed-coil drop and drain peak are interpolated" \
        "to that drive. The target at ss is $target dBm, 15.5 dBm at the port plus 0.5 dB of output" \
        "network loss. Views of the drawn cells: $views." "" \
        "Run: \`tclsh flow/sweep_load.tcl\` on $stamp." "" \
        $summary "" {*}$sections] \n]
    sweeps::record $sweeps::doc sweep_load $text
    puts "sweep_load: $summary"
}

# Run only when tclsh was given this file
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {load::main $argv} message]} {
        puts stderr "sweep_load: $message"
        exit 1
    }
}
