# Band-change figures
# Usage: tclsh benches/function_switch_post.tcl [T_RELEASE T_BAND]   (reads function_switch.txt in $SIGNOFF_DIR or the current folder)
source [file join [file dirname [info script]] measure measure.tcl]

# PD release and BAND edge, as the deck sets them
set t_release 20e-9
set t_band 1.2e-6
if {[llength $argv] == 2} {
    lassign $argv t_release t_band
} elseif {[llength $argv]} {
    puts stderr "usage: function_switch_post.tcl \[T_RELEASE T_BAND\]"
    exit 2
}
set window 10
set tolerance 0.2
set folder [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : "."}]

# Read the record
set path [file join $folder function_switch.txt]
puts "function_switch_post: reading $path"
set data [measure::read_wrdata $path]
set time [measure::vector $data time]
set wave [measure::vector $data v(rfout)]
measure::waveform $time $wave v(rfout)
if {[lindex $time 0] > $t_release || [lindex $time end] <= $t_band} {
    measure::fail "$path covers [lindex $time 0] to [lindex $time end] s, not PD release and the band edge"
}

# Take band 0's steady power just before the band edge
lassign [measure::clip $time $wave [lindex $time 0] $t_band] time_b0 wave_b0
set pout_b0 [measure::steady $time_b0 $wave_b0 915e6 50 $window]
puts [format "function_switch_post: band 0 at 915 MHz before the band edge: %.3f dBm" $pout_b0]

# Take band 1's steady power at the end of the run
set pout_b1 [measure::steady $time $wave 1750e6 50 $window]
puts [format "function_switch_post: band 1 at 1750 MHz at the end: %.3f dBm" $pout_b1]

# Time both settlings in steps of one cycle
set startup [measure::settle $time $wave 915e6 50 $window 1 $t_release $t_band $pout_b0 $tolerance]
puts [format "function_switch_post: band 0 within %g dB %.2f ns after PD release" $tolerance [expr {[dict get $startup time] * 1e9}]]
set settle [measure::settle $time $wave 1750e6 50 $window 1 $t_band [lindex $time end] $pout_b1 $tolerance]
puts [format "function_switch_post: band 1 within %g dB %.2f ns after the band edge" $tolerance [expr {[dict get $settle time] * 1e9}]]

# Time the sequencer after the band edge, from the code change to the mute's release, and take how
# far the switch stack's slowest node (the bank's bottom S/D node on its blocking MIM) still moves
# in the last 10 clocks before the release. The drive pumps that node once the bias is back, so its
# level at the end of the run is no reference for its settling.
set supply [expr {[info exists env(SIGNOFF_VDD)] ? $env(SIGNOFF_VDD) : 1.8}]
set path [file join $folder function_switch_control.txt]
puts "function_switch_post: reading $path"
set control [measure::read_wrdata $path]
set control_time [measure::vector $control time]
lassign [measure::clip $control_time [measure::vector $control v(xdut.omn_on)] $t_band [lindex $control_time end]] times code
set t_code [measure::crossing $times $code [expr {$supply / 2}]]
lassign [measure::clip $control_time [measure::vector $control v(xdut.mute)] $t_code [lindex $control_time end]] times mute
set t_unmute [measure::crossing $times $mute [expr {$supply / 2}]]
set clocks 10
set period 31.25e-9
lassign [measure::clip $control_time [measure::vector $control v(xdut.xbank.xbank.n3)] \
             [expr {$t_unmute - $clocks * $period}] $t_unmute] times node
set drift [expr {[tcl::mathfunc::max {*}$node] - [tcl::mathfunc::min {*}$node]}]
puts [format "function_switch_post: code changed %.1f ns after the band edge, mute released %.1f ns later, switch S/D moved %.2f mV in the last %d clocks" \
          [expr {1e9 * ($t_code - $t_band)}] [expr {1e9 * ($t_unmute - $t_code)}] [expr {1e3 * $drift}] $clocks]

# Print the figures
measure::figure pout_b0_dbm $pout_b0
measure::figure pout_b1_dbm $pout_b1
measure::figure pout_dbm [expr {min($pout_b0, $pout_b1)}]
measure::figure startup_ns [expr {[dict get $startup time] * 1e9}]
measure::figure settle_ns [expr {[dict get $settle time] * 1e9}]
measure::figure mute_wait_ns [expr {1e9 * ($t_unmute - $t_code)}]
measure::figure switch_drift_mv [expr {1e3 * $drift}]
