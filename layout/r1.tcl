# ----------------------------------------------------------------------------
# r1.tcl    R1, rhigh segments in series between dummies
# ----------------------------------------------------------------------------

# Nine active strips carry R1. The segment length makes the nine in series,
# each with its own head and contact resistance, equal the single
# l = 513 um device at tt.
set width      0.5
set segment    56.91
set active     9
set pitch      0.98    ;# strip pitch of the generator
set leadWidth  0.3
set leadLength 2.0
set clearance  1.0     ;# resistor pSD to ring diffusion

source [file join [file dirname [file normalize [info script]]] common.tcl]

# Substrate tie ring of one contact row, centred on x = -xRing to xRing and
# y = -yRing to yRing
proc ring {xRing yRing} {
    foreach y [list -$yRing $yRing] {
        box_at psd [expr {-$xRing - 0.15}] [expr {$y - 0.15}] [expr {$xRing + 0.15}] [expr {$y + 0.15}]
        box_at psc [expr {-$xRing + 0.3}] [expr {$y - 0.08}] [expr {$xRing - 0.3}] [expr {$y + 0.08}]
        box_at m1 [expr {-$xRing - 0.08}] [expr {$y - 0.08}] [expr {$xRing + 0.08}] [expr {$y + 0.08}]
    }
    foreach x [list -$xRing $xRing] {
        box_at psd [expr {$x - 0.15}] [expr {-$yRing - 0.15}] [expr {$x + 0.15}] [expr {$yRing + 0.15}]
        box_at psc [expr {$x - 0.08}] [expr {-$yRing + 0.3}] [expr {$x + 0.08}] [expr {$yRing - 0.3}]
        box_at m1 [expr {$x - 0.08}] [expr {-$yRing - 0.08}] [expr {$x + 0.08}] [expr {$yRing + 0.08}]
    }
}

layout::build r1 {

    # ------------------------------------------------------------------------
    # Strips
    # ------------------------------------------------------------------------

    # One strip at each end is a dummy. The generator draws the strips
    # upright, so the cell is turned a quarter and the strips run east.
    set strips   [expr {$active + 2}]
    set resistor [magic::gencell_makecell sg13g2::rhigh w $width l $segment \
                     nx $strips m 1 guard 0 bar 0 doports 0]
    box values 0 0 0 0
    getcell $resistor 90 child 0 0 parent 0 0
    set xEnd [expr {$segment / 2.0 + 0.24}]

    set ys {}
    for {set i 0} {$i < $strips} {incr i} {
        lappend ys [expr {($i - ($strips - 1) / 2.0) * $pitch}]
    }

    # The generator's Metal2 at the strip ends is short of the minimum
    # area, so every end gets a larger pad.
    foreach y $ys {
        foreach x [list -$xEnd $xEnd] {
            box_at m2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
        }
    }

    # ------------------------------------------------------------------------
    # Substrate ring
    # ------------------------------------------------------------------------

    # The generator's own guard ring shares the resistor's pSD, which
    # gds_markers.tcl copies to EXTBlock, and its contacts then fail Rhi.d.
    # This ring is drawn in the top cell instead, its diffusion 1 um clear
    # of the resistor's pSD, which ends 0.18 um past the poly.
    set xRing [expr {$xEnd + 0.19 + 0.18 + $clearance + 0.15}]
    set yRing [expr {[lindex $ys end] + $width / 2.0 + 0.18 + $clearance + 0.15}]
    ring $xRing $yRing

    # ------------------------------------------------------------------------
    # Dummies to the ring
    # ------------------------------------------------------------------------

    set ySouth [lindex $ys 0]
    set yNorth [lindex $ys end]
    foreach x [list -$xEnd $xEnd] {
        box_at m1 [expr {$x - 0.145}] -$yRing [expr {$x + 0.145}] $ySouth
        box_at m1 [expr {$x - 0.145}] $yNorth [expr {$x + 0.145}] $yRing
    }

    # ------------------------------------------------------------------------
    # Series links
    # ------------------------------------------------------------------------

    # Strip 1 enters from the west, so odd strips turn east and even
    # strips turn west.
    for {set i 1} {$i < $active} {incr i} {
        set x [expr {$i % 2 ? $xEnd : -$xEnd}]
        box_at m1 [expr {$x - 0.145}] [expr {[lindex $ys $i] - 0.23}] \
            [expr {$x + 0.145}] [expr {[lindex $ys [expr {$i + 1}]] + 0.23}]
    }

    # ------------------------------------------------------------------------
    # Ports
    # ------------------------------------------------------------------------

    # PLUS and MINUS leave on Metal2 across the ring.
    set half  [expr {$leadWidth / 2.0}]
    set yPlus [lindex $ys 1]
    set yMinus [lindex $ys $active]
    set xOut  [expr {$xRing + $leadLength}]
    box_at m2 -$xEnd [expr {$yPlus - $half}] -$xOut [expr {$yPlus + $half}]
    box_at m2 $xEnd [expr {$yMinus - $half}] $xOut [expr {$yMinus + $half}]
    layout::pin PLUS 1 m2 [snap [expr {-$xOut}]] [snap [expr {$yPlus - $half}]] \
        [snap [expr {-$xRing - 0.5}]] [snap [expr {$yPlus + $half}]]
    layout::pin MINUS 2 m2 [snap [expr {$xRing + 0.5}]] [snap [expr {$yMinus - $half}]] \
        [snap $xOut] [snap [expr {$yMinus + $half}]]

    # VSS is the ring, the dummies and the resistor body.
    layout::pin VSS 3 m1 [snap [expr {-$xRing - 0.08}]] [snap [expr {-$yRing - 0.08}]] \
        [snap [expr {-$xRing + 0.08}]] [snap [expr {$yRing + 0.08}]]
}
