# ----------------------------------------------------------------------------
# post_calibration.tcl    calibration figures after DONE
# ----------------------------------------------------------------------------

set here [file dirname [file normalize [info script]]]
source [file join $here measure.tcl]
namespace import ::neeso::measure::*

set vdd [bench_vdd]
set raw [bench_raw [expr {[llength $argv] > 0 ? [lindex $argv 0] : "calibration.raw"}]]
set withSupply [expr {[lindex $argv 1] eq "supply"}]
set time [vector $raw time]
set out  [vector $raw v(out)]
set half [expr {$vdd / 2}]

# settle time after DONE and the measured cycles
set settle 100e-6
set cycles 16

# code at a time, from the six bit voltages
proc code_at {raw index half} {
    set code 0
    for {set bit 0} {$bit < 6} {incr bit} {
        if {[lindex [vector $raw v(code$bit)] $index] > $half} {
            incr code [expr {1 << $bit}]
        }
    }
    return $code
}

set tEnable [event_time $time [vector $raw v(en)] $half rise]
set tDone   [event_time $time [vector $raw v(done)] $half rise $tEnable]
puts [format "t_done_ms = %.4f" [expr {($tDone - $tEnable) * 1e3}]]

# search trace, one line per code that holds for at least a microsecond,
# which hides the mixed codes while the bits switch
set trace {}
set index 0
foreach t $time {
    if {$t >= $tEnable} {
        set code [code_at $raw $index $half]
        if {[llength $trace] == 0 || $code != [lindex $trace end 1]} {
            if {[llength $trace] > 1 && $t - [lindex $trace end 0] < 1e-6} {
                set trace [lrange $trace 0 end-1]
            }
            if {[llength $trace] == 0 || $code != [lindex $trace end 1]} {
                lappend trace [list $t $code]
            }
        }
    }
    incr index
}
foreach step $trace {
    lassign $step t code
    puts [format "calibration code %2d from %.1f us" $code [expr {($t - $tEnable) * 1e6}]]
}
set last [lindex $trace end 1]
set failed [expr {[lindex [vector $raw v(fail)] end] > $half}]
puts "calibration final code: $last"
puts "calibration FAIL output at the end: $failed"

# clock stopped: no comparator enable and no code change after DONE
set cmpEnable [lindex [vector $raw v(xtop.cmp_en)] end]
puts [format "calibration comparator enable at the end, V: %.3f" $cmpEnable]

# analog supply during the search, from the comparator's enable to DONE; the
# logic runs in Icarus here, so its own current is not in it
if {$withSupply} {
    set tSearch [event_time $time [vector $raw v(xtop.cmp_en)] $half rise $tEnable]
    lassign [window $time [vector $raw i(vdd)] $tSearch $tDone] searchTimes searchCurrents
    set charge 0.0
    foreach t0 [lrange $searchTimes 0 end-1] t1 [lrange $searchTimes 1 end] \
            i0 [lrange $searchCurrents 0 end-1] i1 [lrange $searchCurrents 1 end] {
        set charge [expr {$charge + 0.5 * ($i0 + $i1) * ($t1 - $t0)}]
    }
    set span [expr {[lindex $searchTimes end] - [lindex $searchTimes 0]}]
    if {$span <= 0} {
        error "no time between the comparator's enable and DONE"
    }
    puts [format "idd_search_ua = %.4f" [expr {-$charge / $span * 1e6}]]
}

# 16 settled cycles after DONE
set settled [frequency $time $out [expr {$tDone + $settle}] $cycles]
set start [dict get $settled start]
set stop  [dict get $settled stop]
puts [format "freq_khz = %.4f" [expr {[dict get $settled freq] / 1e3}]]
puts [format "amp_mv = %.3f" [expr {[amplitude $time $out $start $stop] * 1e3}]]
puts [format "thd_pct = %.4f" [thd $time $out $start $stop $cycles]]
puts [format "calibration window: %.1f to %.1f us after enable" \
    [expr {($start - $tEnable) * 1e6}] [expr {($stop - $tEnable) * 1e6}]]
