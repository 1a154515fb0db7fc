#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# core_fixed.tcl    core at one fixed code, settled figures
# ----------------------------------------------------------------------------
#
# Usage: tclsh scripts/core_fixed.tcl stop_us cycles
#        (a command bench; the code is the parameter code, --at code=N)

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches model.tcl]

set least_amplitude $::neeso::model::leastAmplitude
set simulator       $::neeso::model::simulator

proc fail {message} {
    puts stderr "core_fixed: $message"
    exit 1
}

# ----------------------------------------------------------------------------
# Arguments and environment
# ----------------------------------------------------------------------------

if {[llength $argv] != 2} { fail "usage: core_fixed.tcl stop_us cycles" }
lassign $argv stop_us cycles
if {![string is double -strict $stop_us] || $stop_us <= 0} { fail "stop time is no time: '$stop_us'" }
if {![string is integer -strict $cycles] || $cycles < 2 || $cycles % 2} {
    fail "cycles must be an even number of two or more, not '$cycles'"
}
set stop [expr {$stop_us * 1e-6}]

if {![info exists env(SIGNOFF_CODE)] || $env(SIGNOFF_CODE) eq ""} { fail "SIGNOFF_CODE is not set" }
# signoff passes the parameter as a real number (32.0)
set value $env(SIGNOFF_CODE)
if {![string is double -strict $value] || $value != round($value)} {
    fail "the code is not a whole number: '$value'"
}
set code [expr {int(round($value))}]
if {[catch {::neeso::core::code_bits $code} message]} { fail $message }

if {[catch {::neeso::model::setting} found]} { fail $found }
dict with found {}
cd $folder

# ----------------------------------------------------------------------------
# Run
# ----------------------------------------------------------------------------

set deck core_code$code.sp
set log  core_code$code.log
set raw  core_code$code.raw
set handle [open $deck w]
puts -nonewline $handle [::neeso::core::deck $header $netlist $top $code $stop $raw \
    {time v(OUT) v(xdut.V2) v(xdut.TAIL)}]
close $handle

set results [::neeso::jobs::run [list [list $deck [list {*}$simulator $deck] $log]] 1]
lassign [dict get $results $deck] status seconds
set text [expr {[file readable $log] ? [::neeso::model::read_text $log] : ""}]
set errors [::neeso::model::log_errors $text]
if {$status eq "ok" && [llength $errors] > 0} {
    set status [lindex $errors 0]
}
puts [format "core_fixed run %s: %s after %.1f s" $deck $status $seconds]
if {$status ne "ok"} { fail "$deck: $status, see [file join $folder $log]" }
if {[string match "*Transient op finished*" $text]} {
    puts "core_fixed note: $deck reached its operating point only through the transient fallback"
}

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

if {[catch {
    set data  [::neeso::measure::read_raw $raw]
    set times [::neeso::measure::vector $data time]
    if {[lindex $times end] < 0.999 * $stop} {
        error [format "the run ends at %.1f us" [expr {[lindex $times end] * 1e6}]]
    }
    set out [::neeso::measure::vector $data v(out)]
    set result [::neeso::model::settled $times $out [::neeso::measure::vector $data v(xdut.v2)] \
        [::neeso::measure::vector $data v(xdut.tail)] $cycles $least_amplitude]
    set start [dict get $result start]
    set end   [dict get $result stop]
    set thd   [::neeso::measure::thd $times $out $start $end $cycles]
} message]} {
    fail "code $code: $message"
}

puts [format "freq_khz = %.5f"        [expr {[dict get $result freq] / 1e3}]]
puts [format "amp_mv = %.3f"          [expr {[dict get $result amplitude] * 1e3}]]
puts [format "v2_amp_mv = %.3f"       [expr {[dict get $result v2_amplitude] * 1e3}]]
puts [format "out_mean_v = %.5f"      [dict get $result level]]
puts [format "tail_v = %.5f"          [dict get $result tail]]
puts [format "thd_pct = %.4f"         $thd]
puts [format "freq_drift_pct = %.4f"  [dict get $result drift_pct]]
puts [format "window_start_us = %.2f" [expr {$start * 1e6}]]
puts [format "window_stop_us = %.2f"  [expr {$end * 1e6}]]
puts "core_fixed: ok"
