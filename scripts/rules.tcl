# ----------------------------------------------------------------------------
# rules.tcl    latch-up and wide-line spacing check
# ----------------------------------------------------------------------------
#
# Usage: tclsh scripts/rules.tcl FILE ...
#
# FILE is a GDS file (top cell flattened) or a shape file of the tests. The
# exit status is 0 when every rule holds, 1 on a violation and 2 on a file
# that cannot be read.
#
# What is not handled, and fails with a message instead of being skipped:
#   - polygons, boxes and paths that are not Manhattan, round path ends
#   - references with a magnification other than 1, an angle that is not a
#     multiple of 90 degrees, or absolute magnification or angle
#   - array steps and path half-widths that are no whole number of
#     database units
#   - several top cells, a missing or recursive cell reference, unknown or
#     truncated records
# Shapes on layers that no rule reads are parsed but not converted. Texts,
# nodes and properties carry no geometry and are passed over.

package require Tcl 8.6
package provide neeso::rules 1.0

namespace eval ::neeso::rules {
    namespace export read_gds read_shapes read_layout check_layout region combine \
        rects grow shrink wide pieces edges spacing farthest

    # Layers, rule texts and values are those of the kit's KLayout DRC deck,
    # SG13G2 layout rules 5.16 (Metal1), 5.17 (Metal(n)), 5.25 (TopMetal2)
    # and 7.2 (Latch-up).
    variable layers {
        Activ        1/0
        Cont         6/0
        nSD.block    7/21
        Metal1       8/0
        Metal2       10/0
        pSD          14/0
        IND          27/0
        Metal3       30/0
        NWell        31/0
        PWell.block  46/21
        Metal4       50/0
        Metal5       67/0
        TopMetal2    134/0
    }

    # Spacing beside a wide line: rule, layer, minimum space, width that a
    # line must exceed, parallel run that must be exceeded (um).
    #   M1.e   Min. space of Metal1 lines if at least one line is wider than
    #          0.3 um and the parallel run is more than 1.0 um: 0.22 um
    #   M1.f   the same above 10.0 um width and 10.0 um run: 0.60 um
    #   Mn.e   Min. space of Metal(n) lines if at least one line is wider than
    #          0.39 um and the parallel run is more than 1.0 um: 0.24 um
    #   Mn.f   the same above 10.0 um width and 10.0 um run: 0.60 um
    #   TM2.bR Min. space of TopMetal2 lines if at least one line is wider
    #          than 5.0 um and the parallel run is more than 50.0 um: 5.00 um,
    #          not checked within IND
    variable spacingRules {
        M1.e    Metal1     0.22   0.30   1.0
        M1.f    Metal1     0.60  10.0   10.0
        M2.e    Metal2     0.24   0.39   1.0
        M2.f    Metal2     0.60  10.0   10.0
        M3.e    Metal3     0.24   0.39   1.0
        M3.f    Metal3     0.60  10.0   10.0
        M4.e    Metal4     0.24   0.39   1.0
        M4.f    Metal4     0.60  10.0   10.0
        M5.e    Metal5     0.24   0.39   1.0
        M5.f    Metal5     0.60  10.0   10.0
        TM2.bR  TopMetal2  5.00   5.0   50.0
    }

    # LU.b  Max. space from any portion of N+Activ inside PWell to a
    #       pSD-PWell tie: 20.00 um
    # The kit takes N+Activ as Activ outside pSD and nSD.block, PWell as the
    # chip outside NWell and PWell.block, and a tie as Activ inside pSD and
    # PWell. Here a tie must also hold a contact, and the distance is the
    # exact Euclidean one from every point, where the kit grows the ties by
    # octagons and keeps any N+ shape that touches them. The kit also cuts
    # PWell along the outline of DigiSub, which is not read here.
    variable tieDistance 20.0

    # The farthest N+ point is found to within this many database units.
    variable tolerance 0.5
}

# ----------------------------------------------------------------------------
# Intervals: flat sorted lists {a1 b1 a2 b2 ...}, disjoint and not touching
# ----------------------------------------------------------------------------

proc ::neeso::rules::IntervalUnion {pairs} {
    set sorted [lsort -integer -index 0 $pairs]
    set result {}
    set start ""
    foreach pair $sorted {
        lassign $pair a b
        if {$a >= $b} continue
        if {$start eq ""} {
            set start $a
            set end $b
        } elseif {$a <= $end} {
            if {$b > $end} {
                set end $b
            }
        } else {
            lappend result $start $end
            set start $a
            set end $b
        }
    }
    if {$start ne ""} {
        lappend result $start $end
    }
    return $result
}

# op is and, or or not (first without second)
proc ::neeso::rules::IntervalCombine {first second op} {
    set points [lsort -integer -unique [concat $first $second]]
    set result {}
    set ia 0
    set ib 0
    set na [llength $first]
    set nb [llength $second]
    foreach p0 [lrange $points 0 end-1] p1 [lrange $points 1 end] {
        while {$ia < $na && [lindex $first $ia+1] <= $p0} {
            incr ia 2
        }
        while {$ib < $nb && [lindex $second $ib+1] <= $p0} {
            incr ib 2
        }
        set inA [expr {$ia < $na && [lindex $first $ia] <= $p0}]
        set inB [expr {$ib < $nb && [lindex $second $ib] <= $p0}]
        switch -- $op {
            and { set keep [expr {$inA && $inB}] }
            or  { set keep [expr {$inA || $inB}] }
            not { set keep [expr {$inA && !$inB}] }
            default { error "unknown interval operation $op" }
        }
        if {!$keep} continue
        if {[llength $result] > 0 && [lindex $result end] == $p0} {
            lset result end $p1
        } else {
            lappend result $p0 $p1
        }
    }
    return $result
}

proc ::neeso::rules::LongestPiece {intervals} {
    set longest 0
    foreach {a b} $intervals {
        if {$b - $a > $longest} {
            set longest [expr {$b - $a}]
        }
    }
    return $longest
}

# ----------------------------------------------------------------------------
# Regions: lists of slabs {y1 y2 intervals}, sorted in y, adjacent equal
# slabs merged. Coordinates are whole database units.
# ----------------------------------------------------------------------------

proc ::neeso::rules::Normalize {slabs} {
    set result {}
    foreach slab $slabs {
        lassign $slab y1 y2 intervals
        if {[llength $intervals] == 0} continue
        if {[llength $result] > 0} {
            lassign [lindex $result end] py1 py2 pintervals
            if {$py2 == $y1 && $pintervals eq $intervals} {
                lset result end [list $py1 $y2 $intervals]
                continue
            }
        }
        lappend result [list $y1 $y2 $intervals]
    }
    return $result
}

# Union of rectangles {x1 y1 x2 y2}
proc ::neeso::rules::region {rects} {
    set kept [lmap rect $rects {
        lassign $rect x1 y1 x2 y2
        if {$x1 >= $x2 || $y1 >= $y2} continue
        set rect
    }]
    set ys {}
    set starts [dict create]
    set index 0
    foreach rect $kept {
        lassign $rect x1 y1 x2 y2
        lappend ys $y1 $y2
        dict lappend starts $y1 $index
        incr index
    }
    set ys [lsort -integer -unique $ys]
    set active [dict create]
    set slabs {}
    foreach y0 [lrange $ys 0 end-1] y1 [lrange $ys 1 end] {
        if {[dict exists $starts $y0]} {
            foreach i [dict get $starts $y0] {
                dict set active $i [lindex $kept $i]
            }
        }
        set pairs {}
        dict for {i rect} $active {
            if {[lindex $rect 3] <= $y0} {
                dict unset active $i
                continue
            }
            lappend pairs [list [lindex $rect 0] [lindex $rect 2]]
        }
        lappend slabs [list $y0 $y1 [IntervalUnion $pairs]]
    }
    return [Normalize $slabs]
}

proc ::neeso::rules::combine {first second op} {
    set ys {}
    foreach slab [concat $first $second] {
        lappend ys [lindex $slab 0] [lindex $slab 1]
    }
    set ys [lsort -integer -unique $ys]
    set ia 0
    set ib 0
    set na [llength $first]
    set nb [llength $second]
    set slabs {}
    foreach y0 [lrange $ys 0 end-1] y1 [lrange $ys 1 end] {
        while {$ia < $na && [lindex $first $ia 1] <= $y0} {
            incr ia
        }
        while {$ib < $nb && [lindex $second $ib 1] <= $y0} {
            incr ib
        }
        set a {}
        set b {}
        if {$ia < $na && [lindex $first $ia 0] <= $y0} {
            set a [lindex $first $ia 2]
        }
        if {$ib < $nb && [lindex $second $ib 0] <= $y0} {
            set b [lindex $second $ib 2]
        }
        lappend slabs [list $y0 $y1 [IntervalCombine $a $b $op]]
    }
    return [Normalize $slabs]
}

proc ::neeso::rules::rects {region} {
    set result {}
    foreach slab $region {
        lassign $slab y1 y2 intervals
        foreach {x1 x2} $intervals {
            lappend result [list $x1 $y1 $x2 $y2]
        }
    }
    return $result
}

proc ::neeso::rules::Bbox {region} {
    set x1 ""
    foreach slab $region {
        lassign $slab sy1 sy2 intervals
        set a [lindex $intervals 0]
        set b [lindex $intervals end]
        if {$x1 eq ""} {
            lassign [list $a $sy1 $b $sy2] x1 y1 x2 y2
        } else {
            if {$a < $x1} { set x1 $a }
            if {$b > $x2} { set x2 $b }
            set y2 $sy2
        }
    }
    if {$x1 eq ""} {
        return {}
    }
    return [list $x1 $y1 $x2 $y2]
}

proc ::neeso::rules::grow {region distance} {
    region [lmap rect [rects $region] {
        lassign $rect x1 y1 x2 y2
        list [expr {$x1 - $distance}] [expr {$y1 - $distance}] \
            [expr {$x2 + $distance}] [expr {$y2 + $distance}]
    }]
}

# Erosion by a square of half-side distance, through the grown complement
proc ::neeso::rules::shrink {region distance} {
    set box [Bbox $region]
    if {[llength $box] == 0} {
        return {}
    }
    lassign $box x1 y1 x2 y2
    set margin [expr {$distance + 1}]
    set frame [region [list [list [expr {$x1 - $margin}] [expr {$y1 - $margin}] \
        [expr {$x2 + $margin}] [expr {$y2 + $margin}]]]]
    set outside [combine $frame $region not]
    return [combine $region [grow $outside $distance] not]
}

# Parts of a region wider than twice half: opening by a square. A line of
# exactly twice half shrinks to nothing, so it is not wide.
proc ::neeso::rules::wide {region half} {
    grow [shrink $region $half] $half
}

# Connected pieces, as lists of rectangles. Pieces that meet only at a
# corner are separate.
proc ::neeso::rules::pieces {region} {
    set rects {}
    set slabOf {}
    set slabIndex 0
    foreach slab $region {
        lassign $slab y1 y2 intervals
        foreach {x1 x2} $intervals {
            lappend rects [list $x1 $y1 $x2 $y2]
            lappend slabOf $slabIndex
        }
        incr slabIndex
    }
    set count [llength $rects]
    set parent {}
    for {set i 0} {$i < $count} {incr i} {
        lappend parent $i
    }
    for {set i 0} {$i < $count} {incr i} {
        lassign [lindex $rects $i] ax1 ay1 ax2 ay2
        for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
            lassign [lindex $rects $j] bx1 by1 bx2 by2
            if {$by1 > $ay2} break
            if {$by1 != $ay2 || $bx1 >= $ax2 || $ax1 >= $bx2} continue
            set ri [Root parent $i]
            set rj [Root parent $j]
            if {$ri != $rj} {
                lset parent $rj $ri
            }
        }
    }
    set groups [dict create]
    for {set i 0} {$i < $count} {incr i} {
        dict lappend groups [Root parent $i] [lindex $rects $i]
    }
    return [dict values $groups]
}

proc ::neeso::rules::Root {parentName i} {
    upvar 1 $parentName parent
    while {[lindex $parent $i] != $i} {
        set i [lindex $parent $i]
    }
    return $i
}

proc ::neeso::rules::Overlaps {rectsA rectsB} {
    foreach a $rectsA {
        lassign $a ax1 ay1 ax2 ay2
        foreach b $rectsB {
            lassign $b bx1 by1 bx2 by2
            if {$ax1 < $bx2 && $bx1 < $ax2 && $ay1 < $by2 && $by1 < $ay2} {
                return 1
            }
        }
    }
    return 0
}

# Boundary edges by outward side (n s e w), each {coordinate low high}.
proc ::neeso::rules::edges {region} {
    set found [dict create n {} s {} e {} w {}]
    set count [llength $region]
    for {set k 0} {$k < $count} {incr k} {
        lassign [lindex $region $k] y1 y2 intervals
        foreach {x1 x2} $intervals {
            dict lappend found w [list $x1 $y1 $y2]
            dict lappend found e [list $x2 $y1 $y2]
        }
        set below {}
        if {$k > 0 && [lindex $region $k-1 1] == $y1} {
            set below [lindex $region $k-1 2]
        }
        foreach {a b} [IntervalCombine $intervals $below not] {
            dict lappend found s [list $y1 $a $b]
        }
        foreach {a b} [IntervalCombine $below $intervals not] {
            dict lappend found n [list $y1 $a $b]
        }
        if {$k == $count - 1 || [lindex $region $k+1 0] != $y2} {
            foreach {a b} $intervals {
                dict lappend found n [list $y2 $a $b]
            }
        }
    }
    dict for {side list} $found {
        dict set found $side [MergeEdges $list]
    }
    return $found
}

proc ::neeso::rules::MergeEdges {list} {
    set byCoordinate [dict create]
    foreach edge $list {
        lassign $edge c a b
        dict lappend byCoordinate $c [list $a $b]
    }
    set result {}
    foreach c [lsort -integer [dict keys $byCoordinate]] {
        foreach {a b} [IntervalUnion [dict get $byCoordinate $c]] {
            lappend result [list $c $a $b]
        }
    }
    return $result
}

# ----------------------------------------------------------------------------
# Spacing beside a wide line
# ----------------------------------------------------------------------------

# Every edge of the wide part looks outward at the facing edges of the
# layer, nearest first, and a nearer edge shields the part of a farther one
# behind it. A pair counts where the longest unshielded stretch that the two
# edges share exceeds run, so a jog in the neighbour ends a run. As in the
# kit's deck, the wide part's edges run on across a narrow stub, which is
# metal, not space. The kit's own shielding also drops pairs where both lines
# are wide, which are counted here.
# Returns a dict: count (pieces of the gaps under limit), worst (smallest gap
# of a counted pair, or "").
proc ::neeso::rules::spacing {metal wideSource limit width run} {
    if {$width % 2} {
        error "line width $width is odd, half of it is off the grid"
    }
    set metalEdges [edges $metal]
    set wideEdges [edges [wide $wideSource [expr {$width / 2}]]]
    set facing {n s s n e w w e}
    set markers {}
    set worst ""
    foreach side {n s e w} {
        set sign [expr {$side in {n e} ? 1 : -1}]
        set candidates [dict get $metalEdges [dict get $facing $side]]
        foreach edge [dict get $wideEdges $side] {
            lassign $edge c a b
            set near {}
            foreach other $candidates {
                lassign $other oc oa ob
                set gap [expr {$sign * ($oc - $c)}]
                if {$gap <= 0 || $oa >= $b || $a >= $ob} continue
                lappend near [list $gap $oa $ob]
            }
            set open [list $a $b]
            foreach other [lsort -integer -index 0 $near] {
                lassign $other gap oa ob
                set seen [IntervalCombine $open [list $oa $ob] and]
                if {[llength $seen] == 0} continue
                set open [IntervalCombine $open [list $oa $ob] not]
                set longest [LongestPiece $seen]
                if {$longest > $run} {
                    if {$worst eq "" || $gap < $worst} {
                        set worst $gap
                    }
                    if {$gap < $limit} {
                        set low [expr {min($c, $c + $sign * $gap)}]
                        set high [expr {max($c, $c + $sign * $gap)}]
                        foreach {p q} $seen {
                            if {$q - $p <= $run} continue
                            if {$side in {n s}} {
                                lappend markers [list $p $low $q $high]
                            } else {
                                lappend markers [list $low $p $high $q]
                            }
                        }
                    }
                }
                if {[llength $open] == 0} break
            }
        }
    }
    set count [llength [pieces [region $markers]]]
    return [dict create count $count worst $worst]
}

# ----------------------------------------------------------------------------
# Latch-up: N+ active to the nearest substrate tie
# ----------------------------------------------------------------------------

proc ::neeso::rules::RectDistance {x y rect} {
    lassign $rect x1 y1 x2 y2
    set dx [expr {$x < $x1 ? $x1 - $x : ($x > $x2 ? $x - $x2 : 0)}]
    set dy [expr {$y < $y1 ? $y1 - $y : ($y > $y2 ? $y - $y2 : 0)}]
    return [expr {hypot($dx, $dy)}]
}

proc ::neeso::rules::TieDistance {x y ties} {
    set best Inf
    foreach tie $ties {
        set d [RectDistance $x $y $tie]
        if {$d < $best} {
            set best $d
        }
    }
    return $best
}

# Largest distance from any point of the rectangles to the nearest tie, by
# branch and bound: a box's farthest point from one tie is a corner, so the
# smallest over ties of the corner maximum bounds the box from above.
proc ::neeso::rules::farthest {rects ties tolerance} {
    if {[llength $ties] == 0} {
        return Inf
    }
    set best 0.0
    set queue $rects
    while {[llength $queue] > 0} {
        set box [lindex $queue end]
        set queue [lrange $queue 0 end-1]
        lassign $box x1 y1 x2 y2
        set corners [list $x1 $y1 $x2 $y1 $x1 $y2 $x2 $y2]
        set lower 0.0
        foreach {x y} $corners {
            set d [TieDistance $x $y $ties]
            if {$d > $lower} {
                set lower $d
            }
        }
        if {$lower > $best} {
            set best $lower
        }
        set upper Inf
        foreach tie $ties {
            set reach 0.0
            foreach {x y} $corners {
                set d [RectDistance $x $y $tie]
                if {$d > $reach} {
                    set reach $d
                }
            }
            if {$reach < $upper} {
                set upper $reach
            }
        }
        if {$upper <= $best + $tolerance} continue
        if {$x2 - $x1 >= $y2 - $y1} {
            set xm [expr {($x1 + $x2) / 2.0}]
            lappend queue [list $x1 $y1 $xm $y2] [list $xm $y1 $x2 $y2]
        } else {
            set ym [expr {($y1 + $y2) / 2.0}]
            lappend queue [list $x1 $y1 $x2 $ym] [list $x1 $ym $x2 $y2]
        }
    }
    return $best
}

# ----------------------------------------------------------------------------
# Checks of one layout
# ----------------------------------------------------------------------------

proc ::neeso::rules::Layer {layout name} {
    variable layers
    set key [dict get $layers $name]
    if {[dict exists $layout shapes $key]} {
        return [region [dict get $layout shapes $key]]
    }
    return {}
}

# A limit in um as whole database units
proc ::neeso::rules::Units {layout microns} {
    set value [expr {$microns * 1e-6 / [dict get $layout dbu]}]
    set whole [expr {round($value)}]
    if {abs($value - $whole) > 1e-6} {
        error "$microns um is no whole number of database units"
    }
    return $whole
}

# Returns a list of dicts: rule, violations, worst (um or ""), limit (um),
# note.
proc ::neeso::rules::check_layout {layout} {
    variable spacingRules
    variable tieDistance
    variable tolerance
    set dbuMicrons [expr {[dict get $layout dbu] * 1e6}]
    set results {}

    # LU.b
    set activ [Layer $layout Activ]
    set outsideWell [combine [Layer $layout NWell] [Layer $layout PWell.block] or]
    set plus [combine [Layer $layout pSD] [Layer $layout nSD.block] or]
    set nActive [combine [combine $activ $plus not] $outsideWell not]
    set pActive [combine [combine $activ [Layer $layout pSD] and] $outsideWell not]
    set contacts [rects [Layer $layout Cont]]
    set ties {}
    foreach piece [pieces $pActive] {
        if {[Overlaps $piece $contacts]} {
            lappend ties {*}$piece
        }
    }
    set limit [Units $layout $tieDistance]
    set violations 0
    set worst ""
    set note ""
    set nPieces [pieces $nActive]
    if {[llength $nPieces] == 0} {
        set note "no N+ active outside NWell"
    } elseif {[llength $ties] == 0} {
        set violations [llength $nPieces]
        set worst Inf
        set note "no substrate tie with a contact"
    } else {
        foreach piece $nPieces {
            set distance [farthest $piece $ties $tolerance]
            if {$worst eq "" || $distance > $worst} {
                set worst $distance
            }
            if {$distance > $limit} {
                incr violations
            }
        }
        set worst [expr {$worst * $dbuMicrons}]
    }
    lappend results [dict create rule LU.b violations $violations worst $worst \
        limit $tieDistance note $note]

    # spacing beside wide lines
    set exempt [Layer $layout IND]
    foreach {rule layer space width run} $spacingRules {
        set metal [Layer $layout $layer]
        set source $metal
        if {$rule eq "TM2.bR"} {
            set source [combine $metal $exempt not]
        }
        set found [spacing $metal $source [Units $layout $space] \
            [Units $layout $width] [Units $layout $run]]
        set worst [dict get $found worst]
        set note ""
        if {[llength $metal] == 0} {
            set note "no $layer"
        } elseif {$worst eq ""} {
            set note "no line wider than $width um with a run over $run um beside it"
        } else {
            set worst [expr {$worst * $dbuMicrons}]
        }
        lappend results [dict create rule $rule violations [dict get $found count] \
            worst $worst limit $space note $note]
    }
    return $results
}

# ----------------------------------------------------------------------------
# GDS reader
# ----------------------------------------------------------------------------

proc ::neeso::rules::GdsReal {bytes} {
    binary scan $bytes Wu word
    set sign [expr {($word >> 63) & 1}]
    set exponent [expr {(($word >> 56) & 0x7f) - 64}]
    set mantissa [expr {$word & 0x00ffffffffffffff}]
    set value [expr {$mantissa / pow(2, 56) * pow(16, $exponent)}]
    return [expr {$sign ? -$value : $value}]
}

# Rectangles of a Manhattan polygon, given as a flat closed or open list of
# points, by the even-odd rule.
proc ::neeso::rules::PolygonRects {points where} {
    if {[lindex $points 0] == [lindex $points end-1] &&
        [lindex $points 1] == [lindex $points end]} {
        set points [lrange $points 0 end-2]
    }
    set count [expr {[llength $points] / 2}]
    if {$count < 4} {
        error "$where: polygon with fewer than four corners"
    }
    set verticals {}
    set ys {}
    for {set i 0} {$i < $count} {incr i} {
        set j [expr {($i + 1) % $count}]
        lassign [lrange $points [expr {2 * $i}] [expr {2 * $i + 1}]] xa ya
        lassign [lrange $points [expr {2 * $j}] [expr {2 * $j + 1}]] xb yb
        if {$xa != $xb && $ya != $yb} {
            error "$where: polygon edge ($xa,$ya) to ($xb,$yb) is not Manhattan"
        }
        lappend ys $ya
        if {$xa == $xb && $ya != $yb} {
            lappend verticals [list $xa [expr {min($ya, $yb)}] [expr {max($ya, $yb)}]]
        }
    }
    set ys [lsort -integer -unique $ys]
    set result {}
    foreach y0 [lrange $ys 0 end-1] y1 [lrange $ys 1 end] {
        set xs {}
        foreach edge $verticals {
            lassign $edge x low high
            if {$low <= $y0 && $high >= $y1} {
                lappend xs $x
            }
        }
        if {[llength $xs] % 2} {
            error "$where: polygon does not close"
        }
        foreach {xa xb} [lsort -integer $xs] {
            if {$xa < $xb} {
                lappend result [list $xa $y0 $xb $y1]
            }
        }
    }
    return $result
}

# Rectangles of a Manhattan path: each segment grown by half the width, and
# by half the width past inner corners and extended ends.
proc ::neeso::rules::PathRects {points width type begin end where} {
    set width [expr {abs($width)}]
    if {$width == 0} {
        return {}
    }
    if {$width % 2} {
        error "$where: path width $width is odd, half of it is off the grid"
    }
    set half [expr {$width / 2}]
    switch -- $type {
        0 { lassign {0 0} begin end }
        2 { lassign [list $half $half] begin end }
        4 {}
        default { error "$where: path type $type is not handled" }
    }
    set clean {}
    foreach {x y} $points {
        if {[llength $clean] >= 2 && [lindex $clean end-1] == $x && [lindex $clean end] == $y} {
            continue
        }
        lappend clean $x $y
    }
    set segments [expr {[llength $clean] / 2 - 1}]
    if {$segments < 1} {
        error "$where: path with a single point"
    }
    set result {}
    for {set k 0} {$k < $segments} {incr k} {
        lassign [lrange $clean [expr {2 * $k}] [expr {2 * $k + 3}]] xa ya xb yb
        if {$xa != $xb && $ya != $yb} {
            error "$where: path segment ($xa,$ya) to ($xb,$yb) is not Manhattan"
        }
        set startExtension [expr {$k == 0 ? $begin : $half}]
        set endExtension [expr {$k == $segments - 1 ? $end : $half}]
        if {$ya == $yb} {
            set direction [expr {$xb > $xa ? 1 : -1}]
            set x1 [expr {$xa - $direction * $startExtension}]
            set x2 [expr {$xb + $direction * $endExtension}]
            lappend result [list [expr {min($x1, $x2)}] [expr {$ya - $half}] \
                [expr {max($x1, $x2)}] [expr {$ya + $half}]]
        } else {
            set direction [expr {$yb > $ya ? 1 : -1}]
            set y1 [expr {$ya - $direction * $startExtension}]
            set y2 [expr {$yb + $direction * $endExtension}]
            lappend result [list [expr {$xa - $half}] [expr {min($y1, $y2)}] \
                [expr {$xa + $half}] [expr {max($y1, $y2)}]]
        }
    }
    return $result
}

# Reads a GDS file. Returns a dict: dbu (metres), structures (name -> dict
# shapes (layer/datatype -> rects), references (list of {name mirror angle
# dx dy})). Only the layers listed in wanted are converted.
proc ::neeso::rules::ParseGds {path wanted} {
    if {![file readable $path]} {
        error "$path cannot be read"
    }
    set channel [open $path rb]
    set data [read $channel]
    close $channel
    set size [string length $data]

    set names {
        0x00 HEADER 0x01 BGNLIB 0x02 LIBNAME 0x03 UNITS 0x04 ENDLIB 0x05 BGNSTR
        0x06 STRNAME 0x07 ENDSTR 0x08 BOUNDARY 0x09 PATH 0x0a SREF 0x0b AREF
        0x0c TEXT 0x0d LAYER 0x0e DATATYPE 0x0f WIDTH 0x10 XY 0x11 ENDEL
        0x12 SNAME 0x13 COLROW 0x15 NODE 0x16 TEXTTYPE 0x17 PRESENTATION
        0x19 STRING 0x1a STRANS 0x1b MAG 0x1c ANGLE 0x1f REFLIBS 0x20 FONTS
        0x21 PATHTYPE 0x22 GENERATIONS 0x23 ATTRTABLE 0x26 ELFLAGS 0x2a NODETYPE
        0x2b PROPATTR 0x2c PROPVALUE 0x2d BOX 0x2e BOXTYPE 0x2f PLEX
        0x30 BGNEXTN 0x31 ENDEXTN 0x36 FORMAT 0x37 MASK 0x38 ENDMASKS
        0x39 LIBDIRSIZE 0x3a SRFNAME 0x3b LIBSECUR
    }
    set recordName [dict create]
    foreach {code name} $names {
        dict set recordName [expr {$code}] $name
    }

    set dbu ""
    set structures [dict create]
    set structure ""
    set element ""
    set ended 0
    set position 0
    while {$position < $size} {
        if {$position + 4 > $size} {
            error "$path is truncated at byte $position"
        }
        binary scan $data @${position}Sucucu length type datatype
        if {$length < 4 || $length % 2} {
            error "$path has a record of length $length at byte $position"
        }
        if {$position + $length > $size} {
            error "$path is truncated inside a record at byte $position"
        }
        if {![dict exists $recordName $type]} {
            error [format "%s has an unknown record type 0x%02x at byte %d" $path $type $position]
        }
        set record [dict get $recordName $type]
        set payload [string range $data [expr {$position + 4}] [expr {$position + $length - 1}]]
        set where "$path byte $position"
        incr position $length

        switch -- $record {
            UNITS {
                if {[string length $payload] != 16} {
                    error "$where: UNITS record of [string length $payload] bytes"
                }
                set dbu [GdsReal [string range $payload 8 15]]
                if {$dbu <= 0} {
                    error "$where: database unit $dbu is not positive"
                }
            }
            ENDLIB {
                set ended 1
                break
            }
            BGNSTR {
                if {$structure ne ""} {
                    error "$where: BGNSTR inside a structure"
                }
                set structure <unnamed>
                set shapes [dict create]
                set references {}
            }
            STRNAME {
                set structure [string trimright $payload "\0"]
                if {[dict exists $structures $structure]} {
                    error "$where: structure $structure is defined twice"
                }
            }
            ENDSTR {
                if {$structure eq "" || $element ne ""} {
                    error "$where: ENDSTR out of place"
                }
                dict set structures $structure [dict create shapes $shapes references $references]
                set structure ""
            }
            BOUNDARY - PATH - SREF - AREF - TEXT - NODE - BOX {
                if {$structure eq "" || $element ne ""} {
                    error "$where: $record out of place"
                }
                set element [dict create kind $record where $where layer "" datatype 0 \
                    width 0 type 0 begin 0 end 0 xy {} name "" strans 0 mag 1.0 angle 0.0 \
                    columns 1 rows 1]
            }
            LAYER - DATATYPE - BOXTYPE - PATHTYPE {
                if {$element eq "" || [string length $payload] != 2} {
                    error "$where: $record out of place or of the wrong size"
                }
                binary scan $payload S value
                set key [dict get {LAYER layer DATATYPE datatype BOXTYPE datatype PATHTYPE type} $record]
                dict set element $key $value
            }
            WIDTH - BGNEXTN - ENDEXTN {
                if {$element eq "" || [string length $payload] != 4} {
                    error "$where: $record out of place or of the wrong size"
                }
                binary scan $payload I value
                dict set element [dict get {WIDTH width BGNEXTN begin ENDEXTN end} $record] $value
            }
            XY {
                if {$element eq "" || [string length $payload] % 8} {
                    error "$where: XY out of place or of the wrong size"
                }
                binary scan $payload I* values
                dict set element xy $values
            }
            SNAME {
                if {$element eq ""} {
                    error "$where: SNAME out of place"
                }
                dict set element name [string trimright $payload "\0"]
            }
            COLROW {
                if {$element eq "" || [string length $payload] != 4} {
                    error "$where: COLROW out of place or of the wrong size"
                }
                binary scan $payload SS columns rows
                dict set element columns $columns
                dict set element rows $rows
            }
            STRANS {
                if {$element eq "" || [string length $payload] != 2} {
                    error "$where: STRANS out of place or of the wrong size"
                }
                binary scan $payload Su value
                dict set element strans $value
            }
            MAG - ANGLE {
                if {$element eq "" || [string length $payload] != 8} {
                    error "$where: $record out of place or of the wrong size"
                }
                dict set element [string tolower $record] [GdsReal $payload]
            }
            ENDEL {
                if {$element eq ""} {
                    error "$where: ENDEL without an element"
                }
                GdsElement $element $wanted shapes references
                set element ""
            }
            default {
                # library header, texts and properties carry no geometry
            }
        }
    }
    if {!$ended} {
        error "$path ends without ENDLIB, so it is truncated"
    }
    if {$structure ne ""} {
        error "$path ends inside structure $structure"
    }
    if {$dbu eq ""} {
        error "$path has no UNITS record"
    }
    return [dict create dbu $dbu structures $structures]
}

proc ::neeso::rules::GdsElement {element wanted shapesName referencesName} {
    upvar 1 $shapesName shapes $referencesName references
    set kind [dict get $element kind]
    set where "[dict get $element where] ($kind)"
    set xy [dict get $element xy]
    switch -- $kind {
        BOUNDARY - BOX - PATH {
            set key "[dict get $element layer]/[dict get $element datatype]"
            if {[dict get $element layer] eq ""} {
                error "$where: no LAYER"
            }
            if {[llength $xy] < 2} {
                error "$where: no XY"
            }
            if {$key ni $wanted} {
                return
            }
            if {$kind eq "PATH"} {
                set found [PathRects $xy [dict get $element width] [dict get $element type] \
                    [dict get $element begin] [dict get $element end] $where]
            } else {
                set found [PolygonRects $xy $where]
            }
            dict lappend shapes $key {*}$found
        }
        SREF - AREF {
            if {[dict get $element name] eq ""} {
                error "$where: no SNAME"
            }
            set strans [dict get $element strans]
            if {$strans & 0x0006} {
                error "$where: absolute magnification or angle is not handled"
            }
            if {abs([dict get $element mag] - 1.0) > 1e-9} {
                error "$where: magnification [dict get $element mag] is not handled"
            }
            set angle [dict get $element angle]
            set quarter [expr {round($angle / 90.0)}]
            if {abs($angle - 90.0 * $quarter) > 1e-9} {
                error "$where: angle $angle is not a multiple of 90 degrees"
            }
            set angle [expr {(($quarter % 4) + 4) % 4 * 90}]
            set mirror [expr {($strans & 0x8000) ? 1 : 0}]
            set name [dict get $element name]
            if {$kind eq "SREF"} {
                if {[llength $xy] != 2} {
                    error "$where: SREF needs one point"
                }
                lappend references [list $name $mirror $angle {*}$xy]
                return
            }
            if {[llength $xy] != 6} {
                error "$where: AREF needs three points"
            }
            set columns [dict get $element columns]
            set rows [dict get $element rows]
            if {$columns < 1 || $rows < 1} {
                error "$where: AREF of $columns by $rows"
            }
            lassign $xy x0 y0 xc yc xr yr
            foreach {value count} [list [expr {$xc - $x0}] $columns [expr {$yc - $y0}] $columns \
                    [expr {$xr - $x0}] $rows [expr {$yr - $y0}] $rows] {
                if {$value % $count} {
                    error "$where: AREF step is no whole number of database units"
                }
            }
            set cx [expr {($xc - $x0) / $columns}]
            set cy [expr {($yc - $y0) / $columns}]
            set rx [expr {($xr - $x0) / $rows}]
            set ry [expr {($yr - $y0) / $rows}]
            for {set r 0} {$r < $rows} {incr r} {
                for {set c 0} {$c < $columns} {incr c} {
                    lappend references [list $name $mirror $angle \
                        [expr {$x0 + $c * $cx + $r * $rx}] [expr {$y0 + $c * $cy + $r * $ry}]]
                }
            }
        }
        default {
            # TEXT and NODE
        }
    }
}

# Mirror about x first, then rotate, then move, as GDS orders them
proc ::neeso::rules::Transform {rect mirror angle dx dy} {
    lassign $rect x1 y1 x2 y2
    set corners {}
    foreach {x y} [list $x1 $y1 $x2 $y2] {
        if {$mirror} {
            set y [expr {-$y}]
        }
        switch -- $angle {
            0   { set p [list $x $y] }
            90  { set p [list [expr {-$y}] $x] }
            180 { set p [list [expr {-$x}] [expr {-$y}]] }
            270 { set p [list $y [expr {-$x}]] }
        }
        lappend corners [expr {[lindex $p 0] + $dx}] [expr {[lindex $p 1] + $dy}]
    }
    lassign $corners ax ay bx by
    return [list [expr {min($ax, $bx)}] [expr {min($ay, $by)}] \
        [expr {max($ax, $bx)}] [expr {max($ay, $by)}]]
}

proc ::neeso::rules::Flatten {structures name cacheName stack} {
    upvar 1 $cacheName cache
    if {[dict exists $cache $name]} {
        return [dict get $cache $name]
    }
    if {$name in $stack} {
        error "cell $name references itself through [join $stack { -> }]"
    }
    if {![dict exists $structures $name]} {
        error "cell [lindex $stack end] references $name, which the file does not define"
    }
    set cell [dict get $structures $name]
    set shapes [dict get $cell shapes]
    foreach reference [dict get $cell references] {
        lassign $reference child mirror angle dx dy
        set inner [Flatten $structures $child cache [concat $stack [list $name]]]
        dict for {key list} $inner {
            foreach rect $list {
                dict lappend shapes $key [Transform $rect $mirror $angle $dx $dy]
            }
        }
    }
    dict set cache $name $shapes
    return $shapes
}

# Returns a layout dict: cell, dbu (metres), shapes (layer/datatype -> rects)
proc ::neeso::rules::read_gds {path {top ""}} {
    variable layers
    set parsed [ParseGds $path [dict values $layers]]
    set structures [dict get $parsed structures]
    if {[dict size $structures] == 0} {
        error "$path holds no cell"
    }
    if {$top eq ""} {
        set referenced {}
        dict for {name cell} $structures {
            foreach reference [dict get $cell references] {
                lappend referenced [lindex $reference 0]
            }
        }
        set tops [lmap name [dict keys $structures] {
            if {$name in $referenced} continue
            set name
        }]
        if {[llength $tops] != 1} {
            error "$path has [llength $tops] top cells ([join $tops {, }]), one is needed"
        }
        set top [lindex $tops 0]
    }
    set cache [dict create]
    set shapes [Flatten $structures $top cache {}]
    return [dict create cell $top dbu [dict get $parsed dbu] shapes $shapes]
}

# ----------------------------------------------------------------------------
# Shape files of the tests
# ----------------------------------------------------------------------------

# Lines: "cell NAME", then "rect LAYER x1 y1 x2 y2" or "poly LAYER x y x y
# ...", in um on a 1 nm grid, with LAYER a name above or n/d, and a closing
# "end". Comments start with #.
proc ::neeso::rules::read_shapes {path} {
    variable layers
    if {![file readable $path]} {
        error "$path cannot be read"
    }
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel
    set cell ""
    set shapes [dict create]
    set ended 0
    set number 0
    foreach line $lines {
        incr number
        set line [string trim [lindex [split $line #] 0]]
        if {$line eq ""} continue
        set where "$path line $number"
        if {$ended} {
            error "$where: text after end"
        }
        set words [regexp -all -inline {\S+} $line]
        switch -- [lindex $words 0] {
            cell {
                if {[llength $words] != 2 || $cell ne ""} {
                    error "$where: one cell line with one name is needed"
                }
                set cell [lindex $words 1]
            }
            rect - poly {
                if {$cell eq ""} {
                    error "$where: shape before the cell line"
                }
                set layer [lindex $words 1]
                if {[dict exists $layers $layer]} {
                    set layer [dict get $layers $layer]
                } elseif {![regexp {^\d+/\d+$} $layer]} {
                    error "$where: unknown layer $layer"
                }
                set values {}
                foreach word [lrange $words 2 end] {
                    if {![string is double -strict $word]} {
                        error "$where: '$word' is not a number"
                    }
                    set nanometres [expr {$word * 1000.0}]
                    if {abs($nanometres - round($nanometres)) > 1e-6} {
                        error "$where: $word um is off the 1 nm grid"
                    }
                    lappend values [expr {round($nanometres)}]
                }
                if {[lindex $words 0] eq "rect"} {
                    if {[llength $values] != 4} {
                        error "$where: a rect needs four numbers"
                    }
                    lassign $values x1 y1 x2 y2
                    if {$x1 >= $x2 || $y1 >= $y2} {
                        error "$where: a rect needs x1 < x2 and y1 < y2"
                    }
                    dict lappend shapes $layer $values
                } else {
                    if {[llength $values] % 2} {
                        error "$where: a poly needs pairs of numbers"
                    }
                    dict lappend shapes $layer {*}[PolygonRects $values $where]
                }
            }
            end {
                if {[llength $words] != 1} {
                    error "$where: garbled end line"
                }
                set ended 1
            }
            default {
                error "$where: unknown keyword [lindex $words 0]"
            }
        }
    }
    if {$cell eq ""} {
        error "$path has no cell line"
    }
    if {!$ended} {
        error "$path has no end line, so it is truncated"
    }
    return [dict create cell $cell dbu 1e-9 shapes $shapes]
}

proc ::neeso::rules::read_layout {path} {
    if {[string tolower [file extension $path]] eq ".gds"} {
        return [read_gds $path]
    }
    return [read_shapes $path]
}

# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

proc ::neeso::rules::Format {value} {
    if {$value eq ""} {
        return -
    }
    if {$value eq "Inf"} {
        return "no tie"
    }
    return [format %.3f $value]
}

proc ::neeso::rules::main {paths} {
    if {[llength $paths] == 0} {
        puts stderr "usage: tclsh rules.tcl FILE ..."
        return 2
    }
    set status 0
    foreach path $paths {
        if {[catch {
            set layout [read_layout $path]
            set results [check_layout $layout]
        } message]} {
            puts stderr "rules: $path: $message"
            return 2
        }
        set cell [dict get $layout cell]
        foreach result $results {
            set violations [dict get $result violations]
            puts [format "%-12s %-7s violations %-4d worst %-8s limit %-6.2f um  %s" \
                $cell [dict get $result rule] $violations [Format [dict get $result worst]] \
                [dict get $result limit] [dict get $result note]]
            if {$violations > 0} {
                set status 1
            }
        }
    }
    return $status
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    exit [::neeso::rules::main $::argv]
}
