# Tests of the whole datasheet on made-up runs

package require tcltest
namespace import ::tcltest::*
configure -verbose {pass skip error} {*}$argv

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root flow datasheet.tcl]
# Keep the made-up repository out of the project's own tree
set temporary [file join /tmp datasheet_test_[pid]]
file mkdir $temporary
configure -tmpdir $temporary
set project [makeDirectory project]
set corners {tt ss_hot ss_cold ff_cold}

proc write {path text} {
    file mkdir [file dirname $path]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

# Build a project with both runs, the core's picture, the pending list and the model's sweeps
proc build_project {} {
    global root project corners
    file delete -force $project
    file mkdir [file join $project signoff] [file join $project build model]
    foreach name {stebra.limits.toml stebra.toml stebra_core.limits.toml stebra_core.toml pending} {
        file copy [file join $root signoff $name] [file join $project signoff $name]
    }
    write [file join $project doc core.png] "picture"
    file copy [file join $root tests cases datasheet_sweeps] [file join $project build model sweeps]
    foreach {file run name} {stebra.limits.toml stebra stebra stebra.toml stebra stebra
                             stebra_core.limits.toml stebra_core stebra_core stebra_core.toml stebra_core stebra_core} {
        foreach row [datasheet::read_spec_rows [file join $root signoff $file]] {
            dict lappend rows $run $row
        }
    }

    # Write each run's table, values and cells: S21 lowest at ss_hot, compression highest at ff_cold
    set made_up {s21_b0 {22 20 21 23} s21_b1 {24 23 22.5 25} comp_b0 {0.1 0.2 0.3 0.4} comp_b1 {0.1 0.2 0.05 0.3}}
    foreach run {stebra stebra_core} {
        set folder [file join $project build signoff $run]
        set table "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n|---|---|---|---|---|---|---|---|\n"
        set values "row,where,value,unit,netlist\n"
        foreach row [dict get $rows $run] {
            set name [dict get $row name]
            append table "| [string map {| \\|} [dict get $row about]] | limit of $name |  |  |  |  |  | status of $name |\n"
            if {[dict exists $made_up $name]} {
                foreach corner $corners value [dict get $made_up $name] {
                    append values "$name,$corner,$value,dB,schematic\n"
                }
            }
            write [file join $folder spec [dict get $row bench] tt cells.spice] \
                "* The cells\n* pwr, extracted by the project\n* pwr\n.subckt pwr D\n.ends\n* bias\n.subckt bias A\n.ends\n"
        }
        append values "pq,tt sample 1,40,mW,schematic\npq,tt sample 2,44,mW,schematic\n"
        write [file join $folder spec table.md] $table
        write [file join $folder spec values.csv] $values
        write [file join $folder report.json] "{\"name\": \"$run\", \"verdict\": \"OPEN\", \"figures\": {\"pwr.area_um2\": 20000.4, \"omn_bank.area_um2\": 24000.2}}\n"
    }

    # Write the large-signal logs, the quiescent samples and the S-parameter sweeps
    set folder [file join $project build signoff stebra spec]
    foreach corner $corners {
        foreach band {0 1} {
            write [file join $folder ls_b$band $corner command.log] [join {
                "ls: a line that is not a figure" "pae_pct = 21.5" "gain_small_db = 25.1" "p1db_out_dbm = 18.2" "pin14_dbm = -10.5" "comp_db = 0.1" "hd2_dbc = -18.25" "p_vdd_mw = 14"
                "p_vddpa_mw = 96.25" "vstress_v = 1.9772" "vstress_5v_vds_v = 4.83" "vstress_5v_vgs_v = 3.55"
                "vstress_5v_vdg_v = 4.0"} \n]
        }
        foreach band {0 1} {
            write [file join $folder sp_b$band $corner sp.txt] [join {
                " frequency s_1_1 s_1_1 s_2_1 s_2_1 s_1_2 s_1_2 s_2_2 s_2_2"
                " 1e8 0.1 0 10 0 0 0 0.1 0"
                " 6e9 0.1 0 10 0 0 0 0.1 0"} \n]
        }
    }
    foreach sample {1 2} vdd {14 15} vddpa {30 31} {
        write [file join $folder quiescent tt_sample_$sample run.log] "pvdd_mw = $vdd\npvddpa_mw = $vddpa\npdiss_mw = [expr {$vdd + $vddpa}]\n"
    }

    # Make it a repository, so the datasheet can name the commit
    exec git -C $project init -q
    exec git -C $project add signoff
    exec git -C $project -c user.name=test -c user.email=test@localhost commit -q -m runs
}

proc generate {} {
    global project
    set datasheet::root $project
    datasheet::main [list -output [file join $project out]]
    results::read_text [file join $project out datasheet.md]
}

# A whole datasheet
test generate-1.1 {the first line names the generator and the commit} -body {
    build_project
    set text [generate]
    set commit [string trim [exec git -C $project rev-parse --short HEAD]]
    string match "<!-- Written by flow/datasheet.tcl from the sign-off runs of commit $commit *" $text
} -result 1

test generate-1.2 {every row's limit and status, and figures at their corners} -body {
    set text [results::read_text [file join $project out datasheet.md]]
    list [regexp {\| S21 at 915 MHz, band 0 \| limit of s21_b0 \| 22 \| 20 \| 21 \| 23 \| dB | extracted pwr; schematic bias | stebra, [0-9a-f]+, [-0-9]+ \| status of s21_b0 \|} $text] \
        [regexp {\| limit of pq \| 40 to 44 \(2 samples\) \|  \|  \|  \|} $text] \
        [regexp {\| Control logic: routing and antenna violations after the stock flow \| limit of ctrl_route \|  \|  \|  \|  \|  \| the stock OpenROAD flow \|  \|} $text] \
        [regexp {\| Output bank, band 1 \(off\).*\| status of bank_loss_off \|} $text]
} -result {1 1 1 1}

test generate-1.3 {the worst corners of the curves} -body {
    list [regexp {Band 0 from the model's compression sweeps at tt \(solid\) and at ff_cold} $text] \
        [regexp {Band 1 from the model's compression sweeps at tt \(solid\) and at ff_cold} $text] \
        [regexp {band 0 state from 0.1 to 6 GHz, from the sign-off run's `sp_b0` at tt\s+\(solid\) and at ss_hot \(dashed\), where S21 at the band.s centre is lowest \(extracted pwr; schematic bias\)} $text] \
        [regexp {band 1 state from 0.1 to 6 GHz, from the sign-off run's `sp_b1` at tt\s+\(solid\) and at ss_cold} $text] \
        [lindex [split [results::read_text [file join $project build datasheet compression_b0.dat]] \n] 0] \
        [lindex [split [results::read_text [file join $project build datasheet compression_b1.dat]] \n] 0]
} -result {1 1 1 1 {-30 -5.0 25.0 0.1} {-30 -6.0 24.0 0.1}}

test generate-1.4 {DC, stress, area, IM3 and pending items} -body {
    list [regexp {VDD takes 14.0 to 15.0 mW and VDDPA 30.0 to 31.0 mW,\s+44.0 to 46.0 mW in all} $text] \
        [regexp {\| ff_cold \| 1 \| 14.0 \| 96.2 \| 110.2 \| 21.5 \|} $text] \
        [regexp {\| tt \| 0 \| 1.977 \| 4.83 \| 3.55 \| 4.00 \|} $text] \
        [regexp {\| core \| 44001 \|} $text] \
        [regexp {\| 0 \| -25 dBc \| -29 dBc \| -27 dBc \| -23 dBc \|} $text] \
        [regexp {\| `op_plain` \| missed: } $text] \
        [llength [glob -directory [file join $project out] datasheet_*.png]]
} -result {1 1 1 1 1 1 4}

# Inputs that must fail
foreach {name path message} {
    values build/signoff/stebra/spec/values.csv {no build/signoff/stebra/spec/values.csv: run 'signoff run signoff/stebra.toml' first}
    core_table build/signoff/stebra_core/spec/table.md {no build/signoff/stebra_core/spec/table.md: run*}
    picture doc/core.png {no doc/core.png: run make core}
    sweep build/model/sweeps/twotone_b1_ff_cold.txt {no build/model/sweeps/twotone_b1_ff_cold.txt}
    ls build/signoff/stebra/spec/ls_b1/ss_cold/command.log {no log of ls_b1 at ss_cold*}
    sp build/signoff/stebra/spec/sp_b0/ss_hot/sp.txt {*sp_b0/ss_hot/sp.txt: no such file}
    cells build/signoff/stebra/spec/startup/tt/cells.spice {no cells.spice of startup*}
    pending signoff/pending {no signoff/pending}
} {
    test missing-$name "a missing input fails: $path" -body {
        build_project
        file delete [file join $project $path]
        generate
    } -returnCodes error -match glob -result $message
}

test missing-sweeps {a missing sweep folder fails and names the way out} -body {
    build_project
    file delete -force [file join $project build model sweeps]
    generate
} -returnCodes error -match glob -result {no build/model/sweeps: the model's sweeps must be written first*}

test garbled-1.1 {a figure that is not a number fails} -body {
    build_project
    write [file join $project build signoff stebra spec ls_b0 tt command.log] "pae_pct = 21.5\ngain_small_db = 2x5\n"
    generate
} -returnCodes error -match glob -result {no figure gain_small_db}

test garbled-1.2 {a report of another run fails} -body {
    build_project
    write [file join $project build signoff stebra_core report.json] "{\"name\": \"stebra\", \"verdict\": \"PASS\", \"figures\": {}}"
    generate
} -returnCodes error -match glob -result {*is a report of stebra, not stebra_core}

test garbled-1.3 {a row that the table lacks fails} -body {
    build_project
    set path [file join $project build signoff stebra spec table.md]
    set text [results::read_text $path]
    write $path [join [lsearch -all -inline -not [split $text \n] {*S21 at 915 MHz, band 0 |*}] \n]
    generate
} -returnCodes error -match glob -result {row s21_b0 is not in the table of stebra}

test garbled-1.4 {a report without the core's area fails} -body {
    build_project
    write [file join $project build signoff stebra_core report.json] "{\"name\": \"stebra_core\", \"verdict\": \"PASS\", \"figures\": {\"pwr.area_um2\": 1}}"
    generate
} -returnCodes error -match glob -result {*has no omn_bank.area_um2}

cleanupTests
file delete -force $temporary
