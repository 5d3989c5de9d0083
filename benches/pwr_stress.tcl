# Power stage stress bench
# Usage: tclsh benches/pwr_stress.tcl [-corner tt|ss_hot|ss_cold|ff_cold]
set here [file dirname [info script]]
source [file join $here measure measure.tcl]
source [file join $here deck.tcl]

set corners $deck::corners
set bands {0 915e6 1 1750e6}

# Runs are 80 cycles from the operating point, as in ls.tcl; figures from the last windows of 10
set cycles 80
set window 10

array set option {-corner tt}
array set option $argv
set corner [expr {[info exists env(SIGNOFF_CORNER)] ? $env(SIGNOFF_CORNER) : $option(-corner)}]
if {![dict exists $corners $corner]} {
    puts stderr "pwr_stress: no corner '$corner' (known: [dict keys $corners])"
    exit 2
}

# Set up the run folder; outside sign-off the cells are the drawn ones alone, as sign-off gives them
set setup [deck::setup pwr_stress [dict get $corners $corner] [dict get $deck::rescaps $corner]]
set folder [dict get $setup folder]
if {![info exists env(SIGNOFF_DIR)]} {
    deck::write [dict get $setup cells] [deck::cells_text [dict get $setup drawn] 0]
}

# Take the neighbours that are not drawn from their schematics
set leaves [lmap name {bias drv swdrv sw} {deck::leaf $name $folder}]

# Write the circuit: the driver, interstage and bias of the amplifier, the power stage, and the
# output network with the bank in the band's state
proc circuit {band} {
    global leaves
    set root $deck::root
    set lines {}
    foreach path $leaves {
        lappend lines ".include $path"
    }
    lappend lines \
        ".include $root/spice/coil.spice" ".include $root/spice/imn.spice" ".include $root/spice/ism.spice" ".include $root/spice/omn.spice" \
        ".include $root/spice/omn_branch.spice" ".include $root/spice/sw_pw2dn.spice" ".include $root/spice/decoupling.spice" \
        "* supplies, 1 nH + 0.2 ohm, and grounds, 0.1 nH + 0.05 ohm" \
        "Vsvdd vdd_s 0 {vdd}" "Lvdd vdd_s vdd_l 1n" "Rvdd vdd_l vdd 0.2" \
        "Vsvddpa vddpa_s 0 {vddpa}" "Lvddpa vddpa_s vddpa_l 1n" "Rvddpa vddpa_l vddpa 0.2" \
        "Lvss vss vss_l 0.1n" "Rvss vss_l 0 0.05" \
        "Lvsspa vsspa vsspa_l 0.1n" "Rvsspa vsspa_l 0 0.05" \
        "* supply decoupling as in stebra" \
        "Xdecoupling vdd vddpa vss vsspa decoupling" \
        "* bias block and switch driver, as in stebra" \
        "Vpd pd 0 0" \
        "Xbias vdd vddpa vss pd vgd vgp vcasc vdrv bias" \
        "XRL vdd vddl vss sky130_fd_pr__res_high_po W=5.73 L=0.55 mult=1 m=1" \
        "XCL vddl vss sky130_fd_pr__cap_mim_m3_1 W=100 L=100 MF=1 m=1" \
        "Von on vss [expr {$band == 0 ? {{vdd}} : 0}]" \
        "Xswdrv on pd g_out sb_out vddl vss swdrv" \
        "XCG g_out vss sky130_fd_pr__cap_mim_m3_1 W=31.5 L=31.5 MF=1 m=1" \
        "XCSB sb_out vss sky130_fd_pr__cap_mim_m3_1 W=31.5 L=31.5 MF=1 m=1" \
        "* the input match with its switch and driver, and the driver, as in stebra" \
        "Xswdrv_in on pd g_in sb_in vddl vss swdrv" \
        "XCG_IN g_in vss sky130_fd_pr__cap_mim_m3_1 W=31.5 L=31.5 MF=1 m=1" \
        "XCSB_IN sb_in vss sky130_fd_pr__cap_mim_m3_1 W=31.5 L=31.5 MF=1 m=1" \
        "Ximn rfin g1 gb1 g_in sb_in vdd vss imn" \
        "Xdrv d1 g1 gb1 vgd vss drv" \
        "* interstage, power stage, output network and bank" \
        "Xism d1 g2 vdrv vgp vss vsspa ism" \
        "Xpwr d2 g2 vcasc vsspa pwr" \
        "Xomn d2 rfout bk vddpa vsspa omn" \
        "Xbranch bk g_out sb_out vdd vsspa omn_branch" \
        "* estimated wire loads of stebra" \
        "Cw_d2 d2 vsspa 60f" "Cw_g2 g2 vsspa 30f" "Cw_d1 d1 vss 20f" "Cw_rfin rfin vss 40f" "Cw_rfout rfout vsspa 60f" \
        "Rload rfout 0 50"
    return $lines
}

# Run one CW drive at pin (dBm available from 50 ohm) and take its steady output power
proc cw {band pin {extra {}}} {
    global setup folder bands cycles window count
    set f0 [dict get $bands $band]
    set amplitude [expr {2 * sqrt(2 * 50 * 1e-3 * pow(10, $pin / 10.0))}]
    set name b${band}_cw[incr count]
    set vectors [lsort -unique [concat v(rfout) $extra]]
    set step [expr {1.0 / ($f0 * 64)}]
    set stop [expr {$cycles / $f0}]

    # Pause just past the last cycle and cut there, as swbank does
    set lines [concat [list "Stebra pwr_stress $name" [deck::views_comment $setup] ".include [dict get $setup header]" ".include [dict get $setup cells]"] \
                   [circuit $band] [list "Vsource rfin_s 0 dc 0 sin(0 $amplitude $f0)" "Rsource rfin_s rfin 50" "Bclock clock 0 v=time" \
                                        .control "set num_threads=1" "set wr_singlescale" "set wr_vecnames" \
                                        "save [join $vectors] v(clock)" "stop when v(clock) > $stop" \
                                        "tran $step [expr {$stop + 1.0 / $f0}] 0 $step" \
                                        "wrdata $name.txt [join $vectors]" .endc .end]]
    deck::write [file join $folder $name.sp] [join $lines \n]
    deck::ngspice $folder $name 1
    set data [measure::cut [measure::read_wrdata [file join $folder $name.txt]] $stop]
    set time [measure::vector $data time]
    set pout [measure::steady $time [measure::vector $data v(rfout)] $f0 50 $window]
    puts [format "pwr_stress: band %d, pin %7.3f dBm: pout %7.3f dBm, gain %6.3f dB" $band $pin $pout [expr {$pout - $pin}]]
    flush stdout
    return [dict create pin $pin pout $pout data $data time $time]
}

# Find the drive at which the gain has dropped by target
proc search {band gain_small target first second} {
    set drop [list run [format {expr {%s - [dict get $run pout] + [dict get $run pin]}} $gain_small]]
    if {[catch {measure::secant [list cw $band] $drop $target $first $second} result]} {
        error "pwr_stress: $result"
    }
    return $result
}

# Take the power stage's 1.8 V devices from the netlist that runs
set count 0
set listing [file join $folder listing.sp]
deck::write $listing [join [concat [list "Stebra pwr_stress listing" ".include [dict get $setup cells]"] [circuit 0] [list .end]] \n]
deck::check_cells $listing [dict get $setup cells] {pwr omn_bank}
set devices [measure::low_voltage_devices [measure::read_netlist $listing] xpwr pwr]
puts "pwr_stress: [llength $devices] devices of 1.8 V in the power stage"

set worst_all 0.0
foreach band {0 1} {
    set f0 [dict get $bands $band]

    # Find the 1 dB point from the small-signal gain, then drive 3 dB beyond it
    set small [cw $band -30]
    set gain_small [expr {[dict get $small pout] + 30}]
    set guess [expr {16 - $gain_small}]
    set at_p1db [search $band $gain_small 1.0 $guess [expr {$guess + 1}]]
    set stressed [cw $band [expr {[dict get $at_p1db pin] + 3}] [measure::stress_vectors $devices]]
    lassign [measure::window [dict get $stressed time] $f0 [expr {2 * $window}]] t0 t1
    set rows [measure::device_stress $devices [dict get $stressed data] $t0 $t1]
    set worst [measure::worst_stress $rows]
    foreach row $rows {
        puts [format "pwr_stress: band %d, %s: |Vgs| %.4f, |Vds| %.4f, |Vgd| %.4f V" $band \
                  [dict get $row path] [dict get $row vgs] [dict get $row vds] [dict get $row vgd]]
    }
    measure::figure gain_small_b${band}_db $gain_small
    measure::figure p1db_out_b${band}_dbm [dict get $at_p1db pout]
    measure::figure vstress_b${band}_v [dict get $worst value]
    set worst_all [expr {max($worst_all, [dict get $worst value])}]
}
measure::figure vstress_v $worst_all
