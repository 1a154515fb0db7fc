#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# model.tcl    DAC sweep and fixed-code core runs for the model
# ----------------------------------------------------------------------------

package require Tcl 8.6

set ::neeso_model_here [file dirname [file normalize [info script]]]
source [file join $::neeso_model_here .. scripts measure.tcl]
source [file join $::neeso_model_here .. scripts core_deck.tcl]
source [file join $::neeso_model_here .. scripts jobs.tcl]

namespace eval ::neeso::model {
    namespace import ::neeso::measure::*

    variable codes          {0 16 32 48 63}
    variable fitCodes       {0 63}
    # Eight cycles at code 0 and ss_cold end the run; they start 365 us
    # after EN, where the amplitude has settled since about 350 us.
    variable stopTime       0.6e-3
    variable cycles         8
    variable leastAmplitude 0.020
    variable gateVoltage    0.4
    variable riseLow        0.010
    variable riseHigh       0.060
    variable parallel       3
    variable simulator      {stdbuf -oL ngspice -b}
}

# ----------------------------------------------------------------------------
# Codes and fits
# ----------------------------------------------------------------------------

# Bits of a DAC code, CODE0 first.
proc ::neeso::model::code_bits {code} {
    return [::neeso::core::code_bits $code]
}

# Largest distance of y from the line, with the x where it lies.
proc ::neeso::model::worst_deviation {xs ys line} {
    set slope [dict get $line slope]
    set intercept [dict get $line intercept]
    set worstX ""
    set worst 0.0
    foreach x $xs y $ys {
        set deviation [expr {$y - ($intercept + $slope * $x)}]
        if {$worstX eq "" || abs($deviation) > abs($worst)} {
            set worstX $x
            set worst $deviation
        }
    }
    return [list $worstX $worst]
}

# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

proc ::neeso::model::sweep_deck {header netlist vdd {tolerances "reltol=1e-4"}} {
    set text [string map [list @HEADER@ $header @NETLIST@ $netlist @TOLERANCES@ $tolerances] \
        {NEESO DAC sweep over codes 0 to 63
.include "@HEADER@"
.include "@NETLIST@"
.option method=gear @TOLERANCES@

* supply, enable and reference
Vdd    VDD    0      {vdd}
Ven    EN     0      {vdd}
Iref   0      IREF   50n
Rref   IREF   0      100Meg

* IREF diode, a copy of the one in bias
XMREF1 iref1  IREF   0      0   sg13_lv_nmos w=0.3u l=10u m=13
XMREF2 iref2  IREF   iref1  0   sg13_lv_nmos w=0.3u l=10u m=13
XMREF3 IREF   IREF   iref2  0   sg13_lv_nmos w=0.3u l=10u m=13

* TAIL feeds a copy of the vdta's input pair with both gates at the 0.4 V
* common mode, so the DAC sees the source voltage of the running core at every
* code and corner.
Vtail  TAIL   tail_p 0
Vgate  gate   0      0.4
XMTA   0      gate   tail_p VDD sg13_lv_pmos w=8u   l=8u   ng=2
XMTB   0      gate   tail_p VDD sg13_lv_pmos w=8u   l=8u   ng=2

* code
Vcode0 CODE0  0      0
Vcode1 CODE1  0      0
Vcode2 CODE2  0      0
Vcode3 CODE3  0      0
Vcode4 CODE4  0      0
Vcode5 CODE5  0      0

XDAC   IREF CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 EN TAIL VDD 0 dac

.control
}]
    for {set code 0} {$code < 64} {incr code} {
        set bit 0
        foreach level [code_bits $code] {
            append text "alter vcode$bit dc=[expr {$level * $vdd}]\n"
            incr bit
        }
        append text "op\nlet current = i(vtail)\nlet tail = v(tail)\n"
        append text "echo \"dac_point $code \$&current \$&tail\"\n"
    }
    append text ".endc\n.end\n"
    return $text
}

proc ::neeso::model::core_deck {header netlist top code} {
    variable stopTime
    return [::neeso::core::deck $header $netlist $top $code $stopTime \
        core_code$code.raw {time v(OUT) v(xdut.V2) v(xdut.TAIL) v(BRDY)}]
}

# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

# Lines of an ngspice log that void its results.
proc ::neeso::model::log_errors {text} {
    set pattern {^\s*(Error|ERROR|Fatal|FATAL)\M(?!\s*=)|error:|simulation\(s\) aborted|interrupted due to error|Timestep too small|no such command|is not a valid .* line, ignored|^Undefined parameter|Unable to open input file|^Too (few|many) parameters for subcircuit|Could not find|unknown subckt|[Cc]an't find model}
    set found {}
    foreach line [split $text \n] {
        if {[regexp $pattern $line]} {
            lappend found [string trim $line]
        }
    }
    return $found
}

# Runs decks (file names in the current folder) with at most parallel
# simulators at once, each with the log of the deck's name. ngspice writes its
# notes to stderr, which shares the log, so its stdout is line-buffered to keep
# them from landing inside a sweep line. Returns a dict deck -> {status
# seconds}, where status is ok or the reason the run failed.
proc ::neeso::model::run_decks {decks} {
    variable parallel
    variable simulator
    set jobs [lmap deck $decks {list $deck [list {*}$simulator $deck] [file rootname $deck].log}]
    return [::neeso::jobs::run $jobs $parallel]
}

proc ::neeso::model::read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# ----------------------------------------------------------------------------
# Results
# ----------------------------------------------------------------------------

# The sweep's points from its log: a dict code -> {current tail}, codes 0 to 63.
proc ::neeso::model::parse_sweep {text} {
    # An operating point that fell back to a transient one may have settled
    # in another state, so its code's current cannot be trusted.
    if {[string match "*Transient op started*" $text]} {
        error "an operating point of the sweep fell back to a transient one"
    }
    set points {}
    foreach line [split $text \n] {
        if {![string match "dac_point *" $line]} {
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        lassign $words -> code current tail
        if {[llength $words] != 4 || ![string is integer -strict $code]
                || ![string is double -strict $current] || ![string is double -strict $tail]} {
            error "garbled sweep line: $line"
        }
        if {[dict exists $points $code]} {
            error "code $code appears twice in the sweep"
        }
        dict set points $code [list [expr {double($current)}] [expr {double($tail)}]]
    }
    for {set code 0} {$code < 64} {incr code} {
        if {![dict exists $points $code]} {
            error "code $code is missing from the sweep"
        }
    }
    if {[dict size $points] != 64} {
        error "the sweep holds codes outside 0 to 63"
    }
    return $points
}

# Start-up from EN, as the model takes it: EN to BRDY, EN to riseHigh at V1,
# and the envelope's rate from riseLow to riseHigh. Returns a dict bias_s,
# start_s and rise_per_s.
proc ::neeso::model::startup {times out brdy level vdd} {
    variable riseLow
    variable riseHigh
    set enabled $::neeso::core::enableTime
    set ready [event_time $times $brdy [expr {$vdd / 2.0}] rise $enabled]
    set low [start_time $times $out $level $riseLow $enabled]
    set high [start_time $times $out $level $riseHigh $enabled]
    if {$high <= $low} {
        error "V1 reaches [expr {$riseHigh * 1e3}] mV no later than [expr {$riseLow * 1e3}] mV"
    }
    return [dict create \
        bias_s     [expr {$ready - $enabled}] \
        start_s    [expr {$high - $enabled}] \
        rise_per_s [expr {log($riseHigh / $riseLow) / ($high - $low)}]]
}

# Settled oscillation over the last whole cycles of a run. Returns a dict
# freq, amplitude, v2_amplitude, level, tail, drift_pct, start, stop.
proc ::neeso::model::settled {times out v2 tail cycles least} {
    set result [last_cycles $times $out [lindex $times end] $cycles 400e-6]
    set period [expr {1.0 / [dict get $result freq]}]
    set start [dict get $result start]
    set stop [dict get $result stop]
    set level [dict get $result level]

    set amplitude [amplitude $times $out $start $stop]
    if {$amplitude < $least} {
        error [format "no oscillation: %.2f mV peak over the last %d cycles" \
            [expr {$amplitude * 1e3}] $cycles]
    }

    # first half against second half of the window
    set edges [crossings $times $out $level rise \
        [expr {$start - 0.25 * $period}] [expr {$stop + 0.25 * $period}]]
    if {[llength $edges] != $cycles + 1} {
        error "[llength $edges] rising edges in a window of $cycles cycles"
    }
    set half [expr {$cycles / 2}]
    set early [expr {$half / ([lindex $edges $half] - [lindex $edges 0])}]
    set late [expr {($cycles - $half) / ([lindex $edges end] - [lindex $edges $half])}]
    set freq [dict get $result freq]

    lassign [window $times $tail $start $stop] tailTimes tailValues
    return [dict create \
        freq         $freq \
        amplitude    $amplitude \
        v2_amplitude [amplitude $times $v2 $start $stop] \
        level        $level \
        tail         [level_at $tailTimes $tailValues] \
        drift_pct    [expr {100.0 * ($late - $early) / $freq}] \
        start        $start \
        stop         $stop]
}

proc ::neeso::model::write_csv {path header rows} {
    set channel [open $path w]
    puts $channel [join $header ,]
    foreach row $rows {
        puts $channel [join $row ,]
    }
    close $channel
}

# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------

proc ::neeso::model::fail {message} {
    puts stderr "model: $message"
    exit 1
}

# Sweep figures and dac_sweep.csv. Returns the sweep's points.
proc ::neeso::model::report_sweep {log} {
    set points [parse_sweep [read_text $log]]
    set rows {}
    set codes {}
    set currents {}
    for {set code 0} {$code < 64} {incr code} {
        lassign [dict get $points $code] current tail
        lappend codes $code
        lappend currents [expr {$current * 1e9}]
        lappend rows [list $code [format %.4f [expr {$current * 1e9}]] [format %.5f $tail]]
    }
    write_csv dac_sweep.csv {code current_na tail_v} $rows

    set line [line_fit $codes $currents]
    set lsb [dict get $line slope]
    if {$lsb <= 0} {
        error [format "the DAC current falls with code (%.3f nA a step)" $lsb]
    }
    lassign [worst_deviation $codes $currents $line] worstCode deviation
    puts [format "dac_code0_na = %.3f" [lindex $currents 0]]
    puts [format "dac_code63_na = %.3f" [lindex $currents 63]]
    puts [format "dac_lsb_na = %.4f" $lsb]
    puts [format "dac_base_na = %.3f" [dict get $line intercept]]
    puts [format "dac_inl_lsb = %.4f" [expr {abs($deviation / $lsb)}]]
    puts "model DAC worst deviation from the line at code $worstCode"
    return $points
}

# Settled oscillation and start-up of one fixed-code run.
proc ::neeso::model::measure_code {code stop vdd} {
    variable cycles
    variable leastAmplitude

    set raw [read_raw core_code$code.raw]
    set times [vector $raw time]
    if {[lindex $times end] < 0.999 * $stop} {
        error [format "the run ends at %.1f us" [expr {[lindex $times end] * 1e6}]]
    }
    set out [vector $raw v(out)]
    set result [settled $times $out [vector $raw v(xdut.v2)] [vector $raw v(xdut.tail)] \
        $cycles $leastAmplitude]
    return [dict merge $result \
        [startup $times $out [vector $raw v(brdy)] [dict get $result level] $vdd]]
}

# A row of fixed_codes.csv, with the sweep's current at the code.
proc ::neeso::model::code_row {code result points} {
    set current ""
    if {[dict exists $points $code]} {
        set current [format %.4f [expr {[lindex [dict get $points $code] 0] * 1e9}]]
    }
    return [list $code \
        [format %.4f [expr {[dict get $result freq] / 1e3}]] \
        [format %.3f [expr {[dict get $result amplitude] * 1e3}]] \
        [format %.3f [expr {[dict get $result v2_amplitude] * 1e3}]] \
        [format %.5f [dict get $result level]] \
        [format %.5f [dict get $result tail]] \
        $current \
        [format %.4f [dict get $result drift_pct]] \
        [format %.2f [expr {[dict get $result bias_s] * 1e6}]] \
        [format %.2f [expr {[dict get $result start_s] * 1e6}]] \
        [format %.1f [expr {[dict get $result rise_per_s] / 1e3}]] \
        [format %.2f [expr {[dict get $result start] * 1e6}]] \
        [format %.2f [expr {[dict get $result stop] * 1e6}]]]
}

variable ::neeso::model::codeHeader {code freq_khz amp_mv v2_amp_mv out_mean_v tail_v dac_na
    freq_drift_pct bias_us start_us rise_per_ms window_start_us window_stop_us}

# ----------------------------------------------------------------------------
# Model
# ----------------------------------------------------------------------------

# The model's input file: temperature, DAC points {code current}, tail points
# {current vsg} and transistor runs, a dict code -> measure_code result.
proc ::neeso::model::inputs_text {temperature dacPoints tailPoints runs} {
    set text "# NEESO model inputs, written by the bench from its own transistor runs\n"
    append text "temp_c $temperature\n"
    foreach point $dacPoints {
        append text [format "dac %d %.6e\n" {*}$point]
    }
    foreach point $tailPoints {
        append text [format "tail %.6e %.6e\n" {*}$point]
    }
    foreach code [lsort -integer [dict keys $runs]] {
        set run [dict get $runs $code]
        append text [format "run %d %.6e %.6e %.6e %.6e %.6e %.6e\n" $code \
            [dict get $run freq] [dict get $run amplitude] [dict get $run v2_amplitude] \
            [dict get $run bias_s] [dict get $run start_s] [dict get $run rise_per_s]]
    }
    return $text
}

# Compiles the model with a testbench (and other sources) into the current
# folder and runs it on the input file. Returns the run's printed text.
proc ::neeso::model::run_model {root top sources inputs} {
    uplevel #0 [list source [file join $root scripts logic_build.tcl]]
    set image [::compile $top $top [concat [list [file join $root model neeso_osc_model.sv]] $sources] \
        [pwd]]
    if {[catch {exec vvp -n $image +inputs=$inputs 2>@1} text]} {
        error "the model run stopped:\n$text"
    }
    set channel [open $top.log w]
    puts -nonewline $channel $text
    close $channel
    if {[regexp -line {^(FATAL|ERROR|.*: error).*$} $text line]} {
        error "the model run failed: $line"
    }
    return $text
}

# Lines "KEY CODE VALUE..." of a model run, as a dict code -> values.
proc ::neeso::model::model_lines {text key count} {
    set found {}
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[lindex $words 0] ne $key} {
            continue
        }
        if {[llength $words] != $count + 2 || ![string is integer -strict [lindex $words 1]]} {
            error "garbled model line: $line"
        }
        foreach value [lrange $words 2 end] {
            if {![regexp {^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$} $value]} {
                error "garbled model line: $line"
            }
        }
        dict set found [lindex $words 1] [lrange $words 2 end]
    }
    return $found
}

# Percent error of the model against the transistors at each code, a dict.
proc ::neeso::model::errors {modelFrequencies transistorFrequencies} {
    set result {}
    dict for {code frequency} $transistorFrequencies {
        if {![dict exists $modelFrequencies $code]} {
            error "the model gave no frequency at code $code"
        }
        dict set result $code \
            [expr {100.0 * (double([dict get $modelFrequencies $code]) / $frequency - 1.0)}]
    }
    return $result
}

# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------

# The run's folder, netlists, supply and temperature from signoff's
# variables, as a dict root folder header netlist top vdd temperature. An
# error names what is missing.
proc ::neeso::model::setting {} {
    foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD SIGNOFF_TEMP} {
        if {![info exists ::env($name)]} {
            error "$name is not set"
        }
    }
    set root [file dirname $::neeso_model_here]
    set found [dict create \
        root        $root \
        folder      [file normalize $::env(SIGNOFF_DIR)] \
        header      [file normalize $::env(SIGNOFF_HEADER)] \
        netlist     [file normalize $::env(SIGNOFF_NETLIST)] \
        top         [file join $root top neeso_core.spice] \
        vdd         $::env(SIGNOFF_VDD) \
        temperature $::env(SIGNOFF_TEMP)]
    foreach key {header netlist top} {
        if {![file readable [dict get $found $key]]} {
            error "cannot read [dict get $found $key]"
        }
    }
    if {![string is double -strict [dict get $found vdd]] || [dict get $found vdd] <= 0} {
        error "SIGNOFF_VDD is no supply voltage: '[dict get $found vdd]'"
    }
    if {![string is double -strict [dict get $found temperature]]} {
        error "SIGNOFF_TEMP is no temperature: '[dict get $found temperature]'"
    }
    foreach program {stdbuf ngspice iverilog vvp} {
        if {[auto_execok $program] eq ""} {
            error "$program is not on the PATH"
        }
    }
    return $found
}

# Runs decks and reads their logs for errors, printing one line a deck
# under tag. Returns {passed failures}: the decks that ran clean, and a
# message for each that did not.
proc ::neeso::model::simulate {tag decks} {
    set failures {}
    set passed {}
    dict for {deck run} [run_decks $decks] {
        lassign $run status seconds
        set log [file rootname $deck].log
        set text [expr {[file readable $log] ? [read_text $log] : ""}]
        set errors [log_errors $text]
        if {$status eq "ok" && [llength $errors] > 0} {
            set status [lindex $errors 0]
        }
        puts [format "%s run %s: %s after %.1f s" $tag $deck $status $seconds]
        if {$status ne "ok"} {
            lappend failures "$deck: $status, see [pwd]/$log"
            continue
        }
        lappend passed $deck
        if {[string match "*Transient op finished*" $text]} {
            puts "$tag note: $deck reached its operating point only through the transient fallback"
        }
    }
    return [list $passed $failures]
}

proc ::neeso::model::main {} {
    variable codes
    variable fitCodes
    variable stopTime
    variable gateVoltage
    variable codeHeader

    if {[catch {setting} found]} {
        fail $found
    }
    dict with found {}
    cd $folder

    # decks
    set decks [list dac_sweep.sp]
    set channel [open dac_sweep.sp w]
    puts -nonewline $channel [sweep_deck $header $netlist $vdd]
    close $channel
    foreach code $codes {
        set channel [open core_code$code.sp w]
        puts -nonewline $channel [core_deck $header $netlist $top $code]
        close $channel
        lappend decks core_code$code.sp
    }

    # simulations
    lassign [simulate model $decks] passed failures

    # transistor figures
    set points {}
    if {"dac_sweep.sp" in $passed} {
        if {[catch {report_sweep dac_sweep.log} result]} {
            lappend failures "dac_sweep.sp: $result"
        } else {
            set points $result
        }
    }
    set runs {}
    set rows {}
    foreach code $codes {
        if {"core_code$code.sp" ni $passed} {
            continue
        }
        if {[catch {measure_code $code $stopTime $vdd} result]} {
            lappend failures "core_code$code.sp: $result"
            continue
        }
        dict set runs $code $result
        lappend rows [code_row $code $result $points]
        puts [format "freq_khz_code%d = %.4f" $code [expr {[dict get $result freq] / 1e3}]]
        puts [format "amp_mv_code%d = %.3f" $code [expr {[dict get $result amplitude] * 1e3}]]
    }
    write_csv fixed_codes.csv $codeHeader $rows

    if {[llength $failures] > 0} {
        foreach failure $failures {
            puts stderr "model: $failure"
        }
        exit 1
    }

    # model, fitted at codes 0 and 63 only
    set dacPoints {}
    set tailPoints {}
    dict for {code point} $points {
        lassign $point current tail
        lappend dacPoints [list $code $current]
        lappend tailPoints [list $current [expr {$tail - $gateVoltage}]]
    }
    set channel [open model_inputs.txt w]
    puts -nonewline $channel [inputs_text $temperature $dacPoints $tailPoints \
        [dict filter $runs script {code run} {expr {$code in $fitCodes}}]]
    close $channel
    if {[catch {
        set text [run_model $root neeso_model_tb [list [file join $root model neeso_model_tb.sv]] \
            model_inputs.txt]
        set modelPoints [model_lines $text model_point 3]
        set curve [model_lines $text model_curve 3]
        if {[dict size $curve] != 64} {
            error "the model printed [dict size $curve] codes of its curve, not 64"
        }
        write_csv model_curve.csv {code freq_khz v1_mv v2_mv} [lmap {code values} $curve {
            lassign $values frequency v1 v2
            list $code [format %.4f [expr {$frequency / 1e3}]] [format %.3f [expr {$v1 * 1e3}]] \
                [format %.3f [expr {$v2 * 1e3}]]
        }]
        set frequencies {}
        dict for {code run} $runs {
            dict set frequencies $code [dict get $run freq]
        }
        set modelFrequencies [dict map {code values} $modelPoints {lindex $values 0}]
        set errors [errors $modelFrequencies $frequencies]
    } message]} {
        fail $message
    }

    foreach line [split $text \n] {
        if {[string match "model_parameter *" $line]} {
            puts "model fit: [lrange $line 1 end]"
        }
    }
    foreach code $codes {
        set role [expr {$code in $fitCodes ? "fitted" : "predicted"}]
        puts [format "model code %d (%s): %.3f kHz, transistors %.3f kHz, error %+.2f %%" \
            $code $role [expr {[dict get $modelFrequencies $code] / 1e3}] \
            [expr {[dict get $frequencies $code] / 1e3}] [dict get $errors $code]]
    }
    lassign [worst $errors abs] worstCode worst
    puts "model worst error at code $worstCode"
    puts [format "freq_err_pct = %.3f" [expr {abs($worst)}]]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    ::neeso::model::main
}
