# Currents at the output network's drain pin and into its bank, from saved element currents

namespace eval omn_current {}

# Vectors of the current that the network takes at its drain pin: the feed coil's current in,
# less the drain trap's and the series coil's currents out (omn is the instance path)
proc omn_current::drain_vectors {omn} {
    return [list i(l.$omn.xlf.l1) @r.$omn.xlf.r2\[i\] @c.$omn.xct.c1\[i\] i(l.$omn.xls.l1) @r.$omn.xls.r2\[i\]]
}

# Vectors of the current from the port into the bank, through the bank's coil
proc omn_current::bank_vectors {omn} {
    return [list i(l.$omn.xlb.l1) @r.$omn.xlb.r2\[i\]]
}

# The drain current from the drain vectors' waveforms (needs measure)
proc omn_current::drain {data names} {
    if {[llength $names] != 5} {
        error "omn_current: [llength $names] drain vectors, not 5"
    }
    lassign [lmap name $names {measure::vector $data [string tolower $name]}] feed_l feed_r trap series_l series_r
    return [lmap a $feed_l b $feed_r c $trap d $series_l e $series_r {expr {$a + $b - $c - $d - $e}}]
}

# The bank current from the bank vectors' waveforms
proc omn_current::bank {data names} {
    if {[llength $names] != 2} {
        error "omn_current: [llength $names] bank vectors, not 2"
    }
    lassign [lmap name $names {measure::vector $data [string tolower $name]}] coil parallel
    return [lmap a $coil b $parallel {expr {$a + $b}}]
}
