# Tests of the sweep and crossing procs

package require tcltest
namespace import ::tcltest::*
configure -verbose {pass skip error} {*}$argv

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root flow sweep_load.tcl]
source [file join $root flow crossings.tcl]
set scratch [makeDirectory sweeps]
set fixture [deck::read_file [file join $root benches stebra_fixture.inc]]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance * abs($expected) ? "ok" : "$value, not $expected"}
}

# Find an element line by its name
proc element {text name} {
    lindex [regexp -all -line -inline "^$name .*\$" $text] 0
}

# SPICE numbers
test number-1.1 {suffixes, with meg and mil before m} -body {
    list [sweeps::spice_number 1n] [near [sweeps::spice_number 0.1n] 1e-10 1e-12] [sweeps::spice_number 2.5meg] \
        [sweeps::spice_number 3m] [sweeps::spice_number 10] [sweeps::spice_number 1e-9] [sweeps::spice_number 4nH]
} -result {1e-9 ok 2500000.0 0.003 10.0 1e-9 4e-9}

test number-1.2 {a value that is not a number} -body {
    sweeps::spice_number {1 n}
} -returnCodes error -match glob -result {*not a SPICE number*}

test number-1.3 {an unknown scale} -body {
    sweeps::spice_number 3x
} -returnCodes error -match glob -result {*unknown scale 'x'*}

# Fixture copies
test fixture-1.1 {scale 2 doubles the inductances and keeps the resistances} -body {
    set text [leads::scale_fixture $fixture 2]
    list [element $text Lvdd] [element $text Lvsspa] [element $text Rvdd] [element $text Rvss]
} -result {{Lvdd vdd_s vdd_l 2e-09} {Lvsspa vsspa vsspa_l 2e-10} {Rvdd vdd_l vdd 0.2} {Rvss vss_l 0 0.05}}

test fixture-1.2 {scale 0.5 halves them} -body {
    set text [leads::scale_fixture $fixture 0.5]
    list [element $text Lvddpa] [element $text Lvss]
} -result {{Lvddpa vddpa_s vddpa_l 5e-10} {Lvss vss vss_l 5e-11}}

test fixture-1.3 {scale 0 shorts every lead and joins its nodes} -body {
    set text [leads::scale_fixture $fixture 0]
    list [llength [regexp -all -line -inline {^L} $text]] [element $text Rvdd] [element $text Rvddpa] \
        [element $text Rvss] [element $text Rvsspa] [element $text Xdut] [regexp -all {_l\M} $text]
} -result {0 {Rvdd vdd_s vdd 0.2} {Rvddpa vddpa_s vddpa 0.2} {Rvss vss 0 0.05} {Rvsspa vsspa 0 0.05} {Xdut rfin rfout band pd clk rst_n vdd vddpa vss vsspa stebra} 0}

test fixture-1.4 {the copy says what it is} -body {
    lindex [split [leads::scale_fixture $fixture 2] \n] 1
} -result {* copy with every lead inductance scaled by 2 and every resistance kept}

test fixture-2.1 {a fixture without inductors} -body {
    leads::scale_fixture "* title\nRvdd a b 0.2" 1
} -returnCodes error -match glob -result {*no inductor*}

test fixture-2.2 {a garbled inductor line} -body {
    leads::scale_fixture "* title\nLvdd a b" 1
} -returnCodes error -match glob -result {*not 'name node node value'*}

test fixture-2.3 {a garbled inductance} -body {
    leads::scale_fixture "* title\nLvdd a b onenano" 1
} -returnCodes error -match glob -result {*not a SPICE number*}

test fixture-2.4 {a negative scale} -body {
    leads::scale_fixture $fixture -1
} -returnCodes error -match glob -result {*at least 0*}

# Stability notes, with K and mu unequal in both orders
test stability-1.1 {under the budget, whichever of K and mu is lower} -body {
    list [leads::stability_note 1.5 1.1] [leads::stability_note 1.1 1.5] [leads::stability_note 2.0 1.2]
} -result {{under the 1.2 budget} {under the 1.2 budget} {}}

test stability-1.2 {at or below 1, whichever is lower} -body {
    list [leads::stability_note 0.9 2.0] [leads::stability_note 2.0 1.0]
} -result {{**unstable: K or mu at or below 1**} {**unstable: K or mu at or below 1**}}

test stability-1.3 {a garbled figure} -body {
    leads::stability_note nan 2.0
} -returnCodes error -match glob -result {*not a finite number*}

# Tables and the page
test table-1.1 {a table} -body {
    sweeps::table {A {B c}} {{1 2} {3 {4 5}}}
} -result "| A | B c |\n|---|---|\n| 1 | 2 |\n| 3 | 4 5 |"

test table-1.2 {a short row} -body {
    sweeps::table {A B} {{1}}
} -returnCodes error -match glob -result {*1 cells under 2 columns*}

test record-1.1 {a new page holds every section, in order} -body {
    set path [file join $scratch new.md]
    file delete $path
    sweeps::record $path sweep_load "## Load\n\nrows"
    set page [deck::read_file $path]
    list [string match "# Sweeps\n\nThe scripts flow/sweep_leads.tcl*" $page] \
        [regexp {<!-- sweep_leads -->\nNot run yet\.\n<!-- sweep_leads end -->.*<!-- sweep_load -->\n## Load\n\nrows\n<!-- sweep_load end -->.*<!-- crossings -->\nNot run yet\.} $page]
} -result {1 1}

test record-1.2 {a second run replaces its own section and keeps the others} -body {
    set path [file join $scratch new.md]
    sweeps::record $path crossings "first"
    sweeps::record $path crossings "second"
    set page [deck::read_file $path]
    list [regexp -all {<!-- crossings -->} $page] [string match *first* $page] [string match *second* $page] \
        [string match "*## Load\n\nrows*" $page]
} -result {1 0 1 1}

test record-1.3 {a page without the section gets it at its end} -body {
    set path [file join $scratch other.md]
    deck::write $path "# Sweeps\n\nText."
    sweeps::record $path sweep_leads "leads"
    string trim [deck::read_file $path]
} -result "# Sweeps\n\nText.\n\n<!-- sweep_leads -->\nleads\n<!-- sweep_leads end -->"

test record-1.4 {a page with sections gets the scripts' introduction and keeps its sections} -body {
    set path [file join $scratch intro.md]
    deck::write $path "# Sweeps\n\nEvery figure on this page is schematic.\n\n<!-- sweep_leads -->\nold leads\n<!-- sweep_leads end -->"
    sweeps::record $path crossings "crossed"
    set page [deck::read_file $path]
    list [string match "*is schematic*" $page] [string match "*names the view that they took*" $page] \
        [regexp {^# Sweeps\n} $page] [regexp {<!-- sweep_leads -->\nold leads\n<!-- sweep_leads end -->} $page] \
        [regexp {<!-- crossings -->\ncrossed\n<!-- crossings end -->\n$} $page]
} -result {0 1 1 1 1}

test record-2.1 {a start marker without its end} -body {
    set path [file join $scratch broken.md]
    deck::write $path "# Sweeps\n<!-- sweep_load -->\nold"
    sweeps::record $path sweep_load "new"
} -returnCodes error -match glob -result {*markers of section 'sweep_load' are broken*}

test record-2.2 {an unknown section} -body {
    sweeps::record [file join $scratch new.md] nokit "text"
} -returnCodes error -match glob -result {*no section 'nokit'*}

test stamp-1.1 {the run names its commit and date} -body {
    regexp {^commit [0-9a-f]{7,}( with uncommitted changes)?, run on \d{4}-\d\d-\d\d$} [sweeps::stamp]
} -result 1

# Drain resonator
test resonator-1.1 {1 pF alone at 915 MHz takes 30.25 nH} -body {
    set w [expr {2 * acos(-1) * 915e6}]
    lassign [load::resonator [list 0 [expr {-1 / ($w * 1e-12)}]] 915e6] kind value
    list $kind [near $value 30.25e-9 1e-3]
} -result {inductor ok}

test resonator-1.2 {7 nH alone at 915 MHz takes 4.32 pF} -body {
    set w [expr {2 * acos(-1) * 915e6}]
    lassign [load::resonator [list 0 [expr {$w * 7e-9}]] 915e6] kind value
    list $kind [near $value 4.322e-12 1e-3]
} -result {capacitor ok}

test resonator-1.3 {a lossy drain: 8.58 + 52.1j ohm takes 3.25 pF} -body {
    lassign [load::resonator {8.58 52.1} 915e6] kind value susceptance
    list $kind [near $value 3.250e-12 2e-3] [near $susceptance -18.687e-3 1e-3]
} -result {capacitor ok ok}

test resonator-2.1 {a garbled impedance} -body {
    load::resonator {8.58} 915e6
} -returnCodes error -match glob -result {*not a complex pair*}

test resonator-2.2 {an impedance of 0} -body {
    load::resonator {0 0} 915e6
} -returnCodes error -match glob -result {*impedance of 0*}

# Load choice, with the rows in both orders
test largest-1.1 {the largest load that reaches the target} -body {
    list [load::largest_meeting {25 17.0 30 16.5 35 15.9} 16.0] [load::largest_meeting {35 15.9 30 16.5 25 17.0} 16.0] \
        [load::largest_meeting {50 16.2 25 17.0} 16.0] [load::largest_meeting {25 17.0 50 16.2} 16.0]
} -result {30 30 50 50}

test largest-1.2 {no load reaches the target} -body {
    load::largest_meeting {25 15.0 50 14.0} 16.0
} -result {}

test largest-2.1 {a garbled row} -body {
    load::largest_meeting {25 high} 16.0
} -returnCodes error -match glob -result {*not a finite number*}

# Compression of a ramp: 20 dB up to -5 dBm in, then 0.5 dB less per dB, so P1dB is 16 dBm at -3 dBm in
proc ramp_results {} {
    set results {}
    foreach pin {-20 -10 -6 -4 -2 0 2} {
        set pout [expr {$pin + 20 - ($pin > -5 ? 0.5 * ($pin + 5) : 0)}]
        lappend results [dict create pin $pin pout $pout current [expr {0.01 * ($pin + 30)}] \
                             drain_dc [expr {3.0 - 0.001 * ($pin + 30)}] drain_peak [expr {5.0 + 0.01 * $pin}]]
    }
    return $results
}

test compression-1.1 {P1dB, its drive and the DC figures there} -body {
    set figures [load::compression [ramp_results] 3.0]
    list [near [dict get $figures gain] 20.0 1e-9] [near [dict get $figures p1db] 16.0 1e-9] \
        [near [dict get $figures pin] -3.0 1e-9] [near [dict get $figures current] 0.27 1e-9] \
        [near [dict get $figures feed_drop] 0.027 1e-9] [near [dict get $figures drain_peak] 4.97 1e-9] \
        [near [dict get $figures efficiency] [expr {100 * pow(10, 1.6) * 1e-3 / (3.0 * 0.27)}] 1e-9]
} -result {ok ok ok ok ok ok ok}

test compression-1.2 {the same from the runs in reverse order} -body {
    set figures [load::compression [lreverse [ramp_results]] 3.0]
    list [near [dict get $figures p1db] 16.0 1e-9] [near [dict get $figures pin] -3.0 1e-9]
} -result {ok ok}

test compression-2.1 {a ramp that never compresses} -body {
    set results {}
    foreach pin {-20 -10 0} {
        lappend results [dict create pin $pin pout [expr {$pin + 20}] current 0.1 drain_dc 3.0 drain_peak 5.0]
    }
    load::compression $results 3.0
} -returnCodes error -match glob -result {*no crossing*}

test compression-2.2 {a run without its current} -body {
    load::compression [lmap result [ramp_results] {dict remove $result current}] 3.0
} -returnCodes error -match glob -result {*key "current" not known*}

test fine-1.1 {drives around the compression, 0.5 dB apart, without the coarse ones} -body {
    list [load::fine_drives -0.66 {-20 -10 -6 -3 0 2}] [load::fine_drives 0.0 {-20 -10 -6 -3 0 2}]
} -result {{-2.25 -1.75 -1.25 -0.75 -0.25 0.25 0.75} {-1.5 -1.0 -0.5 0.5 1.0 1.5}}

# Crossing verdicts
test misses-1.1 {figures on their limits pass} -body {
    crossings::misses 18.0 14.0
} -result {}

test misses-1.2 {one figure under its limit, in either place} -body {
    list [crossings::misses 17.99 15.0] [crossings::misses 20.0 13.99]
} -result {{{S21 17.99 dB under 18 dB}} {{Pout 13.99 dBm under 14 dBm}}}

test misses-1.3 {both under} -body {
    crossings::misses 12.0 9.5
} -result {{S21 12.00 dB under 18 dB} {Pout 9.50 dBm under 14 dBm}}

test misses-2.1 {a missing figure} -body {
    crossings::misses {} 15.0
} -returnCodes error -match glob -result {*not a finite number*}

removeDirectory sweeps
cleanupTests
