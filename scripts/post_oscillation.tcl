# ----------------------------------------------------------------------------
# post_oscillation.tcl    settled amplitude and frequency at V1
# ----------------------------------------------------------------------------

set here [file dirname [file normalize [info script]]]
source [file join $here measure.tcl]
namespace import ::neeso::measure::*

set cycles  16
set stop    600e-6
set rawName oscillation.raw
if {$argc > 0} {
    set rawName [lindex $argv 0]
}

set raw  [bench_raw $rawName]
set time [vector $raw time]
set out  [vector $raw v(out)]
set tEnd [lindex $time end]

# A run that stopped early still writes its raw file, so its end is checked
# against the deck's stop time.
if {$tEnd < 0.999 * $stop} {
    error [format "oscillation run ends at %.1f us, before its stop time of %.1f us" \
        [expr {$tEnd * 1e6}] [expr {$stop * 1e6}]]
}

# no oscillation
set residual [amplitude $time $out [expr {$tEnd - 150e-6}] $tEnd]
if {$residual < 0.010} {
    puts [format "amp_mv = %.3f" [expr {$residual * 1e3}]]
    puts "oscillation: V1 swings under 10 mV in the last 150 us, no frequency"
    exit 0
}

# last 16 whole cycles
set settled [last_cycles $time $out $tEnd $cycles]
set start   [dict get $settled start]
set finish  [dict get $settled stop]
set level   [dict get $settled level]

set peak [amplitude $time $out $start $finish]
set edges [crossings $time $out $level rise $start $finish]
set first [amplitude $time $out [lindex $edges 0] [lindex $edges 4]]
set last  [amplitude $time $out [lindex $edges end-4] [lindex $edges end]]

puts [format "amp_mv = %.2f" [expr {$peak * 1e3}]]
puts [format "freq_khz = %.3f" [expr {[dict get $settled freq] / 1e3}]]
puts [format "oscillation window, us: %.1f to %.1f" [expr {$start * 1e6}] [expr {$finish * 1e6}]]
puts [format "oscillation amplitude change across the window, %%: %.2f" \
    [expr {100.0 * ($last - $first) / $first}]]
puts [format "oscillation mean level at V1, mV: %.1f" [expr {$level * 1e3}]]
