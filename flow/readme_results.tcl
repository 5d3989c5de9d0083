# README results tables
# Usage: tclsh flow/readme_results.tcl   (after a whole signoff run of signoff/stebra.toml)
set run build/signoff/stebra
set table_path $run/spec/table.md
set readme_path README.md
set corners {tt ss_hot ss_cold ff_cold}
foreach path [list $table_path $readme_path] {
    if {![file isfile $path]} {
        puts stderr "readme_results: no $path"
        exit 1
    }
}

source [file join [file dirname [info script]] results.tcl]
namespace import results::*

# Read the sign-off table and name the run
set table [string trim [read_text $table_path]]
if {![string match "| Row |*" $table]} {
    puts stderr "readme_results: $table_path does not start with the table's header"
    exit 1
}
set commit [string trim [exec git rev-parse --short HEAD]]
set stamp [clock format [file mtime $table_path] -format "%Y-%m-%d" -gmt 1]
set readme [read_text $readme_path]

if {[catch {
    # Results
    set readme [replace_block $readme results [join [list \
        "<!-- results: written by flow/readme_results.tcl from $table_path -->" "" \
        "Run: \`signoff run signoff/stebra.toml\` on commit $commit, $stamp. The last column says whether each figure comes from the schematic, an extracted layout or the model." \
        "" $table "" "<!-- results end -->"] \n]]

    # Stress of the two device groups and the 5 V devices, with ripple and bounce
    set rows {}
    foreach corner $corners {
        foreach band {0 1} {
            set f [bench_figures $run ls_b$band $corner]
            lappend rows [format "| %s | %d | %.3f | %.3f | %.1f | %.1f | %.2f | %.2f | %.2f |" $corner $band \
                [figure $f vstress_rf_v] [figure $f vstress_rail_v] [figure $f vdd_ripple_mv] [figure $f vss_bounce_mv] \
                [figure $f vstress_5v_vds_v] [figure $f vstress_5v_vgs_v] [figure $f vstress_5v_vdg_v]]
        }
    }
    set readme [replace_block $readme stress [join [list \
        "<!-- stress: written by flow/readme_results.tcl from the ls_b0 and ls_b1 logs of the same run -->" "" \
        "| Corner | Band | RF path 1.8 V (V) | VDD rail 1.8 V (V) | VDD ripple (mV p-p) | VSS bounce (mV p-p) | 5 V Vds (V) | 5 V Vgs (V) | 5 V Vdg (V) |" \
        "|---|---|---|---|---|---|---|---|---|" {*}$rows "" "<!-- stress end -->"] \n]]

    # DC by supply at 14 dBm
    set rows {}
    foreach corner $corners {
        foreach band {0 1} {
            set f [bench_figures $run ls_b$band $corner]
            lappend rows [format "| %s | %d | %.1f | %.1f | %.1f |" $corner $band \
                [figure $f p_vdd_mw] [figure $f p_vddpa_mw] [figure $f pae_pct]]
        }
    }
    set readme [replace_block $readme dc [join [list \
        "<!-- dc: written by flow/readme_results.tcl from the ls_b0 and ls_b1 logs of the same run -->" "" \
        "| Corner | Band | VDD (mW) | VDDPA (mW) | PAE (%) |" "|---|---|---|---|---|" {*}$rows "" "<!-- dc end -->"] \n]]

    # Time of each bench at each corner, from its run folder's first and last log; every run is one
    # thread on a core of its own, so this is its CPU time
    set rows {}
    foreach configuration [list $run ${run}_core] {
        foreach folder [lsort [glob -nocomplain -directory [file join $configuration spec] -type d *]] {
            set bench [file tail $folder]
            set times {}
            foreach corner [lsort [glob -nocomplain -directory $folder -type d *]] {
                set starts [lmap path [glob -nocomplain -directory $corner *.log.cmd] {file mtime $path}]
                set ends [lmap path [glob -nocomplain -directory $corner *.log] {file mtime $path}]
                if {[llength $starts] && [llength $ends]} {
                    lappend times [expr {[tcl::mathfunc::max {*}$ends] - [tcl::mathfunc::min {*}$starts]}]
                }
            }
            if {![llength $times]} {
                error "no timed run of $bench in $configuration"
            }
            lappend rows [format "| %s | \`%s\` | %d | %d | %d |" [file tail $configuration] $bench [llength $times] \
                [tcl::mathfunc::max {*}$times] [::tcl::mathop::+ {*}$times]]
        }
    }
    set readme [replace_block $readme time [join [list \
        "<!-- time: written by flow/readme_results.tcl from the run folders' log times -->" "" \
        "| Run | Bench | Runs (corners and samples) | Longest run (s) | CPU, sum of runs (s) |" "|---|---|---|---|---|" {*}$rows "" \
        "<!-- time end -->"] \n]]
} message]} {
    puts stderr "readme_results: $message"
    exit 1
}

set handle [open $readme_path w]
puts -nonewline $handle $readme
close $handle
puts "readme_results: README.md results, stress, DC and time tables from $run and ${run}_core"
