# ----------------------------------------------------------------------------
# gds_plot.tcl    layout PNG of a GDS through KLayout
# ----------------------------------------------------------------------------
#
# Usage: tclsh layout/gds_plot.tcl GDS PNG [WIDTH]
#
# The top cell is drawn by KLayout in batch mode with the kit's layer
# properties, WIDTH pixels wide (default 1200), and ImageMagick reduces the
# palette. Magic's plot pnm is not used, because its colours come from the
# display styles, which Magic never loads under -dnull, and every layer
# then plots white.

package require Tcl 8.6

namespace eval ::plot {
    variable klayout klayout
    variable convert convert
    if {[info exists ::env(KLAYOUT)]} {
        set klayout $::env(KLAYOUT)
    }
    variable pdkRoot /opt/pdk
    if {[info exists ::env(PDK_ROOT)]} {
        set pdkRoot $::env(PDK_ROOT)
    }
    variable layerProperties \
        [file join $pdkRoot ihp-sg13g2 libs.tech klayout tech sg13g2.lyp]

    # Implant, block and marker layers cover the devices, so they are hidden:
    # nSD, pSD, SalBlock, HeatRes, EXTBlock and prBoundary. PolyRes stays,
    # because Magic writes a resistor body on it alone.
    variable hidden {7/0 14/0 28/0 52/0 111/0 189/0 189/4}

    # The image is kept under this many bytes.
    variable maximumSize 300000

    variable macro {
        view = RBA::LayoutView::new
        view.set_config("background-color", "#ffffff")
        view.set_config("grid-visible", "false")
        view.set_config("grid-show-ruler", "false")
        view.set_config("text-font", "0")
        view.load_layout($gds, true)
        view.load_layer_props($lyp)
        view.max_hier
        hidden = $hide.split(",")
        iterator = view.begin_layers
        while !iterator.at_end?
            node = iterator.current
            source = "#{node.source_layer}/#{node.source_datatype}"
            node.visible = false if hidden.include?(source)
            iterator.next
        end
        bounds = view.active_cellview.cell.dbbox
        raise "the top cell of #{$gds} is empty" if bounds.empty?
        margin = 0.02 * [bounds.width, bounds.height].max
        bounds = bounds.enlarged(margin, margin)
        width = $width.to_i
        height = (width * bounds.height / bounds.width).round
        view.resize(width, height)
        view.zoom_box(bounds)
        view.save_image($png, width, height)
    }
}

# ----------------------------------------------------------------------------
# Rendering
# ----------------------------------------------------------------------------

proc ::plot::render {gds png width} {
    variable klayout
    variable convert
    variable layerProperties
    variable macro
    variable maximumSize
    variable hidden

    if {![file readable $gds]} {
        error "no GDS $gds"
    }
    if {![file readable $layerProperties]} {
        error "no layer properties $layerProperties"
    }
    if {![string is integer -strict $width] || $width < 100} {
        error "width $width is no whole number of at least 100 pixels"
    }

    set temporary /tmp
    if {[info exists ::env(TMPDIR)]} {
        set temporary $::env(TMPDIR)
    }
    set scratch [file join $temporary gds_plot.[pid]]
    file mkdir $scratch
    try {
        set script [file join $scratch plot.rb]
        set raw [file join $scratch raw.png]
        set channel [open $script w]
        puts $channel $macro
        close $channel

        exec $klayout -b -r $script -rd gds=[file normalize $gds] \
            -rd png=$raw -rd width=$width -rd lyp=$layerProperties \
            -rd hide=[join $hidden ,] 2>@1
        if {![file exists $raw] || [file size $raw] == 0} {
            error "KLayout wrote no image"
        }

        # palette reduction keeps the stipples of the kit's layers small
        file delete -force $png
        exec $convert $raw -strip -colors 64 -define png:compression-level=9 $png
    } finally {
        file delete -force $scratch
    }

    if {![file exists $png] || [file size $png] == 0} {
        error "convert wrote no $png"
    }
    if {[file size $png] > $maximumSize} {
        set size [file size $png]
        file delete -force $png
        error "$png would be $size bytes, over $maximumSize"
    }
    puts "gds_plot: $png, $width pixels wide, [file size $png] bytes"
}

if {[llength $argv] < 2 || [llength $argv] > 3} {
    puts stderr "usage: tclsh layout/gds_plot.tcl GDS PNG \[WIDTH\]"
    exit 2
}
lassign $argv gds png width
if {$width eq ""} {
    set width 1200
}
if {[catch {::plot::render $gds $png $width} message]} {
    puts stderr "gds_plot: $gds: $message"
    exit 1
}
