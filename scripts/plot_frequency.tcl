#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# plot_frequency.tcl    frequency against code per corner, as PNG
# ----------------------------------------------------------------------------
#
# Usage: tclsh scripts/plot_frequency.tcl model_folder out.png ?title?
#        model_folder holds one folder per corner with the model bench's
#        fixed_codes.csv and model_curve.csv

proc die {message} {
    puts stderr "plot_frequency: $message"
    exit 1
}

if {[llength $argv] < 2} { die "usage: plot_frequency.tcl model_folder out.png ?title?" }
lassign $argv folder png_path title
if {$title eq ""} { set title "Frequency against code: transistors (dots) and model (lines)" }
if {[auto_execok magick] eq ""} { die "magick (ImageMagick) not found" }

set corners {tt ss_cold ff_hot}
set colours {tt #1f4e9c ss_cold #2e7d32 ff_hot #b3261e}

# code -> freq_khz from a CSV with those two columns first
proc read_curve {path} {
    if {[catch {open $path} handle]} { die "cannot read $path" }
    set header [split [gets $handle] ,]
    if {[lrange $header 0 1] ne {code freq_khz}} { die "$path does not start with code,freq_khz" }
    set curve {}
    while {[gets $handle line] >= 0} {
        lassign [split $line ,] code frequency
        if {![string is integer -strict $code] || ![string is double -strict $frequency]} {
            die "garbled line in $path: $line"
        }
        dict set curve $code $frequency
    }
    close $handle
    if {[dict size $curve] == 0} { die "$path holds no point" }
    return $curve
}

foreach corner $corners {
    set points($corner) [read_curve [file join $folder $corner fixed_codes.csv]]
    set model($corner)  [read_curve [file join $folder $corner model_curve.csv]]
    if {[dict size $model($corner)] != 64} { die "the model curve at $corner has no 64 codes" }
}

# ----------------------------------------------------------------------------
# Drawing
# ----------------------------------------------------------------------------

set width  900
set height 560
set left   80
set top    50
set plot_w 780
set plot_h 430
set f_low  30.0
set f_high 80.0

proc x_of {code} {
    global left plot_w
    return [format %.1f [expr {$left + $code / 63.0 * $plot_w}]]
}

proc y_of {frequency} {
    global top plot_h f_low f_high
    return [format %.1f [expr {$top + $plot_h - ($frequency - $f_low) / ($f_high - $f_low) * $plot_h}]]
}

set mvg {}
lappend mvg "viewbox 0 0 $width $height" "fill white" "rectangle 0,0 $width,$height"
lappend mvg "font DejaVu-Sans" "font-size 13"

# grid and labels
lappend mvg "fill none" "stroke gray80" "stroke-width 1"
for {set frequency 30} {$frequency <= 80} {incr frequency 10} {
    set y [y_of $frequency]
    lappend mvg "stroke gray80" "line $left,$y [expr {$left + $plot_w}],$y"
    lappend mvg "stroke none" "fill black" "text [expr {$left - 30}],[expr {$y + 4}] '$frequency'" "fill none"
}
foreach code {0 16 32 48 63} {
    set x [x_of $code]
    lappend mvg "stroke gray80" "line $x,$top $x,[expr {$top + $plot_h}]"
    lappend mvg "stroke none" "fill black" "text [expr {$x - 8}],[expr {$top + $plot_h + 18}] '$code'" "fill none"
}
lappend mvg "stroke #777777" "stroke-dasharray 6 4" \
    "line $left,[y_of 50] [expr {$left + $plot_w}],[y_of 50]" "stroke-dasharray none"
lappend mvg "stroke black" "rectangle $left,$top [expr {$left + $plot_w}],[expr {$top + $plot_h}]"
lappend mvg "stroke none" "fill black" "text 10,[expr {$top - 8}] 'f (kHz)'"
lappend mvg "text [expr {$left + $plot_w / 2 - 20}],[expr {$height - 10}] 'DAC code'"
lappend mvg "font-size 15" "text $left,28 '$title'" "font-size 13"

# model lines, transistor dots, legend
set row 0
foreach corner $corners {
    set colour [dict get $colours $corner]
    set line {}
    dict for {code frequency} $model($corner) {
        lappend line "[x_of $code],[y_of $frequency]"
    }
    lappend mvg "fill none" "stroke $colour" "stroke-width 2" "polyline [join $line { }]"
    lappend mvg "stroke none" "fill $colour"
    dict for {code frequency} $points($corner) {
        set x [x_of $code]
        set y [y_of $frequency]
        lappend mvg "circle $x,$y [expr {$x + 4}],$y"
    }
    set y [expr {$top + 20 + 18 * $row}]
    lappend mvg "text [expr {$left + 12}],$y '$corner'"
    incr row
}

set scratch [file rootname $png_path].mvg
set handle [open $scratch w]
puts $handle [join $mvg \n]
close $handle
set status [catch {exec magick mvg:$scratch $png_path 2>@1} message]
file delete $scratch
if {$status} { die "magick failed: $message" }
puts "plot_frequency: $png_path"
