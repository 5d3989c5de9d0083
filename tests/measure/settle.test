# Tests of the settling time and of the posts that use it

package require tcltest
namespace import ::tcltest::*
configure -verbose {pass skip error} {*}$argv

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root benches measure measure.tcl]
source [file join $root benches omn_z_post.tcl]
set cases [file join $root tests cases]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] measure_settle_[pid]]
file mkdir $scratch
configure -tmpdir $scratch

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance ? "ok" : "$value, not $expected +- $tolerance"}
}

# Sample amplitude(cycle) * sin(2 pi f0 t), 32 points a cycle
proc sine {f0 amplitudes} {
    set time {}
    set wave {}
    set points 32
    set cycles [llength $amplitudes]
    for {set k 0} {$k <= $cycles * $points} {incr k} {
        set t [expr {double($k) / $points / $f0}]
        set a [lindex $amplitudes [expr {min($k / $points, $cycles - 1)}]]
        lappend time $t
        lappend wave [expr {$a * sin(2 * acos(-1) * ($k % $points) / $points)}]
    }
    list $time $wave
}

# Amplitudes held for runs of cycles: {count amplitude count amplitude ...}
proc held {args} {
    set amplitudes {}
    foreach {count amplitude} $args {
        lappend amplitudes {*}[lrepeat $count $amplitude]
    }
    return $amplitudes
}

# Settling time in ns of a 1 GHz record, windows of 10 cycles every cycle
proc settle_ns {amplitudes t_from {tolerance 0.2}} {
    lassign [sine 1e9 $amplitudes] time wave
    set final [measure::steady $time $wave 1e9 50 10]
    set result [measure::settle $time $wave 1e9 50 10 1 $t_from [lindex $time end] $final $tolerance]
    expr {[dict get $result time] * 1e9}
}

# Run a post on a folder and collect its figures
proc post {script folder} {
    set saved [expr {[info exists ::env(SIGNOFF_DIR)] ? $::env(SIGNOFF_DIR) : {}}]
    set ::env(SIGNOFF_DIR) $folder
    set status [catch {exec [info nameofexecutable] [file join $::root benches $script] 2>@1} output]
    if {$saved eq {}} {
        unset ::env(SIGNOFF_DIR)
    } else {
        set ::env(SIGNOFF_DIR) $saved
    }
    if {$status} {
        return -code error $output
    }
    set figures {}
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set figures $name $value
        }
    }
    return $figures
}

# Copy the function_switch case into a folder, scaling band 1 by gain and cutting it at t_stop
proc function_case {name {gain 1.0} {t_stop 1e9}} {
    set folder [makeDirectory $name]
    set in [open [file join $::cases settle_function_switch.txt]]
    set out [open [file join $folder function_switch.txt] w]
    while {[gets $in line] >= 0} {
        if {[regexp {^\s*(\S+)\s+(\S+)\s*$} $line -> t v] && [string is double -strict $t]} {
            if {$t > $t_stop} {
                break
            }
            if {$t > 1.2e-6} {
                set line [format " %s  %.6e" $t [expr {$v * $gain}]]
            }
        }
        puts $out $line
    }
    close $in
    close $out
    control_case $folder
    return $folder
}

# Write the sequencer's record beside it: MUTE high from 1.25 to 1.8 us, the code changing at
# 1.3 us, and the S/D node rising from 0 to 0.8 V with 100 ns from then. MUTE crosses half the
# supply at 1.7995 us, between its samples, so the node moves 0.8 (exp(-1.87) - exp(-4.995))
# = 117.88 mV in the 312.5 ns before that
proc control_case {folder {until 2e-6}} {
    set out [open [file join $folder function_switch_control.txt] w]
    puts $out " time v(xdut.mute) v(xdut.omn_on) v(xdut.xbank.xbank.n3)"
    for {set k 0} {$k * 1e-9 <= $until + 1e-15} {incr k} {
        set t [expr {$k * 1e-9}]
        set mute [expr {$t >= 1.25e-6 && $t < 1.8e-6 ? 1.8 : 0.0}]
        set code [expr {$t < 1.3e-6 ? 1.8 : 0.0}]
        set node [expr {$t < 1.3e-6 ? 0.0 : 0.8 * (1 - exp(-($t - 1.3e-6) / 100e-9))}]
        puts $out [format " %.9e %.6e %.6e %.6e" $t $mute $code $node]
    }
    close $out
}

# Known answers: a step at 30 ns from t_from = 10 ns is in once the window holds it, 20 ns + 10 cycles
test settle-1.1 {a step up at a known time} -body {
    near [settle_ns [held 30 0.5 50 1.0] 10e-9] 30.0 1.0
} -result ok

test settle-1.2 {a step down of the same size settles at the same time} -body {
    near [settle_ns [held 30 2.0 50 1.0] 10e-9] 30.0 1.0
} -result ok

test settle-1.3 {the time counts from t_from} -body {
    near [settle_ns [held 30 0.5 50 1.0] 20e-9] 20.0 1.0
} -result ok

test settle-1.4 {an overshoot after entering: the later entry counts} -body {
    near [settle_ns [held 20 0.5 20 1.0 10 1.3 50 1.0] 10e-9] 50.0 1.0
} -result ok

test settle-1.5 {a wider tolerance lets the overshoot through} -body {
    near [settle_ns [held 20 0.5 20 1.0 10 1.3 50 1.0] 10e-9 3.0] 15.0 1.0
} -result ok

test settle-1.6 {settled from the start: the first window's end} -body {
    near [settle_ns [held 60 1.0] 10e-9] 1.0 1e-6
} -result ok

test settle-1.7 {window powers and ends, zero power as -Inf} -body {
    lassign [sine 1e9 [held 20 0.0 20 1.0]] time wave
    set result [measure::settle $time $wave 1e9 50 10 5 10e-9 40e-9 10.0 0.2]
    list [lmap t [dict get $result ends] {format %.0f [expr {$t * 1e9}]}] \
        [lmap p [dict get $result powers] {expr {$p eq "-Inf" ? $p : [format %.1f $p]}}]
} -result {{15 20 25 30 35 40} {-Inf -Inf 4.0 10.0 10.0 10.0}}

# Bad input
test settle-2.1 {a record that never settles fails} -body {
    set amplitudes {}
    for {set k 1} {$k <= 60} {incr k} {
        lappend amplitudes [expr {0.05 * $k}]
    }
    lassign [sine 1e9 $amplitudes] time wave
    measure::settle $time $wave 1e9 50 10 1 10e-9 60e-9 10.0 0.2
} -returnCodes error -match glob -result {never settles*}

test settle-2.2 {a short file fails} -body {
    set path [makeFile " time v(rfout)\n 0 0\n 1e-9 0.5\n 2e-9 0\n 3e-9 -0.5\n 4e-9 0" short.txt]
    set data [measure::read_wrdata $path]
    measure::settle [dict get $data time] [dict get $data v(rfout)] 250e6 50 1 1 0 20e-9 0.0 0.2
} -returnCodes error -match glob -result {settling up to 20e-9 s needs data the run does not have*}

test settle-2.3 {a first window before the run fails} -body {
    lassign [sine 1e9 [held 60 1.0]] time wave
    measure::settle $time $wave 1e9 50 10 1 0 60e-9 10.0 0.2
} -returnCodes error -match glob -result {the first window starts at * before the run*}

test settle-2.4 {a garbled wave fails} -body {
    measure::settle {0 1e-9 2e-9} {0 - 0} 1e9 50 1 1 1e-9 2e-9 0.0 0.2
} -returnCodes error -match glob -result {waveform: '-' is not a finite number}

test settle-2.5 {a window of no whole cycles fails} -body {
    lassign [sine 1e9 [held 60 1.0]] time wave
    measure::settle $time $wave 1e9 50 1.5 1 20e-9 60e-9 10.0 0.2
} -returnCodes error -match glob -result {cycles must be a whole number of cycles*}

test settle-2.6 {a range that runs backwards fails} -body {
    lassign [sine 1e9 [held 60 1.0]] time wave
    measure::settle $time $wave 1e9 50 10 1 40e-9 20e-9 10.0 0.2
} -returnCodes error -match glob -result {settling from 40e-9 s to 20e-9 s runs backwards}

# function_switch post on the synthetic record: 15.0 dBm in band 0, 14.5 dBm in band 1, band 0
# from 120.22 ns and band 1 at full power 29.71 ns after the band edge
test function_switch-1.1 {the synthetic record, band 1 the worse} -body {
    set figures [post function_switch_post.tcl [function_case worse_b1]]
    list [near [dict get $figures pout_b0_dbm] 15.0 1e-3] [near [dict get $figures pout_b1_dbm] 14.5 1e-3] \
        [near [dict get $figures pout_dbm] 14.5 1e-3] \
        [near [dict get $figures startup_ns] [expr {100.22 + 10 / 0.915}] [expr {1 / 0.915}]] \
        [near [dict get $figures settle_ns] [expr {(52 + 10) / 1.75}] [expr {1 / 1.75}]] \
        [near [dict get $figures mute_wait_ns] 500.0 1.0] [near [dict get $figures switch_drift_mv] 117.88 0.1]
} -result {ok ok ok ok ok ok ok}

test function_switch-1.2 {band 1 raised by 1 dB: band 0 the worse} -body {
    set figures [post function_switch_post.tcl [function_case worse_b0 [expr {10 ** (1 / 20.0)}]]]
    list [near [dict get $figures pout_b1_dbm] 15.5 1e-3] [near [dict get $figures pout_dbm] 15.0 1e-3] \
        [near [dict get $figures settle_ns] [expr {(52 + 10) / 1.75}] [expr {1 / 1.75}]]
} -result {ok ok ok}

test function_switch-2.1 {a record cut before the band edge fails} -body {
    post function_switch_post.tcl [function_case cut 1.0 1.0e-6]
} -returnCodes error -match glob -result {*not PD release and the band edge*}

test function_switch-2.2 {a missing record fails} -body {
    post function_switch_post.tcl [makeDirectory empty_fs]
} -returnCodes error -match glob -result {*function_switch.txt: no such file*}

test function_switch-2.4 {a missing sequencer record fails} -body {
    set folder [function_case no_control]
    file delete [file join $folder function_switch_control.txt]
    post function_switch_post.tcl $folder
} -returnCodes error -match glob -result {*function_switch_control.txt: no such file*}

test function_switch-2.3 {a garbled line fails} -body {
    set folder [makeDirectory garbled_fs]
    makeFile " time v(rfout)\n 0 0\n 1e-9 x0.5\n 2e-9 0" function_switch.txt $folder
    post function_switch_post.tcl $folder
} -returnCodes error -match glob -result {*a value that is not a number*}

# Output network post
test omn_z-1.1 {impedance from reflection, real and imaginary} -body {
    lmap gamma {{0 0} {0.5 0} {-0.5 0} {0 0.5}} {lmap x [omn_z::impedance $gamma 50] {format %.4f $x}}
} -result {{50.0000 0.0000} {150.0000 0.0000} {16.6667 0.0000} {30.0000 40.0000}}

test omn_z-1.2 {loss against the entering power, unequal S11 and S21 both ways} -body {
    list [near [omn_z::loss_db {0 0} {0.5 0}] 6.0206 1e-4] \
        [near [omn_z::loss_db {0.5 0} {0 0.6}] 3.1876 1e-4] \
        [near [omn_z::loss_db {0 0.6} {0.5 0}] 4.0824 1e-4] \
        [near [omn_z::loss_db {0.6 0} {0 -0.8}] 0.0 1e-9]
} -result {ok ok ok ok}

test omn_z-1.3 {complex values interpolate between sweep points} -body {
    omn_z::at {1e9 2e9 3e9} {{0 0} {1 -2} {0 0}} 1.5e9
} -result {0.5 -1.0}

test omn_z-1.4 {branch power takes the conjugate of the current} -body {
    list [near [omn_z::power {0 0.6} {0.001 0.001}] 3e-4 1e-12] [near [omn_z::power {0 0.6} {0.001 -0.001}] -3e-4 1e-12]
} -result {ok ok}

test omn_z-1.5 {the synthetic records} -body {
    set figures [post omn_z_post.tcl $cases]
    set expected {zd_re_f0_b0 83.3333 zd_mag_f0_b0 83.3333 zd_re_2f0_b0 83.3333 zd_mag_2f0_b0 83.3333
        zport_2f0_b0 50 loss_db_b0 5.7403 trap_share_b0 0.256
        zd_re_f0_b1 25 zd_mag_f0_b1 25 zd_re_2f0_b1 25 zd_mag_2f0_b1 25 zport_2f0_b1 25
        loss_db_b1 3.0103 trap_share_b1 0}
    set result {}
    dict for {name value} $expected {
        lappend result $name [near [dict get $figures $name] $value 1e-4]
    }
    return $result
} -result {zd_re_f0_b0 ok zd_mag_f0_b0 ok zd_re_2f0_b0 ok zd_mag_2f0_b0 ok zport_2f0_b0 ok loss_db_b0 ok trap_share_b0 ok zd_re_f0_b1 ok zd_mag_f0_b1 ok zd_re_2f0_b1 ok zd_mag_2f0_b1 ok zport_2f0_b1 ok loss_db_b1 ok trap_share_b1 ok}

test omn_z-2.1 {an open circuit has no impedance and a full reflection no loss} -body {
    list [catch {omn_z::impedance {1 0} 50} message] $message [catch {omn_z::loss_db {0 1} {0 0}} message] $message
} -result {1 {a reflection of 1 is an open circuit: no finite impedance} 1 {|S11| = 1.0: no power enters the network}}

test omn_z-2.2 {an AC point that disagrees with the sweep fails} -body {
    set data [measure::read_wrdata [file join $cases omn_z_ac_b0.txt]]
    dict set data i_drain {{0.015 0.0}}
    omn_z::trap_share $data {0.25 0}
} -returnCodes error -match glob -result {the AC point takes in * W, the sweep's S11 says * W}

test omn_z-2.3 {a frequency outside the sweep fails} -body {
    omn_z::at {1e9 2e9} {{0 0} {1 0}} 7e9
} -returnCodes error -match glob -result {7e9 is outside 1e9 to 2e9}

test omn_z-2.4 {a missing record fails} -body {
    post omn_z_post.tcl [makeDirectory empty_omn]
} -returnCodes error -match glob -result {*omn_z_sp_b0.txt: no such file*}

test omn_z-2.5 {an AC vector that is missing fails} -body {
    set data [dict remove [measure::read_wrdata [file join $cases omn_z_ac_b0.txt]] i_bank]
    omn_z::trap_share $data {0.25 0}
} -returnCodes error -match glob -result {no vector 'i_bank'*}

# A DC level settling after an edge
puts "settle.test: level settling"
test settle-9.1 {an exponential step settles within 50 mV where theory says} -body {
    set time {}
    set wave {}
    for {set k 0} {$k <= 2000} {incr k} {
        set t [expr {$k * 1e-9}]
        lappend time $t
        lappend wave [expr {$t < 100e-9 ? 0.0 : 0.72 * (1 - exp(-($t - 100e-9) / 200e-9))}]
    }
    format %.1f [expr {1e9 * [measure::settled_at $time $wave 100e-9 0.72 0.05]}]
} -result [format %.1f [expr {200 * log(0.72 / 0.05)}]]

test settle-9.2 {a falling step reads the same time as a rising one} -body {
    set falling [lmap value $wave {expr {0.72 - $value}}]
    format %.1f [expr {1e9 * [measure::settled_at $time $falling 100e-9 0.0 0.05]}]
} -result [format %.1f [expr {200 * log(0.72 / 0.05)}]]

test settle-9.3 {a late excursion sets the time, an early one alone does not} -body {
    set late [lreplace $wave 1500 1500 0.5]
    set early [lreplace $wave 50 50 0.5]
    list [format %.1f [expr {1e9 * [measure::settled_at $time $late 100e-9 0.72 0.05]}]] \
        [format %.1f [expr {1e9 * [measure::settled_at $time $early 100e-9 0.72 0.05]}]]
} -result [list 1400.8 [format %.1f [expr {200 * log(0.72 / 0.05)}]]]

test settle-9.4 {a level that never settles, a start outside the record or garbled data fails} -body {
    list [catch {measure::settled_at $time $wave 100e-9 1.0 0.05}] \
        [catch {measure::settled_at $time $wave 3e-6 0.72 0.05}] \
        [catch {measure::settled_at {0 1 2} {0 x 0} 0 0 0.05}]
} -result {1 1 1}

cleanupTests
file delete -force $scratch
