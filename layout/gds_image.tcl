# ----------------------------------------------------------------------------
# gds_image.tcl    PNG snapshot of a GDS cell
# ----------------------------------------------------------------------------
#
# Usage: tclsh layout/gds_image.tcl GDS PNG WIDTH
#
# Colours are those of the kit's KLayout layer properties, and the GDS is read
# and flattened by scripts/rules.tcl.

package require Tcl 8.6

source [file join [file dirname [file normalize [info script]]] .. scripts rules.tcl]

namespace eval ::image {
    # Layers are drawn in this order. An opacity of 0 draws the outline only.
    variable layers {
        NWell       31/0    268c6b  0.10
        Activ       1/0     00ff00  0.25
        GatPoly     5/0     bf4026  0.35
        PolyRes     128/0   bf4026  0.25
        SalBlock    28/0    9900e6  0.00
        Cont        6/0     00ffff  0.60
        Metal1      8/0     39bfff  0.35
        Via1        19/0    ccccff  0.60
        Metal2      10/0    ccccd9  0.45
        Via2        29/0    ff3736  0.60
        Metal3      30/0    d80000  0.30
        Via3        49/0    9ba940  0.60
        Metal4      50/0    93e837  0.35
        Via4        66/0    deac5e  0.60
        Metal5      67/0    dcd146  0.35
        MIM         36/0    268c6b  0.25
        Vmim        129/0   ffe6bf  0.60
        TopVia1     125/0   ffe6bf  0.60
        TopMetal1   126/0   ffe6bf  0.45
        TopMetal2   134/0   ff8000  0.35
        prBoundary  189/4   9900e6  0.00
    }

    # outline colour as a fraction of the layer colour, margin in um
    variable background {255 255 255}
    variable edgeShade  0.70
    variable marginUm   1.0
}

# ----------------------------------------------------------------------------
# Pixel intervals: flat sorted lists {a1 b1 a2 b2 ...}, half open
# ----------------------------------------------------------------------------

proc ::image::union {pairs} {
    set merged {}
    foreach {a b} [lsort -integer -stride 2 -index 0 $pairs] {
        if {[llength $merged] && $a <= [lindex $merged end]} {
            if {$b > [lindex $merged end]} {
                lset merged end $b
            }
        } else {
            lappend merged $a $b
        }
    }
    return $merged
}

proc ::image::intersect {first second} {
    set result {}
    set i 0
    set j 0
    while {$i < [llength $first] && $j < [llength $second]} {
        set a [expr {max([lindex $first $i], [lindex $second $j])}]
        set firstEnd  [lindex $first [expr {$i + 1}]]
        set secondEnd [lindex $second [expr {$j + 1}]]
        set b [expr {min($firstEnd, $secondEnd)}]
        if {$a < $b} {
            lappend result $a $b
        }
        if {$firstEnd < $secondEnd} {
            incr i 2
        } else {
            incr j 2
        }
    }
    return $result
}

proc ::image::subtract {first second} {
    set result {}
    set j 0
    foreach {a b} $first {
        while {$j < [llength $second] && [lindex $second [expr {$j + 1}]] <= $a} {
            incr j 2
        }
        set k $j
        while {$a < $b && $k < [llength $second] && [lindex $second $k] < $b} {
            set cutStart [lindex $second $k]
            set cutEnd   [lindex $second [expr {$k + 1}]]
            if {$cutStart > $a} {
                lappend result $a $cutStart
            }
            set a [expr {max($a, $cutEnd)}]
            incr k 2
        }
        if {$a < $b} {
            lappend result $a $b
        }
    }
    return $result
}

proc ::image::shrink {pairs} {
    set result {}
    foreach {a b} $pairs {
        if {$b - $a > 2} {
            lappend result [expr {$a + 1}] [expr {$b - 1}]
        }
    }
    return $result
}

# ----------------------------------------------------------------------------
# Colours
# ----------------------------------------------------------------------------

proc ::image::rgb {hex} {
    scan $hex %2x%2x%2x red green blue
    return [list $red $green $blue]
}

proc ::image::blend {under over opacity} {
    lmap u $under o $over {
        expr {round($u + ($o - $u) * $opacity)}
    }
}

# Colour of one pixel from its state on every layer (0 clear, 1 fill, 2
# outline), as one digit a layer.
proc ::image::colour {key} {
    variable layers
    variable background
    variable edgeShade
    set colour $background
    set k 0
    foreach {name pair hex opacity} $layers {
        set state [string index $key $k]
        incr k
        if {$state == 1 && $opacity > 0} {
            set colour [blend $colour [rgb $hex] $opacity]
        } elseif {$state == 2} {
            set colour [lmap c [rgb $hex] { expr {round($c * $edgeShade)} }]
        }
    }
    return $colour
}

# ----------------------------------------------------------------------------
# Rasterizing
# ----------------------------------------------------------------------------

# Pixel rows of one layer: a dict from row to merged intervals
proc ::image::cover {rects box scale height} {
    lassign $box x0 y0 x1 y1
    set rows [dict create]
    foreach rect $rects {
        lassign $rect xa ya xb yb
        set left   [expr {round(($xa - $x0) * $scale)}]
        set right  [expr {max($left + 1, round(($xb - $x0) * $scale))}]
        set top    [expr {round(($y1 - $yb) * $scale)}]
        set bottom [expr {min($height, max($top + 1, round(($y1 - $ya) * $scale)))}]
        for {set y $top} {$y < $bottom} {incr y} {
            dict lappend rows $y $left $right
        }
    }
    dict map {y pairs} $rows {
        union $pairs
    }
}

# Each row as a list of {key length} runs
proc ::image::runs {shapes box scale width height} {
    variable layers
    set count [expr {[llength $layers] / 4}]

    # fill and outline runs by layer
    set k 0
    foreach {name pair hex opacity} $layers {
        set rows {}
        if {[dict exists $shapes $pair]} {
            set rows [cover [dict get $shapes $pair] $box $scale $height]
        }
        dict for {y pairs} $rows {
            set inside [shrink $pairs]
            foreach neighbour [list [expr {$y - 1}] [expr {$y + 1}]] {
                if {[dict exists $rows $neighbour]} {
                    set inside [intersect $inside [dict get $rows $neighbour]]
                } else {
                    set inside {}
                }
            }
            set edge [subtract $pairs $inside]
            foreach {a b} $inside {
                dict lappend starts($y) $a $k 1
                dict lappend ends($y) $b $k
            }
            foreach {a b} $edge {
                dict lappend starts($y) $a $k 2
                dict lappend ends($y) $b $k
            }
        }
        incr k
    }

    # Each row is swept from the west, and at one x the runs that end are
    # taken before those that start.
    set clear [string repeat 0 $count]
    set image {}
    for {set y 0} {$y < $height} {incr y} {
        if {![info exists starts($y)]} {
            lappend image [list [list $clear $width]]
            continue
        }
        set state [split $clear ""]
        set xs [lsort -integer -unique [concat [dict keys $starts($y)] [dict keys $ends($y)]]]
        set row {}
        set x 0
        foreach next $xs {
            set next [expr {min($next, $width)}]
            if {$next > $x} {
                lappend row [list [join $state ""] [expr {$next - $x}]]
                set x $next
            }
            if {[dict exists $ends($y) $next]} {
                foreach k [dict get $ends($y) $next] {
                    lset state $k 0
                }
            }
            if {[dict exists $starts($y) $next]} {
                foreach {k value} [dict get $starts($y) $next] {
                    lset state $k $value
                }
            }
        }
        if {$x < $width} {
            lappend row [list [join $state ""] [expr {$width - $x}]]
        }
        lappend image $row
    }
    return $image
}

# ----------------------------------------------------------------------------
# PNG output
# ----------------------------------------------------------------------------

proc ::image::chunk {type data} {
    return [binary format I [string length $data]]$type$data[binary format I [zlib crc32 $type$data]]
}

# An indexed PNG when the image has 256 colours or fewer, else RGB
proc ::image::write_png {path image width height} {
    set colours [dict create]
    set keys [dict create]
    foreach row $image {
        foreach run $row {
            set key [lindex $run 0]
            if {![dict exists $keys $key]} {
                set colour [colour $key]
                dict set keys $key $colour
                if {![dict exists $colours $colour]} {
                    dict set colours $colour [dict size $colours]
                }
            }
        }
    }
    set indexed [expr {[dict size $colours] <= 256}]

    # bytes of each key
    set pixel [dict create]
    dict for {key colour} $keys {
        if {$indexed} {
            dict set pixel $key [binary format cu [dict get $colours $colour]]
        } else {
            dict set pixel $key [binary format cucucu {*}$colour]
        }
    }

    set raw ""
    foreach row $image {
        append raw \x00
        foreach run $row {
            lassign $run key length
            append raw [string repeat [dict get $pixel $key] $length]
        }
    }

    set png \x89PNG\r\n\x1a\n
    append png [chunk IHDR [binary format IIcucucucucu $width $height 8 \
        [expr {$indexed ? 3 : 2}] 0 0 0]]
    if {$indexed} {
        set palette ""
        foreach colour [dict keys $colours] {
            append palette [binary format cucucu {*}$colour]
        }
        append png [chunk PLTE $palette]
    }
    append png [chunk IDAT [zlib compress $raw 9]]
    append png [chunk IEND ""]

    set channel [open $path wb]
    puts -nonewline $channel $png
    close $channel
    return [dict size $colours]
}

# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

proc ::image::main {gds png width} {
    variable layers
    variable marginUm
    if {![string is integer -strict $width] || $width < 16} {
        error "width $width is no pixel count"
    }

    # the reader keeps only the layers named in its own table
    set ::neeso::rules::layers [concat {*}[lmap {name pair hex opacity} $layers {
        list $name $pair
    }]]
    set layout [::neeso::rules::read_gds $gds]
    set shapes [dict get $layout shapes]
    set dbu [dict get $layout dbu]

    # box of every drawn shape, with the margin
    set box {}
    dict for {pair rects} $shapes {
        foreach rect $rects {
            if {$box eq ""} {
                set box $rect
            }
            lassign $box x0 y0 x1 y1
            lassign $rect xa ya xb yb
            set box [list [expr {min($x0, $xa)}] [expr {min($y0, $ya)}] \
                [expr {max($x1, $xb)}] [expr {max($y1, $yb)}]]
        }
    }
    if {$box eq ""} {
        error "no shape on a drawn layer"
    }
    set margin [expr {round($marginUm * 1e-6 / $dbu)}]
    lassign $box x0 y0 x1 y1
    set box [list [expr {$x0 - $margin}] [expr {$y0 - $margin}] \
        [expr {$x1 + $margin}] [expr {$y1 + $margin}]]
    lassign $box x0 y0 x1 y1

    set scale  [expr {double($width) / ($x1 - $x0)}]
    set height [expr {max(1, round(($y1 - $y0) * $scale))}]
    set image  [runs $shapes $box $scale $width $height]
    set count  [write_png $png $image $width $height]
    puts "gds_image: $png written, $width x $height, $count colours"
}

if {[llength $argv] != 3} {
    puts stderr "usage: tclsh layout/gds_image.tcl GDS PNG WIDTH"
    exit 2
}
if {[catch {::image::main {*}$argv} message]} {
    puts stderr "gds_image: [lindex $argv 0]: $message"
    file delete -force [lindex $argv 1]
    exit 1
}
