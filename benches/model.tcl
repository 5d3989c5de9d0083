# Model fit bench
# Usage: tclsh benches/model.tcl [-bands "0 1" -corner tt -temp 27 -vdd 1.8 -vddpa 3.3 -card FILE]
set here [file dirname [file normalize [info script]]]
source [file join $here measure measure.tcl]
source [file join $here measure model_fit.tcl]
source [file join $here deck.tcl]

set bands {0 915e6 1 1750e6}
array set option {-bands {0 1} -corner tt -temp 27 -vdd 1.8 -vddpa 3.3 -card {}}
array set option $argv
foreach band $option(-bands) {
    if {![dict exists $bands $band]} {
        puts stderr "usage: model.tcl \[-bands \"0 1\" -corner tt -temp 27 -vdd 1.8 -vddpa 3.3 -card FILE\]"
        exit 2
    }
}
set vdd [expr {[info exists env(SIGNOFF_VDD)] ? $env(SIGNOFF_VDD) : $option(-vdd)}]
set vddpa [expr {[info exists env(SIGNOFF_VDDPA)] ? $env(SIGNOFF_VDDPA) : $option(-vddpa)}]
set setup [deck::setup model [list $option(-corner) $option(-temp) $option(-vdd) $vddpa]]
set folder [dict get $setup folder]
set osdi [file join $deck::root build model stebra_pa.osdi]

# CW runs as ls takes them: 80 cycles from the operating point, figures from windows of 10
set cycles 80
set window 10
set count 0

# The ramp holds its first drive, climbs fast to a knee, then slowly to its last drive. Its knee
# and end come from S21 before the 14 dBm drive is known, so it runs 1 dB further than the fit
# needs. The transistors' gain at 14 dBm has stayed within 0.6 dB of S21 at every corner.
set ramp_hold 10
set ramp_fast 40
set ramp_slow 300
set ramp_start -25.0
set ramp_below 12.0
set ramp_beyond 4.0
set ramp_headroom 1.0
set ramp_window 4

# The two tones, 5 MHz apart, read over one period of 2.5 MHz
set spacing 5e6
set tone_target 5.0

proc check_model {} {
    global osdi here
    set source [file join $here .. model stebra_pa.va]
    if {![file isfile $osdi]} {
        error "model: no $osdi; run make osdi"
    }
    if {[file mtime $osdi] < [file mtime $source]} {
        error "model: $osdi is older than model/stebra_pa.va; run make osdi"
    }
}

# Take S21 and its group delay at f0 from an S-parameter run of the whole amplifier
proc s21 {band f0} {
    global setup vdd folder
    set name sp_b$band
    set sources [concat [deck::pins $band $vdd] [list \
        "Vin rfin 0 dc 0 ac 1 portnum 1 z0 50" "Vout rfout 0 dc 0 ac 0 portnum 2 z0 50"]]
    set low [expr {$f0 - 5e6}]
    set high [expr {$f0 + 5e6}]
    deck::run $setup $name [join [concat $sources [list .control "set num_threads=1" \
        "sp lin 3 $low $high" "set wr_singlescale" "set wr_vecnames" "wrdata $name.txt s_2_1" .endc]] \n]
    set data [measure::read_wrdata [file join $folder $name.txt]]
    set freq [measure::vector $data frequency]
    set s21 [measure::vector $data s_2_1]
    return [list [measure::s21_db $freq $s21 $f0] [measure::group_delay $freq $s21 $f0]]
}

# Return a CW run already made at this drive, or make it
proc cw_known {known band f0 pin} {
    if {$pin == [dict get $known pin]} {
        return $known
    }
    return [cw $band $f0 $pin]
}

# Run one CW drive on the transistors and take its steady output
proc cw {band f0 pin} {
    global setup vdd cycles window count
    set amplitude [expr {2 * [model::amplitude $pin]}]
    set step [expr {1.0 / ($f0 * 64)}]
    set stop [expr {$cycles / $f0}]
    set name cw_b${band}_[incr count]
    set sources [concat [deck::pins $band $vdd] [list \
        "Vsource rfin_s 0 dc 0 sin(0 $amplitude $f0)" "Rsource rfin_s rfin 50" "Rload rfout 0 50"]]
    set data [deck::transient $setup $name $sources {v(rfout)} "tran $step [expr {$stop + 1.0 / $f0}] 0 $step" {} $stop]
    set time [measure::vector $data time]
    set pout [measure::steady $time [measure::vector $data v(rfout)] $f0 50 $window]
    puts [format "model: band %d, transistors, pin %7.3f dBm: pout %7.3f dBm" $band $pin $pout]
    return [dict create pin $pin pout $pout]
}

# Ramp the drive on the transistors; per window of cycles, drive and output from the
# fundamentals and the DC power of both supplies. Each drive window ends one group delay before
# its output window, because on a rising ramp the output lags the drive that made it.
proc ramp {band f0 delay first knee last} {
    global setup vdd ramp_hold ramp_fast ramp_slow ramp_window
    set period [expr {1.0 / $f0}]
    set step [expr {$period / 64}]
    set t1 [expr {$ramp_hold * $period}]
    set t2 [expr {$t1 + $ramp_fast * $period}]
    set stop [expr {$t2 + $ramp_slow * $period}]
    set fast [expr {($knee - $first) / ($t2 - $t1)}]
    set slow [expr {($last - $knee) / ($stop - $t2)}]
    set level [format {(%.6g + %.6g * max(min(time, %.6g) - %.6g, 0) + %.6g * max(time - %.6g, 0))} \
                   $first $fast $t2 $t1 $slow $t2]
    set scale [expr {2 * sqrt(2 * 50 * 1e-3)}]
    set source [format {Bsource rfin_s 0 v = %.9g * exp(%.9g * %s) * sin(%.9g * time)} \
                    $scale [expr {log(10) / 20}] $level [expr {2 * acos(-1) * $f0}]]
    set sources [concat [deck::pins $band $vdd] [list $source "Rsource rfin_s rfin 50" "Rload rfout 0 50"]]
    set vectors {v(rfin_s) v(rfout) i(vsvdd) i(vsvddpa) v(vdd) v(vddpa)}
    set data [deck::transient $setup ramp_b$band $sources $vectors "tran $step [expr {$stop + $period}] 0 $step" {} $stop]

    set time [measure::vector $data time]
    set drive [measure::vector $data v(rfin_s)]
    set out [measure::vector $data v(rfout)]
    set currents {}
    foreach supply {vdd vddpa} {
        lappend currents [lmap value [measure::vector $data i(vs$supply)] {expr {-$value}}] [measure::vector $data v($supply)]
    }
    lassign $currents i_vdd v_vdd i_vddpa v_vddpa
    set pins {}
    set pouts {}
    set powers {}
    set windows [expr {($ramp_fast + $ramp_slow) / $ramp_window}]
    for {set k 0} {$k <= $windows} {incr k} {
        set end [expr {min(($ramp_hold + $k * $ramp_window) * $period, $stop)}]

        # Slice the window with one sample beyond each edge; the whole run is too long to pass
        set first [expr {max([measure::locate $time [expr {max($end - $ramp_window * $period - $delay, [lindex $time 0])}]] - 1, 0)}]
        set last [expr {min([measure::locate $time $end] + 1, [llength $time] - 1)}]
        set slice [lrange $time $first $last]
        foreach name {drive out v_vdd i_vdd v_vddpa i_vddpa} {
            set part($name) [lrange [set $name] $first $last]
        }
        set input [lindex [measure::harmonic $slice $part(drive) $f0 1 $ramp_window [expr {$end - $delay}]] 0]
        set output [lindex [measure::harmonic $slice $part(out) $f0 1 $ramp_window $end] 0]
        lappend pins [model::drive_dbm [expr {$input / 2}]]
        lappend pouts [measure::power_dbm $output 50]
        lappend powers [expr {[measure::dc_power $slice $part(v_vdd) $part(i_vdd) $f0 $ramp_window $end] \
                              + [measure::dc_power $slice $part(v_vddpa) $part(i_vddpa) $f0 $ramp_window $end]}]
    }
    set table [file join [dict get $setup folder] ramp_b$band.dat]
    deck::write $table [join [concat [list "pin_dbm pout_dbm pdc_w"] [lmap a $pins b $pouts c $powers {format "%.6f %.6f %.6g" $a $b $c}]] \n]
    puts [format "model: band %d, ramp of %d windows from %.2f to %.2f dBm: pout %.3f to %.3f dBm" \
              $band [llength $pins] [lindex $pins 0] [lindex $pins end] [lindex $pouts 0] [lindex $pouts end]]
    return [dict create pin $pins pout $pouts power $powers]
}

# Write one model deck with both bands' cards and run it
proc model_run {name card body} {
    global folder osdi vddpa
    set text [join [list "Stebra model $name" ".control" "pre_osdi $osdi" ".endc" ".include $card" \
                        "Vsup sup 0 $vddpa" $body] \n]
    deck::write [file join $folder $name.sp] "$text\n.end"
    deck::ngspice $folder $name
}

# Run the model at one CW drive
proc model_cw {band f0 card pin} {
    global folder count
    set amplitude [expr {2 * [model::amplitude $pin]}]
    set period [expr {1.0 / $f0}]
    set name model_cw_b${band}_[incr count]
    model_run $name $card [join [list "Vsource rfin_s 0 dc 0 sin(0 $amplitude $f0)" "Rsource rfin_s rfin 50" \
        "Namp rfin rfout sup stebra_b$band" "Rload rfout 0 50" \
        ".control" "set num_threads=1" "set wr_singlescale" "set wr_vecnames" \
        "tran [expr {$period / 64}] [expr {4 * $period}] 0 [expr {$period / 64}]" "wrdata $name.txt v(rfout)" ".endc"] \n]
    set data [measure::read_wrdata [file join $folder $name.txt]]
    set time [measure::vector $data time]
    set output [lindex [measure::harmonic $time [measure::vector $data v(rfout)] $f0 1 2] 0]
    set pout [measure::power_dbm $output 50]
    puts [format "model: band %d, model, pin %7.3f dBm: pout %7.3f dBm" $band $pin $pout]
    return [dict create pin $pin pout $pout]
}

# Run the model with two equal tones at a drive per tone
proc model_two_tone {band f0 card pin} {
    global folder count spacing
    set plan [model::tones $f0 $spacing]
    set base [dict get $plan base]
    set amplitude [expr {2 * [model::amplitude $pin]}]
    set low [expr {[dict get $plan low] * $base}]
    set high [expr {[dict get $plan high] * $base}]
    set step [expr {1.0 / ($f0 * 32)}]
    set name model_tt_b${band}_[incr count]
    model_run $name $card [join [list "Vlow tone_a 0 dc 0 sin(0 $amplitude $low)" \
        "Vhigh rfin_s tone_a dc 0 sin(0 $amplitude $high)" "Rsource rfin_s rfin 50" \
        "Namp rfin rfout sup stebra_b$band" "Rload rfout 0 50" \
        ".control" "set num_threads=1" "set wr_singlescale" "set wr_vecnames" \
        "tran $step [expr {1.0 / $base}] 0 $step" "wrdata $name.txt v(rfout)" ".endc"] \n]
    set data [measure::read_wrdata [file join $folder $name.txt]]
    set reading [model::two_tone [measure::vector $data time] [measure::vector $data v(rfout)] $f0 $spacing 50]
    puts [format "model: band %d, two tones at %7.3f dBm each: %.3f dBm per tone, IM3 %.2f dBc" \
              $band $pin [dict get $reading pout] [dict get $reading im3]]
    return [dict merge $reading [dict create pin $pin]]
}

proc main {} {
    global bands option folder vddpa ramp_start ramp_below ramp_beyond ramp_headroom ramp_window tone_target
    check_model
    set fits {}
    set results {}

    # Fit each band on its transistor runs
    foreach band $option(-bands) {
        set f0 [dict get $bands $band]
        lassign [s21 $band $f0] gain delay
        puts [format "model: band %d, S21 %.3f dB, group delay %.3f ns at %g MHz" $band $gain [expr {$delay * 1e9}] [expr {$f0 / 1e6}]]
        if {$delay <= 0 || $delay * $f0 > $ramp_window} {
            error [format "model: band %d, a group delay of %.3g s is not within one ramp window" $band $delay]
        }

        # Ramp the transistors from S21's estimate of the 14 dBm drive
        set estimate [expr {14 - $gain}]
        set data [ramp $band $f0 $delay $ramp_start [expr {$estimate - $ramp_below}] \
                      [expr {$estimate + $ramp_beyond + $ramp_headroom}]]
        set pin [dict get $data pin]
        set pout [dict get $data pout]

        # Find the drive that gives 14 dBm on the transistors (no fit point) from the ramp's drive
        # for it. The first CW run's miss over the ramp's slope gives the second drive, with the
        # slope held at 0.5 or more so that a flat stretch cannot throw it far.
        if {[catch {
            set first [measure::pin_for_pout $pin $pout 14.0]
            set trial [cw $band $f0 $first]
            set second [expr {$first + (14.0 - [dict get $trial pout]) / max([model::slope $pin $pout $first], 0.5)}]
            measure::secant [list cw_known $trial $band $f0] {run {dict get $run pout}} 14.0 $first $second
        } at14]} {
            error "model: band $band: $at14"
        }
        set pin14 [dict get $at14 pin]

        # Fit the model on the ramp up to 4 dB beyond the 14 dBm drive
        if {[catch {model::span $pin [expr {$pin14 + $ramp_beyond}]} fitted]} {
            error "model: band $band: $fitted"
        }
        set pin [lrange $pin 0 $fitted-1]
        set pout [lrange $pout 0 $fitted-1]
        set fit [model::fit $gain $pin $pout]
        # Fit the supply where PAE counts, the top 15 dB of output
        set top [expr {[lindex $pout end] - 15}]
        set upper [lsearch -all -exact [lmap value $pout {expr {$value >= $top}}] 1]
        set supply [model::supply_fit $gain [dict get $fit a3] [dict get $fit a5] \
                        [lmap k $upper {lindex $pin $k}] [lmap k $upper {lindex [dict get $data power] $k}] $vddpa]
        set parameters [dict merge [dict create gain_db $gain] $fit $supply]
        dict set fits $band $parameters

        # Compare the ramp with the CW run at the same drive; a ramp that the bias cannot follow
        # would misplace the fitted curve, so more than 0.1 dB fails the bench
        set ramp_at [measure::interpolate $pin $pout $pin14]
        set ramp_cw [expr {$ramp_at - [dict get $at14 pout]}]
        if {abs($ramp_cw) > 0.1} {
            error [format "model: band %d, the ramp reads %+.3f dB from the CW run at %.3f dBm, too fast for the bias" $band $ramp_cw $pin14]
        }
        dict set results $band [dict create pin14 $pin14 pout14 [dict get $at14 pout] ramp_cw [expr {abs($ramp_cw)}]]
        puts [format "model: band %d, fit a3 %.4g /V2, a5 %.4g /V4, rms %.4f dB, worst %+.4f dB at %.2f dBm; ramp %+.4f dB from CW at %.3f dBm" \
                  $band [dict get $fit a3] [dict get $fit a5] [dict get $fit rms] [dict get $fit worst] \
                  [dict get $fit worst_pin] $ramp_cw $pin14]
        puts [format "model: band %d, supply iq %.4g A, kq %.4g A/V, worst DC miss %+.2f%%" \
                  $band [dict get $supply iq] [dict get $supply kq] [dict get $supply worst_pct]]
    }

    # Write the card
    set card [file normalize [expr {$option(-card) ne {} ? $option(-card) : [file join $folder model_card.spice]}]]
    set lines [list "* Stebra model cards, $option(-corner); written by benches/model.tcl"]
    dict for {band parameters} $fits {
        lappend lines [model::card stebra_b$band $parameters]
    }
    deck::write $card [join $lines \n]

    # Run the model at the same drive, then find 5 dBm per tone
    dict for {band parameters} $fits {
        set f0 [dict get $bands $band]
        set pin14 [dict get $results $band pin14]
        set at14 [model_cw $band $f0 $card $pin14]
        set error [expr {abs([dict get $at14 pout] - [dict get $results $band pout14])}]
        set first [expr {$tone_target - [dict get $parameters gain_db]}]
        if {[catch {measure::secant [list model_two_tone $band $f0 $card] {run {dict get $run pout}} \
                        $tone_target $first [expr {$first + 0.5}] 0.01} tones]} {
            error "model: band $band two tones: $tones"
        }
        dict set results $band err $error
        dict set results $band im3 [dict get $tones im3]
    }

    # Print the figures
    dict for {band parameters} $fits {
        measure::figure err_b${band}_db [dict get $results $band err]
        measure::figure im3_b${band}_dbc [dict get $results $band im3]
        measure::figure ramp_cw_b${band}_db [dict get $results $band ramp_cw]
        measure::figure pin14_b${band}_dbm [dict get $results $band pin14]
        foreach key {gain_db a3 a5 iq kq rms worst worst_pct} {
            measure::figure fit_b${band}_$key [dict get $parameters $key]
        }
    }
}

if {[catch main message]} {
    puts stderr $message
    exit 1
}
