# ----------------------------------------------------------------------------
# post_startup.tcl    start-up figures from the startup bench
# ----------------------------------------------------------------------------

set here [file dirname [file normalize [info script]]]
source [file join $here measure.tcl]
namespace import ::neeso::measure::*

set vdd [bench_vdd]
set raw [bench_raw startup.raw]

set time    [vector $raw time]
set out     [vector $raw v(out)]
set enable  [vector $raw v(en)]
set compare [vector $raw v(cmp_out)]
set common  [vector $raw v(xdut.vcm)]
set quiet   [vector $raw v(xdut.ref)]
set core    [lmap value [vector $raw i(@n.xdut.xbias.xmo1.nsg13_lv_pmos\[ids\])] {expr {abs($value)}}]
set tEnd    [lindex $time end]

# enable edge
set tEnable [event_time $time $enable [expr {$vdd / 2}] rise]

# constant-gm current, 90 percent of its final value
lassign [window $time $core [expr {$tEnd - 50e-6}] $tEnd] lastTimes lastCurrents
set coreFinal [level_at $lastTimes $lastCurrents]
set tBias [event_time $time $core [expr {0.9 * $coreFinal}] rise $tEnable]

# No oscillation of 60 mV by the end: the start-up time is only known to
# exceed the run, so the end of the run is printed as its lower bound, with
# half the peak-to-peak swing of the last 150 us as the amplitude.
# Eight cycles at code 0 and ss_cold (235 us) leave the first 360 us of the
# 600 us run for start-up and settling.
set cycles 8
set residual [amplitude $time $out [expr {$tEnd - 150e-6}] $tEnd]
if {$residual < 0.060} {
    puts [format "t_start_us = %.2f" [expr {($tEnd - $tEnable) * 1e6}]]
    puts [format "t_bias_us = %.2f" [expr {($tBias - $tEnable) * 1e6}]]
    puts [format "amp_mv = %.3f" [expr {$residual * 1e3}]]
    puts "startup: V1 swings under 60 mV in the last 150 us;\
          t_start_us is the end of the run, a lower bound"
    exit 0
}

# settled oscillation, the last 8 cycles
set settled [last_cycles $time $out $tEnd $cycles]
set start [dict get $settled start]
set stop  [dict get $settled stop]
set level [dict get $settled level]
set amplitude [amplitude $time $out $start $stop]

# cycle amplitudes between rising crossings of the settled level
set edges [crossings $time $out $level rise $tEnable]
set cycleStarts {}
set cycleAmplitudes {}
foreach first [lrange $edges 0 end-1] second [lrange $edges 1 end] {
    lappend cycleStarts $first
    lappend cycleAmplitudes [amplitude $time $out $first $second]
}
if {[llength $cycleAmplitudes] < 2} {
    error "fewer than two cycles after enable"
}

# enable to 60 mV: the first crossing of 60 mV in the run of cycles that
# stays above 60 mV to the end. The enable transient of V1 is no cycle.
set firstGood 0
set index 0
foreach a $cycleAmplitudes {
    if {$a < 0.060} {
        set firstGood [expr {$index + 1}]
    }
    incr index
}
if {$firstGood >= [llength $cycleStarts]} {
    error "V1 never holds 60 mV"
}
set deviation {}
foreach v $out {
    lappend deviation [expr {abs($v - $level)}]
}
set tStart [event_time $time $deviation 0.060 rise [lindex $cycleStarts $firstGood]]

# growth rate from cycle amplitudes between 15 and 50 percent of the final
set logs {}
set peakTimes {}
foreach t $cycleStarts a $cycleAmplitudes {
    if {$a > 0.15 * $amplitude && $a < 0.5 * $amplitude} {
        lappend logs [expr {log($a)}]
        lappend peakTimes $t
    }
}
if {[llength $logs] >= 2} {
    set growth [format %.3f [expr {[dict get [line_fit $peakTimes $logs] slope] / 1e3}]]
} else {
    set growth [format "not measured, the first cycle after enable had %.1f mV" \
        [expr {[lindex $cycleAmplitudes 0] * 1e3}]]
}

# 50 kHz ripple on VCM and REF
set vcmRipple [lindex [harmonics $time $common $start $stop $cycles 1] 0]
set refRipple [lindex [harmonics $time $quiet $start $stop $cycles 1] 0]

puts [format "t_start_us = %.2f" [expr {($tStart - $tEnable) * 1e6}]]
puts [format "t_bias_us = %.2f" [expr {($tBias - $tEnable) * 1e6}]]
puts [format "amp_mv = %.2f" [expr {$amplitude * 1e3}]]
puts [format "thd_pct = %.4f" [thd $time $out $start $stop $cycles]]
puts "startup growth rate, 1/ms: $growth"
puts [format "freq_khz = %.3f" [expr {$cycles / ($stop - $start) / 1e3}]]
puts [format "startup VCM ripple at the oscillation, mV: %.3f (%.1f %% of V1)" \
    [expr {$vcmRipple * 1e3}] [expr {100 * $vcmRipple / $amplitude}]]
puts [format "startup REF ripple at the oscillation, mV: %.4f (%.2f %% of V1)" \
    [expr {$refRipple * 1e3}] [expr {100 * $refRipple / $amplitude}]]
puts [format "startup constant-gm current, nA: %.2f" [expr {$coreFinal * 1e9}]]

# enable to the first comparator edge
set tFirstEdge [event_time $time $compare [expr {$vdd / 2}] rise $tEnable]
puts [format "startup enable to first comparator edge, us: %.2f" [expr {($tFirstEdge - $tEnable) * 1e6}]]
