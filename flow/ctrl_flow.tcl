# Control logic through the stock flow
# Usage: tclsh flow/ctrl_flow.tcl (runs in $SIGNOFF_DIR when sign-off starts it, else build/ctrl_flow)
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root flow ctrl_flow_report.tcl]
set started [clock seconds]
foreach name {FLOW_HOME PDK_ROOT} {
    if {![info exists env($name)]} { puts stderr "ctrl_flow: $name is not set"; exit 1 }
}

# Pick the run folder and start it empty
if {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
    set out [file normalize [file join $env(SIGNOFF_DIR) ctrl_flow]]
} else {
    set out [file join $root build ctrl_flow]
}
file delete -force $out
file mkdir $out

# Run one command into a log, printing the lines that mark progress
proc run {log pattern args} {
    puts "ctrl_flow: [join $args] > $log"
    flush stdout
    set handle [open $log w]
    set channel [open [list | {*}$args 2>@1] r]
    while {[gets $channel line] >= 0} {
        puts $handle $line
        if {[regexp $pattern $line]} { puts "  $line"; flush stdout }
    }
    close $handle
    if {[catch {close $channel} message]} {
        puts stderr "ctrl_flow: failed, see $log"
        exec tail -n 30 $log >@stdout
        exit 1
    }
}

# Run the stock flow to the final layout, every folder under the run folder
# Yosys's abc writes its temporary files in TMPDIR, which must be set.
set env(TMPDIR) /tmp
set config [file join $root flow ctrl_flow.mk]
set results [file join $out results]
set logs [file join $out logs]
run [file join $out flow.log] {^(Log|Elapsed|\[ERROR)} make -C $env(FLOW_HOME) DESIGN_CONFIG=$config \
    CTRL_ROOT=$root WORK_HOME=$out RESULTS_DIR=$results LOG_DIR=$logs \
    REPORTS_DIR=[file join $out reports] OBJECTS_DIR=[file join $out objects] NUM_CORES=2 finish

# Time the final layout and count its antennas, one corner at a time
set env(RESULTS_DIR) $results
set reports {}
foreach corner {slow fast} {
    set env(CORNER) $corner
    set env(LIB_FILES) [exec make -s -f $config --eval "show: ; @echo \$([string toupper $corner]_LIB_FILES)" show]
    set report [file join $out sta_$corner.log]
    run [file join $out sta_${corner}_run.log] {^ctrl_flow:} openroad -exit -no_init -threads 2 -log $report \
        [file join $root flow ctrl_flow_sta.tcl]
    lappend reports $corner $report
}

# Read the figures from OpenROAD's own reports
set figures [ctrl_flow::figures $reports [file join $logs 5_2_route.log]]
puts "ctrl_flow: run time [expr {[clock seconds] - $started}] s"
foreach name {setup_slack_ns hold_slack_ns violations} {
    puts "$name = [dict get $figures $name]"
}
