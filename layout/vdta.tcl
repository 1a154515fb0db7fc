# ----------------------------------------------------------------------------
# vdta.tcl    VDTA, matched rows of kit devices wired by hand
# ----------------------------------------------------------------------------

# Finger sizes in um. A device with ng fingers in the schematic is drawn as
# ng fingers of w/ng, which LVS merges back.
set tailW    4.0     ;# XM7, XM12, XM13, XM22, XM23
set tailL    8.0
set pairW    4.0     ;# XM1, XM2
set pairL    8.0
set xW       1.0     ;# XM10, XM11, XM20, XM21
set xL       5.0
set loadW    1.0     ;# XM3a to XM4b
set loadL    5.0
set refW     2.0     ;# XM5a to XM6b
set refL     10.0
set stackW   0.3     ;# XM14a to XM25b
set stackL   10.0
set resW     0.5     ;# XR10, XR20, two series segments each
set resL     100.0

# wiring
set wire     0.3     ;# every routed wire and via pad
set pitch    0.6     ;# track pitch in the channels
set margin   0.6     ;# device edge to the first track
set gap      0.6     ;# diffusion gap between islands of one row

source [file join [file dirname [file normalize [info script]]] common.tcl]

# ----------------------------------------------------------------------------
# Kit devices
# ----------------------------------------------------------------------------

# The generator's gate contact row sits pad_offset from the middle of the
# device, and the poly ends half_height from it.
proc pad_offset {w} {
    expr {$w / 2.0 + 0.22}
}

proc half_height {w} {
    expr {$w / 2.0 + 0.37}
}

# ----------------------------------------------------------------------------
# Channels and tracks
# ----------------------------------------------------------------------------

# Columns of one row. Route maps a net to its channel, and "*" to the
# channel of every other net. A column with no net gets a Metal2 pad,
# because the generator's own strip is too small to stand alone.
proc wire_columns {columns nets yRow route} {
    foreach x $columns net $nets {
        if {$net eq ""} {
            box_at m2 [expr {$x - 0.15}] [expr {$yRow - 0.3}] \
                [expr {$x + 0.15}] [expr {$yRow + 0.3}]
        } elseif {[dict exists $route $net]} {
            column $x $yRow [dict get $route $net] $net
        } else {
            column $x $yRow [dict get $route *] $net
        }
    }
}

# Gates by finger, from the top or bottom contact row. An empty net
# leaves the finger to another call or to a bus.
proc wire_gates {gates nets yRow w side channel} {
    set offset [pad_offset $w]
    set yPad [expr {$side eq "top" ? $yRow + $offset : $yRow - $offset}]
    foreach x $gates net $nets {
        if {$net ni {"" bus}} {
            gate $x $yPad $channel $net
        }
    }
}

# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------

layout::build vdta {

    # rows and channels, top to bottom
    set yVddTop 0.0
    set yTapTop [expr {$yVddTop - $pitch}]
    set yA      [expr {$yTapTop - 0.8 - [half_height $tailW]}]
    set yLast   [tracks AB [expr {$yA - [half_height $tailW] - $margin}] \
                    {pb s10 s20 s21 s11 VDD}]
    set yTapAB  [expr {$yLast - $pitch}]
    set yB      [expr {$yTapAB - 0.8 - [half_height $xW]}]
    set yLast   [tracks BC [expr {$yB - [half_height $xW] - $margin}] \
                    {d10 REF XP Z XN VDD d21}]
    set yC      [expr {$yLast - $margin - [half_height $pairW]}]

    # The well of the input pair ends in the first 1.6 um below it.
    set yLast   [tracks CE [expr {$yC - [half_height $pairW] - 1.6}] \
                    {P N TAIL Z d1 pb IBX}]
    set hE      [half_height [expr {max($loadW, $refW)}]]
    set yE      [expr {$yLast - $margin - $hE}]
    set yTapEF  [expr {$yE - $hE - $margin}]
    set yVssEF  [expr {$yTapEF - $pitch}]
    set yLast   [tracks EF [expr {$yVssEF - $pitch}] {d10 XP d21 XN}]
    set yF      [expr {$yLast - $margin - [half_height $stackW]}]
    set yTapBot [expr {$yF - [half_height $stackW] - $margin}]
    set yVssBot [expr {$yTapBot - $pitch}]

    set track(top,VDD) $yVddTop
    set track(EF,VSS)  $yVssEF
    set track(bot,VSS) $yVssBot
    set tie(top,VDD)   $yTapTop
    set tie(AB,VDD)    $yTapAB
    set tie(EF,VSS)    $yTapEF
    set tie(bot,VSS)   $yTapBot

    # ------------------------------------------------------------------------
    # Row A: PMOS diode and split tails
    # ------------------------------------------------------------------------

    # Eleven unit fingers on one diffusion. XM12/XM13 and XM22/XM23 each sit
    # symmetric about the XM7 pair, and the third XM7 finger takes the odd
    # place at the east end.
    lassign [mos_row sg13_lv_pmos $tailW $tailL {12 1} 0.0 $yA] columns gates
    wire_columns $columns {
        VDD VDD s10 VDD s20 VDD pb VDD s21 VDD s11 VDD pb  VDD VDD
    } $yA {VDD top * AB}
    wire_gates $gates {VDD bus bus bus bus bus bus bus bus bus bus bus VDD} \
        $yA $tailW top top
    set yPad [expr {$yA - [pad_offset $tailW]}]
    gate_bus $gates 1 11 $yPad
    gate [lindex $gates 5] $yPad AB pb

    # ------------------------------------------------------------------------
    # Row B: degenerated X pairs
    # ------------------------------------------------------------------------

    # XM10 XM11 XM11 XM10 and XM20 XM21 XM21 XM20 between dummies. The two
    # devices of a pair share no net, so every device is its own island.
    lassign [mos_row sg13_lv_pmos $xW $xL {1 1 2 1 1 1 2 1 1} 0.0 $yB] columns gates
    wire_columns $columns {
        VDD VDD  s10 d10  XP s11 XP  d10 s10  VDD VDD
        s20 XN  d21 s21 d21  XN s20  VDD VDD
    } $yB {VDD AB s10 AB s11 AB s20 AB s21 AB * BC}
    wire_gates $gates {VDD {} {} {} {} VDD {} {} {} {} VDD} $yB $xW top AB
    wire_gates $gates {{} Z REF REF Z {} Z REF REF Z {}} $yB $xW bottom BC

    # ------------------------------------------------------------------------
    # Row C: input pair and degeneration resistors
    # ------------------------------------------------------------------------

    # XM1 XM2 XM2 XM1 on one diffusion between dummy islands
    set xPair -33.5
    lassign [mos_row sg13_lv_pmos $pairW $pairL {1 4 1} $xPair $yC] columns gates
    wire_columns $columns {VDD VDD  d1 TAIL Z TAIL d1  VDD VDD} $yC {VDD BC * CE}
    set column(Z) [lindex $columns 4]
    wire_gates $gates {VDD {} {} {} {} VDD} $yC $pairW top BC
    wire_gates $gates {{} P N N P {}} $yC $pairW bottom CE
    set xPairEast [expr {[lindex $columns end] + 0.15}]

    # Four strips of half length, XR10 XR20 XR20 XR10 from the south. The
    # generator draws them upright, so the cell is turned a quarter.
    set segment  [expr {$resL / 2.0}]
    set resPitch [expr {$resW + 0.48}]
    set xEnd     [expr {$segment / 2.0 + 0.24}]
    set xLinks   [expr {$xPairEast + 2.0}]
    set xRes     [expr {$xLinks + 3 * $pitch + 1.5 + $xEnd}]
    set resistor [magic::gencell_makecell sg13g2::rhigh w $resW l $segment \
                     nx 4 m 1 guard 0 bar 0 doports 0]
    place $resistor $xRes $yC 90
    set strips {}
    for {set i 0} {$i < 4} {incr i} {
        lappend strips [expr {$yC + ($i - 1.5) * $resPitch}]
    }
    set xWest [expr {$xRes - $xEnd}]
    set xEast [expr {$xRes + $xEnd}]

    # The generator's Metal2 at the resistor ends is short of the minimum
    # area, so every end gets a larger pad.
    foreach y $strips {
        foreach x [list $xWest $xEast] {
            box_at m2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
        }
    }

    # XR10 turns on Metal3 past the XR20 strips, XR20 on Metal2
    foreach i {0 3} {
        pad via2 $xEast [lindex $strips $i]
    }
    box_at m3 [expr {$xEast - 0.15}] [expr {[lindex $strips 0] - 0.15}] \
        [expr {$xEast + 0.15}] [expr {[lindex $strips 3] + 0.15}]
    box_at m2 [expr {$xEast - 0.15}] [expr {[lindex $strips 1] - 0.15}] \
        [expr {$xEast + 0.15}] [expr {[lindex $strips 2] + 0.15}]

    # resistor ends on Metal3 to their links
    foreach i {0 1 2 3} net {s10 s20 s21 s11} {
        set y [lindex $strips $i]
        set track(R$i,$net) $y
        pad via2 $xWest $y
        reach R$i $net $xWest
    }

    # ------------------------------------------------------------------------
    # Row E: NMOS mirrors
    # ------------------------------------------------------------------------

    # The XM3/XM4 and XM5/XM6 stacks, each diode stack beside its mirror
    # on one diffusion, as in row F. XM3/XM4 sit under the input pair.
    set xLoad $xPair
    set xRef  [expr {([row_width $refL {1 4 1}] + 1.0) / 2.0}]
    foreach x [list $xLoad $xRef] w [list $loadW $refW] l [list $loadL $refL] \
        diode {d1 IBX} out {Z pb} {
        lassign [mos_row sg13_lv_nmos $w $l {1 4 1} $x $yE] columns gates
        wire_columns $columns [list VSS VSS  $diode {} VSS {} $out  VSS VSS] \
            $yE {VSS EF * CE}
        wire_gates $gates {VSS {} {} {} {} VSS} $yE $w bottom EF
        set yPad [expr {$yE + [pad_offset $w]}]
        gate_bus $gates 1 4 $yPad
        gate [lindex $gates 2] $yPad CE $diode
    }
    set column(pb) [lindex $columns 6]

    # ------------------------------------------------------------------------
    # Row F: stacked X loads
    # ------------------------------------------------------------------------

    # Each diode stack and its mirror stack share the VSS column, so the
    # inner nodes d10m, XPm, d21m and XNm stay inside the diffusion. The
    # diode ends face the middle of the cell, next to their links, and the
    # fingers have no bottom gate contacts, which would only load d10 and
    # d21. The columns of 0.3 um fingers get wider Metal1, because the
    # generator's own falls short of the minimum area.
    set xGroup [expr {([row_width $stackL {1 4 1}] + 1.0) / 2.0}]
    foreach side {-1 1} nets {{XP {} VSS {} d10} {d21 {} VSS {} XN}} \
        diode {d10 d21} finger {4 1} {
        lassign [mos_row sg13_lv_nmos $stackW $stackL {1 4 1} [expr {$side * $xGroup}] \
            $yF 0] columns gates
        foreach x $columns {
            box_at m1 [expr {$x - 0.25}] [expr {$yF - 0.105}] \
                [expr {$x + 0.25}] [expr {$yF + 0.105}]
        }
        wire_columns $columns [list VSS VSS {*}$nets VSS VSS] $yF {VSS bot * EF}
        foreach x [lrange $columns 2 6] net $nets {
            set column($net) $x
        }
        wire_gates $gates {VSS {} {} {} {} VSS} $yF $stackW top EF
        set yPad [expr {$yF + [pad_offset $stackW]}]
        gate_bus $gates 1 4 $yPad
        gate [lindex $gates $finger] $yPad EF $diode
    }

    # ------------------------------------------------------------------------
    # Links between channels
    # ------------------------------------------------------------------------

    set xWestEdge [expr {[tcl::mathfunc::min {*}$outline] - 1.0}]
    set xEastEdge [expr {[tcl::mathfunc::max {*}$outline] + 1.0}]

    foreach x [list $xWestEdge $xEastEdge] {
        link VDD $x {top AB BC}
        link VSS $x {EF bot}
    }
    foreach i {0 1 2 3} net {s10 s20 s21 s11} {
        link $net [expr {$xLinks + $i * $pitch}] [list AB R$i]
    }
    # Each link stands beside a column of its own net in the lower channel.
    link pb  [expr {$column(pb) + $pitch}] {AB CE}
    link Z   [expr {$column(Z)  + $pitch}] {BC CE}
    foreach net {d10 XP d21 XN} {
        link $net $column($net) {BC EF}
    }

    check_segments
    draw_tracks

    # ------------------------------------------------------------------------
    # Taps and wells
    # ------------------------------------------------------------------------

    set xTapWest [expr {$xWestEdge + 0.6}]
    set xTapEast [expr {$xEastEdge - 0.6}]
    tap nsd nsc $xTapWest $xTapEast $yTapTop
    tap nsd nsc $xTapWest $xTapEast $yTapAB
    tap psd psc $xTapWest $xTapEast $yTapEF
    tap psd psc $xTapWest $xTapEast $yTapBot

    set yWellBottom [expr {$yB - [half_height $xW] - 0.5}]
    box_at nwell [expr {$xTapWest - 0.5}] [expr {$yTapTop + 0.7}] \
        [expr {$xTapEast + 0.5}] $yWellBottom
    box_at nwell [expr {$xTapWest - 0.5}] $yWellBottom \
        [expr {$xPairEast + 0.6}] [expr {$yC - [half_height $pairW] - 0.6}]

    # ------------------------------------------------------------------------
    # Ports
    # ------------------------------------------------------------------------

    port P    1  CE
    port N    2  CE
    port Z    3  CE
    port XP   4  BC
    port XN   5  BC
    port REF  6  BC
    port TAIL 7  CE
    port IBX  8  CE
    port VDD  9  top
    port VSS  10 bot

    draw_vias
}
