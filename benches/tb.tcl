# Whole-amplifier run
# Usage: tclsh benches/tb.tcl -band 0|1 -corner tt|ss|ff|sf|fs -temp C -vdd V -vddpa V [-rescap "nom nom"]
# The drawn cells run from their folded extraction, or from their schematics with SCHEMATIC=1
set here [file dirname [info script]]
source [file join $here measure measure.tcl]
source [file join $here deck.tcl]

array set option {-band 0 -corner tt -temp 27 -vdd 1.8 -vddpa 3.3 -rescap {nom nom}}
array set option $argv
set bands {0 915e6 1 1750e6}
if {![dict exists $bands $option(-band)] || $option(-corner) ni {tt ss ff sf fs}} {
    puts stderr "usage: tb.tcl -band 0|1 -corner tt|ss|ff|sf|fs -temp C -vdd V -vddpa V \[-rescap \"nom nom\"\]"
    exit 2
}
set f0 [dict get $bands $option(-band)]
set band_level [expr {$option(-band) * $option(-vdd)}]
set setup [deck::setup tb_b$option(-band) [list $option(-corner) $option(-temp) $option(-vdd) $option(-vddpa)] $option(-rescap)]
set folder [dict get $setup folder]
puts "tb: band $option(-band), $option(-corner), $option(-temp) C, VDD $option(-vdd) V, VDDPA $option(-vddpa) V, res and cap [join $option(-rescap) /], in $folder"

# Sweep the S-parameters
deck::run $setup sp [join [concat [deck::pins $option(-band) $option(-vdd)] [list \
    "Vin rfin 0 dc 0 ac 1 portnum 1 z0 50" "Vout rfout 0 dc 0 ac 0 portnum 2 z0 50" \
    ".control" "set num_threads=1" "set wr_singlescale" "set wr_vecnames" \
    "sp lin 1181 0.1e9 6e9" "wrdata sp.txt s_1_1 s_2_1 s_1_2 s_2_2" ".endc"]] \n]
set s [measure::sparams [measure::read_wrdata [file join $folder sp.txt]]]
measure::figure s21_db [measure::s21_db [dict get $s freq] [dict get $s s21] $f0]

# Drive at -3 dBm available (0.4477 V open-circuit amplitude from 50 ohm)
set step [expr {1.0 / ($f0 * 64)}]
deck::run $setup tran [join [concat [deck::pins $option(-band) $option(-vdd)] [list \
    "Vsource rfin_s 0 dc 0 sin(0 0.4477 $f0)" "Rsource rfin_s rfin 50" "Rload rfout 0 50" \
    ".control" "set num_threads=1" "set wr_singlescale" "set wr_vecnames" \
    "save v(rfout) i(vsvdd) i(vsvddpa)" "tran $step [expr {70.0 / $f0}] 0 $step" \
    "wrdata tran.txt v(rfout) i(vsvdd) i(vsvddpa)" ".endc"]] \n]
set data [measure::read_wrdata [file join $folder tran.txt]]
set time [measure::vector $data time]
measure::figure pout_dbm [measure::steady $time [measure::vector $data v(rfout)] $f0 50 10]

# Take the DC current of each supply over the last 20 cycles
set ones [lrepeat [llength $time] -1.0]
foreach {name source} {idd_ma i(vsvdd) iddpa_ma i(vsvddpa)} {
    measure::figure $name [expr {1e3 * [measure::dc_power $time $ones [measure::vector $data $source] $f0 20]}]
}
