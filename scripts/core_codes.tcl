#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# core_codes.tcl    core frequency and amplitude at codes 0 and 63
# ----------------------------------------------------------------------------

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches model.tcl]

# At 100 ns the core deck at ss, 0 C and bcs passives stopped at BRDY.
set ::neeso::core::maxStep 50e-9

set codes      {0 63}
set low_freq   49e3
set high_freq  51e3

proc fail {message} {
    puts stderr "core_codes: $message"
    exit 1
}

foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST} {
    if {![info exists env($name)] || $env($name) eq ""} { fail "$name is not set" }
}
set folder  [file normalize $env(SIGNOFF_DIR)]
set header  [file normalize $env(SIGNOFF_HEADER)]
set netlist [file normalize $env(SIGNOFF_NETLIST)]
set top     [file join $root top neeso_core.spice]
foreach path [list $header $netlist $top] {
    if {![file readable $path]} { fail "cannot read $path" }
}
foreach program {stdbuf ngspice} {
    if {[auto_execok $program] eq ""} { fail "$program is not on the PATH" }
}
cd $folder

# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

set decks {}
foreach code $codes {
    set handle [open core_code$code.sp w]
    puts -nonewline $handle [::neeso::model::core_deck $header $netlist $top $code]
    close $handle
    lappend decks core_code$code.sp
}

set failures {}
dict for {deck run} [::neeso::model::run_decks $decks] {
    lassign $run status seconds
    set log [file rootname $deck].log
    set text [expr {[file readable $log] ? [::neeso::model::read_text $log] : ""}]
    set errors [::neeso::model::log_errors $text]
    if {$status eq "ok" && [llength $errors] > 0} {
        set status [lindex $errors 0]
    }
    puts [format "core_codes run %s: %s after %.1f s" $deck $status $seconds]
    if {$status ne "ok"} {
        lappend failures "$deck: $status, see [file join $folder $log]"
    }
}
if {[llength $failures] > 0} { fail [join $failures "\n"] }

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

set stop $::neeso::model::stopTime
foreach code $codes {
    if {[catch {
        set raw   [::neeso::measure::read_raw core_code$code.raw]
        set times [::neeso::measure::vector $raw time]
        if {[lindex $times end] < 0.999 * $stop} {
            error [format "the run ends at %.1f us" [expr {[lindex $times end] * 1e6}]]
        }
        set result [::neeso::model::settled $times [::neeso::measure::vector $raw v(out)] \
            [::neeso::measure::vector $raw v(xdut.v2)] [::neeso::measure::vector $raw v(xdut.tail)] \
            $::neeso::model::cycles $::neeso::model::leastAmplitude]
    } message]} {
        fail "code $code: $message"
    }
    set freq($code) [dict get $result freq]
    puts [format "freq_khz_code%d = %.3f" $code [expr {$freq($code) / 1e3}]]
    puts [format "amp_mv_code%d = %.2f" $code [expr {[dict get $result amplitude] * 1e3}]]
}

# the tuning range must reach both ends of the calibrated band
if {$freq(0) <= $low_freq && $freq(63) >= $high_freq} {
    puts "core_codes: the range covers 49 to 51 kHz"
} else {
    puts "core_codes: the range does not cover 49 to 51 kHz"
}
