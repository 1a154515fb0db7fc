# ----------------------------------------------------------------------------
# post_restart.tcl    restart figures after a short enable pulse
# ----------------------------------------------------------------------------

set here [file dirname [file normalize [info script]]]
source [file join $here measure.tcl]
namespace import ::neeso::measure::*

set vdd [bench_vdd]
set raw [bench_raw restart.raw]

set time   [vector $raw time]
set out    [vector $raw v(out)]
set enable [vector $raw v(en)]
set tEnd   [lindex $time end]
set half   [expr {$vdd / 2}]

# the second enable edge, after the 20 us pulse
set tFirst  [event_time $time $enable $half rise]
set tLow    [event_time $time $enable $half fall $tFirst]
set tSecond [event_time $time $enable $half rise $tLow]

# settled oscillation before the pulse and at the end
set cycles 8
set before [frequency $time $out [expr {$tLow - 200e-6}] $cycles]
set after  [last_cycles $time $out $tEnd $cycles]
if {[dict get $before stop] > $tLow} {
    error "fewer than $cycles settled cycles before the enable pulse"
}
set ampBefore [amplitude $time $out [dict get $before start] [dict get $before stop]]
set ampAfter  [amplitude $time $out [dict get $after start] [dict get $after stop]]

set tRestart [start_time $time $out [dict get $after level] 0.060 $tSecond]

puts [format "t_restart_us = %.2f" [expr {($tRestart - $tSecond) * 1e6}]]
puts [format "restart amplitude before and after the pulse, mV: %.2f %.2f" \
    [expr {$ampBefore * 1e3}] [expr {$ampAfter * 1e3}]]
puts [format "restart frequency before and after the pulse, kHz: %.3f %.3f" \
    [expr {[dict get $before freq] / 1e3}] [expr {[dict get $after freq] / 1e3}]]
