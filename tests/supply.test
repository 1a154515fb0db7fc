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
# Figure lines
# ----------------------------------------------------------------------------

test figures-1 {name = number lines give a dict} -body {
    read_figures "logic_clocked_na = 41.20\nlogic_leakage_na = 12.5\n"
} -result {logic_clocked_na 41.20 logic_leakage_na 12.5}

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
