# Large-signal bench
# Usage: tclsh benches/ls.tcl BAND [-corner tt -temp 27 -vdd 1.8 -vddpa 3.3 -rescap "nom nom"]
# Outside sign-off the drawn cells run from their folded extraction, or from their schematics with
# SCHEMATIC=1. -rescap picks the resistor and capacitor corners, and a sign-off corner's name
# (-corner ff_cold) sets the process, temperature, supplies and -rescap as sign-off does.
set here [file dirname [info script]]
source [file join $here measure measure.tcl]
source [file join $here deck.tcl]
source [file join $here omn_current.tcl]

set bands {0 915e6 1 1750e6}
set band [lindex $argv 0]
array set option {-corner tt -temp 27 -vdd 1.8 -vddpa 3.3 -rescap {nom nom}}
array set option [lrange $argv 1 end]
if {$option(-corner) ni {tt ss ff sf fs} && [dict exists $deck::corners $option(-corner)]} {
    set rescap [dict get $deck::rescaps $option(-corner)]
    lassign [dict get $deck::corners $option(-corner)] option(-corner) option(-temp) option(-vdd) option(-vddpa)
    set option(-rescap) $rescap
}
if {![dict exists $bands $band]} {
    puts stderr "usage: ls.tcl 0|1 \[-corner tt -temp 27 -vdd 1.8 -vddpa 3.3 -rescap \"nom nom\"\]"
    exit 2
}
set f0 [dict get $bands $band]
set vdd [expr {[info exists env(SIGNOFF_VDD)] ? $env(SIGNOFF_VDD) : $option(-vdd)}]
set setup [deck::setup ls_b$band [list $option(-corner) $option(-temp) $option(-vdd) $option(-vddpa)] $option(-rescap)]

# Runs are 80 cycles from the operating point; figures come from the last windows of 10 cycles
# Each run pauses just past its 80th cycle and is cut there: a run that ends on its last cycle can
# end on a femtosecond step that does not converge.
set cycles 80
set window 10
set step [expr {1.0 / ($f0 * 64)}]
set stop [expr {$cycles / $f0}]
set probes {v(rfout) i(vsvdd) i(vsvddpa) v(vdd) v(vddpa) v(vss) v(vsspa) v(xdut.d1) v(xdut.g2) v(xdut.d2) v(xdut.xpwr.mid) v(xdut.mute)}
# the RF path's blocks; every other 1.8 V device sits across the VDD rail
set rf_cells {imn drv pwr omn_bank}
set stress_devices {}
set count 0

# Run one CW drive at pin (dBm available from 50 ohm) and take its steady figures
proc cw {pin {extra {}} {view digital}} {
    global setup band vdd f0 step stop probes window count
    set amplitude [expr {2 * sqrt(2 * 50 * 1e-3 * pow(10, $pin / 10.0))}]
    set name cw[incr count]
    set vectors $probes
    foreach vector $extra {
        if {$vector ni $vectors} {
            lappend vectors $vector
        }
    }
    set sources [concat [deck::pins $band $vdd $view] [list \
        "Vsource rfin_s 0 dc 0 sin(0 $amplitude $f0)" "Rsource rfin_s rfin 50" "Rload rfout 0 50"]]
    set data [deck::transient $setup $name $sources $vectors "tran $step [expr {$stop + 1.0 / $f0}] 0 $step" {} $stop]
    set time [measure::vector $data time]
    set out [measure::vector $data v(rfout)]
    lassign [measure::window $time $f0 [expr {2 * $window}]] t0 t1
    measure::released $time [measure::vector $data v(xdut.mute)] $vdd $t0 $t1
    set result [dict create pin $pin data $data time $time]
    dict set result pout [measure::steady $time $out $f0 50 $window]
    dict set result hd2 [measure::harmonic_dbc $time $out $f0 2 [expr {2 * $window}]]
    foreach {supply source} {vdd i(vsvdd) vddpa i(vsvddpa)} {
        set current [lmap value [measure::vector $data $source] {expr {-$value}}]
        dict set result p_$supply [measure::dc_power $time [measure::vector $data v($supply)] $current $f0 [expr {2 * $window}]]
    }
    puts [format "ls: band %d, pin %7.3f dBm: pout %7.3f dBm, gain %6.3f dB, DC %.1f + %.1f mW" $band $pin \
              [dict get $result pout] [expr {[dict get $result pout] - $pin}] \
              [expr {1e3 * [dict get $result p_vdd]}] [expr {1e3 * [dict get $result p_vddpa]}]]
    return $result
}

# Find the drive at which f(run) reaches target
proc search {what target first second} {
    if {[catch {measure::secant cw $what $target $first $second} result]} {
        error "ls: $result"
    }
    return $result
}

# Take the small-signal gain at -20 dBm
set small [cw -20]
set gain_small [expr {[dict get $small pout] + 20}]
puts [format "ls: small-signal gain %.3f dB" $gain_small]

# Find the drive that gives 14 dBm
set first [expr {14 - $gain_small}]
set at14 [search {run {dict get $run pout}} 14.0 $first [expr {$first + 0.5}]]
set pin14 [dict get $at14 pin]
set compression [expr {$gain_small - ([dict get $at14 pout] - $pin14)}]
set p_dc [expr {[dict get $at14 p_vdd] + [dict get $at14 p_vddpa]}]
set p_out [expr {1e-3 * pow(10, [dict get $at14 pout] / 10.0)}]
set p_in [expr {1e-3 * pow(10, $pin14 / 10.0)}]

# Find the 1 dB compression point
set gain_drop [list run [format {expr {%.9g - ([dict get $run pout] - [dict get $run pin])}} $gain_small]]
set at_p1db [search $gain_drop 1.0 [expr {$pin14 + 1}] [expr {$pin14 + 2}]]
set pin_p1db [dict get $at_p1db pin]
set data [dict get $at_p1db data]
lassign [measure::window [dict get $at_p1db time] $f0 [expr {2 * $window}]] t0 t1
set ones [lrepeat [llength [dict get $at_p1db time]] 1.0]
set feed_drop [expr {[measure::dc_power [dict get $at_p1db time] [measure::vector $data v(vddpa)] $ones $f0 [expr {2 * $window}]] \
                   - [measure::dc_power [dict get $at_p1db time] [measure::vector $data v(xdut.d2)] $ones $f0 [expr {2 * $window}]]}]

# Drive 3 dB beyond compression with every 1.8 V and 5 V device's nodes saved
# The control logic runs as transistors in this run alone, so that its devices are judged too;
# the other runs take its XSPICE models, which cost a tenth of the time.
set listing [deck::listing $setup]
set netlist [measure::read_netlist $listing]
set devices [measure::low_voltage_devices $netlist xdut stebra]
set devices_5v [measure::high_voltage_devices $netlist xdut stebra]
set drain_vectors [omn_current::drain_vectors xdut.xomn]
set stressed [cw [expr {$pin_p1db + 3}] [concat [measure::stress_vectors $devices] [measure::stress_vectors $devices_5v] $drain_vectors] transistors]
set time [dict get $stressed time]
lassign [measure::window $time $f0 [expr {2 * $window}]] t0 t1
set rows [measure::device_stress $devices [dict get $stressed data] $t0 $t1]
set worst [measure::worst_stress $rows]
set groups [measure::split_stress $rows $rf_cells]
puts "ls: [llength $devices] devices of 1.8 V; worst [dict get $worst path] ([dict get $worst kind])"
foreach {group name} {inside "RF path" outside "VDD rail"} {
    set entry [dict get $groups $group]
    puts [format "ls: %s group, %d devices: worst %.4f V at %s (%s)" $name [dict get $entry devices] \
              [dict get $entry value] [dict get $entry path] [dict get $entry kind]]
}
foreach entry $rows {
    puts [format "ls: stress %s vgs %.4f vds %.4f vgd %.4f" [dict get $entry path] \
              [dict get $entry vgs] [dict get $entry vds] [dict get $entry vgd]]
}

# Report every 5 V device's peaks
set rows_5v [measure::device_stress $devices_5v [dict get $stressed data] $t0 $t1]
foreach row $rows_5v {
    puts [format "ls: 5 V device %s: Vds %.3f V, Vgs %.3f V, Vdg %.3f V" [dict get $row path] \
              [dict get $row vds] [dict get $row vgs] [dict get $row vgd]]
}
set peaks_5v [measure::peak_each $rows_5v]

# Take the supply ripple and ground bounce at the macro's pins
set ripple {}
foreach node {v(vdd) v(vss) v(vsspa)} {
    dict set ripple $node [measure::swing $time [measure::vector [dict get $stressed data] $node] $t0 $t1]
}

# Print the figures
measure::figure comp_db $compression
measure::figure pae_pct [expr {100 * ($p_out - $p_in) / $p_dc}]
measure::figure hd2_dbc [dict get $at14 hd2]
measure::figure pin14_dbm $pin14
measure::figure p1db_out_dbm [dict get $at_p1db pout]
measure::figure gain_small_db $gain_small
measure::figure p_vdd_mw [expr {1e3 * [dict get $at14 p_vdd]}]
measure::figure p_vddpa_mw [expr {1e3 * [dict get $at14 p_vddpa]}]
measure::figure feed_drop_v $feed_drop
measure::figure vstress_v [dict get $worst value]
measure::figure vstress_rf_v [dict get $groups inside value]
measure::figure vstress_rail_v [dict get $groups outside value]
measure::figure vdd_ripple_mv [expr {1e3 * [dict get $ripple v(vdd)]}]
measure::figure vss_bounce_mv [expr {1e3 * [dict get $ripple v(vss)]}]
measure::figure vsspa_bounce_mv [expr {1e3 * [dict get $ripple v(vsspa)]}]
measure::figure vstress_5v_vds_v [lindex [dict get $peaks_5v vds] 0]
measure::figure vstress_5v_vgs_v [lindex [dict get $peaks_5v vgs] 0]
measure::figure vstress_5v_vdg_v [lindex [dict get $peaks_5v vgd] 0]
foreach {name node} {peak_driver_drain_v v(xdut.d1) peak_power_gate_v v(xdut.g2) peak_mid_v v(xdut.xpwr.mid)} {
    set wave [lindex [measure::clip $time [measure::vector [dict get $stressed data] $node] $t0 $t1] 1]
    measure::figure $name [tcl::mathfunc::max {*}$wave]
}
measure::figure drain_hd2_dbc [measure::harmonic_dbc $time [measure::vector [dict get $stressed data] v(xdut.d2)] $f0 2 [expr {2 * $window}]]

# Harmonics of the current that the power stage and its wiring sink from the output network
# at P1dB + 3 dB: swbank drives the network with them. The 2f0 phase is taken against twice the
# fundamental's, so that it does not depend on the start of the window.
set sink [omn_current::drain [dict get $stressed data] $drain_vectors]
lassign [measure::harmonic $time $sink $f0 1 [expr {2 * $window}]] i1 phase1
lassign [measure::harmonic $time $sink $f0 2 [expr {2 * $window}]] i2 phase2
measure::figure idrain_dc_ma [expr {1e3 * [lindex [measure::harmonic $time $sink $f0 0 [expr {2 * $window}]] 0]}]
measure::figure idrain_f0_ma [expr {1e3 * $i1}]
measure::figure idrain_2f0_ma [expr {1e3 * $i2}]
measure::figure idrain_2f0_deg [measure::relative_phase_deg $phase1 $phase2 2]
