# Corner crossings of the whole amplifier
# Usage: tclsh flow/crossings.tcl [-only "NAME ..."]
source [file join [file dirname [file normalize [info script]]] sweep_leads.tcl]

namespace eval crossings {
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

proc crossings::main {arguments} {
    variable rows
    array set option {-only {}}
    array set option $arguments
    set stamp [sweeps::stamp]
    set table {}
    set missed 0
    set ran 0
    foreach {name process temp vdd vddpa res cap about} $rows {
        if {$option(-only) ne {} && $name ni $option(-only)} {
            continue
        }
        incr ran
        set corner [list $process $temp $vdd $vddpa]
        set setup [deck::setup crossings_$name $corner]
        deck::corner_header $setup $corner [list $res $cap]
        puts "crossings: $name ($about): $process, $temp C, VDD $vdd V, VDDPA $vddpa V, res $res, cap $cap"
        foreach band {0 1} {
            set result [band $setup $band $vdd]
            dict with result {}
            set miss [misses $s21 $pout]
            puts [format "crossings: %s, band %d: S21 %.2f dB, Pout %.2f dBm, IDD %.2f mA, IDDPA %.2f mA, K min %.3f%s" \
                      $name $band $s21 $pout $idd $iddpa $k_min [expr {[llength $miss] ? ", MISS" : ""}]]
            if {[llength $miss]} {
                incr missed
                set verdict "**MISS**: [join $miss {, }]"
            } else {
                set verdict pass
            }
            lappend table [list $name $about "$process, $temp C" "$vdd / $vddpa" "$res / $cap" $band \
                               [format %.2f $s21] [format %.2f $pout] [format %.2f $idd] [format %.2f $iddpa] \
                               [format %.3f $k_min] $verdict]
        }
    }
    if {!$ran} {
        error "no crossing named '$option(-only)'"
    }

    # Record the table
    set text [join [list "## Corner crossings" "" \
        "The whole amplifier at crossings that the sign-off corners leave out, run as \`make tb\` runs it:" \
        "S21 at the band centre (915 or 1750 MHz), the output power into 50 ohm at -3 dBm available" \
        "drive, and the mean supply currents over the last 20 cycles of that run. K min is the least" \
        "from 0.1 to 6 GHz and is shown for information. A band misses when S21 is under 18 dB or the" \
        "output power is under 14 dBm. The header of each run is written from the kit's continuous" \
        "model files with the resistor and capacitor corners given." "" \
        "Run: \`tclsh flow/crossings.tcl\` on $stamp." "" \
        "Bands that miss: $missed of [llength $table]." "" \
        [sweeps::table {Crossing Case Devices {VDD / VDDPA (V)} {Res / cap} Band {S21 (dB)} {Pout (dBm)} {IDD (mA)} {IDDPA (mA)} {K min} Result} $table]] \n]
    sweeps::record $sweeps::doc crossings $text
    puts "crossings: $missed of [llength $table] bands miss; table in $sweeps::doc"
}

# Run only when tclsh was given this file
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {crossings::main $argv} message]} {
        puts stderr "crossings: $message"
        exit 1
    }
}
