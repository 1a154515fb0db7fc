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

# 16 settled cycles after DONE
set settled [frequency $time $out [expr {$tDone + $settle}] $cycles]
set start [dict get $settled start]
set stop  [dict get $settled stop]

# Core supply and the current into IREF, during the search (comparator's
# enable to DONE) and after DONE. The logic runs in Icarus here, so its own
# current is not in them; the supply bench gives it.
if {$withSupply} {
    set tSearch [event_time $time [vector $raw v(xtop.cmp_en)] $half rise $tEnable]
    set idd [vector $raw i(vdd)]
    set iref [vector $raw i(viref)]
    puts [format "idd_search_ua = %.4f" [expr {-[mean_over $time $idd $tSearch $tDone] * 1e6}]]
    puts [format "iref_search_na = %.3f" [expr {[mean_over $time $iref $tSearch $tDone] * 1e9}]]
    puts [format "idd_done_ua = %.4f" [expr {-[mean_over $time $idd $start $stop] * 1e6}]]
    puts [format "iref_done_na = %.3f" [expr {[mean_over $time $iref $start $stop] * 1e9}]]
}

puts [format "freq_khz = %.4f" [expr {[dict get $settled freq] / 1e3}]]
puts [format "amp_mv = %.3f" [expr {[amplitude $time $out $start $stop] * 1e3}]]
puts [format "thd_pct = %.4f" [thd $time $out $start $stop $cycles]]
puts [format "calibration window: %.1f to %.1f us after enable" \
    [expr {($start - $tEnable) * 1e6}] [expr {($stop - $tEnable) * 1e6}]]
