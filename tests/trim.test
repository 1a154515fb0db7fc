# ----------------------------------------------------------------------------
# trim.test    tcltest cases for the trim bench
# ----------------------------------------------------------------------------

package require tcltest 2
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. benches trim.tcl]
namespace eval ::neeso::trim {
    namespace export parse_units dac_points tail_points
}
namespace import ::neeso::trim::*

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

proc unit_text {} {
    return [join {
        "Note: done"
        "dac_units 63 1.88E-07 7.9E-09 1.58E-08 3.08E-08 6.31E-08 1.26E-07 2.50E-07 0.866"
        "dac_units 0 1.874E-07 8.0E-13 7.0E-13 7.0E-13 7.3E-13 7.7E-13 6.4E-13 0.811"
    } \n]\n
}

# ----------------------------------------------------------------------------
# Unit lines
# ----------------------------------------------------------------------------

test units-1 {both operating points read back with eight values each} -body {
    set units [parse_units [unit_text]]
    list [lsort -integer [dict keys $units]] [llength [dict get $units 63]] [lindex [dict get $units 0] end]
} -result {{0 63} 8 0.811}

test units-2 {a missing code-0 line fails} -body {
    parse_units [lindex [split [unit_text] \n] 1]
} -returnCodes error -result {no unit line at code 0}

test units-3 {a short line fails} -body {
    parse_units "dac_units 63 1.88E-07 7.9E-09 0.866\n"
} -returnCodes error -match glob -result {garbled unit line*}

test units-4 {a repeated code fails} -body {
    parse_units "[unit_text][lindex [split [unit_text] \n] 1]\n"
} -returnCodes error -match glob -result {unexpected unit line*}

# ----------------------------------------------------------------------------
# Currents by code
# ----------------------------------------------------------------------------

test points-1 {code 0 is the base at code 0, code 63 adds every bit measured at 63} -body {
    set points [dac_points [parse_units [unit_text]]]
    set bits [expr {7.9e-9 + 1.58e-8 + 3.08e-8 + 6.31e-8 + 1.26e-7 + 2.50e-7}]
    list [llength $points] [near [lindex $points 0 1] 1.874e-7 1e-15] \
        [near [lindex $points 63 1] [expr {1.874e-7 + $bits}] 1e-15] \
        [near [lindex $points 17 1] [expr {1.874e-7 + 7.9e-9 + 1.26e-7}] 1e-15]
} -result {64 1 1 1}

test units-fallback {a unit deck whose operating point fell back fails} -body {
    parse_units "Note: Transient op started\n[unit_text]"
} -returnCodes error -match glob -result {*fell back to a transient one*}

test points-2 {a unit without current fails} -body {
    dac_points [dict create 0 {1.874e-7 0 0 0 0 0 0 0.811} 63 {1.88e-7 7.9e-9 0 3.08e-8 6.31e-8 1.26e-7 2.5e-7 0.866}]
} -returnCodes error -match glob -result {a DAC unit gives no current*}

test tail-1 {tail points sum the switches and take the gate voltage off} -body {
    set points [tail_points [parse_units [unit_text]] 0.4]
    list [near [lindex $points 0 1] 0.411 1e-12] [near [lindex $points 1 1] 0.466 1e-12] \
        [near [lindex $points 1 0] [expr {1.88e-7 + 7.9e-9 + 1.58e-8 + 3.08e-8 + 6.31e-8 + 1.26e-7 + 2.5e-7}] 1e-15]
} -result {1 1 1}

# ----------------------------------------------------------------------------
# Decks of one sample
# ----------------------------------------------------------------------------

# Mismatch is drawn device by device in netlist order, so the unit deck and the
# fixed-code deck must place the same instances in the same order.
test decks-1 {the unit deck and the core deck place the same instances in order} -body {
    set core [::neeso::core::deck h.spice c.spice t.spice 37 1e-3 run.raw {time}]
    set units [::neeso::core::unit_deck h.spice c.spice t.spice 1.2]
    set order {}
    foreach deck [list $core $units] {
        lappend order [regexp -all -inline -line {^[XCM]\S*} $deck]
    }
    list [lindex $order 0] [expr {[lindex $order 0] eq [lindex $order 1]}]
} -result {{Cref XDUT CL CCMP} 1}

test decks-2 {the unit deck holds V1 and V2 and measures code 63 first} -body {
    set units [::neeso::core::unit_deck h.spice c.spice t.spice 1.08]
    list [regexp -line {^Vv2\s+xdut.v2\s+0\s+0.4$} $units] \
        [regexp -all -line {^alter vc\d dc=1.08$} $units] \
        [expr {[string first "dac_units 63" $units] < [string first "dac_units 0" $units]}]
} -result {1 36 1}

test decks-3 {each bit is read as code 63 less that bit} -body {
    set units [::neeso::core::unit_deck h.spice c.spice t.spice 1.2]
    list [regexp -line {^let bit_4 = op1.dac_63 - op6.dac_47$} $units] \
        [regexp -line {^let bit_0 = op1.dac_63 - op2.dac_62$} $units] \
        [regexp -all -line {^op$} $units]
} -result {1 1 8}

test probed-1 {the probed core reads the DAC current between XDAC and TAIL} -setup {
    set path [file join [::tcltest::temporaryDirectory] core_probe_ok.spice]
    set handle [open $path w]
    puts $handle ".subckt neeso_core VDD VSS\nXDAC  IREF  CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 EN TAIL VDD VSS dac\nXV1 V2 REF OUT OUT V2 REF TAIL IBX1 VDD VSS vdta\n.ends"
    close $handle
} -body {
    set text [::neeso::core::probed_core $path]
    list [regexp -line {^XDAC .* EN dac_tail VDD VSS dac$} $text] \
        [regexp -line {^Vdac\s+dac_tail TAIL 0$} $text] \
        [regexp -line {^XV1 .* TAIL IBX1 VDD VSS vdta$} $text]
} -cleanup {
    file delete $path
} -result {1 1 1}

test probed-2 {a core without the DAC line fails} -setup {
    set path [file join [::tcltest::temporaryDirectory] core_probe_none.spice]
    set handle [open $path w]
    puts $handle ".subckt neeso_core VDD VSS\nXV1 V2 REF OUT OUT V2 REF TAIL IBX1 VDD VSS vdta\n.ends"
    close $handle
} -body {
    ::neeso::core::probed_core $path
} -cleanup {
    file delete $path
} -returnCodes error -match glob -result {*no single XDAC line*}

cleanupTests
