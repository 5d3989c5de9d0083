# Stebra measurement library
#
#   source benches/measure/measure.tcl   (or lappend auto_path benches/measure; package require measure)
#   set data [measure::read_wrdata out.txt]            ;# dict name -> values, complex as {re im}
#   set v [measure::vector $data v(rfout)]             ;# also finds rfout, any case
#   set data [measure::cut $data $t_end]              ;# every vector ends at t_end, interpolated
#   lassign [measure::harmonic $t $v $f0 1 $cycles ?t_end?] magnitude phase   ;# last whole cycles
#   measure::power_dbm $magnitude 50
#   measure::harmonic_dbc $t $v $f0 2 $cycles
#   measure::dc_power $t $v $i $f0 $cycles
#   measure::steady $t $v $f0 50 $cycles               ;# last window dBm, or error when not steady
#   set s [measure::sparams $data]                     ;# dict freq s11 s21 s12 s22
#   measure::s21_db $freq $s21 915e6
#   measure::worst_s11_db $freq $s11 902e6 928e6
#   measure::stability_point $s11 $s21 $s12 $s22       ;# dict k delta mu mu_prime
#   measure::stability_min $freq $s11 $s21 $s12 $s22 0.1e9 6e9
#   set devices [measure::low_voltage_devices [measure::read_netlist deck.sp] xdut stebra ?opaque?]
#   measure::stress_vectors $devices                   ;# v(node) names to save
#   measure::worst_stress [measure::device_stress $devices $data $t_start $t_end]
#   measure::level_range [measure::device_levels $devices $data $t_start $t_end] {d s}   ;# lowest, highest mean
#   measure::level_drift $earlier_rows $later_rows {d s}  ;# later lowest mean less the earlier one
#   measure::relative_phase_deg $phase1 $phase2 2        ;# 2f0 against twice the fundamental, degrees
#   measure::crossing $x $y $target
#   measure::p1db $pin $pout $gain_small
#   measure::pin_for_pout $pin $pout 14.0
#   measure::compression_at $pin $pout 14.0 $gain_small
#   measure::startup $t $i $reference $t0             ;# dict t90 final_err_pct settled
#   measure::settle $t $v $f0 50 $cycles $step $t_from $t_to $final 0.2   ;# dict time ends powers
#   measure::settled_at $t $v $t_from $final 0.05        ;# seconds until within 50 mV for good
#   measure::released $t $mute $vdd $t0 $t1            ;# highest mute level, or error when muted
#   measure::figure pout_dbm $value                    ;# prints "pout_dbm = value"
#
# Every proc raises an error (errorcode MEASURE) rather than return a figure it cannot back.

package require Tcl 8.6

namespace eval measure {
    variable folder [file dirname [file normalize [info script]]]
}

foreach part {common wrdata fourier sparam stress search startup settle levels} {
    source [file join $measure::folder $part.tcl]
}
unset part

package provide measure 1.0
