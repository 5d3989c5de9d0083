# Model compression sweeps and two-tone records
# Usage: tclsh flow/model_sweeps.tcl [-corners "tt ss_hot ss_cold ff_cold"] [-bands "0 1"]
set sweeps_here [file dirname [file normalize [info script]]]
source [file join $sweeps_here sweep_leads.tcl]
source [file join $sweeps_here .. benches measure model_fit.tcl]

namespace eval msweeps {
    variable bands {0 915e6 1 1750e6}
    variable output [file join $sweeps::root build model sweeps]
    variable osdi [file join $sweeps::root build model stebra_pa.osdi]
    variable spacing 5e6
    # drives of the compression sweep and the two-tone record, dBm available
    variable first -25.0
    variable last 12.0
    variable step 0.25
    variable tone_first -35.0
    variable tone_step 1.0
}

# Run one deck of the model with many circuits side by side and read what it wrote
proc msweeps::run {folder name card circuits analysis vectors} {
    variable osdi
    set text [join [concat [list "Stebra model $name" ".control" "pre_osdi $osdi" ".endc" ".include $card"] $circuits \
        [list ".control" "set num_threads=1" "set wr_singlescale" "set wr_vecnames" $analysis \
             "wrdata $name.txt [join $vectors]" ".endc" ".end"]] \n]
    sweeps::run $folder $name $text
    return [measure::read_wrdata [file join $folder $name.txt]]
}

# Single-tone drives from first to last: rows of pin, pout, gain and PAE from the supply branch
proc msweeps::compression {folder card band f0 vddpa} {
    variable first
    variable last
    variable step
    set drives {}
    for {set k 0} {$first + $k * $step <= $last + 1e-9} {incr k} {
        lappend drives [expr {$first + $k * $step}]
    }
    set circuits {}
    set vectors {}
    foreach pin $drives k [lsearch -all $drives *] {
        set amplitude [expr {2 * [model::amplitude $pin]}]
        lappend circuits "Vs$k s$k 0 dc 0 sin(0 $amplitude $f0)" "Rs$k s$k i$k 50" "Namp$k i$k o$k p$k stebra_b$band" \
            "Rl$k o$k 0 50" "Vp$k p$k 0 $vddpa"
        lappend vectors v(o$k) i(vp$k)
    }
    set period [expr {1.0 / $f0}]
    set data [run $folder compression_b$band $card $circuits \
                  "tran [expr {$period / 64}] [expr {4 * $period}] 0 [expr {$period / 64}]" $vectors]
    set time [measure::vector $data time]
    set rows {}
    foreach pin $drives k [lsearch -all $drives *] {
        set output [lindex [measure::harmonic $time [measure::vector $data v(o$k)] $f0 1 2] 0]
        set current [lindex [measure::harmonic $time [measure::vector $data i(vp$k)] $f0 0 2] 0]
        set pout [measure::power_dbm $output 50]
        set dc [expr {abs($current) * $vddpa * 1e3}]
        set pae [expr {100 * (pow(10, $pout / 10.0) - pow(10, $pin / 10.0)) / $dc}]
        lappend rows [list $pin $pout [expr {$pout - $pin}] $pae]
    }
    return $rows
}

# Two equal tones per drive: rows of output per tone and IM3
proc msweeps::two_tone {folder card band f0 vddpa last} {
    variable spacing
    variable tone_first
    variable tone_step
    set plan [model::tones $f0 $spacing]
    set base [dict get $plan base]
    set drives {}
    for {set k 0} {$tone_first + $k * $tone_step <= $last + 1e-9} {incr k} {
        lappend drives [expr {$tone_first + $k * $tone_step}]
    }
    set circuits {}
    set vectors {}
    foreach pin $drives k [lsearch -all $drives *] {
        set amplitude [expr {2 * [model::amplitude $pin]}]
        lappend circuits "Va$k a$k 0 dc 0 sin(0 $amplitude [expr {[dict get $plan low] * $base}])" \
            "Vb$k s$k a$k dc 0 sin(0 $amplitude [expr {[dict get $plan high] * $base}])" "Rs$k s$k i$k 50" \
            "Namp$k i$k o$k p$k stebra_b$band" "Rl$k o$k 0 50" "Vp$k p$k 0 $vddpa"
        lappend vectors v(o$k)
    }
    set step [expr {1.0 / ($f0 * 32)}]
    set data [run $folder twotone_b$band $card $circuits "tran $step [expr {1.0 / $base}] 0 $step" $vectors]
    set time [measure::vector $data time]
    set rows {}
    foreach k [lsearch -all $drives *] {
        set reading [model::two_tone $time [measure::vector $data v(o$k)] $f0 $spacing 50]
        lappend rows [list [dict get $reading pout] [dict get $reading im3]]
    }
    return $rows
}

proc msweeps::write_table {path header comments rows} {
    set lines [list $header]
    foreach comment $comments {
        lappend lines "# $comment"
    }
    foreach row $rows {
        lappend lines [join [lmap value $row {format %.4f $value}]]
    }
    deck::write $path [join $lines \n]
}

# Sweep one corner and band; returns the table row
proc msweeps::one {corner band card stamp} {
    variable bands
    variable output
    set f0 [dict get $bands $band]
    lassign [lindex [dict get $sweeps::corners $corner] 0] process temp vdd vddpa
    set folder [file join $sweeps::root build model sweep_runs ${corner}_b$band]
    file delete -force $folder
    file mkdir $folder

    # Compress and cut 3 dB beyond the 1 dB point
    set rows [compression $folder $card $band $f0 $vddpa]
    set pins [lmap row $rows {lindex $row 0}]
    set pouts [lmap row $rows {lindex $row 1}]
    set gain [lindex $rows 0 2]
    set p1db [measure::p1db $pins $pouts $gain]
    set pin_p1db [expr {$p1db - $gain + 1}]
    set kept {}
    foreach row $rows {
        lappend kept $row
        if {[lindex $row 0] >= $pin_p1db + 3 - 1e-9} {
            break
        }
    }
    if {[lindex $kept end 0] < $pin_p1db + 3 - 1e-9} {
        error "the sweep ends at [lindex $kept end 0] dBm, short of 3 dB beyond compression ([format %.2f $pin_p1db] dBm)"
    }
    set pae_p1db [measure::interpolate $pins [lmap row $rows {lindex $row 3}] $pin_p1db]
    write_table [file join $output compression_b${band}_$corner.txt] "pin_dbm pout_dbm gain_db pae_pct" \
        [list "Model (build/model/stebra_pa.osdi) with model/cards/$corner.spice, band $band at [expr {$f0 / 1e6}] MHz, $stamp" \
             "pae_pct comes from the model's supply branch at VDDPA $vddpa V, which carries the DC power of both supplies and misses the transistor ramp's DC by up to 7%"] $kept

    # Record IM3 against output per tone up to the drive at compression
    set tones [two_tone $folder $card $band $f0 $vddpa $pin_p1db]
    write_table [file join $output twotone_b${band}_$corner.txt] "pout_tone_dbm im3_dbc" \
        [list "Model (build/model/stebra_pa.osdi) with model/cards/$corner.spice, two tones 5 MHz apart around [expr {$f0 / 1e6}] MHz, $stamp"] $tones
    set im3 [measure::interpolate [lmap row $tones {lindex $row 0}] [lmap row $tones {lindex $row 1}] 5.0]
    puts [format "model_sweeps: %s band %d: gain %.2f dB, P1dB %.2f dBm, PAE at P1dB %.1f%%, IM3 at 5 dBm per tone %.2f dBc" \
              $corner $band $gain $p1db $pae_p1db $im3]
    return [list $corner $band ok [format %.2f $gain] [format %.2f $p1db] [format %.1f $pae_p1db] [format %.2f $im3]]
}

proc msweeps::main {arguments} {
    variable output
    variable osdi
    array set option [list -corners [dict keys $sweeps::corners] -bands {0 1}]
    array set option $arguments
    if {![file isfile $osdi]} {
        error "no $osdi; run make osdi"
    }
    file mkdir $output
    set stamp [sweeps::stamp]

    set rows {}
    set errors {}
    foreach corner $option(-corners) {
        set card [file join $sweeps::root model cards $corner.spice]
        foreach band $option(-bands) {
            if {![file isfile $card]} {
                lappend errors "$corner band $band: no $card"
                lappend rows [list $corner $band "failed: no card" - - - -]
                continue
            }
            if {[catch {one $corner $band $card $stamp} row]} {
                puts "model_sweeps: $corner band $band failed: $row"
                lappend errors "$corner band $band: $row"
                lappend rows [list $corner $band "failed: $row" - - - -]
                continue
            }
            lappend rows $row
        }
    }

    # Record the table
    set text [join [list "## Model compression and two-tone records" "" \
        "The Verilog-A model (\`model/stebra_pa.va\`) with the committed cards of \`model/cards/\`, which the model" \
        "bench fits on the drawn core's extraction at each sign-off corner. Every figure in this table is" \
        "model. The compression sweep drives one tone from -25 dBm to 3 dB beyond the model's 1 dB compression" \
        "point, and PAE comes from the model's supply branch. The two-tone record drives two equal tones" \
        "5 MHz apart around the band's centre, and IM3 is the higher of the two third-order products" \
        "against one tone. The fit's ramp ends 4 dB beyond the drive that gives 14 dBm on the transistors," \
        "so the model extrapolates near and beyond its 1 dB compression point. The data files are in" \
        "\`build/model/sweeps/\`." "" \
        "Run: \`make model-sweeps\` on $stamp." "" \
        [sweeps::table {Corner Band Run {Gain at -25 dBm (dB)} {P1dB out (dBm)} {PAE at P1dB (%)} {IM3 at 5 dBm per tone (dBc)}} $rows]] \n]
    sweeps::record $sweeps::doc model_sweeps $text
    puts "model_sweeps: [llength $rows] rows in $sweeps::doc, data in $output"
    if {[llength $errors]} {
        error "sweeps that failed: [join $errors {; }]"
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {msweeps::main $argv} message]} {
        puts stderr "model_sweeps: $message"
        exit 1
    }
}
