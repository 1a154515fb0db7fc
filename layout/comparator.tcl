# ----------------------------------------------------------------------------
# comparator.tcl    comparator, matched rows of kit devices wired by hand
# ----------------------------------------------------------------------------

# wiring
set wire     0.3     ;# every routed wire and via pad
set pitch    0.6     ;# track pitch in the channels
set margin   0.6     ;# device edge to the first track
set gap      0.6     ;# diffusion gap between islands of one row
set groupGap 1.2     ;# between the input pair and the mirrors

source [file join [file dirname [file normalize [info script]]] common.tcl]

# ----------------------------------------------------------------------------
# Kit devices
# ----------------------------------------------------------------------------

# Half-width gate contacts keep their Metal1 clear of the column corners
# of 0.15 um wide devices.
proc mos {device w l nf} {
    magic::gencell_makecell sg13g2::$device w $w l $l nf $nf m 1 polycov 50 \
        guard 0 gate_ring 0 conn_gates 0 viagate 0 topc 1 botc 1 doports 0
}

# Under 0.3 um the generator widens the diffusion at the contacts, which
# moves the contacts away from the gate and, at l = 0.13, the gate contact
# row away from the channel.
proc finger_pitch {w l} {
    expr {$l + ($w < 0.3 ? 0.44 : 0.38)}
}

proc gate_offset {w l} {
    expr {($l < 0.3 ? max($w, 0.3) : $w) / 2.0 + 0.22}
}

proc place {cell x y} {
    box values 0 0 0 0
    getcell $cell child 0 0 parent [snap $x]um [snap $y]um
}

# ----------------------------------------------------------------------------
# Channels and tracks
# ----------------------------------------------------------------------------

proc stub {x yFrom channel net} {
    set yTrack $::track($channel,$net)
    vwire m2 $x $yFrom $yTrack $net
    pad via2 $x $yTrack
    tie $x $channel $net $yFrom
    reach $channel $net $x
}

# The gate via sits a strap's length beyond the gate contact row on the
# side of its track, clear of the Metal2 on the source and drain columns of
# short devices. The unused contact row on the other side gets a Metal1 pad
# of the minimum area.
proc gate {x yRow offset channel net} {
    set sign   [expr {$::track($channel,$net) > $yRow ? 1 : -1}]
    set yPoly  [expr {$yRow + $sign * $offset}]
    set yVia   [expr {$yRow + $sign * ($offset + 0.35)}]
    box_at m1 [expr {$x - 0.15}] [expr {$yPoly - $sign * 0.08}] [expr {$x + 0.15}] $yVia
    pad via1 $x $yVia
    stub $x $yVia $channel $net

    set yPoly [expr {$yRow - $sign * $offset}]
    box_at m1 [expr {$x - 0.15}] [expr {$yPoly + $sign * 0.08}] \
        [expr {$x + 0.15}] [expr {$yPoly - $sign * 0.22}]
}

# Channel of a net on the way out of a row. Route maps a net to its
# channel, and "*" to the channel of every other net.
proc route {route net} {
    if {[dict exists $route $net]} {
        return [dict get $route $net]
    }
    dict get $route *
}

# A row of islands from x west to east, each {device w l columns gates}
# with one finger for every gate net. Columns and gates have their own
# routes. Returns the east end.
proc row {x y islands columnRoute gateRoute} {
    lappend ::outline $x
    foreach island $islands {
        lassign $island device w l columns gates
        set nf     [llength $gates]
        set finger [finger_pitch $w $l]
        set center [expr {$x + ($nf * $finger + 0.3) / 2.0}]
        place [mos $device $w $l $nf] $center $y
        foreach net $columns k [lsearch -all $columns *] {
            set xColumn [expr {$center + ($k - $nf / 2.0) * $finger}]
            stub $xColumn $y [route $columnRoute $net] $net

            # The generator's column Metal1 up to 0.3 um is short of the
            # minimum area, so it is widened away from the gate.
            if {$w <= 0.3} {
                set outward [expr {$xColumn < $center ? -1 : 1}]
                box_at m1 $xColumn [expr {$y - 0.105}] \
                    [expr {$xColumn + $outward * 0.3}] [expr {$y + 0.105}]
            }
        }
        foreach net $gates k [lsearch -all $gates *] {
            gate [expr {$center + ($k + 0.5 - $nf / 2.0) * $finger}] $y \
                [gate_offset $w $l] [route $gateRoute $net] $net
        }
        set x [expr {$x + $nf * $finger + 0.3 + $::gap}]
    }
    set x [expr {$x - $::gap}]
    lappend ::outline $x
    return $x
}

# A port is led on its track to x, or else labelled at the westmost via
# of its track.
proc port {name index channel {x ""}} {
    if {$x eq ""} {
        set x [tcl::mathfunc::min {*}$::reached($channel,$name)]
    } else {
        reach $channel $name $x
    }
    set y $::track($channel,$name)
    set half [expr {$::wire / 2.0}]
    layout::pin $name $index m3 [snap [expr {$x - $half}]] [snap [expr {$y - $half}]] \
        [snap [expr {$x + $half}]] [snap [expr {$y + $half}]]
}

# ----------------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------------

set pmos sg13_lv_pmos
set nmos sg13_lv_nmos

# Hysteresis loads, one unit an island, between dummies. The N side units
# (XM10, XM11) and the P side units (XM12, XM13) sit at mirrored places and
# in mirrored orientation, so each diode and each cross-coupled group has
# its twin reflected about the middle of the row.
set loadDummy [list $pmos 0.5 1.0 {VDD VDD} {VDD}]
set loads [list $loadDummy]
foreach unit {11a 13a 10a 12a 11b 13b 10b 12b 11c 13c} slot {0 1 2 3 4 5 6 7 8 9} {
    switch [string range $unit 0 1] {
        10 { lassign {drain_n drain_n} drain gate }
        11 { lassign {drain_n drain_p} drain gate }
        12 { lassign {drain_p drain_p} drain gate }
        13 { lassign {drain_p drain_n} drain gate }
    }
    set columns [expr {$slot < 5 ? [list VDD $drain] : [list $drain VDD]}]
    lappend loads [list $pmos 0.5 1.0 $columns [list $gate]]
}
lappend loads $loadDummy

# summing node, buffers and switches on the PMOS side
set pullUps [list \
    [list $pmos 0.25 0.5 {VDD sink}    {drain_p}] \
    [list $pmos 0.6  0.5 {VDD sum}     {drain_n}] \
    [list $pmos 0.15 0.5 {VDD sum}     {EN}] \
    [list $pmos 0.15 0.5 {VDD buffer1} {sum}] \
    [list $pmos 0.15 0.5 {VDD buffer2} {buffer1}] \
    [list $pmos 0.3  0.5 {VDD OUT}     {buffer2}] \
    [list $pmos 0.15 0.5 {VDD disable} {EN}]]

# Input pair XM8 XM9 XM9 XM8 on one diffusion, sharing the tail columns,
# between dummy islands.
set pairDummy [list $nmos 1.0 2.0 {VSS VSS} {VSS}]
set pair [list $pairDummy \
    [list $nmos 1.0 2.0 {drain_n tail drain_p tail drain_n} {INN INP INP INN}] \
    $pairDummy]

# bias diode XM4 beside the tail XM6, in the same orientation
set mirrors [list \
    [list $nmos 1.0 8.0 {VSS mirror} {mirror}] \
    [list $nmos 1.0 8.0 {foot tail}  {mirror}]]

# Summing sink and buffer pull-downs sit under their pull-ups, the
# limits and the enable switches further east.
set pullDowns [list \
    [list $nmos 0.15 0.13 {sink VSS}       {sink}] \
    [list $nmos 0.15 0.13 {sum VSS}        {sink}] \
    [list $nmos 0.15 0.5  {buffer1 limit1} {sum}] \
    [list $nmos 0.15 0.13 {buffer1 VSS}    {disable}] \
    [list $nmos 0.15 0.13 {buffer2 limit2} {buffer1}] \
    [list $nmos 0.15 0.13 {OUT limit3}     {buffer2}] \
    [list $nmos 0.15 0.13 {OUT VSS}        {disable}] \
    [list $nmos 4.0  0.5  {limit3 VSS}     {mirror}] \
    [list $nmos 1.0  2.0  {limit2 VSS}     {mirror}] \
    [list $nmos 0.5  4.0  {limit1 VSS}     {mirror}] \
    [list $nmos 0.5  0.13 {foot VSS}       {EN}] \
    [list $nmos 0.15 0.13 {disable VSS}    {EN}] \
    [list $nmos 0.15 0.13 {mirror VSS}     {disable}] \
    [list $nmos 0.15 0.13 {IBIAS mirror}   {EN}]]

# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------

layout::build comparator {

    # Rows and channels, top to bottom. Each gap between two rows holds
    # the tracks reached from the row above, then those reached from the
    # row below. The pull-ups stand over the NMOS row, so that the summing
    # node and the buffers stay short. Quiet nets run between switching
    # ones, and a dash leaves a track free beside a latch node.
    set yVdd    0.0
    set yTapTop [expr {$yVdd - $pitch}]
    set yA      [expr {$yTapTop - 1.0 - [gate_offset 0.5 1.0] - 0.22}]
    set yLast   [tracks A [expr {$yA - [gate_offset 0.5 1.0] - 0.5 - $margin}] \
                    {drain_n - drain_p}]
    set yB      [expr {$yLast - $margin - 1.0}]
    set yTapB   [expr {$yB - [gate_offset 1.0 2.0] - 1.0}]
    set yLast   [tracks B [expr {$yTapB - $pitch}] \
                    {drain_n - VSS - drain_p mirror INN foot INP tail}]
    set yLast   [tracks PU [expr {$yLast - $pitch}] \
                    {drain_n - drain_p buffer1 EN sum buffer2}]
    set yP      [expr {$yLast - $margin - [gate_offset 0.6 0.5] - 0.5}]
    set yTapP   [expr {$yP - [gate_offset 0.6 0.5] - 0.9}]
    set yLast   [tracks PD [expr {$yTapP - $pitch}] \
                    {sum VDD buffer1 disable buffer2 sink OUT}]
    set yLast   [tracks CU [expr {$yLast - $pitch}] \
                    {sink EN sum mirror buffer1 disable buffer2}]
    set yC      [expr {$yLast - $margin - [gate_offset 4.0 0.5] - 0.5}]
    set yTapC   [expr {$yC - [gate_offset 4.0 0.5] - 0.75}]
    set yLast   [tracks C [expr {$yTapC - $pitch}] \
                    {sum VSS buffer1 disable sink mirror buffer2 foot OUT \
                     IBIAS limit1 limit2 limit3}]

    set track(top,VDD) $yVdd
    set tie(top,VDD)   $yTapTop
    set tie(B,VSS)     $yTapB
    set tie(PD,VDD)    $yTapP
    set tie(C,VSS)     $yTapC

    # ------------------------------------------------------------------------
    # Rows
    # ------------------------------------------------------------------------

    row 0.0 $yA $loads {VDD top * A} {VDD top * A}

    set xEnd [row 0.0 $yB $pair {* B} {* B}]
    row [expr {$xEnd + $groupGap}] $yB $mirrors {* B} {* B}

    row 0.0 $yP $pullUps {* PD} {* PU}
    row 0.0 $yC $pullDowns {* C} {* CU}

    # ------------------------------------------------------------------------
    # Links between channels
    # ------------------------------------------------------------------------

    set xWestEdge [expr {[tcl::mathfunc::min {*}$outline] - 1.0}]
    set xEastEdge [expr {[tcl::mathfunc::max {*}$outline] + 1.0}]

    foreach x [list $xWestEdge $xEastEdge] side {1 -1} {
        link VDD $x {top PD}
        link VSS [expr {$x + $side * $pitch}] {B C}
    }

    # Each signal link stands among the devices of its net, so that the
    # tracks of the summing node and the buffers stay a few um long.
    foreach {net x channels} {
        drain_p  0.6 {A B PU}
        sink     1.2 {PD CU C}
        drain_n  2.4 {A B PU}
        sum      3.0 {PU PD CU C}
        buffer1  5.4 {PU PD CU C}
        buffer2  7.8 {PU PD CU C}
        OUT      9.6 {PD C}
        disable 12.6 {PD CU C}
        EN      13.2 {PU CU}
        mirror  19.8 {B CU C}
        foot    24.0 {B C}
    } {
        link $net $x $channels
    }

    # ------------------------------------------------------------------------
    # Taps and wells
    # ------------------------------------------------------------------------

    set xTapWest [expr {$xWestEdge + 0.6}]
    set xTapEast [expr {$xEastEdge - 0.6}]
    tap nsd nsc $xTapWest $xTapEast $yTapTop
    tap psd psc $xTapWest $xTapEast $yTapB
    tap nsd nsc $xTapWest $xTapEast $yTapP
    tap psd psc $xTapWest $xTapEast $yTapC

    box_at nwell [expr {$xTapWest - 0.5}] [expr {$yTapTop + 0.7}] \
        [expr {$xTapEast + 0.5}] [expr {$yA - [gate_offset 0.5 1.0] - 0.7}]
    box_at nwell [expr {$xTapWest - 0.5}] [expr {$yP + [gate_offset 0.6 0.5] + 0.7}] \
        [expr {$xTapEast + 0.5}] [expr {$yTapP - 0.7}]

    # ------------------------------------------------------------------------
    # Ports
    # ------------------------------------------------------------------------

    # Every port but OUT is led to the west edge. OUT stays at its devices,
    # because a few fF of track already slow its edges.
    port INP   1 B   $xWestEdge
    port INN   2 B   $xWestEdge
    port EN    3 CU  $xWestEdge
    port IBIAS 4 C   $xWestEdge
    port OUT   5 C
    port VDD   6 top $xWestEdge
    port VSS   7 C   $xWestEdge

    check_segments
    draw_tracks
    draw_vias
}
