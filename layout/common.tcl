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
