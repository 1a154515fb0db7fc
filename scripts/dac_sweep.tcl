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

if {[catch {::neeso::model::setting} found]} { fail $found }
dict with found {}
cd $folder

# ----------------------------------------------------------------------------
# Run
# ----------------------------------------------------------------------------

# The model's reltol of 1e-4 moved the worst DNL at tt by 0.001 LSB against
# 1e-6, so the operating points are solved tighter here. With abstol at
# 1e-15 the extracted DAC's operating point at code 49 and ff_hot failed
# every stepping method; 1e-14 A is a millionth of an LSB.
::neeso::long::write_text dac_sweep.sp \
    [::neeso::model::sweep_deck $header $netlist $vdd "reltol=1e-6 abstol=1e-14"]
lassign [::neeso::model::simulate dac_sweep dac_sweep.sp] passed failures
if {[llength $failures] > 0} { fail [join $failures \n] }
set text [::neeso::long::read_text dac_sweep.log]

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
