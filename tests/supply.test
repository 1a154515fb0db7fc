# ----------------------------------------------------------------------------
# supply.test    tcltest cases for the supply bench's measurements
# ----------------------------------------------------------------------------

package require tcltest 2
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. benches supply.tcl]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# 50 kHz, 100 mV sine about 0.4 V on out, and a supply branch current of
# -(mean + ripple at the oscillator frequency + slope * t)
proc oscillator {duration mean ripple {slope 0}} {
    set times {}
    set out {}
    set idd {}
    set pi [expr {acos(-1)}]
    set count [expr {int(round($duration / 0.25e-6))}]
    for {set k 0} {$k <= $count} {incr k} {
        set t [expr {$k * 0.25e-6}]
        set phase [expr {2 * $pi * 50e3 * $t}]
        lappend times $t
        lappend out [expr {0.4 + 0.1 * sin($phase)}]
        lappend idd [expr {-($mean + $ripple * sin($phase + 0.7) + $slope * $t)}]
    }
    return [list $times $out $idd]
}

# ----------------------------------------------------------------------------
# Settled supply current
# ----------------------------------------------------------------------------

test supply-1 {ripple at the oscillator frequency averages out over whole periods} -body {
    lassign [oscillator 600e-6 1e-6 0.3e-6] times out idd
    set result [settled_supply $times $out $idd 600e-6 16]
    list [near [dict get $result idd] 1e-6 1e-9] [near [dict get $result freq] 50e3 25] \
        [near [dict get $result amplitude] 0.1 1e-4]
} -result {1 1 1}

test supply-2 {the window is the last 16 whole periods} -body {
    lassign [oscillator 600e-6 1e-6 0.3e-6] times out idd
    set result [settled_supply $times $out $idd 600e-6 16]
    list [near [expr {[dict get $result stop] - [dict get $result start]}] 320e-6 0.1e-6] \
        [expr {[dict get $result start] > 250e-6 && [dict get $result stop] < 600e-6}]
} -result {1 1}

test supply-3 {current drawn from the supply is positive, current fed back is negative} -body {
    lassign [oscillator 600e-6 2e-6 0] times out idd
    set drawn [dict get [settled_supply $times $out $idd 600e-6 16] idd]
    lassign [oscillator 600e-6 -2e-6 0] times out idd
    set fed [dict get [settled_supply $times $out $idd 600e-6 16] idd]
    list [near $drawn 2e-6 1e-9] [near $fed -2e-6 1e-9]
} -result {1 1}

test supply-4 {a steady current shows no drift} -body {
    lassign [oscillator 600e-6 1e-6 0.3e-6] times out idd
    expr {[dict get [settled_supply $times $out $idd 600e-6 16] drift] < 1e-4}
} -result 1

test supply-5 {a current rising 1 nA per us shows about 11 percent drift} -body {
    lassign [oscillator 600e-6 1e-6 0 1e-3] times out idd
    set result [settled_supply $times $out $idd 600e-6 16]
    near [dict get $result drift] 0.112 0.005
} -result 1

test supply-6 {a run shorter than 16 periods is an error} -body {
    lassign [oscillator 250e-6 1e-6 0] times out idd
    settled_supply $times $out $idd 250e-6 16
} -returnCodes error -match glob -result {*rising edges*}

test supply-7 {a flat output is an error, not a figure} -body {
    lassign [oscillator 600e-6 1e-6 0] times out idd
    settled_supply $times [lrepeat [llength $times] 0.4] $idd 600e-6 16
} -returnCodes error -match glob -result {*rising edges*}

# ----------------------------------------------------------------------------
# Quiet supply current
# ----------------------------------------------------------------------------

# a supply branch current of -(mean + slope * t), sampled every 0.5 us
proc steady {duration mean {slope 0}} {
    set times {}
    set idd {}
    for {set k 0} {$k * 0.5e-6 <= $duration + 1e-12} {incr k} {
        set t [expr {$k * 0.5e-6}]
        lappend times $t
        lappend idd [expr {-($mean + $slope * $t)}]
    }
    return [list $times $idd]
}

test quiet-1 {a steady current of 3 nA reads 3 nA with no drift} -body {
    lassign [steady 200e-6 3e-9] times idd
    set result [quiet_supply $times $idd 100e-6 200e-6]
    list [near [dict get $result idd] 3e-9 1e-15] [expr {[dict get $result drift] < 1e-9}]
} -result {1 1}

test quiet-2 {a current rising from 2 to 4 nA over the window drifts by a third} -body {
    lassign [steady 200e-6 0 2e-5] times idd
    set result [quiet_supply $times $idd 100e-6 200e-6]
    list [near [dict get $result idd] 3e-9 1e-11] [near [dict get $result drift] [expr {1.0 / 3}] 0.01]
} -result {1 1}

test quiet-3 {a window past the end of the run is an error} -body {
    lassign [steady 200e-6 3e-9] times idd
    quiet_supply $times $idd 300e-6 400e-6
} -returnCodes error -match glob -result {too few samples*}

# ----------------------------------------------------------------------------
# Runs side by side
# ----------------------------------------------------------------------------

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] supply_test_[pid]]
file mkdir $scratch
set tclsh [info nameofexecutable]

proc job {name script} {
    global scratch tclsh
    set path [file join $scratch $name.tcl]
    set handle [open $path w]
    puts $handle $script
    close $handle
    return [list $name [list $tclsh $path] [file join $scratch $name.log]]
}

proc slurp {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

test jobs-1 {two one-second jobs run side by side} -body {
    set started [clock milliseconds]
    set results [run_jobs [list [job first {after 1000; puts first}] [job second {after 1000; puts second}]]]
    set seconds [expr {([clock milliseconds] - $started) / 1000.0}]
    list [lindex [dict get $results first] 0] [lindex [dict get $results second] 0] \
        [expr {$seconds < 1.8}] [string trim [slurp [file join $scratch first.log]]]
} -result {ok ok 1 first}

test jobs-2 {a failing job is named with its exit code and the other still ends} -body {
    set results [run_jobs [list [job good {after 300; puts done}] [job bad {puts stderr broken; exit 3}]]]
    list [lindex [dict get $results good] 0] [lindex [dict get $results bad] 0] \
        [string trim [slurp [file join $scratch bad.log]]]
} -result {ok {exit code 3} broken}

test jobs-3 {a program that does not exist is a failure} -body {
    set results [run_jobs [list [list missing {no_such_program_here} [file join $scratch missing.log]]]]
    string match "cannot start*" [lindex [dict get $results missing] 0]
} -result 1

# ----------------------------------------------------------------------------
# ngspice logs
# ----------------------------------------------------------------------------

test log-1 {a stopped transient is found} -body {
    log_errors "Reference value : 1e-6\ndoAnalyses: TRAN:  Timestep too small; trouble with en\n"
} -result {{doAnalyses: TRAN:  Timestep too small; trouble with en}}

test log-2 {a clean log has no errors} -body {
    log_errors "No. of Data Rows : 46720\nNote: Simulation executed from .control section\n"
} -result {}

# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

test deck-1 {the disabled deck holds EN low from the start} -body {
    set text [disabled_deck /h.spi /n.spice /core.spice 32 200e-6 d.raw {time i(Vdd)}]
    list [regexp -line {^Ven\s+EN\s+0\s+0$} $text] [string match *PWL(0*10u* $text] \
        [regexp -line {^Rc5\s+CODE5\s+hi} $text]
} -result {1 0 1}

# ----------------------------------------------------------------------------
# Figure lines
# ----------------------------------------------------------------------------

test figures-1 {name = number lines give a dict} -body {
    read_figures "logic_disabled_na = 31.5\nlogic_clocked_na = 41.20\nlogic_leakage_na = 12.5\n"
} -result {logic_disabled_na 31.5 logic_clocked_na 41.20 logic_leakage_na 12.5}

test figures-2 {a line that is no figure is an error} -body {
    read_figures "logic_clocked_na = 41.20\nngspice: warning\n"
} -returnCodes error -match glob -result {unreadable figure line*}

test figures-3 {a value that is no number is an error} -body {
    read_figures "logic_clocked_na = nan\n"
} -returnCodes error -match glob -result {unreadable figure line*}

test figures-4 {an infinite value is an error} -body {
    read_figures "logic_clocked_na = -Inf\n"
} -returnCodes error -match glob -result {unreadable figure line*}

test figures-5 {empty output is an error} -body {
    read_figures ""
} -returnCodes error -result {no figures}

cleanupTests
