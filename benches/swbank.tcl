# Output bank stress bench
# Usage: tclsh benches/swbank.tcl [-corner tt|ss_hot|ss_cold|ff_cold]
set here [file dirname [info script]]
source [file join $here measure measure.tcl]
source [file join $here deck.tcl]
source [file join $here omn_current.tcl]

# Corners as the analog configuration names them
set corners $deck::corners

# Current that the power stage and its wiring sink from the output network at P1dB + 3 dB, per
# corner and band: fundamental and 2f0 in mA peak, and the 2f0 phase in degrees against twice
# the fundamental's. They are ls.tcl's idrain figures from `signoff run signoff/stebra.toml` on
# commit 02445dd, with pwr and omn_bank extracted and every other block from its schematic.
# make swbank-drive compares them with ls on the current circuit.
set drive {
    tt      {0 {75.0572 57.2895 14.8692} 1 {81.376 26.4934 15.2199}}
    ss_hot  {0 {63.9519 54.3191 11.3736} 1 {69.9341 34.234 10.951}}
    ss_cold {0 {71.5979 56.649 8.93292} 1 {82.6952 36.6099 4.62289}}
    ff_cold {0 {83.9695 55.2056 16.691} 1 {84.834 16.924 7.97658}}
}
set bands {0 915e6 1 1750e6}

# Runs and windows as in ls.tcl, so that the copy at the ls phase compares with its stress run:
# 80 cycles from the operating point, figures over the last 20
set cycles 80
set window 20
set phases 8

# Largest change of an S/D level between the last two windows, in mV
# In a 480-cycle run at ff_cold the S/D nodes moved on after cycle 80 by about seven times their
# change over the last window, so 5 mV leaves about 40 mV unread, under a tenth of bank_sd_off.
set drift_limit_mv 5.0

array set option {-corner tt}
array set option $argv
set corner [expr {[info exists env(SIGNOFF_CORNER)] ? $env(SIGNOFF_CORNER) : $option(-corner)}]
if {![dict exists $corners $corner] || ![dict exists $drive $corner]} {
    puts stderr "swbank: no drive for corner '$corner' (known: [dict keys $drive])"
    exit 2
}

# Set up the run folder; outside sign-off the bank comes from build/core
set setup [deck::setup swbank [dict get $corners $corner]]
if {![info exists env(SIGNOFF_DIR)]} {
    set bank [file join $deck::root build core omn_bank.spice]
    if {![file isfile $bank]} {
        error "swbank: no $bank; run make all"
    }
    file copy -force $bank [dict get $setup cells]
}
set folder [dict get $setup folder]

# Take the switch driver from its schematic: it is not drawn
set driver [deck::leaf swdrv $folder]

# Write one band's circuit: eight copies of the network, one for each 2f0 phase
proc circuit {band} {
    global folder bands drive corner phases driver
    set f0 [dict get $bands $band]
    lassign [dict get $drive $corner $band] i1 i2 phase2
    set root $deck::root
    set lines [list \
        ".include $driver" \
        ".include $root/spice/coil.spice" \
        ".include $root/spice/omn.spice" \
        ".include $root/spice/omn_branch.spice" \
        ".include $root/spice/sw_pw2dn.spice" ".include $root/spice/decoupling.spice" \
        ".param f0=$f0 i1=[expr {1e-3 * $i1}] i2=[expr {1e-3 * $i2}] phase2=$phase2 band_on=[expr {$band == 0}]" \
        ".subckt rig ref phase=0" \
        "* supplies, 1 nH + 0.2 ohm, and grounds, 0.1 nH + 0.05 ohm" \
        "Vsvdd vdd_s ref {vdd}" "Lvdd vdd_s vdd_l 1n" "Rvdd vdd_l vdd 0.2" \
        "Vsvddpa vddpa_s ref {vddpa}" "Lvddpa vddpa_s vddpa_l 1n" "Rvddpa vddpa_l vddpa 0.2" \
        "Lvss vss vss_l 0.1n" "Rvss vss_l ref 0.05" \
        "Lvsspa vsspa vsspa_l 0.1n" "Rvsspa vsspa_l ref 0.05" \
        "* switch driver on the filtered logic supply, with the switch lines' decoupling, as in stebra" \
        "XRL vdd vddl vss sky130_fd_pr__res_high_po W=5.73 L=0.55 mult=1 m=1" \
        "XCL vddl vss sky130_fd_pr__cap_mim_m3_1 W=100 L=100 MF=1 m=1" \
        "Von on vss {band_on*vdd}" "Vpd pd vss 0" \
        "Xswdrv on pd g_out sb_out vddl vss swdrv" \
        "XCG g_out vss sky130_fd_pr__cap_mim_m3_1 W=31.5 L=31.5 MF=1 m=1" \
        "XCSB sb_out vss sky130_fd_pr__cap_mim_m3_1 W=31.5 L=31.5 MF=1 m=1" \
        "* supply decoupling as in stebra: the feed coil returns through VDDPA's" \
        "Xdecoupling vdd vddpa vss vsspa decoupling" \
        "* output network, bank and load" \
        "Xomn d rfout bk vddpa vsspa omn" \
        "Xbranch bk g_out sb_out vdd vsspa omn_branch" \
        "Cw_rfout rfout vsspa 60f" \
        "Rload rfout ref 50" \
        "* the power stage's current at f0 and 2f0, sunk from the drain" \
        "* It rises over the first 5 cycles: a current that starts at its peak rings the supply" \
        "* leads and their decoupling and shifts the floating wells." \
        "Bdrain d vsspa i=min(1,time*f0/5)*(i1*cos(2*pi*f0*time)+i2*cos(4*pi*f0*time+(phase2+phase)*pi/180))" \
        ".ends rig"]
    for {set k 0} {$k < $phases} {incr k} {
        lappend lines "Xcopy$k 0 rig phase=[expr {$k * 360.0 / $phases}]"
    }
    return $lines
}

proc run_band {band} {
    global setup folder bands cycles window phases corner drive
    set f0 [dict get $bands $band]
    set name swbank_b$band
    set body [circuit $band]

    # Take the bank's devices from the netlist that runs, copy by copy
    set listing [file join $folder $name.listing.sp]
    deck::write $listing [join [concat [list "Stebra $name listing" ".include [dict get $setup cells]"] $body [list .end]] \n]
    deck::check_cells $listing [dict get $setup cells] omn_bank
    set netlist [measure::read_netlist $listing]
    set copies {}
    set vectors {}
    for {set k 0} {$k < $phases} {incr k} {
        set devices [measure::low_voltage_devices $netlist xcopy$k.xbranch.xbank omn_bank]
        if {$k > 0 && [llength $devices] != [llength [lindex $copies 0]]} {
            error "swbank: copy $k has [llength $devices] devices, copy 0 [llength [lindex $copies 0]]"
        }
        lappend copies $devices
        lappend vectors {*}[measure::stress_vectors $devices] v(xcopy$k.bk) v(xcopy$k.vsspa) v(xcopy$k.rfout) \
            {*}[omn_current::bank_vectors xcopy$k.xomn]
    }
    set vectors [lsort -unique $vectors]

    # Run all phases in one transient
    # The run pauses at the first time point past its last cycle, read from a node that carries the
    # time, with the stop time a cycle later. ngspice forces a step onto the stop time (and onto the
    # time of a `stop when time` condition), and when its grid lands a few fs short of that time the
    # step does not converge ("timestep too small" at tt, band 0).
    set step [expr {1.0 / ($f0 * 64)}]
    set stop [expr {$cycles / $f0}]
    # Tighten reltol from the configuration's 1e-3 to 1e-5 for this deck alone. At 1e-3 the
    # floating p-wells charged by 0.2 V and the off S/D nodes sank by 0.1 V within 80 cycles at
    # ff_cold; at 1e-5, and in ls_b1's whole amplifier, both stay within 10 mV of their bias.
    # abstol goes from 1 pA to 0.1 nA, far under those errors: with 1 pA the first step at 1e-5
    # does not converge ("timestep too small" at 0.2 ps).
    set lines [concat [list "Stebra $name" ".include [dict get $setup header]" ".include [dict get $setup cells]" \
                           ".options reltol=1e-5 abstol=1e-10"] $body \
                   [list "Bclock clock 0 v=time" \
                        .control "set num_threads=1" "set wr_singlescale" "set wr_vecnames" "save [join $vectors] v(clock)" \
                        "stop when v(clock) > $stop" "tran $step [expr {$stop + 1.0 / $f0}] 0 $step" \
                        "wrdata $name.txt [join $vectors]" .endc .end]]
    deck::write [file join $folder $name.sp] [join $lines \n]
    puts "swbank: band $band at $corner, [llength [lindex $copies 0]] devices a copy, $phases phases of 2f0"
    flush stdout
    deck::ngspice $folder $name 1
    set data [measure::read_wrdata [file join $folder $name.txt]]
    set time [measure::vector $data time]
    if {[lindex $time end] < $stop || [lindex $time end] > $stop + $step} {
        error "swbank: band $band paused at [lindex $time end] s, not within a step after $stop s"
    }
    lassign [measure::window $time $f0 $window] t0 t1
    lassign [measure::window $time $f0 $window $t0] before0 before1

    # Take each copy's peaks, levels, bank power and port swing
    set result [dict create vstress 0.0 power 0.0 port 0.0 levels {} earlier {}]
    for {set k 0} {$k < $phases} {incr k} {
        set copy xcopy$k
        set devices [lindex $copies $k]
        set rows [measure::device_stress $devices $data $t0 $t1]
        set worst [measure::worst_stress $rows]
        set bank [measure::vector $data v($copy.bk)]
        set ground [measure::vector $data v($copy.vsspa)]
        set across [lmap a $bank b $ground {expr {$a - $b}}]
        set current [omn_current::bank $data [omn_current::bank_vectors $copy.xomn]]
        set power [measure::dc_power $time $across $current $f0 $window]
        set swing [lindex [measure::clip $time [measure::vector $data v($copy.rfout)] $t0 $t1] 1]
        set port [expr {max([tcl::mathfunc::max {*}$swing], -[tcl::mathfunc::min {*}$swing])}]
        dict lappend result levels {*}[measure::device_levels $devices $data $t0 $t1]
        dict lappend result earlier {*}[measure::device_levels $devices $data $before0 $before1]
        puts [format "swbank: band %d, 2f0 at %+6.1f deg: worst %.4f V (%s, %s), bank takes %.3f mW, port %.3f V peak" \
                  $band [expr {[lindex [dict get $drive $corner $band] 2] + $k * 360.0 / $phases}] [dict get $worst value] \
                  [dict get $worst path] [dict get $worst kind] [expr {1e3 * $power}] $port]
        if {$k == 0} {
            foreach row $rows {
                puts [format "swbank: band %d, ls phase, %s: |Vgs| %.4f, |Vds| %.4f, |Vgd| %.4f V" $band \
                          [dict get $row path] [dict get $row vgs] [dict get $row vds] [dict get $row vgd]]
            }
        }
        if {[dict get $worst value] > [dict get $result vstress]} {
            dict set result vstress [dict get $worst value]
            dict set result phase $k
        }
        dict set result power [expr {max([dict get $result power], $power)}]
        dict set result port [expr {max([dict get $result port], $port)}]
    }
    return $result
}

set results {}
set drifts {}
foreach band {0 1} {
    dict set results $band [run_band $band]
}

# Print the figures
measure::figure vstress_v [expr {max([dict get $results 0 vstress], [dict get $results 1 vstress])}]
foreach band {0 1} {
    set result [dict get $results $band]
    measure::figure vstress_b${band}_v [dict get $result vstress]
    measure::figure p_bank_b${band}_mw [expr {1e3 * [dict get $result power]}]
    measure::figure vport_b${band}_v [dict get $result port]
    foreach {what terminals} {sd {d s} gate g body b} {
        lassign [measure::level_range [dict get $result levels] $terminals] low high
        measure::figure ${what}_dc_low_b${band}_v $low
        measure::figure ${what}_dc_high_b${band}_v $high
    }
    dict set drifts $band [expr {1e3 * [measure::level_drift [dict get $result earlier] [dict get $result levels] {d s}]}]
    measure::figure sd_drift_b${band}_mv [dict get $drifts $band]
}

# Fail when the S/D levels have not settled: the rows read them as steady
dict for {band drift} $drifts {
    if {abs($drift) > $drift_limit_mv} {
        puts stderr [format "swbank: band %d: an S/D level moved %+.2f mV between the last two windows of %d cycles, more than %g mV: not settled" \
                         $band $drift $window $drift_limit_mv]
        exit 1
    }
}
