# Stebra layout core

set out build/core

# Generator geometry of a 5 um finger, measured from its cells: row pitch, finger pitch, and the
# guard ring's centre beyond the outer columns
set row 6.09
array set pitch {nfet_01v8 0.48 nfet_g5v0d10v5 0.79}
array set length {nfet_01v8 0.15 nfet_g5v0d10v5 0.5}
array set ring {nfet_01v8 0.57 nfet_g5v0d10v5 0.67}

# Paint a rectangle given in um
proc rect {layer x1 y1 x2 y2} {
    box [expr {min($x1, $x2)}]um [expr {min($y1, $y2)}]um [expr {max($x1, $x2)}]um [expr {max($y1, $y2)}]um
    paint $layer
}

# Label a net on a rectangle of metal
proc pin {net layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $net FreeSans 0.5 0 0 0 c $layer
}

# Stack vias from one metal up to another, each metal a little larger than the cuts
proc stack {from to x1 y1 x2 y2} {
    set cuts {1 m2contact 2 m3contact 3 via3 4 via4}
    for {set level $from} {$level <= $to} {incr level} {
        set grow [expr {$level == 5 ? 0.13 : 0.06}]
        rect metal$level [expr {$x1 - $grow}] [expr {$y1 - $grow}] [expr {$x2 + $grow}] [expr {$y2 + $grow}]
    }
    for {set level $from} {$level < $to} {incr level} {
        rect [dict get $cuts $level] $x1 $y1 $x2 $y2
    }
}

# Place a generated device centred at x y, turned a quarter clockwise if asked
proc device {type name x y turned args} {
    box 0 0 0 0
    magic::gencell sky130::$type $name {*}$args
    select cell $name
    if {$turned} {
        clockwise 90
    }
    lassign [box values] x1 y1 x2 y2
    foreach {shift plus minus} [list [expr {$x - ($x1 + $x2) * 0.0025}] e w [expr {$y - ($y1 + $y2) * 0.0025}] n s] {
        if {abs($shift) > 0.001} {
            move [expr {$shift < 0 ? $minus : $plus}] [expr {abs($shift)}]um
        }
    }
    select clear
}

# Row centres of a transistor of the given rows centred at y
proc row_centres {y rows} {
    global row
    lmap k [lrange {0 1 2 3 4 5 6 7} 0 $rows-1] {expr {$y + ($k - ($rows - 1) / 2.0) * $row}}
}

# Draw a transistor in rows of equal fingers of 5 um, with its gate bars over every contact row
# and gate spines on both sides, and metal 2 straps: in each row the upper half carries net
# upper, the lower half the other. Columns alternate between the outer net (the first column)
# and the inner net. Returns the straps as {y1 y2 net}.
proc transistor {type name x y fingers rows outer inner upper} {
    global pitch length ring
    set p $pitch($type)
    set per_row [expr {$fingers / $rows}]

    # In the cascode, each column keeps metal 1 over its own strap's half only (the generator's
    # drain columns are the outer net, at the lower strap). Full-length stripes add about 190 fF
    # from D to MID, and while the stage is off in each cycle that coupling carries the drain
    # swing onto MID: 2.03 V on the bottom device at tt, band 0, against 1.62 V in the schematic.
    set cover [expr {$type eq "nfet_g5v0d10v5" ? {viadrn +45 viasrc -45} : {}}]
    device sky130_fd_pr__$type $name $x $y 0 w 5 l $length($type) nf $per_row m $rows guard 1 {*}$cover
    set half [expr {$per_row * $p / 2.0}]
    set edge [expr {$half + $ring($type) + 1.2}]
    set centres [row_centres $y $rows]

    # gate bars and spines
    set bars [list [expr {[lindex $centres 0] - 3.005}] [expr {[lindex $centres 0] - 2.66}] \
                  [expr {[lindex $centres end] + 2.66}] [expr {[lindex $centres end] + 3.005}]]
    foreach a [lrange $centres 0 end-1] b [lrange $centres 1 end] {
        lappend bars [expr {($a + $b) / 2.0 - 0.385}] [expr {($a + $b) / 2.0 + 0.385}]
    }
    foreach {y1 y2} $bars {
        rect metal1 [expr {$x - $edge}] $y1 [expr {$x + $edge}] $y2
    }
    foreach side {-1 1} {
        rect metal1 [expr {$x + $side * ($edge - 0.8)}] [lindex $bars 0] [expr {$x + $side * $edge}] [lindex $bars 3]
    }

    # straps with a via on every column of their net
    set lower [expr {$upper eq $outer ? $inner : $outer}]
    set straps {}
    foreach centre $centres {
        foreach {y1 y2 net} [list 0.6 2.35 $upper -2.35 -0.6 $lower] {
            set sy1 [expr {$centre + $y1}]
            set sy2 [expr {$centre + $y2}]
            rect metal2 [expr {$x - $half - 0.13}] $sy1 [expr {$x + $half + 0.13}] $sy2
            for {set j [expr {$net eq $outer ? 0 : 1}]} {$j <= $per_row} {incr j 2} {
                set cx [expr {$x - $half + $j * $p}]
                rect metal1 [expr {$cx - 0.13}] $sy1 [expr {$cx + 0.13}] $sy2
                rect m2contact [expr {$cx - 0.13}] [expr {$sy1 + 0.05}] [expr {$cx + 0.13}] [expr {$sy2 - 0.05}]
            }
            lappend straps [list $sy1 $sy2 $net]
        }
    }
    return $straps
}

# Comb of metal bars over the straps, alternating between the net of the bus at y_low and the
# net of the bus at y_high, gap um apart, each with vias onto its own net's straps. A bar is
# {width metals} and is drawn on each metal listed, so a bar on metals 3 and 4 carries twice its
# width. A bar that starts above metal 3 reaches each of its straps through a pad of 1.4 um
# stacked up from metal 3, which sticks out 0.85 um towards its bus for the via to metal 4.
proc comb {x1 x2 low y_low high y_high straps bars {gap 0.6}} {
    lassign $bars low_bar high_bar
    set pair [expr {[lindex $low_bar 0] + [lindex $high_bar 0] + 2 * $gap}]
    set count [expr {int(($x2 - $x1) / $pair)}]
    set x [expr {($x1 + $x2 - $count * $pair + $gap) / 2.0}]
    for {set k 0} {$k < 2 * $count} {incr k} {
        set net [expr {$k % 2 ? $high : $low}]
        lassign [expr {$k % 2 ? $high_bar : $low_bar}] width metals
        set cx [expr {$x + $width / 2.0}]
        set x [expr {$x + $width + $gap}]
        set half [expr {$width / 2.0}]
        set ends {}
        foreach strap $straps {
            lassign $strap y1 y2 strap_net
            if {$strap_net eq $net} {
                lappend ends $y1 $y2
            }
        }
        set ends [lsort -real $ends]
        set span [expr {$net eq $low ? [list $y_low [lindex $ends end]] : [list [lindex $ends 0] $y_high]}]
        foreach level $metals {
            rect metal$level [expr {$cx - $half}] [lindex $span 0] [expr {$cx + $half}] [lindex $span 1]
        }

        # pads up to the bar
        set bottom [lindex $metals 0]
        if {$bottom > 3} {
            set half 0.7
            foreach strap $straps {
                lassign $strap y1 y2 strap_net
                if {$strap_net ne $net} {
                    continue
                }
                if {$net eq $high} {
                    set pad [list $y1 [expr {$y2 + 0.85}]]
                    set cut [list [expr {$y2 + 0.15}] [expr {$y2 + 0.75}]]
                } else {
                    set pad [list [expr {$y1 - 0.85}] $y2]
                    set cut [list [expr {$y1 - 0.75}] [expr {$y1 - 0.15}]]
                }
                for {set level 3} {$level < $bottom} {incr level} {
                    rect metal$level [expr {$cx - $half}] [lindex $pad 0] [expr {$cx + $half}] [lindex $pad 1]
                }
                rect via3 [expr {$cx - $half + 0.1}] [lindex $cut 0] [expr {$cx + $half - 0.1}] [lindex $cut 1]

                # via 4 over the strap, clear of the via 3 beyond it
                if {$bottom == 5} {
                    set centre [expr {($y1 + $y2) / 2.0}]
                    rect via4 [expr {$cx - 0.59}] [expr {$centre - 0.59}] [expr {$cx + 0.59}] [expr {$centre + 0.59}]
                }
            }
        }

        # vias to metal 4 between the straps only: stacked on the straps' vias, Magic's cuts
        # overlap and fail the kit's deck
        if {$bottom == 3 && 4 in $metals} {
            set from [expr {[lindex $span 0] + 0.1}]
            foreach strap [lsort -real -index 0 $straps] {
                lassign $strap y1 y2
                if {$y2 + 0.15 < [lindex $span 0] || $y1 - 0.15 > [lindex $span 1]} {
                    continue
                }
                if {$y1 - 0.15 - $from >= 0.4} {
                    rect via3 [expr {$cx - $half + 0.1}] $from [expr {$cx + $half - 0.1}] [expr {$y1 - 0.15}]
                }
                set from [expr {max($from, $y2 + 0.15)}]
            }
            if {[lindex $span 1] - 0.1 - $from >= 0.4} {
                rect via3 [expr {$cx - $half + 0.1}] $from [expr {$cx + $half - 0.1}] [expr {[lindex $span 1] - 0.1}]
            }
        }
        foreach strap $straps {
            lassign $strap y1 y2 strap_net
            if {$strap_net eq $net} {
                rect m3contact [expr {$cx - $half + 0.1}] [expr {$y1 + 0.1}] [expr {$cx + $half - 0.1}] [expr {$y2 - 0.1}]
            }
        }
    }
}

# MIM units of 30 x 30 um in 4 columns of 3 rows from the lower left unit's centre, the upper
# right place last to stay empty. Bottom plates merge on metal 3; top plates join on metal 4 in
# each column and along a bar above the array, from y + 77.6 to y + 79.6.
proc mim_array {prefix count x0 y0} {
    set unit 0
    for {set c 0} {$c < 4} {incr c} {
        set x [expr {$x0 + 31.86 * $c}]
        for {set r 0} {$r < 3} {incr r} {
            set y [expr {$y0 + 31.0 * $r}]
            if {$unit < $count && ($c < 3 || $r < 2 || $count == 12)} {
                device sky130_fd_pr__cap_mim_m3_1 $prefix[incr unit] $x $y 0 w 30 l 30
                if {$r < 2} {
                    rect metal3 [expr {$x - 15.93}] [expr {$y + 15.0}] [expr {$x + 15.93}] [expr {$y + 16.0}]
                }
                set top [expr {$r < 2 ? $y + 16.5 : $y + 15.6}]
            } else {
                set top [expr {$y + 15.6}]
            }
            rect metal4 [expr {$x - 15.4}] [expr {$y - 14.5}] [expr {$x + 13.9}] $top
        }
    }
    rect metal4 [expr {$x0 - 15.4}] [expr {$y0 + 77.6}] [expr {$x0 + 3 * 31.86 + 13.9}] [expr {$y0 + 79.6}]
}

# ---- pwr: cascode power stage ----
proc draw_pwr {} {
    load pwr -force
    catch {cellname delete (UNNAMED)}

    # Bottom device M1: 160 fingers of 5 um in two rows of 80, sources outside.
    # Its current peaks near 150 mA; it averages about 30 mA at 14 dBm out and 54 mA at 3 dB
    # beyond compression (ls_b1, ff_cold, extracted). Metal carries the 14 dBm average at
    # 1.5 mA/um on metal 3 and 4, an estimate from other aluminium processes, since the kit gives
    # no limit. Here a finger's current runs at most 2 um along its strap to a bar of the comb:
    # 10 bars a net of 1.2 um on metal 3 and 4 (36 mA). The D and VSS buses are landed up to
    # metal 5 across their width.
    # In the cascode D and MID bars lie on different metals and the straps stop 0.6 um short of
    # the row's centre, both to keep D to MID coupling down. Its comb has 3 MID bars of 7.34 um on
    # metal 4 (33 mA) and 3 D bars of 7.0 um on metal 5 (31 mA), each reaching its straps through
    # narrow pads, so every bar lies two or three metals above the other net's straps and few bar
    # edges cross them. The comb adds about 40 fF from D to MID (Magic, pwr alone), and make
    # core-folded's extraction reads 189 fF in all, against 255 fF with 5 MID bars on metal 3
    # and 5 D bars on metal 4. A finger's current runs up to 8.3 um along its strap: 0.66 mA at
    # 14 dBm on 1.75 um of metal 2, within the estimate above scaled to metal 2's thickness.
    set m1_straps [transistor nfet_01v8 M1 0 0 160 2 VSS MID MID]

    # Tie the guard ring to the VSS bus along its lower edge
    rect locali -18 -7.2 18 -6.245
    stack 1 3 -17.9 -7.0 17.9 -6.65
    rect viali -17.9 -7.0 17.9 -6.65

    # buses and M1's comb
    rect metal3 -22 -10.0 22 -6.55
    stack 3 5 -21.5 -9.94 21.5 -6.61
    rect metal3 -26 7.0 26 9.6
    stack 3 4 -25.5 7.06 25.5 9.54
    comb -19.2 19.2 VSS -7.0 MID 9.6 $m1_straps {{1.2 {3 4}} {1.2 {3 4}}}

    # Top devices M2-M5: 120 fingers each in two rows of 60, sources outside, stacked so that
    # their guard rings coincide
    set cascode_straps {}
    foreach k {0 1 2 3} name {M2 M3 M4 M5} {
        lappend cascode_straps {*}[transistor nfet_g5v0d10v5 $name 0 [expr {16.2 + 13.02 * $k}] 120 2 MID D D]
    }
    rect metal1 -25.57 10.15 -24.77 61.31
    rect metal1 24.77 10.15 25.57 61.31
    rect metal3 -26 62.5 26 66.5
    stack 3 5 -25.5 62.56 25.5 66.44

    # Shift the comb 0.2 um left: where an edge of a wide MID bar falls less than 0.4 um beyond an
    # edge of one of M1's MID bars, both on metal 4 at the bus, Magic flags met4.5a
    comb -23.9 23.5 MID 9.6 D 62.5 $cascode_straps {{7.34 4} {7.0 5}} 0.7

    # VCASC's RF short C1-C11 beside the top devices; CG reaches it from the right spine
    mim_array C 11 43.93 0
    stack 1 4 24.87 56.0 25.47 60.0
    rect metal4 24.81 55.94 28.93 60.06

    # VCASC feed R1 beside the left spine: upper head CG, lower head VC
    device sky130_fd_pr__res_high_po_1p41 R1 -30 50 0 w 1.41 l 3.1
    rect metal1 -30.655 52.0 -24.77 53.1

    # Damping resistor R2: 24 units of 5.73 x 0.52 um in a row under the array, upper heads to
    # the bottom plates (CR) and lower heads to VSS
    set x 91.72
    set y -20.0
    device sky130_fd_pr__res_high_po_5p73 R2 $x $y 0 w 5.73 l 0.52 nx 24
    rect metal3 [expr {$x - 74.6}] [expr {$y + 0.3}] [expr {$x + 74.6}] -15.2
    rect metal1 [expr {$x - 74.4}] [expr {$y - 2.27}] [expr {$x + 74.4}] [expr {$y - 0.225}]
    for {set i 0} {$i < 24} {incr i} {
        set xi [expr {$x + ($i - 11.5) * 6.21}]
        stack 1 3 [expr {$xi - 2.6}] [expr {$y + 0.45}] [expr {$xi + 2.6}] [expr {$y + 2.05}]
        stack 1 3 [expr {$xi - 2.6}] [expr {$y - 2.05}] [expr {$xi + 2.6}] [expr {$y - 0.45}]
    }
    rect metal3 -22 -26.0 [expr {$x + 74.6}] [expr {$y - 0.4}]
    rect metal3 -22 -26.0 -14 -10.0

    # ports and inner nets
    pin D metal5 -25.63 62.43 25.63 66.57
    pin VSS metal5 -21.63 -10.07 21.63 -6.48
    pin G metal1 -20.97 -6.05 -20.17 6.05
    pin VC metal1 -30.655 46.4 -29.345 48.5
    pin MID metal3 -26 7.0 26 9.6
    pin CG metal1 24.77 10.15 25.57 61.31
    pin CR metal3 [expr {$x - 74.6}] [expr {$y + 0.3}] [expr {$x + 74.6}] -15.2
    save pwr
}

# One switch of the bank: 220 fingers of 5 um in four rows of 55 (the schematic's two halves of
# 110) in a p-well of its own inside a deep n-well, its five resistors of 0.35 x 19 um to the
# right, turned to lie along x. s is +1 for the upper switch and -1 for its mirror image below.
# The switch's bus next to the middle carries net near, the other one net far.
proc rf_switch {index y s near far} {
    set gate xs${index}_gi
    set straps [transistor nfet_01v8 XS${index} 0 $y 220 4 $far $near [expr {$s > 0 ? $far : $near}]]

    # far and near buses, the far one reaching out to its resistor
    set far_bus [list [expr {$y + $s * 13.2}] [expr {$y + $s * 16.5}]]
    set near_bus [list [expr {$y - $s * 13.2}] [expr {$y - $s * 16.5}]]
    rect metal3 -14.5 [lindex $far_bus 0] 17.2 [lindex $far_bus 1]
    rect metal3 -14.5 [lindex $near_bus 0] 18.4 [lindex $near_bus 1]
    if {$s > 0} {
        comb -13.2 13.2 $near [lindex $near_bus 0] $far [lindex $far_bus 0] $straps {{1.2 3} {1.2 3}}
    } else {
        comb -13.2 13.2 $far [lindex $far_bus 0] $near [lindex $near_bus 0] $straps {{1.2 3} {1.2 3}}
    }

    # deep n-well with its n-well ring and n-tap ring; the p-well's guard ring is the generator's
    box -15.5um [expr {$y - 14.15}]um 15.5um [expr {$y + 14.15}]um
    sky130::deep_nwell_draw

    # resistors RG, RD or RS to the far bus, RS or RD to the near bus, RB, RN, from the far side
    set x 31.0
    device sky130_fd_pr__res_high_po_0p35 R${index} $x $y 1 w 0.35 l 19 nx 5
    set rails {ctl 45.0 sb 47.0 vsspa 49.5 vdd 52.0}
    set roles [list spine ctl far sb near sb pw vsspa dnw vdd]
    foreach {left right} $roles k {0 1 2 3 4} {
        set ry [expr {$y + $s * (2 - $k) * 0.83}]
        set y1 [expr {$ry - 0.2}]
        set y2 [expr {$ry + 0.2}]

        # both heads: metal 1 widened for a via, a metal 2 stub to each side
        foreach head_x [list [expr {$x - 10.5}] [expr {$x + 10.5}]] {
            rect metal1 [expr {$head_x - 1.0}] [expr {$ry - 0.16}] [expr {$head_x + 1.0}] [expr {$ry + 0.16}]
            rect m2contact [expr {$head_x - 0.95}] [expr {$ry - 0.13}] [expr {$head_x + 0.95}] [expr {$ry + 0.13}]
        }
        set rail [dict get $rails $right]
        rect metal2 [expr {$x + 9.5}] $y1 [expr {$rail + 0.5}] $y2
        stack 2 3 [expr {$rail - 0.3}] [expr {$y1 + 0.02}] [expr {$rail + 0.3}] [expr {$y2 - 0.02}]
        switch $left {
            spine { set end 14.37 }
            far { set end 16.5 }
            near { set end 17.7 }
            pw { set end 13.64 }
            dnw { set end 15.4 }
        }
        rect metal2 $end $y1 [expr {$x - 9.5}] $y2
        switch $left {
            spine {
                rect m2contact 14.43 [expr {$ry - 0.13}] 14.69 [expr {$ry + 0.13}]
            }
            far {
                rect metal3 16.4 [expr {$ry - $s * 0.3}] 17.2 [lindex $far_bus 0]
                stack 2 3 16.56 [expr {$y1 + 0.02}] 17.04 [expr {$y2 - 0.02}]
            }
            near {
                rect metal3 17.6 [expr {$ry + $s * 0.3}] 18.4 [lindex $near_bus 0]
                stack 2 3 17.76 [expr {$y1 + 0.02}] 18.24 [expr {$y2 - 0.02}]
            }
            pw {
                pin PW$index metal1 13.62 $y1 13.92 $y2
                rect viali 13.685 [expr {$ry - 0.13}] 13.855 [expr {$ry + 0.13}]
                rect m2contact 13.64 [expr {$ry - 0.13}] 13.9 [expr {$ry + 0.13}]
            }
            dnw {
                pin DNW$index metal1 15.38 $y1 15.68 $y2
                rect viali 15.445 [expr {$ry - 0.13}] 15.615 [expr {$ry + 0.13}]
                rect m2contact 15.4 [expr {$ry - 0.13}] 15.66 [expr {$ry + 0.13}]
            }
        }
    }

    # tie the resistors' guard ring to VSSPA
    set ty [expr {$y + $s * 2.4}]
    rect locali 36.0 [expr {$ty - 0.085}] 40.0 [expr {$ty + 0.085}]
    rect metal1 35.9 [expr {$ty - 0.2}] 40.1 [expr {$ty + 0.2}]
    rect viali 36.0 [expr {$ty - 0.085}] 40.0 [expr {$ty + 0.085}]
    rect m2contact 36.0 [expr {$ty - 0.13}] 40.0 [expr {$ty + 0.13}]
    rect metal2 35.9 [expr {$ty - 0.2}] 50.0 [expr {$ty + 0.2}]
    stack 2 3 49.2 [expr {$ty - 0.15}] 49.8 [expr {$ty + 0.15}]

    # label the gate on the left spine
    pin $gate metal1 -14.97 [expr {$y - 3}] -14.17 [expr {$y + 3}]
}

# ---- omn_bank: switched band-0 branch ----
# The two switches are identical mirror images about the stack's mid node n2, so that the off
# stack divides the swing equally.
proc draw_omn_bank {} {
    load omn_bank -force
    catch {cellname delete (UNNAMED)}
    set y 17.6
    rf_switch 1 $y 1 n2 n1
    rf_switch 2 [expr {-$y}] -1 n2 n3
    rect metal3 -14.5 -4.4 18.4 4.4

    # rails for the resistors
    foreach {net x1 x2} {CTL 44.5 45.5 SB 46.5 47.5 VDD 51.5 52.5} {
        pin $net metal3 $x1 -22 $x2 22
    }
    pin VSSPA metal3 48.5 -40 50.5 22

    # branch MIM CB1-CB2 (top plates BK) on the upper switch's far bus (n1)
    set yb [expr {$y + 16.5 + 11.065}]
    foreach name {CB1 CB2} xb {-11.795 11.795} {
        device sky130_fd_pr__cap_mim_m3_1 $name $xb $yb 0 w 21.73 l 21.73
        rect metal4 [expr {$xb - 11.2}] [expr {$yb + 10.4}] [expr {$xb + 9.7}] [expr {$yb + 13.0}]
    }
    pin BK metal4 -23.0 [expr {$yb + 11.4}] 21.5 [expr {$yb + 13.0}]

    # blocking MIM CG1-CG11 (top plates n3, bottom plates VSSPA) under the lower switch
    mim_array CG 11 -24.07 -114.6
    stack 3 4 -9.8 -33.95 9.8 -31.0
    rect metal4 -10.0 -35.5 10.0 -30.9

    # inner nets and the ports on the switches' wells
    pin n1 metal3 -14.5 [expr {$y + 13.2}] 14.5 [expr {$y + 16.5}]
    pin n2 metal3 -14.5 -4.4 14.5 4.4
    pin n3 metal3 -14.5 [expr {-$y - 16.5}] 14.5 [expr {-$y - 13.2}]
    save omn_bank
}

# ---- main ----
if {[catch {
    file mkdir $out
    cd $out
    file delete {*}[glob -nocomplain *.mag]
    snap internal
    draw_pwr
    draw_omn_bank
    writeall force
} message]} {
    puts stderr "core: $message"
    exit 1
}
quit -noprompt
