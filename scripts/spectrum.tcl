#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# spectrum.tcl    long spectrum of the calibrated sine at tt
# ----------------------------------------------------------------------------
#
# Usage: tclsh scripts/spectrum.tcl ?output_folder? ?document? ?code?
#        (defaults build/spectrum, doc/spectrum.rst and code 19, the code
#        that the calibration bench ends on at tt; the plot is written
#        next to the document as spectrum_tt.png)

set root     [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts long_runs.tcl]
namespace import ::neeso::long::*
set out      [expr {[llength $argv] > 0 ? [file normalize [lindex $argv 0]] : [file join $root build spectrum]}]
set document [expr {[llength $argv] > 1 ? [file normalize [lindex $argv 1]] : [file join $root doc spectrum.rst]}]
set code     [expr {[llength $argv] > 2 ? [lindex $argv 2] : 19}]
set plot     [file join [file dirname $document] spectrum_tt.png]

set bench      core_fixed
set corner     tt
set harmonics  10
set per_cycle  256
set scripts    {scripts/spectrum.tcl scripts/core_fixed.tcl scripts/long_runs.tcl
                benches/model.tcl scripts/core_deck.tcl scripts/measure.tcl}

# 64 cycles end at 2 ms and begin near 0.7 ms, well past the 460 us by
# which the frequency has settled
set stop_us    2000
set cycles     64
set settled_us 460

proc die {message} {
    puts stderr "spectrum: $message"
    exit 1
}

# ----------------------------------------------------------------------------
# Plot
# ----------------------------------------------------------------------------

# Level in dBc of every bin up to harmonic highest + 0.5, with the harmonics
# marked, as a PNG drawn by magick.
proc draw_spectrum {spectrum highest path heading} {
    set fundamental [dict get $spectrum fundamental]
    set amplitudes [dict get $spectrum amplitudes]
    set step [dict get $spectrum step]
    set reference [lindex $amplitudes $fundamental]
    set last [expr {min([llength $amplitudes] - 1, int(($highest + 0.5) * $fundamental))}]

    set width  800
    set height 460
    set left   70
    set right  20
    set top    40
    set plot_w [expr {$width - $left - $right}]
    set plot_h [expr {$height - $top - 60}]
    set f_high [expr {ceil($last * $step / 50e3) * 50e3}]
    set db_low -160.0

    set mvg {}
    lappend mvg "viewbox 0 0 $width $height" "fill white" "rectangle 0,0 $width,$height"
    lappend mvg "font DejaVu-Sans" "font-size 12"

    # grid and labels
    lappend mvg "fill none" "stroke gray80" "stroke-width 1"
    for {set db 0} {$db >= $db_low} {incr db -20} {
        set y [format %.1f [expr {$top + (-$db / -$db_low) * $plot_h}]]
        lappend mvg "stroke gray80" "fill none" "line $left,$y [expr {$left + $plot_w}],$y" \
            "stroke none" "fill black" "text [expr {$left - 40}],[expr {$y + 4}] '$db'"
    }
    for {set f 0.0} {$f <= $f_high + 1} {set f [expr {$f + 50e3}]} {
        set x [format %.1f [expr {$left + $f / $f_high * $plot_w}]]
        lappend mvg "stroke gray80" "fill none" "line $x,$top $x,[expr {$top + $plot_h}]" \
            "stroke none" "fill black" \
            "text [expr {$x - 10}],[expr {$top + $plot_h + 18}] '[format %.0f [expr {$f / 1e3}]]'"
    }
    lappend mvg "stroke black" "fill none" "rectangle $left,$top [expr {$left + $plot_w}],[expr {$top + $plot_h}]"
    lappend mvg "stroke none" "fill black" \
        "text [expr {$left + $plot_w / 2 - 40}],[expr {$height - 12}] 'frequency (kHz)'" \
        "text 8,[expr {$top - 10}] 'V1 (dBc)'" "font-size 14" "text $left,24 '$heading'" "font-size 12"

    # spectrum
    set points {}
    for {set bin 0} {$bin <= $last} {incr bin} {
        set level [expr {20.0 * log10(max([lindex $amplitudes $bin], 1e-300) / $reference)}]
        set level [expr {max($level, $db_low)}]
        set x [format %.1f [expr {$left + $bin * $step / $f_high * $plot_w}]]
        set y [format %.1f [expr {$top + (-$level / -$db_low) * $plot_h}]]
        lappend points "$x,$y"
    }
    lappend mvg "stroke #1f4e9c" "stroke-width 1" "fill none" "polyline [join $points { }]"

    # harmonic numbers
    lappend mvg "stroke none" "fill #b3261e"
    for {set order 2} {$order <= $highest} {incr order} {
        set bin [expr {$order * $fundamental}]
        if {$bin > $last} break
        set level [expr {20.0 * log10(max([lindex $amplitudes $bin], 1e-300) / $reference)}]
        set level [expr {max($level, $db_low)}]
        set x [format %.1f [expr {$left + $bin * $step / $f_high * $plot_w - 4}]]
        set y [format %.1f [expr {$top + (-$level / -$db_low) * $plot_h - 6}]]
        lappend mvg "text $x,$y '$order'"
    }

    set scratch [file rootname $path].mvg
    write_text $scratch [join $mvg \n]\n
    set status [catch {exec magick mvg:$scratch -colors 32 PNG8:$path 2>@1} message]
    file delete $scratch
    if {$status} {
        error "magick failed: $message"
    }
}

# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[auto_execok signoff] eq ""} { die "signoff not found" }
    if {[auto_execok magick] eq ""} { die "magick (ImageMagick) not found" }
    if {[catch {::neeso::core::code_bits $code} message]} { die $message }
    cd $root
    file mkdir $out

    # scratch configuration
    set configuration [relative $root [file join $out neeso_spectrum.toml]]
    write_text $configuration [scratch_configuration signoff/neeso.toml \
        "Fixed-code core bench for the long spectrum, written by scripts/spectrum.tcl" \
        [bench_entry $bench "tclsh scripts/core_fixed.tcl $stop_us $cycles" \
            $::neeso::long::analogCells 20]]
    if {[catch {exec signoff validate $configuration 2>@1} message]} {
        die "the scratch configuration is not valid: $message"
    }

    # run
    set command [list signoff sim $configuration $bench --corner $corner --at code=$code \
        --out [relative $root [file join $out sim]] -j 1]
    set log [file join $out signoff.log]
    set started [clock seconds]
    set commit [provenance $root $scripts]
    puts "spectrum: [join $command] > $log"
    set status [catch {exec {*}$command > $log 2>@1}]
    set wall [expr {[clock seconds] - $started}]
    puts "spectrum: signoff sim ended after $wall s[expr {$status ? " with an error" : ""}]"

    # figures
    set failure ""
    if {[catch {run_folder [file join $out sim] $bench} folder]} {
        set result [dict create status failed reasons [list $folder] seconds ""]
    } else {
        set result [run_result $folder $bench]
    }
    if {[dict get $result status] eq "ok" && [catch {
        set raw    [::neeso::measure::read_raw [file join $folder core_code$code.raw]]
        set times  [::neeso::measure::vector $raw time]
        set v1     [::neeso::measure::vector $raw v(out)]
        set window [::neeso::model::settled $times $v1 [::neeso::measure::vector $raw v(xdut.v2)] \
            [::neeso::measure::vector $raw v(xdut.tail)] $cycles $::neeso::model::leastAmplitude]
        set start  [dict get $window start]
        set stop   [dict get $window stop]
        if {$start < $settled_us * 1e-6} {
            error [format "the %d cycles begin at %.1f us, before the frequency has settled" \
                $cycles [expr {$start * 1e6}]]
        }
        set amplitudes [::neeso::measure::harmonics $times $v1 $start $stop $cycles $harmonics $per_cycle]
        set spectrum [hann_spectrum $times $v1 $start $stop $cycles $per_cycle]
        set floor [spectrum_floor $spectrum $harmonics]
        draw_spectrum $spectrum $harmonics $plot \
            [format "NEESO V1 at tt, code %d, %d cycles, VDTA, C1 and C2 extracted" $code $cycles]
    } message]} {
        dict set result status failed
        dict lappend result reasons $message
    }

    # ------------------------------------------------------------------------
    # Document
    # ------------------------------------------------------------------------

    set rst ".. Generated by scripts/spectrum.tcl (make spectrum) from its run of\n"
    append rst "   [clock format $started -format {%Y-%m-%d %H:%M} -gmt 1] UTC on $commit:\n"
    append rst "   [join $command]\n"
    append rst "   Every figure is from the core with the VDTA, cap_c1 and cap_c2 drawn and\n"
    append rst "   extracted (the layout key of signoff/neeso.toml) and the other cells from\n"
    append rst "   their schematics.\n\n"
    append rst [title "NEESO spectrum of the calibrated sine"]
    append rst "The sine at V1 after calibration is measured at tt with the core held at\n"
    append rst "code $code, the code that the calibration bench ends on at tt, in the\n"
    append rst "fixed-code core deck (EN at 10 us, comparator off, 50 ns maximum step) run to\n"
    append rst "[expr {$stop_us / 1000.0}] ms. The last $cycles whole cycles, between rising crossings of their\n"
    append rst "mean, are resampled at $per_cycle points a cycle. The harmonics are the DFT bins at\n"
    append rst "whole multiples of the fundamental over that window, and the THD is the\n"
    append rst "root sum of squares of harmonics 2 to $harmonics over the fundamental.\n\n"

    if {[dict get $result status] ne "ok"} {
        append rst [heading "1. Run that failed" =]
        append rst "\nThe run failed, so no spectrum is given. Its logs hold the following\nmessages.\n\n"
        foreach reason [dict get $result reasons] { append rst "- ``$reason``\n" }
        write_text $document $rst
        puts stderr "spectrum: the run failed: [join [dict get $result reasons] {; }]"
        exit 1
    }

    set fundamental [lindex $amplitudes 0]
    set squares 0.0
    foreach amplitude [lrange $amplitudes 1 end] {
        set squares [expr {$squares + $amplitude ** 2}]
    }
    set thd [expr {100.0 * sqrt($squares) / $fundamental}]
    set frequency [dict get $window freq]

    append rst [heading "1. Fundamental" =]
    append rst "\nThe following table gives the sine over the $cycles cycles.\n\n"
    set rows [list \
        [list "Frequency (kHz)" [format %.4f [expr {$frequency / 1e3}]]] \
        [list "Amplitude of the fundamental (mV)" [format %.3f [expr {$fundamental * 1e3}]]] \
        [list "Half the peak-to-peak swing (mV)" [format %.3f [expr {[dict get $window amplitude] * 1e3}]]] \
        [list "Mean level (V)" [format %.4f [dict get $window level]]] \
        [list "Frequency change, first to second half (%)" [format %+.4f [dict get $window drift_pct]]] \
        [list "Window (us)" [format "%.1f to %.1f" [expr {$start * 1e6}] [expr {$stop * 1e6}]]] \
        [list "THD, harmonics 2 to $harmonics (%)" [format %.3f $thd]] \
        [list "Floor between the harmonics (dBc)" [format %.1f $floor]]]
    append rst [rst_table {Figure Value} $rows]\n\n
    append rst "The floor is the median level of the Hann-windowed bins more than three bins\n"
    append rst "from every harmonic. A harmonic near the floor is not resolved.\n\n"

    append rst [heading "2. Harmonics" =]
    append rst "\nThe following table gives each harmonic as its peak amplitude at V1 and its\n"
    append rst "level below the fundamental.\n\n"
    set rows {}
    for {set order 2} {$order <= $harmonics} {incr order} {
        set amplitude [lindex $amplitudes $order-1]
        lappend rows [list $order [format %.2f [expr {$order * $frequency / 1e3}]] \
            [format %.2f [expr {$amplitude * 1e6}]] \
            [format %.1f [expr {20.0 * log10(max($amplitude, 1e-300) / $fundamental)}]]]
    }
    append rst [rst_table {Harmonic "f (kHz)" "Amplitude (uV)" "Level (dBc)"} $rows]\n\n
    append rst "The following figure gives the Hann-windowed spectrum up to harmonic\n"
    append rst "[expr {$harmonics + 0.5}], with the harmonics numbered.\n\n"
    append rst ".. image:: [file tail $plot]\n\n"

    append rst [heading "3. Run" =]
    set seconds [dict get $result seconds]
    append rst "\nThe run took [expr {$seconds eq "" ? "an unknown time" : [format "%.0f s" $seconds]}] of simulation, and\n"
    append rst "[format %.1f [expr {$wall / 60.0}]] minutes for the whole signoff sim call with the extraction.\n"

    write_text $document $rst
    puts "spectrum: wrote $document and $plot"
}
