# ----------------------------------------------------------------------------
# measure.tcl    raw-file reader and waveform measurements
# ----------------------------------------------------------------------------

package require Tcl 8.6
package provide neeso::measure 1.0

namespace eval ::neeso::measure {
    namespace export read_raw vector crossings frequency amplitude thd \
        harmonics event_time worst level_at window start_time bench_raw bench_vdd \
        growth_rate line_fit last_cycles mean_over
}

# ----------------------------------------------------------------------------
# Raw files
# ----------------------------------------------------------------------------

# Reads an ngspice raw file (ascii or binary, real data, first plot only).
# Returns a dict: names -> list of variable names, data -> dict name -> list.
proc ::neeso::measure::read_raw {path} {
    if {![file readable $path]} {
        error "raw file $path cannot be read"
    }
    set channel [open $path rb]
    set names {}
    set points -1
    set variables -1
    set format ""
    set flags real

    # header
    while {1} {
        if {[gets $channel line] < 0} {
            close $channel
            error "raw file $path ends inside its header"
        }
        set line [string trimright $line "\r"]
        if {[regexp {^No\. Variables:\s*(\d+)} $line -> variables]} continue
        if {[regexp {^No\. Points:\s*(\d+)} $line -> points]} continue
        if {[regexp {^Flags:\s*(.*)$} $line -> flags]} continue
        if {$line eq "Variables:"} {
            if {$variables < 1} {
                close $channel
                error "raw file $path gives no variable count before its variables"
            }
            for {set index 0} {$index < $variables} {incr index} {
                if {[gets $channel line] < 0 ||
                    ![regexp {^\s*(\d+)\s+(\S+)\s+\S+} $line -> number name]
                    || $number != $index} {
                    close $channel
                    error "raw file $path has a garbled variable line: $line"
                }
                lappend names [string tolower $name]
            }
            continue
        }
        if {$line eq "Binary:" || $line eq "Values:"} {
            set format $line
            break
        }
    }
    if {$points < 0 || [llength $names] != $variables} {
        close $channel
        error "raw file $path has an incomplete header"
    }
    if {[string match *complex* $flags]} {
        close $channel
        error "raw file $path holds complex data, which is not read here"
    }

    set columns {}
    foreach name $names { dict set columns $name {} }

    if {$format eq "Binary:"} {
        set bytes [read $channel]
        close $channel
        set expected [expr {8 * $variables * $points}]
        if {[string length $bytes] < $expected} {
            error "raw file $path is truncated: [string length $bytes] of $expected data bytes"
        }
        binary scan $bytes q[expr {$variables * $points}] values
        set lists [lrepeat $variables {}]
        set index 0
        foreach value $values {
            lset lists [expr {$index % $variables}] end+1 $value
            incr index
        }
    } else {
        set text [read $channel]
        close $channel
        set tokens [regexp -all -inline {\S+} $text]
        set expected [expr {($variables + 1) * $points}]
        if {[llength $tokens] < $expected} {
            error "raw file $path is truncated: [llength $tokens] of $expected values"
        }
        set lists [lrepeat $variables {}]
        set position 0
        for {set point 0} {$point < $points} {incr point} {
            set number [lindex $tokens $position]
            if {![string is integer -strict $number] || $number != $point} {
                error "raw file $path is garbled at point $point: '$number'"
            }
            incr position
            for {set index 0} {$index < $variables} {incr index} {
                set value [lindex $tokens $position]
                if {![string is double -strict $value]} {
                    error "raw file $path is garbled at point $point: '$value'"
                }
                lset lists $index end+1 $value
                incr position
            }
        }
    }

    set index 0
    foreach name $names {
        dict set columns $name [lindex $lists $index]
        incr index
    }
    foreach name $names {
        foreach value [dict get $columns $name] {
            if {[catch {expr {$value * 1.0}} product] || $product != $product} {
                error "raw file $path holds a value that is not a number in $name"
            }
        }
    }
    return [dict create names $names data $columns points $points]
}

# A raw file in the run folder of a signoff bench, and the corner's supply.
proc ::neeso::measure::bench_raw {name} {
    if {![info exists ::env(SIGNOFF_DIR)]} {
        error "SIGNOFF_DIR is not set"
    }
    return [read_raw [file join $::env(SIGNOFF_DIR) $name]]
}

proc ::neeso::measure::bench_vdd {} {
    if {![info exists ::env(SIGNOFF_VDD)]} {
        error "SIGNOFF_VDD is not set"
    }
    return $::env(SIGNOFF_VDD)
}

# One variable of a read raw file, by name (v(out), time, ...).
proc ::neeso::measure::vector {raw name} {
    set key [string tolower $name]
    if {![dict exists $raw data $key]} {
        error "raw file has no variable $name (has [dict get $raw names])"
    }
    return [dict get $raw data $key]
}

# ----------------------------------------------------------------------------
# Waveform measurements
# ----------------------------------------------------------------------------

# Samples of (times, values) with from <= t <= to.
proc ::neeso::measure::window {times values from to} {
    set outTimes {}
    set outValues {}
    foreach t $times v $values {
        if {$t >= $from && $t <= $to} {
            lappend outTimes $t
            lappend outValues $v
        }
    }
    return [list $outTimes $outValues]
}

# Times where the signal crosses level, by linear interpolation.
# edge is rise, fall or both.
proc ::neeso::measure::crossings {times values level {edge rise} {from -inf} {to inf}} {
    if {$edge ni {rise fall both}} {
        error "edge must be rise, fall or both, not $edge"
    }
    set result {}
    set previousTime ""
    set previousValue ""
    foreach t $times v $values {
        if {$previousTime ne "" && $t > $from && $previousTime < $to} {
            set up [expr {$previousValue < $level && $v >= $level}]
            set down [expr {$previousValue > $level && $v <= $level}]
            if {($up && $edge ne "fall") || ($down && $edge ne "rise")} {
                set crossing [expr {$previousTime + ($level - $previousValue)
                    * ($t - $previousTime) / double($v - $previousValue)}]
                if {$crossing >= $from && $crossing <= $to} {
                    lappend result $crossing
                }
            }
        }
        set previousTime $t
        set previousValue $v
    }
    return $result
}

# Mean of the signal over whole samples in a window, trapezoidal.
proc ::neeso::measure::level_at {times values} {
    if {[llength $times] < 2} {
        error "too few samples for a mean"
    }
    set sum 0.0
    for {set i 1} {$i < [llength $times]} {incr i} {
        set dt [expr {[lindex $times $i] - [lindex $times $i-1]}]
        set sum [expr {$sum + 0.5 * $dt * ([lindex $values $i] + [lindex $values $i-1])}]
    }
    return [expr {$sum / ([lindex $times end] - [lindex $times 0])}]
}

# Mean of the signal between from and to, over the samples in that window.
proc ::neeso::measure::mean_over {times values from to} {
    lassign [window $times $values $from $to] windowTimes windowValues
    if {[llength $windowTimes] < 2} {
        error "too few samples between $from and $to"
    }
    return [level_at $windowTimes $windowValues]
}

# Frequency from the first and last of cycles+1 rising crossings of the
# signal's mean after start. Returns a dict freq, start, stop, level.
proc ::neeso::measure::frequency {times values start cycles} {
    lassign [window $times $values $start inf] windowTimes windowValues
    if {[llength $windowTimes] < 4} {
        error "no samples after $start"
    }
    set level [level_at $windowTimes $windowValues]
    set edges [crossings $windowTimes $windowValues $level rise]

    # refine the level over whole cycles, then count again
    if {[llength $edges] < $cycles + 1} {
        error "[llength $edges] rising edges after $start, [expr {$cycles + 1}] needed"
    }
    lassign [window $times $values [lindex $edges 0] [lindex $edges $cycles]] cycleTimes cycleValues
    set level [level_at $cycleTimes $cycleValues]
    set edges [crossings $windowTimes $windowValues $level rise]
    if {[llength $edges] < $cycles + 1} {
        error "[llength $edges] rising edges after $start, [expr {$cycles + 1}] needed"
    }
    set first [lindex $edges 0]
    set last [lindex $edges $cycles]
    return [dict create freq [expr {$cycles / ($last - $first)}] \
        start $first stop $last level $level]
}

# Peak amplitude, half of the peak-to-peak value between from and to.
proc ::neeso::measure::amplitude {times values from to} {
    lassign [window $times $values $from $to] windowTimes windowValues
    if {[llength $windowValues] < 2} {
        error "no samples between $from and $to"
    }
    set sorted [lsort -real $windowValues]
    return [expr {([lindex $sorted end] - [lindex $sorted 0]) / 2.0}]
}

# Linear interpolation of the signal at time t.
proc ::neeso::measure::Sample {times values t hint} {
    upvar 1 $hint index
    set last [expr {[llength $times] - 1}]
    while {$index < $last - 1 && [lindex $times $index+1] < $t} {
        incr index
    }
    set t0 [lindex $times $index]
    set t1 [lindex $times $index+1]
    set v0 [lindex $values $index]
    set v1 [lindex $values $index+1]
    if {$t1 == $t0} {
        return $v0
    }
    return [expr {$v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0)}]
}

# The signal at count uniform points from start, before stop, for a
# spectrum over cycles periods.
proc ::neeso::measure::resample {times values start stop cycles count} {
    if {$stop <= $start || $cycles < 1} {
        error "empty window for a spectrum"
    }
    if {$start < [lindex $times 0] || $stop > [lindex $times end]} {
        error "spectrum window runs outside the data"
    }
    set step [expr {($stop - $start) / double($count)}]
    set hint 0
    set samples {}
    for {set k 0} {$k < $count} {incr k} {
        lappend samples [Sample $times $values [expr {$start + $k * $step}] hint]
    }
    return $samples
}

# Peak amplitudes of harmonics 1 to harmonics over exactly cycles periods
# from start to stop, from a DFT of the signal resampled uniformly.
proc ::neeso::measure::harmonics {times values start stop cycles {harmonics 10} {perCycle 256}} {
    set count [expr {$cycles * $perCycle}]
    set samples [resample $times $values $start $stop $cycles $count]
    set pi [expr {acos(-1)}]
    set amplitudes {}
    for {set h 1} {$h <= $harmonics} {incr h} {
        set bin [expr {$h * $cycles}]
        set re 0.0
        set im 0.0
        set k 0
        foreach s $samples {
            set phase [expr {2.0 * $pi * $bin * $k / $count}]
            set re [expr {$re + $s * cos($phase)}]
            set im [expr {$im - $s * sin($phase)}]
            incr k
        }
        lappend amplitudes [expr {2.0 * sqrt($re * $re + $im * $im) / $count}]
    }
    return $amplitudes
}

# Total harmonic distortion in percent, harmonics 2 to harmonics.
proc ::neeso::measure::thd {times values start stop cycles {harmonics 10}} {
    set amplitudes [harmonics $times $values $start $stop $cycles $harmonics]
    set fundamental [lindex $amplitudes 0]
    if {$fundamental <= 0} {
        error "no fundamental in the THD window"
    }
    set rest 0.0
    foreach a [lrange $amplitudes 1 end] {
        set rest [expr {$rest + $a * $a}]
    }
    return [expr {100.0 * sqrt($rest) / $fundamental}]
}

# Start-up time: the first time after from that the signal departs by
# threshold from level, in the run of cycles (between rising crossings of
# level) that all reach threshold up to the end of the data.
proc ::neeso::measure::start_time {times values level threshold from} {
    set edges [crossings $times $values $level rise $from]
    if {[llength $edges] < 3} {
        error "fewer than two cycles after $from"
    }
    set first ""
    foreach begin [lrange $edges 0 end-1] end [lrange $edges 1 end] {
        if {[amplitude $times $values $begin $end] < $threshold} {
            set first ""
        } elseif {$first eq ""} {
            set first $begin
        }
    }
    if {$first eq ""} {
        error "the signal does not hold $threshold after $from"
    }
    set deviation [lmap v $values {expr {abs($v - $level)}}]
    return [event_time $times $deviation $threshold rise $first]
}

# First time after from that the signal crosses level on the given edge.
proc ::neeso::measure::event_time {times values level {edge rise} {from -inf}} {
    set found [crossings $times $values $level $edge $from]
    if {[llength $found] == 0} {
        error "no $edge crossing of $level after $from"
    }
    return [lindex $found 0]
}

# Worst of a dict name -> value: the largest for sense max, the smallest for
# min, the largest magnitude for abs. Returns a list {name value}.
proc ::neeso::measure::worst {values sense} {
    if {[dict size $values] == 0} {
        error "no values to choose from"
    }
    if {$sense ni {max min abs}} {
        error "sense must be max, min or abs, not $sense"
    }
    set bestName ""
    set bestKey ""
    dict for {name value} $values {
        if {![string is double -strict $value]} {
            error "value of $name is not a number: $value"
        }
        switch -- $sense {
            max { set key $value }
            min { set key [expr {-$value}] }
            abs { set key [expr {abs($value)}] }
        }
        if {$bestName eq "" || $key > $bestKey} {
            set bestName $name
            set bestKey $key
        }
    }
    return [list $bestName [dict get $values $bestName]]
}

# Exponential growth rate of an oscillation about level, in 1/s: a
# least-squares line through ln(peak) of each half cycle (between crossings
# of level after from) whose peak lies between low and high. Negative for a
# decaying oscillation. Returns a dict rate, peaks (the number fitted),
# first and last (the times of the first and last fitted peak).
proc ::neeso::measure::growth_rate {times values level from low high} {
    if {$low <= 0 || $high <= $low} {
        error "growth band must satisfy 0 < low < high, not $low to $high"
    }
    set edges [crossings $times $values $level both $from]
    set peakTimes {}
    set peaks {}
    set index 0
    foreach begin [lrange $edges 0 end-1] end [lrange $edges 1 end] {
        set peak 0.0
        set peakTime $begin
        while {$index < [llength $times] && [lindex $times $index] < $begin} {
            incr index
        }
        for {set i $index} {$i < [llength $times] && [lindex $times $i] <= $end} {incr i} {
            set deviation [expr {abs([lindex $values $i] - $level)}]
            if {$deviation > $peak} {
                set peak $deviation
                set peakTime [lindex $times $i]
            }
        }
        if {$peak >= $low && $peak <= $high} {
            lappend peakTimes $peakTime
            lappend peaks [expr {log($peak)}]
        }
    }
    set count [llength $peaks]
    if {$count < 4} {
        error "$count half cycles peak between $low and $high after $from, 4 needed"
    }
    return [dict create rate [dict get [line_fit $peakTimes $peaks] slope] peaks $count \
        first [lindex $peakTimes 0] last [lindex $peakTimes end]]
}

# The last whole cycles before stop, as frequency gives them: the period is
# first taken over 4 cycles from lookback before stop, then cycles whole
# cycles are measured from (cycles + 1.5) periods before stop.
proc ::neeso::measure::last_cycles {times values stop cycles {lookback 150e-6}} {
    set coarse [frequency $times $values [expr {$stop - $lookback}] 4]
    set period [expr {1.0 / [dict get $coarse freq]}]
    return [frequency $times $values [expr {$stop - ($cycles + 1.5) * $period}] $cycles]
}

# Least-squares line through (x, y). Returns a dict slope, intercept.
proc ::neeso::measure::line_fit {xs ys} {
    set count [llength $xs]
    if {$count != [llength $ys]} {
        error "line fit needs as many y values as x values ($count x, [llength $ys] y)"
    }
    if {$count < 2} {
        error "line fit needs at least two points"
    }
    set meanX 0.0
    set meanY 0.0
    foreach x $xs y $ys {
        set meanX [expr {$meanX + double($x) / $count}]
        set meanY [expr {$meanY + double($y) / $count}]
    }
    set sxx 0.0
    set sxy 0.0
    foreach x $xs y $ys {
        set sxx [expr {$sxx + ($x - $meanX) ** 2}]
        set sxy [expr {$sxy + ($x - $meanX) * ($y - $meanY)}]
    }
    if {$sxx == 0} {
        error "line fit needs at least two distinct x values"
    }
    set slope [expr {$sxy / $sxx}]
    return [dict create slope $slope intercept [expr {$meanY - $slope * $meanX}]]
}
