#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# trim.tcl    model calibration of one mismatch sample
# ----------------------------------------------------------------------------

package require Tcl 8.6

set ::neeso_trim_here [file dirname [file normalize [info script]]]
source [file join $::neeso_trim_here model.tcl]

# At the model bench's 100 ns step one of the 20 tt samples stopped with a
# too-small time step at its final code, so the samples run at 50 ns.
set ::neeso::core::maxStep 50e-9

namespace eval ::neeso::trim {
    namespace import ::neeso::measure::*

    variable probeCode  32
    variable stopTime   0.5e-3
    variable targetHz   50.0e3
}

proc ::neeso::trim::fail {message} {
    puts stderr "trim: $message"
    exit 1
}

# ----------------------------------------------------------------------------
# DAC units
# ----------------------------------------------------------------------------

# The unit deck's lines as a dict code -> {base bit0 ... bit5 tail}, codes 63
# and 0.
proc ::neeso::trim::parse_units {text} {
    if {[string match "*Transient op started*" $text]} {
        error "an operating point of the unit deck fell back to a transient one"
    }
    set found {}
    foreach line [split $text \n] {
        if {![string match "dac_units *" $line]} {
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] != 10} {
            error "garbled unit line: $line"
        }
        foreach value [lrange $words 1 end] {
            if {![string is double -strict $value]} {
                error "garbled unit line: $line"
            }
        }
        set code [lindex $words 1]
        if {$code ni {0 63} || [dict exists $found $code]} {
            error "unexpected unit line: $line"
        }
        dict set found $code [lmap value [lrange $words 2 end] {expr {double($value)}}]
    }
    foreach code {0 63} {
        if {![dict exists $found $code]} {
            error "no unit line at code $code"
        }
    }
    return $found
}

# Current of every code as the base at code 0 plus the bits' units at code 63,
# as {code current} pairs.
proc ::neeso::trim::dac_points {units} {
    set base [lindex [dict get $units 0] 0]
    set bits [lrange [dict get $units 63] 1 6]
    foreach current [concat $base $bits] {
        if {$current <= 0} {
            error "a DAC unit gives no current ($current A)"
        }
    }
    set points {}
    for {set code 0} {$code < 64} {incr code} {
        set current $base
        foreach level [::neeso::core::code_bits $code] unit $bits {
            set current [expr {$current + $level * $unit}]
        }
        lappend points [list $code $current]
    }
    return $points
}

# gm1's source voltage against its gates at codes 0 and 63.
proc ::neeso::trim::tail_points {units gate} {
    set points {}
    foreach code {0 63} {
        set values [dict get $units $code]
        set current 0.0
        foreach value [lrange $values 0 6] {
            set current [expr {$current + $value}]
        }
        lappend points [list $current [expr {[lindex $values 7] - $gate}]]
    }
    return $points
}

# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

proc ::neeso::trim::write_deck {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# Runs decks and fails on any error in their logs.
proc ::neeso::trim::simulate {decks} {
    lassign [::neeso::model::simulate trim $decks] passed failures
    if {[llength $failures] > 0} {
        fail [join $failures \n]
    }
}

# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------

proc ::neeso::trim::main {} {
    variable probeCode
    variable stopTime
    variable targetHz

    if {[catch {::neeso::model::setting} found]} {
        fail $found
    }
    dict with found {}
    cd $folder
    set saves {time v(OUT) v(xdut.V2) v(xdut.TAIL) v(BRDY)}

    # the sample's DAC in place and one fixed code
    if {[catch {::neeso::core::probed_core $top} probed]} {
        fail $probed
    }
    write_deck core_probed.spice $probed
    write_deck dac_units.sp [::neeso::core::unit_deck $header $netlist \
        [file join $folder core_probed.spice] $vdd]
    write_deck core_code$probeCode.sp [::neeso::core::deck $header $netlist $top $probeCode \
        $stopTime core_code$probeCode.raw $saves]
    simulate [list dac_units.sp core_code$probeCode.sp]

    if {[catch {
        set units [parse_units [::neeso::model::read_text dac_units.log]]
        set probe [::neeso::model::measure_code $probeCode $stopTime $vdd]
    } message]} {
        fail $message
    }
    puts [format "trim probe code %d: %.3f kHz, V1 %.1f mV, V2 %.1f mV" $probeCode \
        [expr {[dict get $probe freq] / 1e3}] [expr {[dict get $probe amplitude] * 1e3}] \
        [expr {[dict get $probe v2_amplitude] * 1e3}]]

    # the logic's search against the fitted model
    if {[catch {
        set inputs [::neeso::model::inputs_text $temperature [dac_points $units] \
            [tail_points $units $::neeso::model::gateVoltage] [dict create $probeCode $probe]]
        write_deck model_inputs.txt $inputs
        set text [::neeso::model::run_model $root neeso_trim_tb \
            [list [file join $root model neeso_trim_tb.sv] [file join $root rtl neeso_cal.sv]] \
            model_inputs.txt]
    } message]} {
        fail $message
    }
    foreach key {trim_done trim_fail trim_code trim_model_freq_hz trim_best_code trim_best_freq_hz} {
        if {![regexp -line "^$key (\\S+)\$" $text -> value] || ![string is double -strict $value]} {
            fail "the model run printed no $key"
        }
        set printed($key) $value
    }
    if {!$printed(trim_done) || $printed(trim_fail)} {
        fail "the search did not finish (DONE $printed(trim_done), FAIL $printed(trim_fail))"
    }
    set code $printed(trim_code)
    puts [format "trim search: code %d, model %.3f kHz; the model's nearest code %d, %.3f kHz" \
        $code [expr {$printed(trim_model_freq_hz) / 1e3}] $printed(trim_best_code) \
        [expr {$printed(trim_best_freq_hz) / 1e3}]]

    # the sample at the chosen code
    if {$code == $probeCode} {
        set chosen $probe
    } else {
        write_deck core_code$code.sp [::neeso::core::deck $header $netlist $top $code \
            $stopTime core_code$code.raw $saves]
        simulate [list core_code$code.sp]
        if {[catch {::neeso::model::measure_code $code $stopTime $vdd} chosen]} {
            fail $chosen
        }
    }
    set frequency [dict get $chosen freq]
    puts [format "trim result: code %d runs %.3f kHz on transistors, %.1f mV" $code \
        [expr {$frequency / 1e3}] [expr {[dict get $chosen amplitude] * 1e3}]]
    puts "code = $code"
    puts [format "freq_khz = %.4f" [expr {$frequency / 1e3}]]
    puts [format "freq_err_pct = %.3f" [expr {100.0 * ($frequency / $targetHz - 1.0)}]]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    ::neeso::trim::main
}
