# Output power of the function bench
# Usage: tclsh benches/function_post.tcl   (reads function_b0.txt and function_b1.txt)
source [file join [file dirname [info script]] measure measure.tcl]

set folder [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : "."}]

# Take each band's steady output power over 10-cycle windows
set worst {}
foreach {band f0} {0 915e6 1 1750e6} {
    set data [measure::read_wrdata [file join $folder function_b$band.txt]]
    set time [measure::vector $data time]
    set power [measure::steady $time [measure::vector $data v(rfout)] $f0 50 10]
    lassign [measure::window $time $f0 20] t0 t1
    measure::released $time [measure::vector $data v(xdut.mute)] [expr {[info exists env(SIGNOFF_VDD)] ? $env(SIGNOFF_VDD) : 1.8}] $t0 $t1
    puts [format "function_post: band %d at %.0f MHz: %.3f dBm" $band [expr {$f0 / 1e6}] $power]
    measure::figure pout_b${band}_dbm $power
    if {$worst eq {} || $power < $worst} {
        set worst $power
    }
}
measure::figure pout_dbm $worst
