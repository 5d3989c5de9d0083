# Stebra layout core
# Run by make core: magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/core.tcl
# Coordinates are in um. Each device comes from the kit's generator; this script adds only the
# wiring, the well ties and the labels.

set out [expr {[info exists env(CORE_OUT)] ? $env(CORE_OUT) : "build/core"}]
file delete -force $out
file mkdir $out
cd $out
snap internal

# Paint one rectangle
proc rect {layer x1 y1 x2 y2} {
    box [expr {min($x1, $x2)}]um [expr {min($y1, $y2)}]um [expr {max($x1, $x2)}]um [expr {max($y1, $y2)}]um
    paint $layer
}

# Place one generated device with its own origin at x y (the generator places it by its corner)
proc device {type name x y args} {
    box 0 0 0 0
    magic::gencell sky130::$type $name {*}$args
    lassign [cellname property [instance list celldef $name] FIXED_BBOX] x1 y1
    select cell $name
    foreach {shift plus minus} [list [expr {$x + $x1 * 0.005}] e w [expr {$y + $y1 * 0.005}] n s] {
        move [expr {$shift < 0 ? $minus : $plus}] [expr {abs($shift)}]um
    }
    select clear
}

# Label a net on metal in the top cell
proc pin {net layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    box [expr {min($x1, $x2)}]um [expr {min($y1, $y2)}]um [expr {max($x1, $x2)}]um [expr {max($y1, $y2)}]um
    label $net FreeSans 0.5 0 0 0 c $layer
}

# Stack contacts from one metal to another over a rectangle, each metal a little larger
proc stack {from to x1 y1 x2 y2} {
    set cuts {1 m2contact 2 m3contact 3 via3 4 via4}
    for {set level $from} {$level <= $to} {incr level} {
        rect metal$level [expr {$x1 - 0.06}] [expr {$y1 - 0.06}] [expr {$x2 + 0.06}] [expr {$y2 + 0.06}]
    }
    for {set level $from} {$level < $to} {incr level} {
        rect [dict get $cuts $level] $x1 $y1 $x2 $y2
    }
}

# Geometry of the generated transistors, w 5 um and two rows (m 2), measured from the generator:
# finger pitch, distance from the device centre to the guard ring's centre line in x beyond the
# fingers and in y
array set pitch {nfet_01v8 0.48 nfet_g5v0d10v5 0.79}
array set ring_x {nfet_01v8 0.57 nfet_g5v0d10v5 0.67}
array set ring_y {nfet_01v8 6.33 nfet_g5v0d10v5 6.51}
set row 3.045

# Draw one transistor of nf fingers in two rows, centred at x y, with its gate bars and spines
# (gate fed from both sides) and its straps: each row carries its upper net's strap over the upper
# half of the fingers and its lower net's over the lower half. Columns alternate between the
# outer net (the first and last) and the inner net.
proc transistor {type name x y nf outer inner upper gate} {
    global pitch ring_x ring_y row
    set p $pitch($type)
    device sky130_fd_pr__$type $name $x $y w 5 l [expr {$type eq "nfet_01v8" ? 0.15 : 0.5}] nf [expr {$nf / 2}] m 2 guard 1
    set half [expr {$nf / 4.0 * $p}]
    set rx [expr {$half + $ring_x($type)}]

    # gate bars over the contact rows, joined by spines outside the guard ring
    foreach {y1 y2} {5.705 6.05 -0.385 0.385 -6.05 -5.705} {
        rect metal1 [expr {$x - $rx - 1.2}] [expr {$y + $y1}] [expr {$x + $rx + 1.2}] [expr {$y + $y2}]
    }
    foreach side {-1 1} {
        rect metal1 [expr {$x + $side * ($rx + 0.4)}] [expr {$y - 6.05}] [expr {$x + $side * ($rx + 1.2)}] [expr {$y + 6.05}]
    }

    # source and drain straps on metal 2, with a via on every column of the strap's net
    foreach centre [list [expr {$y + $row}] [expr {$y - $row}]] {
        foreach {y1 y2 net} [list 0.2 2.35 $upper -2.35 -0.2 [expr {$upper eq $outer ? $inner : $outer}]] {
            set sy1 [expr {$centre + $y1}]
            set sy2 [expr {$centre + $y2}]
            rect metal2 [expr {$x - $half - 0.13}] $sy1 [expr {$x + $half + 0.13}] $sy2
            for {set j [expr {$net eq $outer ? 0 : 1}]} {$j <= $nf / 2} {incr j 2} {
                set cx [expr {$x - $half + $j * $p}]
                rect metal1 [expr {$cx - 0.13}] $sy1 [expr {$cx + 0.13}] $sy2
                rect m2contact [expr {$cx - 0.13}] [expr {$sy1 + 0.05}] [expr {$cx + 0.13}] [expr {$sy2 - 0.05}]
            }
        }
    }
    return [list [expr {$x - $rx - 1.2}] [expr {$x + $rx + 1.2}]]
}

# Draw a comb of metal 3 bars over the straps: bars alternate between the bottom net (from the
# bus at y_bottom) and the top net (from the bus at y_top), with a via onto each strap of the
# bar's own net. straps is a list of {y1 y2 net}.
proc comb {x1 x2 bottom y_bottom top y_top straps} {
    set count [expr {int(($x2 - $x1) / 1.8)}]
    set start [expr {($x1 + $x2 - ($count - 1) * 1.8) / 2.0}]
    for {set k 0} {$k < $count} {incr k} {
        set cx [expr {$start + $k * 1.8}]
        set net [expr {$k % 2 ? $top : $bottom}]
        set ys [lmap strap $straps {expr {[lindex $strap 2] eq $net ? [lrange $strap 0 1] : [continue]}}]
        set ys [lsort -real [concat {*}$ys]]
        if {$net eq $bottom} {
            rect metal3 [expr {$cx - 0.6}] $y_bottom [expr {$cx + 0.6}] [lindex $ys end]
        } else {
            rect metal3 [expr {$cx - 0.6}] [lindex $ys 0] [expr {$cx + 0.6}] $y_top
        }
        foreach strap $straps {
            lassign $strap y1 y2 strap_net
            if {$strap_net eq $net} {
                rect m3contact [expr {$cx - 0.5}] [expr {$y1 + 0.1}] [expr {$cx + 0.5}] [expr {$y2 - 0.1}]
            }
        }
    }
}

# Straps of a two-row transistor centred at y: {y1 y2 net} for each
proc straps {y upper lower} {
    global row
    set list {}
    foreach centre [list [expr {$y + $row}] [expr {$y - $row}]] {
        lappend list [list [expr {$centre + 0.2}] [expr {$centre + 2.35}] $upper]
        lappend list [list [expr {$centre - 2.35}] [expr {$centre - 0.2}] $lower]
    }
    return $list
}

# ---- pwr: cascode power stage ----
load pwr -force
catch {cellname delete (UNNAMED)}
box 0 0 0 0

# Bottom device M1: 160 fingers of 5 um in two rows of 80, sources outside.
# Peak current about 150 mA, about 1 mA a finger. Each row's metal 2 strap is 2.15 um wide and
# 38 um long, and 21 metal 3 bars of 1.2 um take the current to buses of 2.6 um (MID) and
# 3 um (VSS); the path from a finger to a bus stays near 0.2 ohm, so 150 mA drops about 30 mV.
transistor nfet_01v8 M1 0 0 160 VSS MID MID G
set m1_straps [straps 0 MID VSS]

# Tie the guard ring to the VSS bus along its lower edge
rect locali -18 -7.2 18 -6.245
stack 1 3 -17.9 -7.0 17.9 -6.65
rect viali -17.9 -7.0 17.9 -6.65

# Buses: VSS below M1, MID between M1 and the cascode, D above the cascode
rect metal3 -22 -10.0 22 -6.55
rect metal3 -26 7.0 26 9.6
comb -19.2 19.2 VSS -7.0 MID 9.6 $m1_straps

# Top devices M2-M5: 120 fingers each, in two rows of 60, sources outside, stacked so that their
# guard rings coincide. The comb takes 13 bars to each of MID and D.
set cascode_straps {}
foreach k {0 1 2 3} name {M2 M3 M4 M5} {
    set yc [expr {16.2 + 13.02 * $k}]
    lassign [transistor nfet_g5v0d10v5 $name 0 $yc 120 MID D D CG] left right
    lappend cascode_straps {*}[straps $yc D MID]
}
rect metal1 -25.57 10.15 -24.77 61.31
rect metal1 24.77 10.15 25.57 61.31
rect metal3 -26 62.5 26 66.5
comb -23.7 23.7 MID 9.6 D 62.5 $cascode_straps

# VCASC's RF short: 11 MIM units of 30 x 30 um beside the top devices, in 4 columns of 3 with
# the top right place left empty. Bottom plates (CR) merge on metal 3, top plates (CG) join on
# metal 4 in each column and across above the array.
set mim_x 43.93
set mim_y 0
set unit 0
for {set c 0} {$c < 4} {incr c} {
    set x [expr {$mim_x + 31.86 * $c}]
    for {set r 0} {$r < 3} {incr r} {
        set y [expr {$mim_y + 31.0 * $r}]
        if {$c < 3 || $r < 2} {
            device sky130_fd_pr__cap_mim_m3_1 C[incr unit] $x $y w 30 l 30
        } else {
            rect metal4 [expr {$x - 15.4}] [expr {$y - 16.5}] [expr {$x + 13.9}] [expr {$y + 15.6}]
        }
        if {$r < 2 || $c < 3} {
            rect metal4 [expr {$x - 15.4}] [expr {$y + 14.5}] [expr {$x + 13.9}] [expr {$y + 31.0 - 14.5}]
        }
        if {$r < 2} {
            rect metal3 [expr {$x - 15.93}] [expr {$y + 15.0}] [expr {$x + 15.93}] [expr {$y + 16.0}]
        }
    }
}
rect metal4 [expr {$mim_x - 15.4}] [expr {$mim_y + 77.6}] [expr {$mim_x + 3 * 31.86 + 13.9}] [expr {$mim_y + 79.6}]

# Feed CG from the right spine to the array's top plates
stack 1 4 24.87 56.0 25.47 60.0
rect metal4 24.81 55.94 [expr {$mim_x - 15.0}] 60.06

# VCASC feed R1 beside the left spine: its upper head is CG, its lower head VC
device sky130_fd_pr__res_high_po_1p41 R1 -30 50 w 1.41 l 3.1
rect metal1 -30.655 52.0 -24.77 53.1

# Damping resistor R2: 24 units of 5.73 x 0.52 um in one row under the array; upper heads to the
# bottom plates, lower heads to VSS
set r2_x [expr {$mim_x + 1.5 * 31.86}]
set r2_y -20.0
device sky130_fd_pr__res_high_po_5p73 R2 $r2_x $r2_y w 5.73 l 0.52 nx 24
rect metal3 [expr {$r2_x - 74.6}] [expr {$r2_y + 0.3}] [expr {$r2_x + 74.6}] -15.2
rect metal1 [expr {$r2_x - 74.4}] [expr {$r2_y - 2.27}] [expr {$r2_x + 74.4}] [expr {$r2_y - 0.225}]
for {set i 0} {$i < 24} {incr i} {
    set xi [expr {$r2_x + ($i - 11.5) * 6.21}]
    stack 1 3 [expr {$xi - 2.6}] [expr {$r2_y + 0.45}] [expr {$xi + 2.6}] [expr {$r2_y + 2.05}]
    stack 1 3 [expr {$xi - 2.6}] [expr {$r2_y - 2.05}] [expr {$xi + 2.6}] [expr {$r2_y - 0.45}]
}
rect metal3 -22 -26.0 [expr {$r2_x + 74.6}] [expr {$r2_y - 0.4}]
rect metal3 -22 -26.0 -14 -10.0

# Ports and inner nets
pin D metal3 -26 62.5 26 66.5
pin VSS metal3 -22 -10.0 22 -6.55
pin G metal1 -20.97 -6.05 -20.17 6.05
pin VC metal1 -30.655 46.4 -29.345 48.5
pin MID metal3 -26 7.0 26 9.6
pin CG metal1 24.77 10.15 25.57 61.31
pin CR metal3 [expr {$r2_x - 74.6}] [expr {$r2_y + 0.3}] [expr {$r2_x + 74.6}] -15.2

save pwr
writeall force
