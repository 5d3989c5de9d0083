# Tests of the datasheet's readers and picks

package require tcltest
namespace import ::tcltest::*
configure -verbose {pass skip error} {*}$argv

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root flow datasheet.tcl]
set scratch [makeDirectory datasheet]
set cases [file join $root tests cases]

proc write {name text} {
    global scratch
    set path [file join $scratch $name]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

set header "row,where,value,unit,netlist\n"

# Values
test values-1.1 {rows, corners, samples and empty units} -body {
    set values [datasheet::read_values [write v.csv "${header}s21_b0,tt,22.8004,dB,schematic\nk_b0,ss_hot,39.5,,schematic\ns21_b0_mismatch,tt sample 4,22.3582,dB,schematic\n"]]
    lmap entry $values {list [dict get $entry row] [dict get $entry where] [dict get $entry value] [dict get $entry unit]}
} -result {{s21_b0 tt 22.8004 dB} {k_b0 ss_hot 39.5 {}} {s21_b0_mismatch {tt sample 4} 22.3582 dB}}

test values-1.2 {samples gather under their corner} -body {
    set values [datasheet::read_values [write v.csv "${header}a,tt sample 1,1,V,x\na,tt sample 2,3,V,x\na,ff_cold,2,V,x\nb,tt,9,V,x\n"]]
    datasheet::corner_values $values a
} -result {tt {1 3} ff_cold 2}

test values-2.1 {a missing file fails} -body {
    datasheet::read_values [file join $scratch none.csv]
} -returnCodes error -match glob -result {no *none.csv}

test values-2.2 {a value that is not a number fails} -body {
    datasheet::read_values [write v.csv "${header}s21_b0,tt,nan,dB,schematic\n"]
} -returnCodes error -match glob -result {*:2: cannot read*}

test values-2.3 {a short line fails} -body {
    datasheet::read_values [write v.csv "${header}s21_b0,tt,22.8\n"]
} -returnCodes error -match glob -result {*:2: 3 fields, not 5}

test values-2.4 {another header fails} -body {
    datasheet::read_values [write v.csv "row,value\ns21_b0,22.8\n"]
} -returnCodes error -match glob -result {*header 'row,value'*}

test values-2.5 {a header alone fails} -body {
    datasheet::read_values [write v.csv $header]
} -returnCodes error -match glob -result {*no values}

# Table
set table_header "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n|---|---|---|---|---|---|---|---|\n"

test table-1.1 {escaped bars stay in the row's words} -body {
    set rows [datasheet::read_table [write t.md "${table_header}| Peak \\|Vgs\\| of every device | at most 2 | 1.97 | V | ff_cold | 1.6 | 1.97 | met on the schematic |\n| IM3 | at most -30 |  | dBc |  |  |  | not measured (stretch) |\n"]]
    list [dict keys $rows] [dict get $rows "Peak |Vgs| of every device"] [dict get $rows IM3 status]
} -result {{{Peak |Vgs| of every device} IM3} {limit {at most 2} status {met on the schematic}} {not measured (stretch)}}

test table-2.1 {a row with a cell too few fails} -body {
    datasheet::read_table [write t.md "${table_header}| S21 | at least 18 | 22 | dB | tt | 22 | 22 |\n"]
} -returnCodes error -match glob -result {*:3: not a row of 8 cells}

test table-2.2 {another header fails} -body {
    datasheet::read_table [write t.md "| Row | Worst |\n|---|---|\n| S21 | 22 |\n"]
} -returnCodes error -match glob -result {*does not start with the table's header}

# Configurations
test spec-1.1 {rows of a configuration, with arrays, booleans and other tables between} -body {
    set rows [datasheet::read_spec_rows [write c.toml {include = "x.toml"
[[bench]]
name = "sp_b0"
deck = "benches/sp_b0.sp"

[[spec]]
name = "s21_b0"
figure = "sp_b0.s21_db"
min = 18
unit = "dB"
about = "S21 at 915 MHz, band 0"

# a comment
[[spec]]
name = "pq"
figure = "quiescent.pdiss_mw"
max = 230
corners = ["tt"]
stretch = true
about = "Peak |Vgs| and \"quoted\""

[[fault]]
name = "f"
fails = "spec:pq"
}]]
    lmap row $rows {list [dict get $row name] [dict get $row bench] [datasheet::sense $row] [dict get $row unit] \
        [dict get $row stretch] [expr {[dict exists $row corners] ? [dict get $row corners] : "-"}] [dict get $row about]}
} -result {{s21_b0 sp_b0 min dB 0 - {S21 at 915 MHz, band 0}} {pq quiescent max {} 1 tt {Peak |Vgs| and "quoted"}}}

test spec-1.2 {a row with a window} -body {
    set rows [datasheet::read_spec_rows [write c.toml "\[\[spec\]\]\nname = \"v\"\nfigure = \"b.v\"\nmin = 0.7\nmax = 0.9\nabout = \"V\"\n"]]
    datasheet::sense [lindex $rows 0]
} -result both

test spec-1.3 {the project's configurations read whole} -body {
    set count 0
    foreach name {stebra.limits.toml stebra.toml stebra_core.limits.toml stebra_core.toml} {
        incr count [llength [datasheet::read_spec_rows [file join $root signoff $name]]]
    }
    expr {$count >= 40}
} -result 1

test spec-2.1 {a row without a limit fails} -body {
    datasheet::read_spec_rows [write c.toml "\[\[spec\]\]\nname = \"v\"\nfigure = \"b.v\"\nabout = \"V\"\n"]
} -returnCodes error -match glob -result {*:1: row v has neither min nor max}

test spec-2.2 {a line that is not key = value fails} -body {
    datasheet::read_spec_rows [write c.toml "\[\[spec\]\]\nname = \"v\"\nfigure b.v\n"]
} -returnCodes error -match glob -result {*:3: cannot read 'figure b.v'}

test spec-2.3 {a figure that is not BENCH.NAME fails} -body {
    datasheet::read_spec_rows [write c.toml "\[\[spec\]\]\nname = \"v\"\nfigure = \"v\"\nmax = 1\nabout = \"V\"\n"]
} -returnCodes error -match glob -result {*figure 'v' is not BENCH.NAME}

# Worst corner
set corners {tt ss_hot ss_cold ff_cold}
proc values_of {pairs} {
    lmap {where value} $pairs {dict create row r where $where value $value unit dB netlist x}
}

test worst-1.1 {a minimum: the least value, in either order} -body {
    set row {name r min 18}
    list [datasheet::worst_corner [values_of {tt 22 ss_hot 19 ff_cold 25}] $row $corners] \
        [datasheet::worst_corner [values_of {ff_cold 19 ss_hot 25 tt 22}] $row $corners]
} -result {ss_hot ff_cold}

test worst-1.2 {a maximum: the greatest value, in either order} -body {
    set row {name r max -8}
    list [datasheet::worst_corner [values_of {tt -12 ss_hot -10 ff_cold -11}] $row $corners] \
        [datasheet::worst_corner [values_of {tt -10 ss_hot -12 ff_cold -11}] $row $corners]
} -result {ss_hot tt}

test worst-1.3 {a window: the value nearest to or beyond either edge} -body {
    set row {name r min 0.7 max 0.9}
    list [datasheet::worst_corner [values_of {tt 0.8 ss_hot 0.72 ff_cold 0.86}] $row $corners] \
        [datasheet::worst_corner [values_of {tt 0.8 ss_hot 0.75 ff_cold 0.89}] $row $corners]
} -result {ss_hot ff_cold}

test worst-1.4 {samples and other rows are not corners} -body {
    set values [concat [values_of {tt 22 {tt sample 3} 10}] [list [dict create row other where ss_hot value 1 unit dB netlist x]]]
    datasheet::worst_corner $values {name r min 18} $corners
} -result tt

test worst-2.1 {a row with no value at a corner fails} -body {
    datasheet::worst_corner [values_of {{tt sample 1} 22}] {name r min 18} $corners
} -returnCodes error -match glob -result {row r has no value at any of*}

# Model sweeps
test sweep-1.1 {the fixture of a compression sweep reads with its comment} -body {
    set sweep [datasheet::read_sweep [file join $cases datasheet_sweeps compression_b0_tt.txt] $datasheet::compression_columns]
    list [llength [dict get $sweep pin_dbm]] [lindex [dict get $sweep pout_dbm] 0] [lindex [dict get $sweep pae_pct] end] \
        [string match "*not a result*" [dict get $sweep comments]]
} -result {5 -5.0 24.0 1}

test sweep-2.1 {a missing sweep fails} -body {
    datasheet::read_sweep [file join $scratch compression_b0_tt.txt] $datasheet::compression_columns
} -returnCodes error -match glob -result {no *compression_b0_tt.txt}

test sweep-2.2 {a sweep with its columns in another order fails} -body {
    datasheet::read_sweep [write s.txt "pin_dbm gain_db pout_dbm pae_pct\n-20 20 0 1\n-10 20 10 5\n"] $datasheet::compression_columns
} -returnCodes error -match glob -result {*:1: header*}

test sweep-2.3 {a garbled value fails} -body {
    datasheet::read_sweep [write s.txt "pin_dbm pout_dbm gain_db pae_pct\n-20 0 20 1\n-10 10 x 5\n"] $datasheet::compression_columns
} -returnCodes error -match glob -result {*:3: 'x' is not a number}

test sweep-2.4 {a short line fails} -body {
    datasheet::read_sweep [write s.txt "pout_tone_dbm im3_dbc\n0 -40\n5\n"] $datasheet::twotone_columns
} -returnCodes error -match glob -result {*:3: 1 values under 2 columns}

test sweep-2.5 {a drive that does not rise fails} -body {
    datasheet::read_sweep [write s.txt "pout_tone_dbm im3_dbc\n0 -40\n5 -30\n5 -29\n"] $datasheet::twotone_columns
} -returnCodes error -match glob -result {*does not rise (5 then 5)}

test sweep-2.6 {a header with one row fails} -body {
    datasheet::read_sweep [write s.txt "pout_tone_dbm im3_dbc\n0 -40\n"] $datasheet::twotone_columns
} -returnCodes error -match glob -result {*1 rows, fewer than two}

# Interpolation and the worst IM3
test interpolate-1.1 {a known point between two rows} -body {
    datasheet::interpolate {0 4 8} {-40 -32 -20} 5
} -result -29.0

test interpolate-2.1 {a point beyond the sweep fails} -body {
    datasheet::interpolate {0 4 8} {-40 -32 -20} 9
} -returnCodes error -match glob -result {9 lies outside 0 to 8}

test im3-1.1 {the highest IM3 at 5 dBm per tone, in either order} -body {
    set low [dict create pout_tone_dbm {0 10} im3_dbc {-50 -30}]
    set high [dict create pout_tone_dbm {0 10} im3_dbc {-40 -30}]
    list [datasheet::worst_im3 [dict create tt $low ff_cold $high] 5] [datasheet::worst_im3 [dict create tt $high ff_cold $low] 5]
} -result {{ff_cold -35.0} {tt -35.0}}

# Cells of a run
test cells-1.1 {extracted, schematic and kit cells} -body {
    datasheet::cells_of [write cells.spice "* The cells of bench sp_b0\n* pwr, extracted by the project\n* pwr\n.subckt pwr D G\n.ends\n* bias\n.subckt bias A B\n.subckt inner X\n.ends\n.ends\n* sky130_fd_sc_hd__clkinv_1\n.subckt sky130_fd_sc_hd__clkinv_1 A Y\n.ends\n"]
} -result {extracted pwr schematic bias kit sky130_fd_sc_hd__clkinv_1}

test cells-2.1 {a file without cells fails} -body {
    datasheet::cells_of [write cells.spice "* nothing\n"]
} -returnCodes error -match glob -result {*: no cells}

# S-parameter curves
test sp-1.1 {a 10 dB attenuator reads -10 dB through and a deep S11} -body {
    set curve [datasheet::sp_curve [file join $cases measure_sp_pi.txt] 0.5e9 1.5e9]
    lassign [lindex $curve 0] f s11 s21
    list [format %.2f $f] [expr {$s11 < -100}] [format %.3f $s21]
} -result {0.50 1 -10.000}

test sp-2.1 {a sweep short of the range fails} -body {
    datasheet::sp_curve [file join $cases measure_sp_pi.txt] 0.1e9 6e9
} -returnCodes error -match glob -result {*spans 5*e+08 to *, not 0.1e9 to 6e9 Hz}

test sp-2.2 {a missing sweep fails} -body {
    datasheet::sp_curve [file join $scratch sp.txt] 0.1e9 6e9
} -returnCodes error -match glob -result {*no such file}

# Figures of a bench
test figures-1.1 {a command's figures and ngspice's padded measures} -body {
    file mkdir [file join $scratch run spec quiescent tt_sample_1] [file join $scratch run spec ls_b0 tt]
    write [file join run spec quiescent tt_sample_1 run.log] "p_vdd               =  1.366138e-02 from=  4.000000e-07 to=  5.000000e-07\npvdd_mw             =  1.36614e+01\nStack = 0 bytes.\n"
    write [file join run spec ls_b0 tt command.log] "ls: pin -20 dBm\npae_pct = 21.5\n"
    list [results::bench_figures [file join $scratch run] quiescent tt_sample_1] \
        [results::figure [results::bench_figures [file join $scratch run] ls_b0 tt] pae_pct]
} -result {{pvdd_mw 1.36614e+01} 21.5}

test figures-2.1 {a bench without a log fails} -body {
    results::bench_figures [file join $scratch run] ls_b1 tt
} -returnCodes error -match glob -result {no log of ls_b1 at tt in *}

test figures-2.2 {a figure that is missing or not a number fails} -body {
    list [catch {results::figure {pae_pct 21.5} comp_db} one] $one [catch {results::figure {pae_pct 2x} pae_pct} two] $two
} -result {1 {no figure comp_db} 1 {no figure pae_pct}}

cleanupTests
