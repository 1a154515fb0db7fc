# ----------------------------------------------------------------------------
# common.tcl    Magic batch helpers shared by the cell scripts
# ----------------------------------------------------------------------------

namespace eval ::layout {
    variable outputDir build/layout
    if {[info exists ::env(LAYOUT_DIR)]} {
        set outputDir $::env(LAYOUT_DIR)
    }
}

# ----------------------------------------------------------------------------
# Drawing
# ----------------------------------------------------------------------------

proc ::layout::rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# The label covers the whole rectangle, so the port stays on its metal.
proc ::layout::pin {name index layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    select area label
    ::magic::port make $index
    select clear
}

# A kit cap_cmim centred on the origin of the edit cell. Returns the bottom
# plate (Metal5), which is the instance's bounding box, as x1 y1 x2 y2 in um.
# gencell_makecell skips the generator's own check, which stops a cap_cmim at
# 30 um a side. The kit's rule MIM.g allows 5625 um2 a device, and that
# bound is checked here instead.
proc ::layout::mim {width length} {
    if {$width * $length > 5625.0} {
        error "a $width x $length um MIM exceeds 5625 um2 (MIM.g)"
    }
    set device [magic::gencell_makecell sg13g2::cap_cmim \
        w $width l $length doports 0 guard 0]
    box values 0 0 0 0
    set instance [getcell $device child 0 0 parent 0 0]
    select clear
    select cell $instance
    set plate [box values]
    select clear
    return $plate
}

# A MIM capacitor cell: PLUS on the top plate, led out east on TopMetal1,
# and MINUS on the bottom plate, led out west on Metal5.
proc ::layout::mim_cell {width length leadWidth leadLength} {
    lassign [mim $width $length] x1 y1 x2 y2
    set half [expr {$leadWidth / 2.0}]

    # top plate lead
    set start [expr {$width / 2.0 - 1.0}]
    set end   [expr {$x2 + $leadLength}]
    pin PLUS 1 m6 $start -$half $end $half

    # bottom plate lead
    set start [expr {$x1 - $leadLength}]
    set end   [expr {$x1 + 1.0}]
    pin MINUS 2 m5 $start -$half $end $half
}

# ----------------------------------------------------------------------------
# Rows, tracks and vias of the transistor cells
# ----------------------------------------------------------------------------

# These read the cell script's globals: wire, pitch and gap for sizes, and
# vias, segments, outline, track, reached and tie, which they fill. mos_row
# calls the cell's own half_height.

# west and east ends of every row
set outline {}

# Vias are painted last, so that no later wire paints over a cut.
set vias {}

# Every M2 and M4 segment is kept with its net, so that a short between two
# of them stops the build instead of reaching LVS. The clearance is the
# wire plus the 0.21 um Metal2 space, less 1 nm for the rounding of snapped
# coordinates, so that a space of exactly 0.21 um passes.
set segments {}

proc check_segments {} {
    set clear [expr {$::wire + 0.21 - 0.001}]
    set count [llength $::segments]
    for {set i 0} {$i < $count} {incr i} {
        lassign [lindex $::segments $i] layer x y1 y2 net
        for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
            lassign [lindex $::segments $j] otherLayer otherX otherY1 otherY2 otherNet
            if {$layer ne $otherLayer || $net eq $otherNet} continue
            if {abs($x - $otherX) < $clear && $y1 < $otherY2 + $clear && $otherY1 < $y2 + $clear} {
                error "$layer of $net at x = $x runs into $otherNet at x = $otherX"
            }
        }
    }
}

proc snap {value} {
    format %.3f [expr {round($value * 200.0) / 200.0}]
}

proc box_at {layer x1 y1 x2 y2} {
    layout::rect $layer [snap [expr {min($x1, $x2)}]] [snap [expr {min($y1, $y2)}]] \
        [snap [expr {max($x1, $x2)}]] [snap [expr {max($y1, $y2)}]]
}

proc pad {layer x y} {
    lappend ::vias [list $layer $x $y]
}

proc draw_vias {} {
    set half [expr {$::wire / 2.0}]
    foreach via $::vias {
        lassign $via layer x y
        box_at $layer [expr {$x - $half}] [expr {$y - $half}] \
            [expr {$x + $half}] [expr {$y + $half}]
    }
}

proc vwire {layer x y1 y2 net} {
    set half [expr {$::wire / 2.0}]
    box_at $layer [expr {$x - $half}] [expr {min($y1, $y2) - $half}] \
        [expr {$x + $half}] [expr {max($y1, $y2) + $half}]
    lappend ::segments [list $layer $x [expr {min($y1, $y2)}] [expr {max($y1, $y2)}] $net]
}

proc hwire {layer y x1 x2} {
    set half [expr {$::wire / 2.0}]
    box_at $layer [expr {min($x1, $x2) - $half}] [expr {$y - $half}] \
        [expr {max($x1, $x2) + $half}] [expr {$y + $half}]
}

# Fingers carry their own gate contacts and no gate ring, so each gate is
# wired to its own net. Bottom 0 leaves out the bottom contact row.
proc mos {device w l nf bottom} {
    magic::gencell_makecell sg13g2::$device w $w l $l nf $nf m 1 \
        guard 0 gate_ring 0 conn_gates 0 viagate 0 topc 1 botc $bottom doports 0
}

proc place {cell x y {orient 0}} {
    box values 0 0 0 0
    getcell $cell $orient child 0 0 parent [snap $x]um [snap $y]um
}

# A row of diffusion islands, each of nf fingers, centred on x0. Returns the
# x of every source or drain column and of every gate, left to right.
proc mos_row {device w l islands x0 y {bottom 1}} {
    set fingerPitch [expr {$l + 0.38}]
    set left [expr {$x0 - [row_width $l $islands] / 2.0}]
    set columns {}
    set gates {}
    lappend ::outline $left [expr {$left + [row_width $l $islands]}]
    foreach nf $islands {
        set center [expr {$left + 0.15 + $nf * $fingerPitch / 2.0}]
        set instance [place [mos $device $w $l $nf $bottom] $center $y]

        # The generator centres a device on its outline, so one without
        # bottom contacts lands low. Its top contact row fixes the shift.
        select cell $instance
        set shift [expr {$y + [half_height $w] - [lindex [box values] 3]}]
        if {$shift > 0.001} {
            move n [snap $shift]um
        } elseif {$shift < -0.001} {
            move s [snap [expr {-$shift}]]um
        }
        select clear
        for {set k 0} {$k <= $nf} {incr k} {
            lappend columns [expr {$center + ($k - $nf / 2.0) * $fingerPitch}]
        }
        for {set k 0} {$k < $nf} {incr k} {
            lappend gates [expr {$center + ($k + 0.5 - $nf / 2.0) * $fingerPitch}]
        }
        set left [expr {$left + $nf * $fingerPitch + 0.3 + $::gap}]
    }
    return [list $columns $gates]
}

# Horizontal Metal3 tracks run in the channels between rows. Metal2 stubs
# rise from the devices to them, and Metal4 links join one net's tracks
# across rows.
proc tracks {channel yFirst nets} {
    set y $yFirst
    foreach net $nets {
        set ::track($channel,$net) $y
        set y [expr {$y - $::pitch}]
    }
    return [expr {$y + $::pitch}]
}

proc reach {channel net x} {
    lappend ::reached($channel,$net) $x
}

# A supply stub that crosses its tap strip on the way to the track is
# tied to the strip there.
proc tie {x channel net yFrom} {
    if {![info exists ::tie($channel,$net)]} return
    set yTap $::tie($channel,$net)
    if {($yTap - $yFrom) * ($yTap - $::track($channel,$net)) < 0} {
        pad via1 $x $yTap
    }
}

# source or drain column to its track
proc column {x yRow channel net} {
    set yTrack $::track($channel,$net)
    vwire m2 $x $yRow $yTrack $net
    pad via2 $x $yTrack
    tie $x $channel $net $yRow
    reach $channel $net $x
}

# gate contact to its track
proc gate {x yPad channel net} {
    set yTrack $::track($channel,$net)
    pad via1 $x $yPad
    vwire m2 $x $yPad $yTrack $net
    pad via2 $x $yTrack
    tie $x $channel $net $yPad
    reach $channel $net $x
}

# Metal1 across the gate contacts of fingers first to last
proc gate_bus {gates first last yPad} {
    box_at m1 [lindex $gates $first] [expr {$yPad - 0.08}] \
        [lindex $gates $last] [expr {$yPad + 0.08}]
}

proc row_width {l islands} {
    set width [expr {$::gap * ([llength $islands] - 1)}]
    foreach nf $islands {
        set width [expr {$width + $nf * ($l + 0.38) + 0.3}]
    }
    return $width
}

proc link {net x channels} {
    set ys {}
    foreach channel $channels {
        set y $::track($channel,$net)
        pad via3 $x $y
        reach $channel $net $x
        lappend ys $y
    }
    set ys [lsort -real $ys]
    vwire m4 $x [lindex $ys 0] [lindex $ys end] $net
}

# A track that only joins a stub to a link on top of it is stretched to
# the minimum Metal3 area.
proc draw_tracks {} {
    foreach key [array names ::reached] {
        set xs [lsort -real $::reached($key)]
        set x1 [lindex $xs 0]
        set x2 [lindex $xs end]
        if {$x2 - $x1 < 0.3} {
            set x1 [expr {$x1 - 0.15}]
            set x2 [expr {$x2 + 0.15}]
        }
        hwire m3 $::track($key) $x1 $x2
    }
}

# The label sits on the track between its two westmost vias.
proc port {name index channel} {
    set xs [lsort -real $::reached($channel,$name)]
    set x [expr {([lindex $xs 0] + [lindex $xs 1]) / 2.0}]
    set y $::track($channel,$name)
    set half [expr {$::wire / 2.0}]
    layout::pin $name $index m3 [snap [expr {$x - 0.1}]] [snap [expr {$y - $half}]] \
        [snap [expr {$x + 0.1}]] [snap [expr {$y + $half}]]
}

# Tap strip of one contact row along x1 to x2
proc tap {diffusion contact x1 x2 y} {
    box_at $diffusion [expr {$x1 - 0.07}] [expr {$y - 0.15}] \
        [expr {$x2 + 0.07}] [expr {$y + 0.15}]
    box_at m1 [expr {$x1 - 0.05}] [expr {$y - 0.08}] \
        [expr {$x2 + 0.05}] [expr {$y + 0.08}]
    box_at $contact $x1 [expr {$y - 0.08}] $x2 [expr {$y + 0.08}]
}

# ----------------------------------------------------------------------------
# Cell build and GDS output
# ----------------------------------------------------------------------------

# Draws cell with body and writes cell.gds into LAYOUT_DIR (build/layout). Magic exits 0 on an
# uncaught script error, so every error is caught here and turned into exit 1.
proc ::layout::build {cell body} {
    variable outputDir
    if {[catch {
        units microns
        cellname rename (UNNAMED) $cell
        load $cell
        uplevel #0 $body
        select top cell
        file mkdir $outputDir
        set path [file join $outputDir $cell.gds]
        file delete -force $path
        gds write $path
        if {![file exists $path] || [file size $path] == 0} {
            error "Magic wrote no $path"
        }
        puts "layout: $cell written to $path"
    } message]} {
        puts stderr "layout: $cell failed: $message\n$::errorInfo"
        exit 1
    }
    quit -noprompt
}
