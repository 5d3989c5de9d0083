# Output network impedances, loss and trap share
# Usage: tclsh benches/omn_z_post.tcl   (reads omn_z_sp_b0.txt, omn_z_ac_b0.txt and the b1 pair
# in $SIGNOFF_DIR or the current folder)
source [file join [file dirname [info script]] measure measure.tcl]

namespace eval omn_z {
    variable z0 50.0
    variable bands {0 {915e6 1830e6} 1 {1750e6 3500e6}}
    # Each trap branch, with its current and the voltage across it
    variable branches {tank {i_tank v_tank} port {i_port v_port} bank {i_bank v_port}}
    # Largest gap allowed between the AC point's input power and the sweep's
    variable agreement 0.01
}

# Complex value at f, linear in real and imaginary parts between sweep points
proc omn_z::at {freq values f} {
    measure::check_sweep $freq $values
    measure::number $f frequency
    if {[llength $freq] == 1} {
        if {$f != [lindex $freq 0]} {
            measure::fail "$f Hz is not the one sweep point [lindex $freq 0] Hz"
        }
        return [lindex $values 0]
    }
    set re [measure::interpolate $freq [lmap value $values {lindex $value 0}] $f]
    set im [measure::interpolate $freq [lmap value $values {lindex $value 1}] $f]
    return [list $re $im]
}

# Impedance z0 (1 + gamma) / (1 - gamma) as {re im}
proc omn_z::impedance {gamma z0} {
    measure::complex $gamma reflection
    measure::positive $z0 z0
    lassign $gamma gr gi
    set dr [expr {1.0 - $gr}]
    set di [expr {-$gi}]
    set d2 [expr {$dr * $dr + $di * $di}]
    if {$d2 < 1e-18} {
        measure::fail "a reflection of 1 is an open circuit: no finite impedance"
    }
    set nr [expr {1.0 + $gr}]
    set ni $gi
    return [list [expr {$z0 * ($nr * $dr + $ni * $di) / $d2}] [expr {$z0 * ($ni * $dr - $nr * $di) / $d2}]]
}

# Dissipated share of the power that enters port 1, in dB
proc omn_z::loss_db {s11 s21} {
    measure::complex $s11 S11
    measure::complex $s21 S21
    set entering [expr {1.0 - [measure::cabs $s11] ** 2}]
    set through [expr {[measure::cabs $s21] ** 2}]
    if {$entering <= 0} {
        measure::fail "|S11| = [measure::cabs $s11]: no power enters the network"
    }
    if {$through <= 0} {
        measure::fail "S21 is 0: no power leaves the network"
    }
    if {$through > $entering * (1 + 1e-9)} {
        measure::fail "more power leaves ($through) than enters ($entering): not a passive network"
    }
    return [expr {-10 * log10($through / $entering)}]
}

# Mean power 0.5 Re(v conj(i)) of peak phasors
proc omn_z::power {v i} {
    measure::complex $v voltage
    measure::complex $i current
    lassign $v vr vi
    lassign $i ir ii
    return [expr {0.5 * ($vr * $ir + $vi * $ii)}]
}

# The one complex value of an AC vector
proc omn_z::point {data name} {
    set values [measure::vector $data $name]
    if {[llength $values] != 1} {
        measure::fail "$name has [llength $values] points; the AC run writes one"
    }
    return [measure::complex [lindex $values 0] $name]
}

# Share of the entering power that the trap branches take, from the AC point, checked
# against the entering power that the sweep's S11 gives for the same incident wave
proc omn_z::trap_share {data s11} {
    variable z0
    variable branches
    variable agreement
    set v [point $data v(d)]
    set i [point $data i_drain]
    set entering [power $v $i]
    if {$entering <= 0} {
        measure::fail "the drain port delivers $entering W into the network"
    }
    set incident [expr {[measure::cabs [list [expr {[lindex $v 0] + $z0 * [lindex $i 0]}] \
                                            [expr {[lindex $v 1] + $z0 * [lindex $i 1]}]]] ** 2 / (8 * $z0)}]
    set expected [expr {$incident * (1 - [measure::cabs $s11] ** 2)}]
    if {abs($entering - $expected) > $agreement * $expected} {
        measure::fail [format "the AC point takes in %.4g W, the sweep's S11 says %.4g W" $entering $expected]
    }
    set result [dict create entering $entering]
    set taken 0.0
    foreach {branch names} $branches {
        lassign $names current voltage
        set share [expr {[power [point $data $voltage] [point $data $current]] / $entering}]
        dict set result $branch $share
        set taken [expr {$taken + $share}]
    }
    dict set result total $taken
    return $result
}

proc omn_z::main {folder} {
    variable z0
    variable bands
    variable branches
    foreach {band frequencies} $bands {
        lassign $frequencies f0 f2

        # Read the band's sweep and AC point
        set path [file join $folder omn_z_sp_b$band.txt]
        puts "omn_z_post: reading $path"
        set s [measure::sparams [measure::read_wrdata $path]]
        set freq [dict get $s freq]
        set path [file join $folder omn_z_ac_b$band.txt]
        puts "omn_z_post: reading $path"
        set ac [measure::read_wrdata $path]
        set f_ac [measure::vector $ac frequency]
        if {[llength $f_ac] != 1 || abs([lindex $f_ac 0] - $f0) > 1e-6 * $f0} {
            measure::fail "$path is not one point at $f0 Hz: $f_ac"
        }

        # Drain and port impedances
        set s11_f0 [at $freq [dict get $s s11] $f0]
        set drain_f0 [impedance $s11_f0 $z0]
        set drain_f2 [impedance [at $freq [dict get $s s11] $f2] $z0]
        set port_f2 [impedance [at $freq [dict get $s s22] $f2] $z0]
        foreach {what z f} [list drain $drain_f0 $f0 drain $drain_f2 $f2 port $port_f2 $f2] {
            puts [format "omn_z_post: band %d, %s at %.0f MHz: %.2f %+.2fj ohm" $band $what [expr {$f / 1e6}] {*}$z]
        }

        # Loss and trap share at f0
        set loss [loss_db $s11_f0 [at $freq [dict get $s s21] $f0]]
        set traps [trap_share $ac $s11_f0]
        foreach branch [dict keys $branches] {
            puts [format "omn_z_post: band %d, %s branch takes %.4f of the entering power" $band $branch [dict get $traps $branch]]
        }

        measure::figure zd_re_f0_b$band [lindex $drain_f0 0]
        measure::figure zd_mag_f0_b$band [measure::cabs $drain_f0]
        measure::figure zd_re_2f0_b$band [lindex $drain_f2 0]
        measure::figure zd_mag_2f0_b$band [measure::cabs $drain_f2]
        measure::figure zport_2f0_b$band [measure::cabs $port_f2]
        measure::figure loss_db_b$band $loss
        measure::figure trap_share_b$band [dict get $traps total]
    }
}

# Run when called as a script, not when a test sources it
if {[file normalize [info script]] eq [file normalize $::argv0]} {
    omn_z::main [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : "."}]
}
