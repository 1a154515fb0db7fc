# ----------------------------------------------------------------------------
# measure.test    tcltest cases for the measurement package
# ----------------------------------------------------------------------------

package require tcltest 2
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts measure.tcl]
namespace import ::neeso::measure::*

set scratch [makeDirectory measure_scratch]

# synthetic signals
proc synthetic {frequency amplitude harmonics {samplesPerCycle 200} {cycles 20} {offset 0.5}} {
    set times {}
    set values {}
    set pi [expr {acos(-1)}]
    set count [expr {$samplesPerCycle * $cycles}]
    for {set k 0} {$k <= $count} {incr k} {
        set t [expr {$k / double($samplesPerCycle * $frequency)}]
        set v [expr {$offset + $amplitude * sin(2 * $pi * $frequency * $t)}]
        set order 2
        foreach share $harmonics {
            set v [expr {$v + $share * $amplitude * sin(2 * $pi * $order * $frequency * $t)}]
            incr order
        }
        lappend times $t
        lappend values $v
    }
    return [list $times $values]
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# ----------------------------------------------------------------------------
# Frequency, amplitude and THD of a known sine
# ----------------------------------------------------------------------------

test frequency-1 {50 kHz sine measures 50 kHz within 0.1 percent} -body {
    lassign [synthetic 50e3 0.1 {}] times values
    set result [frequency $times $values 10e-6 16]
    near [dict get $result freq] 50e3 50
} -result 1

test frequency-2 {16 cycles span 16 periods, not 8 or 32} -body {
    lassign [synthetic 50e3 0.1 {}] times values
    set result [frequency $times $values 0 16]
    near [expr {[dict get $result stop] - [dict get $result start]}] 320e-6 0.5e-6
} -result 1

test frequency-3 {too few cycles is an error} -body {
    lassign [synthetic 50e3 0.1 {} 200 5] times values
    frequency $times $values 0 16
} -returnCodes error -match glob -result {*rising edges*}

test amplitude-1 {100 mV peak sine gives 0.1} -body {
    lassign [synthetic 50e3 0.1 {}] times values
    near [amplitude $times $values 0 200e-6] 0.1 1e-4
} -result 1

test thd-1 {2 and 3 percent harmonics give 3.606 percent} -body {
    lassign [synthetic 50e3 0.1 {0.02 0.03}] times values
    near [thd $times $values 40e-6 360e-6 16] 3.606 0.01
} -result 1

test thd-2 {a pure sine gives under 0.01 percent} -body {
    lassign [synthetic 50e3 0.1 {}] times values
    expr {[thd $times $values 40e-6 360e-6 16] < 0.01}
} -result 1

test thd-3 {the sign of a harmonic does not change its share} -body {
    lassign [synthetic 50e3 0.1 {0.0 -0.05}] times values
    near [thd $times $values 0 320e-6 16] 5.0 0.01
} -result 1

test harmonics-1 {fundamental of a 100 mV sine is 0.1, not 0.05 or 0.2} -body {
    lassign [synthetic 50e3 0.1 {0.02}] times values
    set amplitudes [harmonics $times $values 0 320e-6 16 3]
    list [near [lindex $amplitudes 0] 0.1 1e-4] [near [lindex $amplitudes 1] 0.002 1e-5]
} -result {1 1}

test thd-4 {a window past the data is an error} -body {
    lassign [synthetic 50e3 0.1 {}] times values
    thd $times $values 0 1e-3 50
} -returnCodes error -match glob -result {*outside the data*}

# ----------------------------------------------------------------------------
# Start-up time of a growing sine
# ----------------------------------------------------------------------------

# 50 kHz about 0.5 V whose amplitude grows as 10 mV * exp(t / 100 us) up to
# 100 mV, so it first departs by 60 mV near t = 179 us
proc growing {} {
    set times {}
    set values {}
    set pi [expr {acos(-1)}]
    for {set k 0} {$k <= 8000} {incr k} {
        set t [expr {$k * 100e-9}]
        set a [expr {min(0.1, 0.01 * exp($t / 100e-6))}]
        lappend times $t
        lappend values [expr {0.5 + $a * sin(2 * $pi * 50e3 * $t)}]
    }
    return [list $times $values]
}

test start-1 {a growing sine holds 60 mV from about 179 us} -body {
    lassign [growing] t v
    near [start_time $t $v 0.5 0.060 0] 179.2e-6 10e-6
} -result 1

test start-2 {a signal that never holds the threshold is an error} -body {
    lassign [growing] t v
    start_time $t $v 0.5 0.150 0
} -returnCodes error -match glob -result {*does not hold*}

# ----------------------------------------------------------------------------
# Edges and event times
# ----------------------------------------------------------------------------

set rampTimes  {0 1 2 3 4 5 6}
set rampValues {0 0 1 1 0 0 1}

test crossings-1 {rising edges of a square} -body {
    crossings $rampTimes $rampValues 0.5 rise
} -result {1.5 5.5}

test crossings-2 {falling edge is not a rising one} -body {
    crossings $rampTimes $rampValues 0.5 fall
} -result {3.5}

test crossings-3 {both edges in order} -body {
    crossings $rampTimes $rampValues 0.5 both
} -result {1.5 3.5 5.5}

test event-1 {first rising edge after a time} -body {
    event_time $rampTimes $rampValues 0.5 rise 2
} -result 5.5

test event-2 {first falling edge} -body {
    event_time $rampTimes $rampValues 0.5 fall
} -result 3.5

test event-3 {no crossing is an error} -body {
    event_time $rampTimes $rampValues 2.0 rise
} -returnCodes error -match glob -result {no rise crossing*}

# ----------------------------------------------------------------------------
# Worst of unequal corners
# ----------------------------------------------------------------------------

test worst-1 {largest value, worst corner last} -body {
    worst {tt 1.2 ss_cold 0.8 ff_hot 2.5} max
} -result {ff_hot 2.5}

test worst-2 {largest value, worst corner first} -body {
    worst {ff_hot 2.5 ss_cold 0.8 tt 1.2} max
} -result {ff_hot 2.5}

test worst-3 {smallest value in both orders} -body {
    list [worst {tt 61 ss_cold 48 ff_hot 70} min] [worst {ff_hot 70 ss_cold 48 tt 61} min]
} -result {{ss_cold 48} {ss_cold 48}}

test worst-4 {largest magnitude keeps its sign} -body {
    list [worst {c0 1.5 c63 -2.7 c32 2.1} abs] [worst {c32 2.1 c63 -2.7 c0 1.5} abs]
} -result {{c63 -2.7} {c63 -2.7}}

test worst-5 {a value that is no number is an error} -body {
    worst {tt 1.0 ss_cold nan?} max
} -returnCodes error -match glob -result {*not a number*}

# ----------------------------------------------------------------------------
# Raw files written by ngspice
# ----------------------------------------------------------------------------

proc run_ngspice {deck folder} {
    if {[auto_execok ngspice] eq ""} {
        error "ngspice is not installed"
    }
    set here [pwd]
    cd $folder
    try {
        exec ngspice -b $deck >& ngspice.log
    } finally {
        cd $here
    }
}

run_ngspice [file join $here cases sine.sp] $scratch

foreach format {binary ascii} {
    test raw-$format-1 "$format raw file gives 50 kHz and 3.606 percent THD" -body {
        set raw [read_raw [file join $scratch sine_$format.raw]]
        set times [vector $raw time]
        set values [vector $raw v(a)]
        set result [frequency $times $values 40e-6 16]
        set ratio [thd $times $values [dict get $result start] [dict get $result stop] 16]
        list [near [dict get $result freq] 50e3 50] [near $ratio 3.606 0.05]
    } -result {1 1}

    test raw-$format-2 "truncated $format raw file fails" -body {
        set source [file join $scratch sine_$format.raw]
        set cut [file join $scratch cut_$format.raw]
        set channel [open $source rb]
        set bytes [read $channel]
        close $channel
        set channel [open $cut wb]
        puts -nonewline $channel [string range $bytes 0 end-2000]
        close $channel
        read_raw $cut
    } -returnCodes error -match glob -result {*truncated*}
}

test raw-garbled-1 {a garbled value in an ascii raw file fails} -body {
    set channel [open [file join $scratch sine_ascii.raw] r]
    set text [read $channel]
    close $channel
    set position [string first "Values:" $text]
    set head [string range $text 0 $position+7]
    set body [string range $text $position+8 end]
    regsub {\t[-0-9.e+]+\n} $body "\t0.5x3\n" body
    set channel [open [file join $scratch garbled.raw] w]
    puts -nonewline $channel $head$body
    close $channel
    read_raw [file join $scratch garbled.raw]
} -returnCodes error -match glob -result {*garbled*}

test raw-garbled-2 {a garbled variable line fails} -body {
    set channel [open [file join $scratch sine_binary.raw] rb]
    set bytes [read $channel]
    close $channel
    regsub {\t1\tv\(a\)\tvoltage} $bytes "\tone\tv(a)" bytes
    set channel [open [file join $scratch garbled_header.raw] wb]
    puts -nonewline $channel $bytes
    close $channel
    read_raw [file join $scratch garbled_header.raw]
} -returnCodes error -match glob -result {*garbled variable line*}

test raw-missing-1 {a missing raw file fails} -body {
    read_raw [file join $scratch none.raw]
} -returnCodes error -match glob -result {*cannot be read*}

test raw-missing-2 {a missing variable fails} -body {
    vector [read_raw [file join $scratch sine_ascii.raw]] v(b)
} -returnCodes error -match glob -result {*no variable v(b)*}

# ----------------------------------------------------------------------------
# Growth rate
# ----------------------------------------------------------------------------

# A sine about 0.4 V whose envelope is a0 exp(rate t), 50 kHz.
proc envelope_sine {rate a0 stop {samplesPerCycle 200}} {
    set pi [expr {acos(-1)}]
    set times {}
    set values {}
    set count [expr {int($stop * 50e3 * $samplesPerCycle)}]
    for {set k 0} {$k <= $count} {incr k} {
        set t [expr {$k / (50e3 * $samplesPerCycle)}]
        lappend times $t
        lappend values [expr {0.4 + $a0 * exp($rate * $t) * sin(2 * $pi * 50e3 * $t)}]
    }
    return [list $times $values]
}

test growth-1 {a growing sine gives its rate} -body {
    lassign [envelope_sine 2.0e4 1e-4 300e-6] t v
    set rate [dict get [growth_rate $t $v 0.4 0 2e-4 5e-2] rate]
    near $rate 2.0e4 200
} -result 1

test growth-2 {a decaying sine gives a negative rate} -body {
    lassign [envelope_sine -1.0e4 2e-2 300e-6] t v
    set rate [dict get [growth_rate $t $v 0.4 0 1e-4 5e-2] rate]
    near $rate -1.0e4 100
} -result 1

test growth-3 {only peaks inside the band are fitted} -body {
    lassign [envelope_sine 2.0e4 1e-4 300e-6] t v
    set result [growth_rate $t $v 0.4 0 1e-3 1e-2]
    list [near [dict get $result rate] 2.0e4 200] \
        [expr {[dict get $result peaks] >= 8 && [dict get $result peaks] <= 12}]
} -result {1 1}

test growth-4 {a rate twice as fast is told apart} -body {
    lassign [envelope_sine 4.0e4 1e-4 150e-6] t v
    set rate [dict get [growth_rate $t $v 0.4 0 2e-4 5e-2] rate]
    near $rate 4.0e4 400
} -result 1

test growth-5 {a flat line fails} -body {
    set t {0 1e-5 2e-5 3e-5}
    growth_rate $t {0.4 0.4 0.4 0.4} 0.4 0 1e-4 1e-2
} -returnCodes error -match glob -result {0 half cycles*}

test growth-6 {a band with low above high fails} -body {
    growth_rate {0 1} {0 1} 0 0 1e-2 1e-3
} -returnCodes error -match glob -result {growth band*}

test last-cycles-1 {the last whole cycles of a sine before stop} -body {
    lassign [synthetic 50e3 0.1 {} 200 50] times values
    set result [last_cycles $times $values 1e-3 16]
    list [near [dict get $result freq] 50e3 5] \
        [expr {[dict get $result stop] <= 1e-3 && [dict get $result start] >= 1e-3 - 17.5 / 50e3}]
} -result {1 1}

test last-cycles-2 {a stop before the end leaves the later cycles out} -body {
    lassign [synthetic 50e3 0.1 {} 200 50] times values
    set result [last_cycles $times $values 0.6e-3 8]
    expr {[dict get $result stop] <= 0.6e-3}
} -result 1

# ----------------------------------------------------------------------------
# Window mean
# ----------------------------------------------------------------------------

test mean_over-1 {a current is averaged over its window alone} -body {
    # 50 nA before 10 us, 44 nA from 10 to 30 us, 0 after
    set times {}
    set values {}
    for {set k 0} {$k <= 400} {incr k} {
        set t [expr {$k * 0.1e-6}]
        lappend times $t
        lappend values [expr {$t < 10e-6 ? 50e-9 : ($t < 30e-6 ? 44e-9 : 0.0)}]
    }
    list [near [mean_over $times $values 12e-6 28e-6] 44e-9 1e-12] \
        [near [mean_over $times $values 31e-6 39e-6] 0.0 1e-12] \
        [near [mean_over $times $values 0 20e-6] 47e-9 0.2e-9]
} -result {1 1 1}

test mean_over-2 {a window with no samples is an error} -body {
    mean_over {0 1e-6 2e-6} {1 2 3} 5e-6 6e-6
} -returnCodes error -match glob -result {too few samples*}

cleanupTests
