# Control logic flow figures
namespace eval ctrl_flow {}

proc ctrl_flow::read_text {path} {
    if {![file isfile $path]} { error "ctrl_flow: no report $path" }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return [split $text \n]
}

# Find the one line that marks a section and return the index of the line after it
proc ctrl_flow::section {lines marker path} {
    set found [lsearch -all -exact $lines $marker]
    if {[llength $found] != 1} { error "ctrl_flow: '$marker' appears [llength $found] times in $path" }
    return [expr {[lindex $found 0] + 1}]
}

# Read one corner's slacks and antenna count from the timing run's log
proc ctrl_flow::read_corner {path corner} {
    set lines [read_text $path]
    ctrl_flow::section $lines "ctrl_flow: done $corner" $path
    set result [dict create]

    # Read the worst slacks from the line after each marker
    foreach {check kind} {setup max hold min} {
        set line [lindex $lines [section $lines "ctrl_flow: $check $corner" $path]]
        # Take a finite decimal only, because Tcl reads OpenSTA's INF for an unconstrained design as a number
        if {![regexp "^worst slack $kind (-?\\d+(\\.\\d+)?)\$" $line -> value]} {
            error "ctrl_flow: unreadable $check slack at $corner in $path: '$line'"
        }
        dict set result $check $value
    }

    # Read the antenna counts: nets, then pins
    set start [section $lines "ctrl_flow: antennas $corner" $path]
    set nets [lindex $lines $start]
    set pins [lindex $lines $start+1]
    if {![regexp {^\[INFO ANT-0002\] Found (\d+) net violations\.$} $nets -> net_count]
        || ![regexp {^\[INFO ANT-0001\] Found (\d+) pin violations\.$} $pins -> pin_count]} {
        error "ctrl_flow: unreadable antenna count at $corner in $path: '$nets' '$pins'"
    }
    dict set result antennas $net_count
    return $result
}

# Read the detailed router's last violation count
proc ctrl_flow::route_violations {path} {
    set count {}
    foreach line [read_text $path] {
        if {[regexp {^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.$} $line -> value]} {
            set count $value
        } elseif {[string match {*DRT-0199*} $line]} {
            error "ctrl_flow: unreadable route count in $path: '$line'"
        }
    }
    if {$count eq ""} { error "ctrl_flow: no route violation count in $path" }
    return $count
}

# Worst slacks over the corners, and route plus antenna violations
proc ctrl_flow::figures {reports route_log} {
    if {![llength $reports]} { error "ctrl_flow: no corner reports" }
    set setup {}
    set hold {}
    set antennas 0
    foreach {corner path} $reports {
        set result [read_corner $path $corner]
        if {$setup eq "" || [dict get $result setup] < $setup} { set setup [dict get $result setup] }
        if {$hold eq "" || [dict get $result hold] < $hold} { set hold [dict get $result hold] }
        set antennas [expr {max($antennas, [dict get $result antennas])}]
    }
    set violations [expr {[route_violations $route_log] + $antennas}]
    return [dict create setup_slack_ns $setup hold_slack_ns $hold violations $violations]
}
