# Corner crossings of the whole amplifier
# Usage: tclsh flow/crossings.tcl [-only "NAME ..."] [-jobs 2]
source [file join [file dirname [file normalize [info script]]] sweep_leads.tcl]

namespace eval crossings {
    variable script [file normalize [info script]]
    variable bands {0 915e6 1 1750e6}
    variable s21_min 18.0
    variable pout_min 14.0
    # name, process, temperature, VDD, VDDPA, resistor and capacitor corners, what it crosses
    variable rows {
        tt          tt  27 1.8  3.3 nom  nom  "typical, for reference"
        ss_cold     ss -20 1.62 3.0 nom  nom  "slow and cold, typical passives"
        ss_cold_hv  ss -20 1.98 3.6 nom  nom  "slow and cold at high supply"
        ff_hot_lv   ff  85 1.62 3.0 nom  nom  "fast and hot at low supply"
        ss_hot_hv   ss  85 1.98 3.6 nom  nom  "slow and hot at high supply"
        ff_cold_rc  ff -20 1.98 3.6 high high "fast devices, high res and cap"
        ss_hot_rc   ss  85 1.62 3.0 low  low  "slow devices, low res and cap, hot"
        ss_cold_rc  ss -20 1.62 3.0 low  low  "slow devices, low res and cap, cold"
    }
}

# List what one band's figures miss, in words; empty when both hold
proc crossings::misses {s21 pout} {
    variable s21_min
    variable pout_min
    measure::number $s21 S21
    measure::number $pout Pout
    set missed {}
    if {$s21 < $s21_min} {
        lappend missed [format "S21 %.2f dB under %g dB" $s21 $s21_min]
    }
    if {$pout < $pout_min} {
        lappend missed [format "Pout %.2f dBm under %g dBm" $pout $pout_min]
    }
    return $missed
}

# Run one band as benches/tb.tcl does: S-parameters, then -3 dBm in and the DC currents
proc crossings::band {setup band vdd} {
    variable bands
    set f0 [dict get $bands $band]
    set folder [dict get $setup folder]

    # Sweep the S-parameters
    deck::run $setup sp_b$band [join [concat [deck::pins $band $vdd] [list \
        "Vin rfin 0 dc 0 ac 1 portnum 1 z0 50" "Vout rfout 0 dc 0 ac 0 portnum 2 z0 50" \
        ".control" "set num_threads=1" "set wr_singlescale" "set wr_vecnames" \
        "sp lin 1181 0.1e9 6e9" "wrdata sp_b$band.txt s_1_1 s_2_1 s_1_2 s_2_2" ".endc"]] \n]
    set s [measure::sparams [measure::read_wrdata [file join $folder sp_b$band.txt]]]
    dict with s {}
    set result [dict create s21 [measure::s21_db $freq $s21 $f0] \
                    k_min [dict get [measure::stability_min $freq $s11 $s21 $s12 $s22 0.1e9 6e9] k_min]]

    # Drive at -3 dBm available (0.4477 V open-circuit amplitude from 50 ohm)
    set step [expr {1.0 / ($f0 * 64)}]
    deck::run $setup tran_b$band [join [concat [deck::pins $band $vdd] [list \
        "Vsource rfin_s 0 dc 0 sin(0 0.4477 $f0)" "Rsource rfin_s rfin 50" "Rload rfout 0 50" \
        ".control" "set num_threads=1" "set wr_singlescale" "set wr_vecnames" \
        "save v(rfout) i(vsvdd) i(vsvddpa)" "tran $step [expr {70.0 / $f0}] 0 $step" \
        "wrdata tran_b$band.txt v(rfout) i(vsvdd) i(vsvddpa)" ".endc"]] \n]
    set data [measure::read_wrdata [file join $folder tran_b$band.txt]]
    set time [measure::vector $data time]
    dict set result pout [measure::steady $time [measure::vector $data v(rfout)] $f0 50 10]

    # Take the DC current of each supply over the last 20 cycles
    set ones [lrepeat [llength $time] -1.0]
    foreach {name source} {idd i(vsvdd) iddpa i(vsvddpa)} {
        dict set result $name [expr {1e3 * [measure::dc_power $time $ones [measure::vector $data $source] $f0 20]}]
    }
    return $result
}

# Run one crossing in both bands as its own process would, printing a figures line for each band
proc crossings::run_row {name} {
    variable rows
    foreach {row process temp vdd vddpa res cap about} $rows {
        if {$row ne $name} {
            continue
        }
        set corner [list $process $temp $vdd $vddpa]
        set setup [deck::setup crossings_$name $corner [list $res $cap]]
        puts "crossings: $name ($about): $process, $temp C, VDD $vdd V, VDDPA $vddpa V, res $res, cap $cap"
        set results {}
        foreach band {0 1} {
            set result [band $setup $band $vdd]
            dict with result {}
            puts [format "crossings: %s, band %d: S21 %.2f dB, Pout %.2f dBm, IDD %.2f mA, IDDPA %.2f mA, K min %.3f%s" \
                      $name $band $s21 $pout $idd $iddpa $k_min [expr {[llength [misses $s21 $pout]] ? ", MISS" : ""}]]
            puts "crossings: figures $name $band $s21 $pout $idd $iddpa $k_min"
            flush stdout
            dict set results $band $result
        }
        return $results
    }
    error "no crossing named '$name'"
}

# Take the lines of one crossing's process: keep its figures, check its views, pass the rest on
proc crossings::take {channel name} {
    variable figures
    variable failures
    variable views
    variable running
    while {[gets $channel line] >= 0} {
        if {[regexp {^crossings: figures (\S+) ([01]) (\S+) (\S+) (\S+) (\S+) (\S+)$} $line -> row band s21 pout idd iddpa k_min]} {
            dict set figures $row $band [dict create s21 $s21 pout $pout idd $idd iddpa $iddpa k_min $k_min]
        } elseif {[regexp {^crossings: views: (.*)$} $line -> text]} {
            if {$text ne $views} {
                lappend failures "$name: its run took other views ($text)"
            }
        } else {
            puts $line
            flush stdout
        }
    }
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    if {[catch {close $channel} message]} {
        lappend failures "$name: [lindex [split [string trim $message] \n] end]"
    }
    incr running -1
}

# Run the crossings as separate processes, at most jobs at once, one ngspice thread each
proc crossings::run_all {names jobs} {
    variable script
    variable running 0
    set queue $names
    while {[llength $queue] || $running} {
        while {$running < $jobs && [llength $queue]} {
            set name [lindex $queue 0]
            set queue [lrange $queue 1 end]
            set channel [open [list | [info nameofexecutable] $script -row $name 2>@1] r]
            fconfigure $channel -blocking 0 -buffering line
            fileevent $channel readable [list crossings::take $channel $name]
            incr running
        }
        vwait crossings::running
    }
}

proc crossings::main {arguments} {
    variable rows
    variable figures {}
    variable failures {}
    variable views
    array set option {-only {} -jobs 2 -row {}}
    array set option $arguments

    # One crossing, for a process that the full run starts
    if {$option(-row) ne {}} {
        run_row $option(-row)
        return
    }
    if {![string is integer -strict $option(-jobs)] || $option(-jobs) < 1} {
        error "-jobs is a whole number from 1, not '$option(-jobs)'"
    }
    set views [deck::views_text [deck::views]]
    deck::say_views $views
    set stamp [sweeps::stamp]
    set names {}
    foreach {name process temp vdd vddpa res cap about} $rows {
        if {$option(-only) eq {} || $name in $option(-only)} {
            lappend names $name
        }
    }
    if {![llength $names]} {
        error "no crossing named '$option(-only)'"
    }
    puts "crossings: [llength $names] crossings, at most $option(-jobs) at once"
    if {$option(-jobs) == 1} {
        foreach name $names {
            dict set figures $name [run_row $name]
        }
    } else {
        run_all $names $option(-jobs)
    }

    # Tabulate every band, a crossing whose run failed as failed
    set table {}
    set missed 0
    foreach {name process temp vdd vddpa res cap about} $rows {
        if {$name ni $names} {
            continue
        }
        foreach band {0 1} {
            set cells [list $name $about "$process, $temp C" "$vdd / $vddpa" "$res / $cap" $band]
            if {![dict exists $figures $name $band]} {
                incr missed
                lappend table [concat $cells [list - - - - - "**run failed**"]]
                continue
            }
            dict with figures $name $band {}
            set miss [misses $s21 $pout]
            if {[llength $miss]} {
                incr missed
                set verdict "**MISS**: [join $miss {, }]"
            } else {
                set verdict pass
            }
            lappend table [concat $cells [list [format %.2f $s21] [format %.2f $pout] [format %.2f $idd] \
                                              [format %.2f $iddpa] [format %.3f $k_min] $verdict]]
        }
    }

    # Record the table
    set text [join [list "## Corner crossings" "" \
        "The whole amplifier at crossings that the sign-off corners leave out, run as \`make tb\` runs it:" \
        "S21 at the band centre (915 or 1750 MHz), the output power into 50 ohm at -3 dBm available" \
        "drive, and the mean supply currents over the last 20 cycles of that run. K min is the least" \
        "from 0.1 to 6 GHz and is shown for information. A band misses when S21 is under 18 dB or the" \
        "output power is under 14 dBm. The header of each run is written from the kit's continuous" \
        "model files with the resistor and capacitor corners given, and sign-off's options." \
        "Views of the drawn cells: $views." "" \
        "Run: \`tclsh flow/crossings.tcl -jobs $option(-jobs)\` on $stamp." "" \
        "Bands that miss: $missed of [llength $table]." "" \
        [sweeps::table {Crossing Case Devices {VDD / VDDPA (V)} {Res / cap} Band {S21 (dB)} {Pout (dBm)} {IDD (mA)} {IDDPA (mA)} {K min} Result} $table]] \n]
    sweeps::record $sweeps::doc crossings $text
    puts "crossings: $missed of [llength $table] bands miss; table in $sweeps::doc"
    if {[llength $failures]} {
        error "crossings that failed: [join $failures {; }]"
    }
}

# Run only when tclsh was given this file
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {crossings::main $argv} message]} {
        puts stderr "crossings: $message"
        exit 1
    }
}
