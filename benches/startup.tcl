# Start-up and power-down bench
# Usage: tclsh benches/startup.tcl [-corner tt -temp 27 -vdd 1.8 -vddpa 3.3]
set here [file dirname [info script]]
source [file join $here measure measure.tcl]
source [file join $here deck.tcl]

array set option {-corner tt -temp 27 -vdd 1.8 -vddpa 3.3}
array set option $argv
set vdd [expr {[info exists env(SIGNOFF_VDD)] ? $env(SIGNOFF_VDD) : $option(-vdd)}]
set vddpa [expr {[info exists env(SIGNOFF_VDDPA)] ? $env(SIGNOFF_VDDPA) : $option(-vddpa)}]
set setup [deck::setup startup [list $option(-corner) $option(-temp) $option(-vdd) $option(-vddpa)]]

# Minimum supplies: t0 is the later supply's crossing of its minimum
set vdd_min 1.62
set vddpa_min 3.0
set probes {i(vsvdd) i(vsvddpa) v(vdd) v(vddpa) v(xdut.vcasc) v(xdut.vdrv) v(xdut.xbias.enable) v(xdut.mute)}
set period 31.25e-9

# The clock and reset: off, or held low until the start time and then running a count of cycles
# The sequencer releases the mute at the 26th edge after PD falls or RST_N rises in band 0 and at the
# 83rd in band 1; nothing is clocked after that, so the clock stops a few cycles later and the
# flops hold their state. Each clocked cycle costs about 250 solver steps.
set cycles {0 32 1 90}
proc control {view start {band 0}} {
    global vdd period cycles
    set benches [file normalize $::here]
    set logic [file join [file dirname $benches] build ctrl]
    set high [expr {$period / 2 - 1e-9}]
    set count [dict get $cycles $band]
    if {$view eq "released"} {
        set clock [expr {$start eq {} ? "Vclk clk_s 0 0" : "Vclk clk_s 0 pulse(0 $vdd $start 1n 1n $high $period $count)"}]
        return [list $clock "Vrst rst_s 0 $vdd" ".include [file join $logic stebra_ctrl_digital_b$band.spice]"]
    }
    set cleared ".include [file join $logic stebra_ctrl_digital.spice]"
    if {$view eq "off"} {
        return [list "Vclk clk_s 0 0" "Vrst rst_s 0 0" $cleared]
    }
    return [list "Vclk clk_s 0 pulse(0 $vdd $start 1n 1n $high $period $count)" \
                "Vrst rst_s 0 pwl(0 0 $start 0 [expr {$start + 1e-9}] $vdd)" $cleared]
}

# Run one transient and return its waveforms; sources are PWL lists of time-value pairs
proc transient {name vdd_pwl vddpa_pwl pd_pwl stop tmax {start {}} {view released} {clock {}} {band 0}} {
    global setup probes vdd
    set sources [concat [list "Vband band_s 0 [expr {$band * $vdd}]" "Vpd pd_s 0 pwl($pd_pwl)" "Rsource rfin 0 50" "Rload rfout 0 50"] \
                     [control $view $clock $band]]
    set ramps [list "alter @vsvdd\[pwl\] = \[ $vdd_pwl \]" "alter @vsvddpa\[pwl\] = \[ $vddpa_pwl \]"]
    set data [deck::transient $setup $name $sources $probes "tran $tmax $stop 0 $tmax $start" $ramps]
    dict set data time [measure::vector $data time]
    foreach supply {vdd vddpa} {
        dict set data current_$supply [lmap value [measure::vector $data i(vs$supply)] {expr {-$value}}]
    }
    return $data
}

# Mean of a waveform over the last part of a run
proc tail_mean {data name from} {
    set time [dict get $data time]
    set wave [expr {[dict exists $data $name] ? [dict get $data $name] : [measure::vector $data $name]}]
    set ones [lrepeat [llength $time] 1.0]
    lassign [measure::clip $time $wave $from [lindex $time end]] times values
    set sum 0.0
    foreach ta [lrange $times 0 end-1] tb [lrange $times 1 end] va [lrange $values 0 end-1] vb [lrange $values 1 end] {
        set sum [expr {$sum + ($tb - $ta) * ($va + $vb) / 2.0}]
    }
    return [expr {$sum / ([lindex $times end] - [lindex $times 0])}]
}

# Take the reference from the forced operating point, supplies up, PD low
set on "0 $vdd 1 $vdd"
set on_pa "0 $vddpa 1 $vddpa"
# Band 1 has a reference of its own, since its switch drivers draw other currents
foreach band {0 1} {
    set reference [transient reference_b$band $on $on_pa "0 0 1 0" 1u 10n {} released 10n $band]
    measure::released [dict get $reference time] [measure::vector $reference v(xdut.mute)] $vdd 0.5e-6 1e-6
    set ref($band,vdd) [tail_mean $reference current_vdd 0.5e-6]
    set ref($band,vddpa) [tail_mean $reference current_vddpa 0.5e-6]
    puts [format "startup: band %d reference %.3f mA from VDD, %.3f mA from VDDPA" $band \
              [expr {1e3 * $ref($band,vdd)}] [expr {1e3 * $ref($band,vddpa)}]]
}

# Ramp both supplies from zero in each order and both together
# Reset holds the sequencer until the later supply reaches its minimum, where the clock starts.
set worst_t90 0
set worst_error 0
proc judge {label data t0 {band 0}} {
    global ref worst_t90 worst_error vdd
    set time [dict get $data time]
    measure::released $time [measure::vector $data v(xdut.mute)] $vdd [expr {[lindex $time end] - 1e-6}] [lindex $time end]
    foreach supply {vdd vddpa} {
        set result [measure::startup [dict get $data time] [dict get $data current_$supply] $ref($band,$supply) $t0]
        puts [format "startup: %-22s %-5s t90 %8.3f us, final error %6.2f %%" $label $supply \
                  [expr {1e6 * [dict get $result t90]}] [dict get $result final_err_pct]]
        set worst_t90 [expr {max($worst_t90, [dict get $result t90])}]
        set worst_error [expr {max($worst_error, [dict get $result final_err_pct])}]
    }
}
# Step limit of each ramp: fine through the 1 us ramps; the 1 ms ramps are quasi-static before
# the later supply reaches its minimum, where the clock's edges and the truncation error set the step
set ramp_step {1e-6 20e-9 1e-3 1e-6}
foreach ramp {1e-6 1e-3} {
    set after 10e-6
    foreach order {vdd_first vddpa_first together} {
        switch $order {
            vdd_first   { set start_vdd 0;      set start_pa $ramp }
            vddpa_first { set start_vdd $ramp;  set start_pa 0 }
            together    { set start_vdd 0;      set start_pa 0 }
        }
        set end_vdd [expr {$start_vdd + $ramp}]
        set end_pa [expr {$start_pa + $ramp}]
        set t0 [expr {max($start_vdd + $ramp * $vdd_min / $vdd, $start_pa + $ramp * $vddpa_min / $vddpa)}]
        set stop [expr {max($end_vdd, $end_pa) + $after}]
        set data [transient ramp_${order}_$ramp "0 0 $start_vdd 0 $end_vdd $vdd" "0 0 $start_pa 0 $end_pa $vddpa" \
                      "0 0 1 0" $stop [dict get $ramp_step $ramp] uic reset $t0]
        judge "ramp $ramp s, $order" $data $t0
        if {$order eq "vddpa_first"} {
            set time [dict get $data time]
            set ramp_vcasc($ramp) [tcl::mathfunc::max {*}[lindex [measure::clip $time \
                [measure::vector $data v(xdut.vcasc)] [lindex $time 0] $start_vdd] 1]]
        }
    }
}

# Pulse PD from the running state
# The pins' and the bias block's PD filters (about 80 ns together) swallow a 20 ns pulse, so the
# 50 and 80 ns pulses catch the reference half discharged, where it could stay at zero.
foreach width {20e-9 50e-9 80e-9 200e-9 2e-6} {
    set rise 1e-6
    set fall [expr {$rise + $width}]
    set pd "0 0 $rise 0 [expr {$rise + 1e-10}] $vdd $fall $vdd [expr {$fall + 1e-10}] 0"
    set data [transient pd_$width $on $on_pa $pd [expr {$fall + 10e-6}] 10n {} released $fall]
    set enable [lindex [measure::clip [dict get $data time] [measure::vector $data v(xdut.xbias.enable)] $rise [expr {$fall + 1e-6}]] 1]
    puts [format "startup: PD pulse %s s: bias enable between %.3f and %.3f V" $width \
              [tcl::mathfunc::min {*}$enable] [tcl::mathfunc::max {*}$enable]]
    judge "PD pulse $width s" $data [expr {$fall + 1e-10}]
}

# Release PD in band 1, whose switches turn off and wait the longer settling
set rise 1e-6
set fall [expr {$rise + 200e-9}]
set pd "0 0 $rise 0 [expr {$rise + 1e-10}] $vdd $fall $vdd [expr {$fall + 1e-10}] 0"
set data [transient pd_band1 $on $on_pa $pd [expr {$fall + 10e-6}] 10n {} released $fall 1]
judge "PD pulse 200e-9 s, band 1" $data [expr {$fall + 1e-10}] 1

# Hold PD with both supplies up
set data [transient pd_held $on $on_pa "0 $vdd 1 $vdd" 4u 10n {} released {}]
set ipd [expr {[tail_mean $data current_vdd 3e-6] + [tail_mean $data current_vddpa 3e-6]}]
set vcasc_pd [tail_mean $data v(xdut.vcasc) 3e-6]

# Hold VDD at 0 with VDDPA up
set data [transient no_vdd "0 0 1 0" $on_pa "0 0 1 0" 4u 10n {} off]
set vcasc_novdd [tcl::mathfunc::max {*}[lindex [measure::clip [dict get $data time] [measure::vector $data v(xdut.vcasc)] 1e-6 4e-6] 1]]
puts [format "startup: VCASC while VDDPA leads VDD: %.3f V (1 us ramp), %.3f V (1 ms ramp)" $ramp_vcasc(1e-6) $ramp_vcasc(1e-3)]

# Print the figures
measure::figure t90_us [expr {1e6 * $worst_t90}]
measure::figure final_err_pct $worst_error
measure::figure ipd_ua [expr {1e6 * $ipd}]
measure::figure vcasc_pd_v $vcasc_pd
measure::figure vcasc_novdd_v [expr {max($vcasc_novdd, $ramp_vcasc(1e-6), $ramp_vcasc(1e-3))}]
