# ----------------------------------------------------------------------------
# post_growth.tcl    growth rate after a small step at V1
# ----------------------------------------------------------------------------

set here [file dirname [file normalize [info script]]]
source [file join $here measure.tcl]
namespace import ::neeso::measure::*

set vdd  [bench_vdd]
set raw  [bench_raw growth.raw]
set time [vector $raw time]
set out  [vector $raw v(out)]
set ready [vector $raw v(brdy)]
set core [lmap value [vector $raw i(@n.xdut.xbias.xmo1.nsg13_lv_pmos\[ids\])] {expr {abs($value)}}]
set step 20e-6

# The operating point must hold the bias on and BRDY high, or the run shows
# a start-up rather than growth from the quiescent point.
if {[lindex $ready 0] < 0.9 * $vdd} {
    error [format "BRDY is %.3f V at the operating point, not high" [lindex $ready 0]]
}
if {[lindex $core 0] < 5e-9} {
    error [format "the X-tail reference carries %.2f nA at the operating point" \
        [expr {[lindex $core 0] * 1e9}]]
}

# quiescent V1 and its drift before the step
lassign [window $time $out 5e-6 [expr {$step - 1e-6}]] quietTimes quietValues
set level [level_at $quietTimes $quietValues]
set drift [amplitude $time $out 5e-6 [expr {$step - 1e-6}]]

# Half-cycle peaks from 0.6 mV to 20 mV stay in the small-signal range; a
# decaying loop is fitted from the step's own peak down to 0.05 mV.
set result [growth_rate $time $out $level [expr {$step + 2e-6}] 0.05e-3 20e-3]

puts [format "growth_per_ms = %.4f" [expr {[dict get $result rate] * 1e-3}]]
puts [format "quiescent_v1_mv = %.2f" [expr {$level * 1e3}]]
puts [format "quiescent_drift_uv = %.3f" [expr {$drift * 1e6}]]
puts [format "growth_peaks = %d" [dict get $result peaks]]
puts [format "growth_window_us = %.1f" [expr {([dict get $result last] - [dict get $result first]) * 1e6}]]
