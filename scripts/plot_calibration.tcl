#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# plot_calibration.tcl    V1 and DAC code against time, as PNG
# ----------------------------------------------------------------------------
#
# Usage: tclsh scripts/plot_calibration.tcl calibration.raw out.png ?title?

proc die {message} {
    puts stderr "plot_calibration: $message"
    exit 1
}

if {[llength $argv] < 2} { die "usage: plot_calibration.tcl calibration.raw out.png ?title?" }
lassign $argv raw_path png_path title
if {$title eq ""} { set title "NEESO calibration at tt, drawn cells extracted, bias from its schematic" }

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts measure.tcl]
if {[auto_execok magick] eq ""} { die "magick (ImageMagick) not found" }

if {[catch {::neeso::measure::read_raw $raw_path} raw]} { die $raw }
set times [::neeso::measure::vector $raw time]
set v1    [::neeso::measure::vector $raw v(out)]
set done  [::neeso::measure::vector $raw v(done)]
set bits {}
foreach index {0 1 2 3 4 5} {
    lappend bits [::neeso::measure::vector $raw v(code$index)]
}
set supply [lindex [::neeso::measure::vector $raw v(en)] end]

# ----------------------------------------------------------------------------
# Decimation
# ----------------------------------------------------------------------------

# One minimum and one maximum of V1 per pixel column keep the envelope.
set width   1000
set height  620
set left    80
set right   30
set plot_w  [expr {$width - $left - $right}]
set t_end   [lindex $times end]

set columns [dict create]
set code_points {}
set last_code -1
set done_time {}
for {set index 0} {$index < [llength $times]} {incr index} {
    set t [lindex $times $index]
    set column [expr {int($t / $t_end * ($plot_w - 1))}]
    set value [expr {1000.0 * [lindex $v1 $index]}]
    if {[dict exists $columns $column]} {
        lassign [dict get $columns $column] low high
        dict set columns $column [list [expr {min($low, $value)}] [expr {max($high, $value)}]]
    } else {
        dict set columns $column [list $value $value]
    }
    set code 0
    for {set bit 5} {$bit >= 0} {incr bit -1} {
        set code [expr {2 * $code + ([lindex $bits $bit $index] > $supply / 2.0)}]
    }
    # a code held for under a microsecond is a mix of switching bits
    if {$code != $last_code} {
        if {[llength $code_points] > 2 && $t - [lindex $code_points end-1] < 1e-6} {
            set code_points [lrange $code_points 0 end-2]
            set last_code [lindex $code_points end]
        }
        if {$code != $last_code} {
            lappend code_points $t $code
            set last_code $code
        }
    }
    if {$done_time eq "" && [lindex $done $index] > $supply / 2.0} {
        set done_time $t
    }
}

# ----------------------------------------------------------------------------
# Drawing
# ----------------------------------------------------------------------------

proc x_of {t} {
    global left plot_w t_end
    return [format %.1f [expr {$left + $t / $t_end * $plot_w}]]
}

# panel: top, height, low and high of the value axis
set v_top 50;  set v_h 300; set v_low 0;  set v_high 800
set c_top 400; set c_h 160; set c_low 0;  set c_high 64

proc y_of {value top h low high} {
    return [format %.1f [expr {$top + $h - ($value - $low) / double($high - $low) * $h}]]
}

set mvg {}
lappend mvg "viewbox 0 0 $width $height" "fill white" "rectangle 0,0 $width,$height"
lappend mvg "font DejaVu-Sans" "font-size 13"

# frames, grid and labels
foreach {top h low high step label} [list $v_top $v_h $v_low $v_high 200 "V1 (mV)" \
                                         $c_top $c_h $c_low $c_high 16 "CODE"] {
    lappend mvg "fill none" "stroke gray80" "stroke-width 1"
    for {set value $low} {$value <= $high} {incr value $step} {
        set y [y_of $value $top $h $low $high]
        lappend mvg "line $left,$y [expr {$left + $plot_w}],$y"
        lappend mvg "stroke none" "fill black" \
            "text [expr {$left - 40}],[expr {$y + 4}] '$value'" "fill none" "stroke gray80"
    }
    lappend mvg "stroke black" "rectangle $left,$top [expr {$left + $plot_w}],[expr {$top + $h}]"
    lappend mvg "stroke none" "fill black" "text 10,[expr {$top - 8}] '$label'"
}
for {set ms 0} {$ms <= $t_end * 1e3 + 1e-9} {set ms [expr {$ms + 0.5}]} {
    set x [x_of [expr {$ms * 1e-3}]]
    lappend mvg "stroke none" "fill black" \
        "text [expr {$x - 10}],[expr {$c_top + $c_h + 18}] '[format %.1f $ms]'"
}
lappend mvg "text [expr {$left + $plot_w / 2 - 30}],[expr {$height - 8}] 'time (ms)'"
lappend mvg "font-size 15" "text $left,28 '$title'" "font-size 13"

# V1 envelope
lappend mvg "fill none" "stroke #1f4e9c" "stroke-width 1"
foreach column [lsort -integer [dict keys $columns]] {
    lassign [dict get $columns $column] low high
    set x [expr {$left + $column}]
    set y1 [y_of $low  $v_top $v_h $v_low $v_high]
    set y2 [y_of $high $v_top $v_h $v_low $v_high]
    if {$y1 == $y2} { set y1 [expr {$y1 + 0.5}] }
    lappend mvg "line $x,$y1 $x,$y2"
}

# code staircase
set points {}
set previous {}
foreach {t code} $code_points {
    set x [x_of $t]
    if {$previous ne ""} { lappend points "$x,[y_of $previous $c_top $c_h $c_low $c_high]" }
    lappend points "$x,[y_of $code $c_top $c_h $c_low $c_high]"
    set previous $code
}
lappend points "[x_of $t_end],[y_of $previous $c_top $c_h $c_low $c_high]"
lappend mvg "stroke #b3261e" "stroke-width 2" "polyline [join $points { }]"
lappend mvg "stroke none" "fill #b3261e" \
    "text [expr {[x_of $t_end] - 90}],[expr {[y_of $previous $c_top $c_h $c_low $c_high] - 6}] 'final $previous'"

# DONE marker
if {$done_time ne ""} {
    set x [x_of $done_time]
    lappend mvg "stroke #2e7d32" "stroke-width 1" "stroke-dasharray 5 4" \
        "line $x,$v_top $x,[expr {$c_top + $c_h}]" "stroke-dasharray none" \
        "stroke none" "fill #2e7d32" "text [expr {$x + 4}],[expr {$v_top + 16}] 'DONE'"
}

set scratch [file rootname $png_path].mvg
set handle [open $scratch w]
puts $handle [join $mvg \n]
close $handle
set status [catch {exec magick mvg:$scratch $png_path 2>@1} message]
file delete $scratch
if {$status} { die "magick failed: $message" }
puts "plot_calibration: $png_path"
