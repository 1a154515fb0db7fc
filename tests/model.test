# ----------------------------------------------------------------------------
# model.test    tcltest cases for the model bench
# ----------------------------------------------------------------------------

package require tcltest 2
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. benches model.tcl]
namespace eval ::neeso::model {
    namespace export code_bits line_fit worst_deviation parse_sweep log_errors \
        settled run_decks core_deck sweep_deck startup inputs_text model_lines errors \
        run_model
}
namespace import ::neeso::model::*

set scratch [makeDirectory model_scratch]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# Sine about offset whose frequency steps from first to second at change.
proc stepped_sine {first second change stop amplitude {offset 0.4} {step 50e-9}} {
    set pi [expr {acos(-1)}]
    set times {}
    set values {}
    set count [expr {int(round($stop / $step))}]
    for {set k 0} {$k <= $count} {incr k} {
        set t [expr {$k * $step}]
        if {$t < $change} {
            set phase [expr {2 * $pi * $first * $t}]
        } else {
            set phase [expr {2 * $pi * ($first * $change + $second * ($t - $change))}]
        }
        lappend times $t
        lappend values [expr {$offset + $amplitude * sin($phase)}]
    }
    return [list $times $values]
}

proc constant {times value} {
    lmap t $times {set value}
}

proc sweep_text {lines} {
    return "Doing analysis at TEMP = 27.000000\n[join $lines \n]\nNote: done\n"
}

proc sweep_lines {} {
    set lines {}
    for {set code 0} {$code < 64} {incr code} {
        lappend lines [format "dac_point %d %.5E %g" $code [expr {(90 + 3.9 * $code) * 1e-9}] 0.8]
    }
    return $lines
}

# ----------------------------------------------------------------------------
# Codes
# ----------------------------------------------------------------------------

test bits-1 {code 37 drives CODE0, CODE2 and CODE5} -body {
    code_bits 37
} -result {1 0 1 0 0 1}

test bits-2 {code 1 is the LSB and code 32 the MSB, not the reverse} -body {
    list [code_bits 1] [code_bits 32]
} -result {{1 0 0 0 0 0} {0 0 0 0 0 1}}

test bits-3 {codes outside 0 to 63 are errors} -body {
    list [catch {code_bits 64}] [catch {code_bits -1}] [catch {code_bits 3.5}] [catch {code_bits x}]
} -result {1 1 1 1}

test deck-1 {the core deck ties exactly the set bits of code 37 high} -body {
    set deck [core_deck header.spice cells.spice top.spice 37]
    lsort [regexp -all -inline {CODE\d(?=\s+hi\s)} $deck]
} -result {CODE0 CODE2 CODE5}

test deck-3 {the sweep deck takes its tolerances from its caller} -body {
    list [regexp -line {^\.option method=gear reltol=1e-4$} [sweep_deck h.spice c.spice 1.2]] \
        [regexp -line {^\.option method=gear reltol=1e-6 abstol=1e-15$} \
            [sweep_deck h.spice c.spice 1.2 "reltol=1e-6 abstol=1e-15"]]
} -result {1 1}

test deck-2 {the sweep deck runs 64 operating points, code 63 with every bit high} -body {
    set deck [sweep_deck header.spice cells.spice 1.08]
    set last [string range $deck [string last "echo \"dac_point 62" $deck] end]
    list [regexp -all -line {^op$} $deck] [regexp -all {dc=1.08} $last]
} -result {64 6}

# ----------------------------------------------------------------------------
# Line fit and deviation
# ----------------------------------------------------------------------------

test fit-1 {a straight line gives its own slope and intercept} -body {
    set codes {}
    set currents {}
    for {set code 0} {$code < 64} {incr code} {
        lappend codes $code
        lappend currents [expr {90 + 3.9 * $code}]
    }
    set line [line_fit $codes $currents]
    list [near [dict get $line slope] 3.9 1e-9] [near [dict get $line intercept] 90 1e-9]
} -result {1 1}

test fit-2 {points in reverse order give the same line} -body {
    set line [line_fit {3 2 1 0} {12 9 6 3}]
    list [near [dict get $line slope] 3 1e-12] [near [dict get $line intercept] 3 1e-12]
} -result {1 1}

test fit-3 {a falling line keeps its sign} -body {
    near [dict get [line_fit {0 1 2} {5 3 1}] slope] -2 1e-12
} -result 1

test fit-4 {unusable points are errors} -body {
    list [catch {line_fit {1} {2}}] [catch {line_fit {1 2} {2}}] [catch {line_fit {4 4 4} {1 2 3}}]
} -result {1 1 1}

proc bumped {codeA bumpA codeB bumpB} {
    set codes {}
    set currents {}
    for {set code 0} {$code < 64} {incr code} {
        set current [expr {90 + 3.9 * $code}]
        if {$code == $codeA} { set current [expr {$current + $bumpA}] }
        if {$code == $codeB} { set current [expr {$current + $bumpB}] }
        lappend codes $code
        lappend currents $current
    }
    return [list $codes $currents]
}

test deviation-1 {the larger of two bumps wins, found at its code with its sign} -body {
    lassign [bumped 10 -3.0 40 2.0] codes currents
    lassign [worst_deviation $codes $currents [line_fit $codes $currents]] code deviation
    list $code [expr {$deviation < -2.9 && $deviation > -3.1}]
} -result {10 1}

test deviation-2 {with the bumps swapped the other code wins} -body {
    lassign [bumped 10 -2.0 40 3.0] codes currents
    lassign [worst_deviation $codes $currents [line_fit $codes $currents]] code deviation
    list $code [expr {$deviation > 2.9 && $deviation < 3.1}]
} -result {40 1}

# ----------------------------------------------------------------------------
# Sweep log
# ----------------------------------------------------------------------------

test sweep-1 {64 points read back as amperes and volts} -body {
    set points [parse_sweep [sweep_text [sweep_lines]]]
    lassign [dict get $points 63] current tail
    list [dict size $points] [near $current 335.7e-9 1e-13] $tail
} -result {64 1 0.8}

test sweep-2 {a missing code fails} -body {
    parse_sweep [sweep_text [lreplace [sweep_lines] 17 17]]
} -returnCodes error -match glob -result {code 17 is missing*}

test sweep-3 {a repeated code fails} -body {
    parse_sweep [sweep_text [linsert [sweep_lines] 5 "dac_point 4 1E-07 0.8"]]
} -returnCodes error -match glob -result {code 4 appears twice*}

test sweep-4 {a garbled current fails} -body {
    parse_sweep [sweep_text [lreplace [sweep_lines] 9 9 "dac_point 9 current 0.8"]]
} -returnCodes error -match glob -result {garbled sweep line*}

test sweep-5 {a code outside the DAC's range fails} -body {
    parse_sweep [sweep_text [linsert [sweep_lines] end "dac_point 64 1E-07 0.8"]]
} -returnCodes error -match glob -result {*outside 0 to 63*}

test sweep-6 {an empty log fails} -body {
    parse_sweep ""
} -returnCodes error -match glob -result {code 0 is missing*}

test sweep-7 {a code whose operating point fell back to a transient one fails} -body {
    parse_sweep [sweep_text [linsert [sweep_lines] 49 "Note: Transient op started" \
        "Note: Transient op finished successfully"]]
} -returnCodes error -match glob -result {*fell back to a transient one*}

# ----------------------------------------------------------------------------
# ngspice logs
# ----------------------------------------------------------------------------

test log-1 {a time step failure and an abort are found} -body {
    llength [log_errors "No. of Data Rows : 235\ndoAnalyses: TRAN:  Timestep too small; time = 4.8e-05\n\ntran simulation(s) aborted\n"]
} -result 2

test log-2 {an error on a netlist line is found} -body {
    log_errors "Error on line 263 or its substitute:\n  n.xmd1 nd1 nbias 0 0 model\n"
} -result {{Error on line 263 or its substitute:}}

test log-3 {notes and warnings of a clean run are no errors} -body {
    log_errors "Note: Starting dynamic gmin stepping\nWarning: Dynamic gmin stepping failed\nNote: Transient op finished successfully\nbinary raw file \"core_code0.raw\"\n"
} -result {}

# ----------------------------------------------------------------------------
# Settled oscillation
# ----------------------------------------------------------------------------

test settled-1 {40 kHz, 100 mV, measured after a larger start} -body {
    lassign [stepped_sine 40e3 40e3 0 1e-3 0.1] times values
    # the first 300 us swing twice as far, so a window reaching into them reads 0.2
    set values [lmap t $times v $values {expr {$t < 300e-6 ? 2 * $v - 0.4 : $v}}]
    set result [settled $times $values [constant $times 0.4] [constant $times 0.8] 16 0.02]
    list [near [dict get $result freq] 40e3 4] [near [dict get $result amplitude] 0.1 1e-4] \
        [near [expr {[dict get $result stop] - [dict get $result start]}] 400e-6 0.1e-6] \
        [near [dict get $result tail] 0.8 1e-9] [near [dict get $result level] 0.4 1e-3]
} -result {1 1 1 1 1}

test settled-2 {V2 amplitude comes from V2, not V1} -body {
    lassign [stepped_sine 40e3 40e3 0 1e-3 0.1] times values
    lassign [stepped_sine 40e3 40e3 0 1e-3 0.03] times second
    near [dict get [settled $times $values $second [constant $times 0.8] 16 0.02] v2_amplitude] 0.03 1e-4
} -result 1

test settled-3 {a frequency that rises inside the window gives a positive drift} -body {
    # 8 periods at 41 kHz end the run, so the window holds about 8 at 40 kHz
    set change [expr {1e-3 - 8 / 41e3 - 0.3 / 41e3}]
    lassign [stepped_sine 40e3 41e3 $change 1e-3 0.1] times values
    set drift [dict get [settled $times $values [constant $times 0.4] [constant $times 0.8] 16 0.02] drift_pct]
    expr {$drift > 2.0 && $drift < 3.0}
} -result 1

test settled-4 {a falling frequency gives a negative drift} -body {
    set change [expr {1e-3 - 8 / 39e3 - 0.3 / 39e3}]
    lassign [stepped_sine 40e3 39e3 $change 1e-3 0.1] times values
    set drift [dict get [settled $times $values [constant $times 0.4] [constant $times 0.8] 16 0.02] drift_pct]
    expr {$drift < -2.0 && $drift > -3.0}
} -result 1

test settled-5 {a 5 mV remnant is no oscillation} -body {
    lassign [stepped_sine 40e3 40e3 0 1e-3 0.005] times values
    settled $times $values [constant $times 0.4] [constant $times 0.8] 16 0.02
} -returnCodes error -match glob -result {no oscillation*}

test settled-6 {a run too short for 16 cycles fails} -body {
    lassign [stepped_sine 40e3 40e3 0 300e-6 0.1] times values
    settled $times $values [constant $times 0.4] [constant $times 0.8] 16 0.02
} -returnCodes error -match glob -result {*rising edges*}

test settled-7 {a flat line fails} -body {
    lassign [stepped_sine 40e3 40e3 0 1e-3 0.0] times values
    settled $times $values [constant $times 0.4] [constant $times 0.8] 16 0.02
} -returnCodes error -match glob -result {*rising edges*}


# ----------------------------------------------------------------------------
# Start-up from EN
# ----------------------------------------------------------------------------

# 40 kHz about 0.4 V whose envelope grows as 1 mV exp(rate (t - 60 us)) from
# 60 us up to 100 mV, with BRDY rising at 30 us.
proc growing_sine {rate} {
    set pi [expr {acos(-1)}]
    set times {}
    set values {}
    set ready {}
    for {set k 0} {$k <= 8000} {incr k} {
        set t [expr {$k * 50e-9}]
        set envelope [expr {$t < 60e-6 ? 0.0 : min(0.1, 1e-3 * exp($rate * ($t - 60e-6)))}]
        lappend times $t
        lappend values [expr {0.4 + $envelope * sin(2 * $pi * 40e3 * $t)}]
        lappend ready [expr {$t < 30e-6 ? 0.0 : 1.2}]
    }
    return [list $times $values $ready]
}

test startup-1 {BRDY, 60 mV and the rise rate from EN at 10 us} -body {
    lassign [growing_sine 5e4] times values ready
    set result [startup $times $values $ready 0.4 1.2]
    # the envelope reaches 60 mV at 60 us + ln(60) / rate, seen at the next
    # peak of V1, up to half a period later
    set expected [expr {60e-6 + log(60.0) / 5e4 - 10e-6}]
    list [near [dict get $result bias_s] 20e-6 0.1e-6] \
        [near [dict get $result start_s] $expected 12.5e-6] \
        [near [dict get $result rise_per_s] 5e4 1.5e4]
} -result {1 1 1}

test startup-2 {an oscillation that never reaches 60 mV is an error} -body {
    lassign [growing_sine 5e4] times values ready
    set values [lmap v $values {expr {0.4 + 0.5 * ($v - 0.4)}}]
    startup $times $values $ready 0.4 1.2
} -returnCodes error -match glob -result {*does not hold 0.06*}

test startup-3 {BRDY that never rises is an error} -body {
    lassign [growing_sine 5e4] times values ready
    startup $times $values [constant $times 0.0] 0.4 1.2
} -returnCodes error -match glob -result {no rise crossing*}

# ----------------------------------------------------------------------------
# Model inputs and output
# ----------------------------------------------------------------------------

test inputs-1 {the input file holds the temperature, every point and the runs by code} -body {
    set runs [dict create 63 {freq 64e3 amplitude 0.116 v2_amplitude 0.028 bias_s 7.7e-5
        start_s 8.4e-5 rise_per_s 8.8e5} 0 {freq 39e3 amplitude 0.119 v2_amplitude 0.047
        bias_s 7.7e-5 start_s 9.0e-5 rise_per_s 6.2e5}]
    set text [inputs_text 27 {{0 1.9e-7} {63 6.8e-7}} {{1.9e-7 0.41} {6.8e-7 0.47}} $runs]
    set lines [lsearch -all -inline -not -glob [split [string trim $text] \n] #*]
    list [lindex $lines 0] [llength [lsearch -all $lines dac*]] [llength [lsearch -all $lines tail*]] \
        [lindex [lsearch -inline -all $lines run*] 0 1] [lindex [lsearch -inline -all $lines run*] 1 2]
} -result {{temp_c 27} 2 2 0 6.400000e+04}

test lines-1 {model lines read back by code} -body {
    model_lines "model_parameter loop_gain 3e16\nmodel_point 0 3.9e4 0.119 0.047\nmodel_point 63 6.4e4 0.116 0.028\n" model_point 3
} -result {0 {3.9e4 0.119 0.047} 63 {6.4e4 0.116 0.028}}

test lines-2 {a short model line is an error} -body {
    model_lines "model_point 16 4.8e4 0.118\n" model_point 3
} -returnCodes error -match glob -result {garbled model line*}

test lines-3 {a value that is no number is an error} -body {
    model_lines "model_point 16 nan 0.118 0.03\n" model_point 3
} -returnCodes error -match glob -result {garbled model line*}

test errors-1 {errors in percent of the transistor frequency, with their sign} -body {
    set result [errors {0 40400 16 47500} {0 40000 16 50000}]
    list [near [dict get $result 0] 1.0 1e-9] [near [dict get $result 16] -5.0 1e-9]
} -result {1 1}

test errors-2 {a code the model left out is an error} -body {
    errors {0 40400} {0 40000 16 50000}
} -returnCodes error -match glob -result {*no frequency at code 16}

# ----------------------------------------------------------------------------
# The model itself, in Icarus
# ----------------------------------------------------------------------------

# The loop gain is the geometric mean over codes 0 and 63, so the model's
# errors at the two fitted codes nearly cancel. They differ only through V2,
# which the model takes from its own law and the fit from the runs.
test model-1 {the fitted codes' errors nearly cancel, at tt} -body {
    set root [file dirname $here]
    set inputs [file join $root tests cases model_inputs_tt.txt]
    set folder [makeDirectory model_icarus]
    set was [pwd]
    cd $folder
    try {
        set text [run_model $root neeso_model_tb [list [file join $root model neeso_model_tb.sv]] $inputs]
    } finally {
        cd $was
    }
    set points [model_lines $text model_point 3]
    set runs {}
    foreach line [split [read [set channel [open $inputs]]] \n] {
        if {[lindex $line 0] eq "run"} {
            dict set runs [lindex $line 1] [lindex $line 2]
        }
    }
    close $channel
    set product [expr {[lindex [dict get $points 0] 0] / [dict get $runs 0]
        * [lindex [dict get $points 63] 0] / [dict get $runs 63]}]
    list [dict keys $points] [near $product 1.0 1e-3]
} -result {{0 16 32 48 63} 1}

# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

proc script {name body} {
    set channel [open [file join $::scratch $name] w]
    puts $channel $body
    close $channel
}

script pass.tcl {puts "ran"; exit 0}
script crash.tcl {puts "broken"; exit 3}
script slow.tcl {after 300; puts "slow"; exit 0}

test runs-1 {every run comes back with its own status and log} -body {
    set ::neeso::model::simulator [list [info nameofexecutable]]
    set here [pwd]
    cd $scratch
    try {
        set results [run_decks {slow.tcl pass.tcl crash.tcl missing.tcl}]
    } finally {
        cd $here
    }
    set channel [open [file join $scratch crash.log]]
    set log [string trim [read $channel]]
    close $channel
    list [lsort [dict keys $results]] [lindex [dict get $results pass.tcl] 0] \
        [lindex [dict get $results slow.tcl] 0] [lindex [dict get $results crash.tcl] 0] \
        [lindex [dict get $results missing.tcl] 0] $log
} -result {{crash.tcl missing.tcl pass.tcl slow.tcl} ok ok {exit code 3} {exit code 1} broken}

cleanupTests
