# ----------------------------------------------------------------------------
# kick.tcl    start-up kick, 70 fF cap_cmim and minimum switches
# ----------------------------------------------------------------------------

# devices
set capSide   6.8     ;# XCK
set switchL   0.13
set switchW   0.3     ;# XMP, XMIP, XMN, XMH
set holdW     0.15    ;# XMIN

# wiring
set wire      0.3     ;# legs and via pads
set gateWire  0.16
set pitch     0.51    ;# source and drain columns of l = 0.13 um

# The switches sit west of the capacitor, their origin at (xGroup, yGroup)
# in the capacitor's frame.
set xGroup    -9.2
set yGroup    -4.2
set yPmos     1.5     ;# PMOS row above the NMOS row
set yBus      0.75    ;# BRDY between the rows
set yHold     1.0     ;# hold to the gate of XMH
set yTop      1.85    ;# Metal3 from the switches to the top plate
set xHold     2.2     ;# XMH

source [file join [file dirname [file normalize [info script]]] common.tcl]

# ----------------------------------------------------------------------------
# Drawing primitives
# ----------------------------------------------------------------------------

# rectangle in the switches' frame
proc box_at {layer x1 y1 x2 y2} {
    set x1 [expr {$x1 + $::xGroup}]
    set x2 [expr {$x2 + $::xGroup}]
    set y1 [expr {$y1 + $::yGroup}]
    set y2 [expr {$y2 + $::yGroup}]
    layout::rect $layer [snap [expr {min($x1, $x2)}]] [snap [expr {min($y1, $y2)}]] \
        [snap [expr {max($x1, $x2)}]] [snap [expr {max($y1, $y2)}]]
}

# square of side centred on (x, y) in the switches' frame
proc square {layer x y side} {
    set half [expr {$side / 2.0}]
    box_at $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc vwire {layer x y1 y2 width} {
    set half [expr {$width / 2.0}]
    box_at $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

proc hwire {layer y x1 x2 width} {
    set half [expr {$width / 2.0}]
    box_at $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

# ----------------------------------------------------------------------------
# Kit devices
# ----------------------------------------------------------------------------

# Gate contacts on one side only, so that the source and drain legs can
# leave from the other. The generator draws a finger under 0.3 um with the
# contact heads of a 0.3 um one, so the gate pad and the outline sit as for
# 0.3 um.
proc pad_offset {w} {
    expr {max($w, 0.3) / 2.0 + 0.22}
}

proc half_height {w} {
    expr {max($w, 0.3) / 2.0 + 0.37}
}

# A device of nf fingers whose diffusion is centred on (x, y) in the
# switches' frame, gate contacts on side (top or bottom).
proc mos {device w nf x y side} {
    set top    [expr {$side eq "top"}]
    set bottom [expr {!$top}]
    set cell [magic::gencell_makecell sg13g2::$device w $w l $::switchL nf $nf m 1 \
        guard 0 gate_ring 0 conn_gates 0 viagate 0 topc $top botc $bottom doports 0]
    box values 0 0 0 0
    set instance [getcell $cell child 0 0 parent \
        [snap [expr {$x + $::xGroup}]]um [snap [expr {$y + $::yGroup}]]um]

    # The generator centres a device on its outline, which the gate
    # contacts and the well make uneven. The contact side fixes the shift.
    select cell $instance
    lassign [box values] - y1 - y2
    if {$top} {
        set shift [expr {$y + $::yGroup + [half_height $w] - $y2}]
    } else {
        set shift [expr {$y + $::yGroup - [half_height $w] - $y1}]
    }
    if {$shift > 0.001} {
        move n [snap $shift]um
    } elseif {$shift < -0.001} {
        move s [snap [expr {-$shift}]]um
    }
    select clear
}

# Metal1 leg from a source or drain column to y
proc leg {x yRow yEnd} {
    vwire m1 $x $yRow $yEnd $::wire
}

# Metal1 to Metal2 pad
proc via1 {x y} {
    square via1 $x $y $::wire
}

# Tap strip of one contact row along x1 to x2
proc tap {diffusion contact x1 x2 y} {
    box_at $diffusion [expr {$x1 - 0.07}] [expr {$y - 0.15}] [expr {$x2 + 0.07}] [expr {$y + 0.15}]
    box_at $contact $x1 [expr {$y - 0.08}] $x2 [expr {$y + 0.08}]
    box_at m1 [expr {$x1 - 0.05}] [expr {$y - 0.08}] [expr {$x2 + 0.05}] [expr {$y + 0.08}]
}

proc port {name index layer x1 y1 x2 y2} {
    layout::pin $name $index $layer \
        [snap [expr {min($x1, $x2) + $::xGroup}]] [snap [expr {min($y1, $y2) + $::yGroup}]] \
        [snap [expr {max($x1, $x2) + $::xGroup}]] [snap [expr {max($y1, $y2) + $::yGroup}]]
}

# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------

layout::build kick {

    # ------------------------------------------------------------------------
    # Capacitor
    # ------------------------------------------------------------------------

    # XCK centred on the origin. Its bottom plate is VSS, led south on
    # Metal5, and its top plate is led west on TopMetal1 to a via stack.
    lassign [layout::mim $capSide $capSide] plateX1 plateY1 plateX2 plateY2

    # ------------------------------------------------------------------------
    # Switches
    # ------------------------------------------------------------------------

    # NMOS row: XMN (V1, top), XMIN (hold, VSS), XMH (V2, REF)
    set xMn   [expr {-1.5 * $pitch}]
    set xMin  [expr {1.5 * $pitch}]
    mos sg13_lv_nmos $switchW 1 $xMn  0.0 top
    mos sg13_lv_nmos $holdW   1 $xMin 0.0 top
    mos sg13_lv_nmos $switchW 1 $xHold 0.0 top

    # PMOS row: XMP and XMIP share the VDD column. Their top and hold
    # columns stand right above those of XMN and XMIN.
    mos sg13_lv_pmos $switchW 2 0.0 $yPmos bottom

    set xTopColumn  [expr {-$pitch}]
    set xHoldColumn $pitch
    set xV1   [expr {-2.0 * $pitch}]
    set xVss  [expr {2.0 * $pitch}]
    set xV2   [expr {$xHold - $pitch / 2.0}]
    set xRef  [expr {$xHold + $pitch / 2.0}]

    # ------------------------------------------------------------------------
    # Taps and well
    # ------------------------------------------------------------------------

    set yNtap [expr {$yPmos + 1.3}]
    set yPtap -1.3
    tap nsd nsc -0.9 0.9 $yNtap
    tap psd psc -1.3 [expr {$xRef + 0.45}] $yPtap
    box_at nwell -1.3 [expr {$yPmos - 0.55}] 1.3 [expr {$yNtap + 0.5}]

    # ------------------------------------------------------------------------
    # Sources and drains
    # ------------------------------------------------------------------------

    # NMOS legs run south and PMOS legs north, away from the gate pads.
    # The generator's Metal2 on each column is short of the minimum area,
    # so it follows the leg to its via or gets a pad of its own.
    set yLow   -0.85
    set yHigh  [expr {$yPmos + 0.85}]
    foreach x [list $xV1 $xTopColumn $xHoldColumn $xV2 $xRef] {
        leg $x 0.0 [expr {$yLow - 0.15}]
        via1 $x $yLow
        vwire m2 $x $yLow 0.15 $wire
    }
    leg $xVss 0.0 $yPtap
    vwire m2 $xVss -0.3 0.3 $wire
    vwire m2 0.0 [expr {$yPmos - 0.3}] [expr {$yPmos + 0.3}] $wire
    foreach x [list $xTopColumn $xHoldColumn] {
        leg $x $yPmos [expr {$yHigh + 0.15}]
        via1 $x $yHigh
        vwire m2 $x $yLow $yHigh $wire
    }
    leg 0.0 $yPmos $yNtap

    # ------------------------------------------------------------------------
    # Gates
    # ------------------------------------------------------------------------

    # BRDY: both PMOS fingers, XMN and XMIN
    set yPmosGate [expr {$yPmos - [pad_offset $switchW]}]
    set yNmosGate [pad_offset $switchW]
    hwire m1 $yPmosGate [expr {-$pitch / 2.0 - 0.13}] [expr {$pitch / 2.0 + 0.13}] $gateWire
    vwire m1 0.0 $yBus $yPmosGate $gateWire
    foreach x [list $xMn $xMin] {
        vwire m1 $x $yNmosGate $yBus $gateWire
    }
    hwire m1 $yBus [expr {$xMn - 0.08}] [expr {$xMin + 0.08}] 0.2

    # hold to XMH, on Metal2 above its gate
    vwire m1 $xHold $yNmosGate $yHold $gateWire
    via1 $xHold $yHold
    hwire m2 $yHold $xHoldColumn $xHold $wire

    # ------------------------------------------------------------------------
    # Top plate
    # ------------------------------------------------------------------------

    # Metal3 from the top column to a stack up to TopMetal1, which joins
    # the top plate. The stack keeps 1.5 um of Metal5 clear of the bottom
    # plate. TopMetal1 is 2 um wide, above its 1.64 um minimum.
    set xStack [expr {$plateX1 - 2.0 - $xGroup}]
    square via2 $xTopColumn $yTop $wire
    hwire m3 $yTop $xTopColumn $xStack $wire
    square via3 $xStack $yTop 0.4
    square via4 $xStack $yTop 0.4
    square m5 $xStack $yTop 1.0
    square via5 $xStack $yTop 0.9
    set yLead [expr {$yTop + $yGroup}]
    layout::rect m6 [snap [expr {$xStack + $xGroup - 1.0}]] [snap [expr {$yLead - 1.0}]] \
        [snap [expr {$capSide / -2.0 + 1.0}]] [snap [expr {$yLead + 1.0}]]

    # ------------------------------------------------------------------------
    # Bottom plate
    # ------------------------------------------------------------------------

    # Metal5 south from the plate to a stack down to Metal1, which runs west
    # along the tap row.
    set yVss [expr {$yPtap + $yGroup}]
    layout::rect m5 -0.5 [snap [expr {$yVss - 0.2}]] 0.5 [snap [expr {$plateY1 + 0.5}]]
    foreach layer {via1 via2 via3 via4} {
        layout::rect $layer -0.2 [snap [expr {$yVss - 0.2}]] 0.2 [snap [expr {$yVss + 0.2}]]
    }
    hwire m1 $yPtap [expr {$xRef + 0.4}] [expr {-$xGroup}] 0.3

    # ------------------------------------------------------------------------
    # Ports
    # ------------------------------------------------------------------------

    set ySouth [expr {$yPtap - 0.5}]
    port BRDY 1 m1 [expr {$xMn + 0.1}] [expr {$yBus - 0.1}] [expr {$xMin - 0.1}] [expr {$yBus + 0.1}]
    port V1   2 m2 [expr {$xV1 - 0.15}] $ySouth [expr {$xV1 + 0.15}] $yLow
    port V2   3 m2 [expr {$xV2 - 0.15}] $ySouth [expr {$xV2 + 0.15}] $yLow
    port REF  4 m2 [expr {$xRef - 0.15}] $ySouth [expr {$xRef + 0.15}] $yLow
    port VDD  5 m1 -0.8 [expr {$yNtap - 0.08}] -0.3 [expr {$yNtap + 0.08}]
    port VSS  6 m1 -1.2 [expr {$yPtap - 0.08}] -0.6 [expr {$yPtap + 0.08}]
}
