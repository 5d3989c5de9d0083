# S-parameter figures
# Usage: tclsh benches/sp_post.tcl BAND   (reads sp.txt in $SIGNOFF_DIR or the current folder)
source [file join [file dirname [info script]] measure measure.tcl]

set bands {0 {915e6 902e6 928e6} 1 {1750e6 1710e6 1785e6}}
set band [lindex $argv 0]
if {![dict exists $bands $band]} {
    puts stderr "usage: sp_post.tcl 0|1"
    exit 2
}
lassign [dict get $bands $band] centre low high
set folder [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : "."}]

# Read the sweep
puts "sp_post: reading [file join $folder sp.txt]"
set s [measure::sparams [measure::read_wrdata [file join $folder sp.txt]]]
dict with s {}

# Check that the sequencer held the bias released at the operating point
set supply [expr {[info exists env(SIGNOFF_VDD)] ? $env(SIGNOFF_VDD) : 1.8}]
set mute [measure::read_wrdata [file join $folder mute.txt]]
set level [measure::vector $mute v(xdut.mute)]
measure::released {0 1} [list [lindex $level 0] [lindex $level 0]] $supply 0 1
puts [format "sp_post: mute at %.4f V at the operating point" [lindex $level 0]]

# Print the figures
measure::figure s21_db [measure::s21_db $freq $s21 $centre]
measure::figure s11_db [measure::worst_s11_db $freq $s11 $low $high]
set stability [measure::stability_min $freq $s11 $s21 $s12 $s22 0.1e9 6e9]
puts "sp_post: stability [dict get $stability]"
measure::figure k_min [dict get $stability k_min]
measure::figure mu_min [dict get $stability mu_min]
