# Supply correlation over mismatch samples
# Usage: tclsh flow/supply_correlation.tcl [FOLDER]
# FOLDER holds signoff's quiescent runs (default: those of signoff sim ... quiescent --corner tt).

namespace eval correlation {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable default [file join $root build signoff stebra.sim.quiescent spec quiescent]
}

# Accept a finite number only (Tcl's own test takes nan and inf)
proc correlation::finite {value} {
    regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value
}

# Pearson correlation of two lists of numbers
proc correlation::pearson {xs ys} {
    if {[llength $xs] != [llength $ys]} {
        error "correlation: [llength $xs] values against [llength $ys]"
    }
    if {[llength $xs] < 3} {
        error "correlation: [llength $xs] pairs, fewer than three"
    }
    foreach value [concat $xs $ys] {
        if {![finite $value]} {
            error "correlation: '$value' is not a number"
        }
    }

    # Take the means, then the sums about them
    set count [llength $xs]
    set mean_x [expr {[tcl::mathop::+ {*}$xs] / double($count)}]
    set mean_y [expr {[tcl::mathop::+ {*}$ys] / double($count)}]
    set sxy 0.0
    set sxx 0.0
    set syy 0.0
    foreach x $xs y $ys {
        set sxy [expr {$sxy + ($x - $mean_x) * ($y - $mean_y)}]
        set sxx [expr {$sxx + ($x - $mean_x) ** 2}]
        set syy [expr {$syy + ($y - $mean_y) ** 2}]
    }
    if {$sxx == 0 || $syy == 0} {
        error "correlation: a list with no spread"
    }
    return [expr {$sxy / sqrt($sxx * $syy)}]
}

# Mean and sample standard deviation of a list of numbers
proc correlation::spread {values} {
    if {[llength $values] < 2} {
        error "correlation: fewer than two values"
    }
    set count [llength $values]
    set mean [expr {[tcl::mathop::+ {*}$values] / double($count)}]
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + ($value - $mean) ** 2}]
    }
    return [list $mean [expr {sqrt($sum / ($count - 1))}]]
}

# Read one figure printed as "name = number" in a run log; fail when it is missing or garbled
proc correlation::figure {log name} {
    set handle [open $log]
    set text [read $handle]
    close $handle
    set found [regexp -all -line -inline "^\\s*$name\\s*=\\s*(\\S+)" $text]
    if {![llength $found]} {
        error "correlation: no $name in $log"
    }
    set value [lindex $found end]
    if {![finite $value]} {
        error "correlation: $name in $log is '$value', not a number"
    }
    return $value
}

# Read each sample's supply powers from the run folders, in sample order
proc correlation::read_samples {folder} {
    set samples {}
    foreach path [glob -nocomplain -directory $folder -types d *_sample_*] {
        if {![regexp {_sample_(\d+)$} $path -> number]} {
            error "correlation: '$path' is not a sample folder"
        }
        set log [file join $path run.log]
        if {![file isfile $log]} {
            error "correlation: no run.log in $path"
        }
        lappend samples [list $number [figure $log pvdd_mw] [figure $log pvddpa_mw]]
    }
    if {[llength $samples] < 3} {
        error "correlation: [llength $samples] sample folders in $folder, fewer than three"
    }
    return [lsort -integer -index 0 $samples]
}

proc correlation::main {arguments} {
    variable default
    set folder [expr {[llength $arguments] ? [lindex $arguments 0] : $default}]
    set samples [read_samples $folder]
    set vdd {}
    set vddpa {}
    set total {}
    foreach sample $samples {
        lassign $sample number pvdd pvddpa
        puts [format "sample %2d: VDD %.3f mW, VDDPA %.3f mW, total %.3f mW" $number $pvdd $pvddpa [expr {$pvdd + $pvddpa}]]
        lappend vdd $pvdd
        lappend vddpa $pvddpa
        lappend total [expr {$pvdd + $pvddpa}]
    }
    foreach {name values} [list VDD $vdd VDDPA $vddpa total $total] {
        lassign [spread $values] mean sigma
        puts [format "%s: mean %.3f mW, sigma %.3f mW (%.2f%%)" $name $mean $sigma [expr {100 * $sigma / $mean}]]
    }
    puts [format "correlation = %.3f" [pearson $vdd $vddpa]]
}

# Run only when tclsh was given this file, not when a test sources it
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {correlation::main $argv} message]} {
        puts stderr "supply_correlation: $message"
        exit 1
    }
}
