# ----------------------------------------------------------------------------
# dac.tcl    current DAC, common-centroid unit array and switches
# ----------------------------------------------------------------------------

# Device sizes in um
set unitW    2.0     ;# XPB, XP0 to XP5, XPD
set unitL    10.0
set stackW   0.3     ;# XMR1 to XMR3
set stackL   10.0
set switchW  0.3     ;# XSB, XS0 to XS5
set switchL  1.0
set logicW   0.3     ;# XMIP, XI0P to XI5P, XPCL, XMCL
set logicNW  0.15    ;# XMIN, XI0N to XI5N
set logicL   0.13

# unit array, ring of dummies not counted
set columnsAcross 13
set rowsDown      7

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
# device, and the poly ends half_height from it. Below 0.3 um the contact
# rows keep the places they have at 0.3 um.
proc pad_offset {w} {
    expr {max($w, 0.3) / 2.0 + 0.22}
}

proc half_height {w} {
    expr {max($w, 0.3) / 2.0 + 0.37}
}

# ----------------------------------------------------------------------------
# Channels and tracks
# ----------------------------------------------------------------------------

proc wire_columns {columns nets yRow channel} {
    foreach x $columns net $nets {
        column $x $yRow $channel $net
    }
}

# ----------------------------------------------------------------------------
# Unit assignment
# ----------------------------------------------------------------------------

# Bit 0 takes the centre. The other places pair up through the centre and
# are dealt, nearest pairs first, to the group furthest behind its share,
# so every group is point-symmetric and spread over all radii. The last
# pair, two corners, is left as dummies.
set groups {nb 12 n5 16 n4 8 n3 4 n2 2 n1 1 pbias 1}
set halfAcross  [expr {$columnsAcross / 2}]
set halfDown    [expr {$rowsDown / 2}]
set pitchAcross [expr {$unitL + 0.68 + $gap}]
set pitchDown   9.0     ;# about the row pitch with its channel

set pairs {}
for {set j -$halfDown} {$j <= 0} {incr j} {
    for {set i -$halfAcross} {$i <= $halfAcross} {incr i} {
        if {$j < 0 || $i < 0} {
            set radius [expr {hypot($i * $pitchAcross, $j * $pitchDown)}]
            lappend pairs [list $radius $i $j]
        }
    }
}
set pairs [lsort -real -index 0 $pairs]
set total [expr {[llength $pairs] - 1}]
foreach {net count} $groups {
    set dealt($net) 0
}
set unit(0,0) n0
set step 0
foreach pair $pairs {
    lassign $pair radius i j
    set best ""
    if {$step < $total} {
        set score -1.0
        foreach {net count} $groups {
            set lead [expr {$count * ($step + 1.0) / $total - $dealt($net)}]
            if {$lead > $score + 1e-9} {
                set best $net
                set score $lead
            }
        }
        incr dealt($best)
    }
    set unit($i,$j) $best
    set unit([expr {-$i}],[expr {-$j}]) $best
    incr step
}

# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------

layout::build dac {

    set unitHalf [half_height $unitW]
    set islands  [lrepeat [expr {$columnsAcross + 2}] 1]
    set yRow     0.0
    set channels {}

    # ------------------------------------------------------------------------
    # Unit array
    # ------------------------------------------------------------------------

    # Rows of single-finger islands, the outer ring all dummies. Sources face
    # west and drains east in every unit. A row's nets run in the channel
    # below it, behind an NWell tap strip.
    for {set row 0} {$row < $rowsDown + 2} {incr row} {
        set j [expr {$row - $halfDown - 1}]
        set drains {}
        for {set k 0} {$k < $columnsAcross + 2} {incr k} {
            set i [expr {$k - $halfAcross - 1}]
            set net ""
            if {[info exists unit($i,$j)]} {
                set net $unit($i,$j)
            }
            lappend drains $net
        }
        set nets {VDD}
        foreach net {pbias nb n0 n1 n2 n3 n4 n5} {
            if {$net in $drains || ($net eq "pbias" && [join $drains ""] ne "")} {
                lappend nets $net
            }
        }

        set channel c$row
        lappend channels $channel
        set yTap [expr {$yRow - $unitHalf - 0.8}]
        set tie($channel,VDD) $yTap
        set yLast [tracks $channel [expr {$yTap - $pitch}] $nets]

        lassign [mos_row sg13_lv_pmos $unitW $unitL $islands 0.0 $yRow] columns gates
        set yTop    [expr {$yRow + [pad_offset $unitW]}]
        set yBottom [expr {$yRow - [pad_offset $unitW]}]
        set active {}
        set k 0
        foreach drain $drains x $gates {west east} $columns {
            column $west $yRow $channel VDD
            if {$drain eq ""} {
                column $east $yRow $channel VDD
                gate $x $yBottom $channel VDD
            } else {
                column $east $yRow $channel $drain
                lappend active $k
            }
            incr k
        }

        # Active gates share the top contact row, and one unit near the
        # middle takes them to pbias.
        if {[llength $active] > 0} {
            gate_bus $gates [lindex $active 0] [lindex $active end] $yTop
            gate [lindex $gates [lindex $active [expr {[llength $active] / 2}]]] \
                $yBottom $channel pbias
        }
        set taps($channel) $yTap
        set yRow [expr {$yLast - $margin - $unitHalf}]
    }
    set xArrayWest [tcl::mathfunc::min {*}$outline]
    set xArrayEast [tcl::mathfunc::max {*}$outline]
    set yArrayBottom [expr {$yTap - 0.7}]

    # ------------------------------------------------------------------------
    # Switches, inverters and clamps
    # ------------------------------------------------------------------------

    # One row under the array: gates rise to channel G, sources and drains
    # drop to channel S. The PMOS stay in the array's well, the NMOS sit
    # east of it.
    set yLast [tracks G [expr {$yLast - $pitch}] \
                  {EN CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 en_b on0_b on1_b on2_b on3_b on4_b on5_b}]
    set yLogic [expr {$yLast - 1.5}]
    set yLast [tracks S [expr {$yLogic - [half_height $logicW] - $margin}] \
                  {TAIL nb n0 n1 n2 n3 n4 n5 en_b on0_b on1_b on2_b on3_b on4_b on5_b pbias VDD NBIAS VSS}]

    # Islands of two fingers share a drain or a source column. Each group
    # gives device, w, l, islands, column nets and gate nets.
    set logicRow {}

    # XSB XS0, XS1 XS2, XS3 XS4, XS5
    lappend logicRow sg13_lv_pmos $switchW $switchL {2 2 2 1} \
        {nb TAIL n0  n1 TAIL n2  n3 TAIL n4  n5 TAIL} \
        {en_b on0_b  on1_b on2_b  on3_b on4_b  on5_b}

    # XMIP XI0P, XI1P XI2P, XI3P XI4P, XI5P XPCL
    lappend logicRow sg13_lv_pmos $logicW $logicL {2 2 2 2} \
        {en_b VDD on0_b  on1_b VDD on2_b  on3_b VDD on4_b  on5_b VDD pbias} \
        {EN CODE0  CODE1 CODE2  CODE3 CODE4  CODE5 EN}

    # XMIN XI0N, XI1N XI2N, XI3N XI4N, XI5N
    lappend logicRow sg13_lv_nmos $logicNW $logicL {2 2 2 1} \
        {en_b VSS on0_b  on1_b VSS on2_b  on3_b VSS on4_b  on5_b VSS} \
        {EN CODE0  CODE1 CODE2  CODE3 CODE4  CODE5}

    # XMCL
    lappend logicRow sg13_lv_nmos $logicW $logicL {1} {NBIAS VSS} {en_b}

    set left [expr {$xArrayWest + 2.0}]
    foreach {device w l islands nets gateNets} $logicRow {
        if {$device eq "sg13_lv_nmos" && ![info exists xWellEast]} {
            set xWellEast [expr {$left - 0.6}]
            set left [expr {$left + 2.4}]
        }
        set width [row_width $l $islands]
        lassign [mos_row $device $w $l $islands [expr {$left + $width / 2.0}] \
            $yLogic 0] columns gates
        set left [expr {$left + $width + 1.2}]

        # The generator's source and drain Metal1 is short of the minimum
        # area, so it is drawn down over the poly ends.
        foreach x $columns {
            box_at m1 [expr {$x - 0.15}] [expr {$yLogic - 0.4}] \
                [expr {$x + 0.15}] [expr {$yLogic + 0.105}]
        }
        wire_columns $columns $nets $yLogic S

        # Gate pads lie too close to the source and drain vias of a short
        # finger, so each gate climbs on Metal1 before its via.
        set yPad [expr {$yLogic + [pad_offset $w]}]
        set yVia [expr {$yPad + 0.5}]
        foreach x $gates net $gateNets {
            box_at m1 [expr {$x - 0.13}] [expr {$yPad - 0.08}] [expr {$x + 0.13}] $yVia
            gate $x $yVia G $net
        }
    }
    set xLogicEast $left

    # ------------------------------------------------------------------------
    # NMOS reference stack
    # ------------------------------------------------------------------------

    # XMR1 XMR2 XMR3 XMR3 XMR2 XMR1, twice, on one diffusion between dummy
    # islands. The gates rise to channel S, and the columns drop to channel
    # K, where r1 and r2 are joined. The columns of 0.3 um fingers get wider
    # Metal1, because the generator's own falls short of the minimum area.
    set yTapS   [expr {$yLast - $pitch}]
    set stackHalf [half_height $stackW]
    set yStack  [expr {$yTapS - 0.8 - $stackHalf}]
    set yTapK   [expr {$yStack - $stackHalf - $margin}]
    set yLast   [tracks K [expr {$yTapK - $pitch}] {VSS r1 r2 pbias}]
    set tie(S,VSS) $yTapS
    set tie(K,VSS) $yTapK

    lassign [mos_row sg13_lv_nmos $stackW $stackL {1 12 1} 0.0 $yStack 0] columns gates
    foreach x $columns {
        box_at m1 [expr {$x - 0.25}] [expr {$yStack - 0.105}] \
            [expr {$x + 0.25}] [expr {$yStack + 0.105}]
    }
    wire_columns $columns {
        VSS VSS  VSS r1 r2 pbias r2 r1 VSS r1 r2 pbias r2 r1 VSS  VSS VSS
    } $yStack K
    set yPad [expr {$yStack + [pad_offset $stackW]}]
    gate [lindex $gates 0] $yPad S VSS
    gate [lindex $gates end] $yPad S VSS
    gate_bus $gates 1 12 $yPad
    gate [lindex $gates 6] $yPad S NBIAS

    # ------------------------------------------------------------------------
    # Links between channels
    # ------------------------------------------------------------------------

    set xWestEdge [expr {$xArrayWest - 1.0}]
    set xEastEdge [expr {$xArrayEast + 1.0}]

    set supplied {}
    foreach channel [concat $channels S] {
        if {[info exists track($channel,VDD)]} {
            lappend supplied $channel
        }
    }
    foreach x [list $xWestEdge [expr {$xEastEdge + 9 * $pitch}]] {
        link VDD $x $supplied
    }
    foreach x [list [expr {$xWestEdge - $pitch}] [expr {$xEastEdge + 10 * $pitch}]] {
        link VSS $x {S K}
    }

    # bit drains to their switches, pbias to the stack and the clamp
    foreach net {pbias nb n0 n1 n2 n3 n4 n5} index {0 1 2 3 4 5 6 7} {
        set joined {}
        foreach channel [concat $channels S K] {
            if {[info exists track($channel,$net)]} {
                lappend joined $channel
            }
        }
        link $net [expr {$xEastEdge + $index * $pitch}] $joined
    }

    # inverter outputs to the switch and clamp gates
    foreach net {en_b on0_b on1_b on2_b on3_b on4_b on5_b} index {0 1 2 3 4 5 6} {
        link $net [expr {$xLogicEast + 1.0 + $index * $pitch}] {G S}
    }

    check_segments
    draw_tracks

    # ------------------------------------------------------------------------
    # Taps and wells
    # ------------------------------------------------------------------------

    set xTapWest [expr {$xArrayWest + 0.3}]
    set xTapEast [expr {$xArrayEast - 0.3}]
    foreach channel $channels {
        tap nsd nsc $xTapWest $xTapEast $taps($channel)
    }
    tap psd psc $xTapWest $xTapEast $yTapS
    tap psd psc $xTapWest $xTapEast $yTapK

    box_at nwell [expr {$xArrayWest - 0.6}] [expr {$unitHalf + 0.6}] \
        [expr {$xArrayEast + 0.6}] $yArrayBottom
    box_at nwell [expr {$xArrayWest - 0.6}] $yArrayBottom \
        $xWellEast [expr {$yLogic - [half_height $logicW] - 0.6}]

    # ------------------------------------------------------------------------
    # Ports
    # ------------------------------------------------------------------------

    port NBIAS 1  S
    port CODE0 2  G
    port CODE1 3  G
    port CODE2 4  G
    port CODE3 5  G
    port CODE4 6  G
    port CODE5 7  G
    port EN    8  G
    port TAIL  9  S
    port VDD   10 c0
    port VSS   11 K

    draw_vias
}
