#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# dac_sweep.tcl    DAC operating points over all 64 codes
# ----------------------------------------------------------------------------
#
# Usage: tclsh scripts/dac_sweep.tcl   (a command bench)

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts long_runs.tcl]

proc fail {message} {
    puts stderr "dac_sweep: $message"
    exit 1
}

foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD} {
    if {![info exists env($name)] || $env($name) eq ""} { fail "$name is not set" }
}
set folder  [file normalize $env(SIGNOFF_DIR)]
set header  [file normalize $env(SIGNOFF_HEADER)]
set netlist [file normalize $env(SIGNOFF_NETLIST)]
set vdd     $env(SIGNOFF_VDD)
foreach path [list $header $netlist] {
    if {![file readable $path]} { fail "cannot read $path" }
}
if {![string is double -strict $vdd] || $vdd <= 0} { fail "SIGNOFF_VDD is no supply voltage: '$vdd'" }
foreach program {stdbuf ngspice} {
    if {[auto_execok $program] eq ""} { fail "$program is not on the PATH" }
}
cd $folder

# ----------------------------------------------------------------------------
# Run
# ----------------------------------------------------------------------------

# The model's reltol of 1e-4 moved the worst DNL at tt by 0.001 LSB against
# 1e-6, so the operating points are solved tighter here.
set deck [::neeso::model::sweep_deck $header $netlist $vdd]
set loose ".option method=gear reltol=1e-4\n"
if {[regexp -all -- [string map {. \\.} $loose] $deck] != 1} {
    fail "the model's sweep deck no longer holds the line '[string trim $loose]'"
}
::neeso::long::write_text dac_sweep.sp \
    [string map [list $loose ".option method=gear reltol=1e-6 abstol=1e-15\n"] $deck]
set results [::neeso::jobs::run [list [list dac_sweep.sp \
    [list {*}$::neeso::model::simulator dac_sweep.sp] dac_sweep.log]] 1]
lassign [dict get $results dac_sweep.sp] status seconds
set text [expr {[file readable dac_sweep.log] ? [::neeso::long::read_text dac_sweep.log] : ""}]
set errors [::neeso::model::log_errors $text]
if {$status eq "ok" && [llength $errors] > 0} {
    set status [lindex $errors 0]
}
puts [format "dac_sweep run dac_sweep.sp: %s after %.1f s" $status $seconds]
if {$status ne "ok"} { fail "dac_sweep.sp: $status, see [file join $folder dac_sweep.log]" }

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

if {[catch {
    set points [::neeso::model::parse_sweep $text]
    set currents {}
    for {set code 0} {$code < 64} {incr code} {
        lappend currents [expr {[lindex [dict get $points $code] 0] * 1e9}]
    }
    set result [::neeso::long::linearity $currents]
} message]} {
    fail $message
}

set handle [open dac_sweep.csv w]
puts $handle "code,current_na,tail_v"
for {set code 0} {$code < 64} {incr code} {
    lassign [dict get $points $code] current tail
    puts $handle [format "%d,%.6f,%.6f" $code [expr {$current * 1e9}] $tail]
}
close $handle

puts [format "dac_code0_na = %.4f"     [dict get $result first]]
puts [format "dac_code63_na = %.4f"    [dict get $result last]]
puts [format "dac_lsb_na = %.5f"       [dict get $result lsb]]
puts [format "dac_dnl_lsb = %.5f"      [lindex [dict get $result worst_dnl] 1]]
puts [format "dac_inl_end_lsb = %.5f"  [lindex [dict get $result worst_inl_end] 1]]
puts [format "dac_inl_fit_lsb = %.5f"  [lindex [dict get $result worst_inl_fit] 1]]
puts [format "dac_monotonic = %d"      [dict get $result monotonic]]
puts "dac_sweep: ok"
