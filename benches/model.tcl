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
    variable stopTime       1.2e-3
    variable cycles         16
    variable leastAmplitude 0.020
    variable parallel       2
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

proc ::neeso::model::sweep_deck {header netlist vdd} {
    set text [string map [list @HEADER@ $header @NETLIST@ $netlist] {NEESO DAC sweep over codes 0 to 63
.include "@HEADER@"
.include "@NETLIST@"
.option method=gear reltol=1e-4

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
        core_code$code.raw {time v(OUT) v(xdut.V2) v(xdut.TAIL)}]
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

# Settled oscillation of one fixed-code run, as a row of fixed_codes.csv.
proc ::neeso::model::report_code {code points} {
    variable cycles
    variable leastAmplitude
    variable stopTime

    set raw [read_raw core_code$code.raw]
    set times [vector $raw time]
    if {[lindex $times end] < 0.999 * $stopTime} {
        error [format "the run ends at %.1f us" [expr {[lindex $times end] * 1e6}]]
    }
    set result [settled $times [vector $raw v(out)] [vector $raw v(xdut.v2)] \
        [vector $raw v(xdut.tail)] $cycles $leastAmplitude]

    set current ""
    if {[dict exists $points $code]} {
        set current [format %.4f [expr {[lindex [dict get $points $code] 0] * 1e9}]]
    }
    puts [format "freq_khz_code%d = %.4f" $code [expr {[dict get $result freq] / 1e3}]]
    puts [format "amp_mv_code%d = %.3f" $code [expr {[dict get $result amplitude] * 1e3}]]
    return [list $code \
        [format %.4f [expr {[dict get $result freq] / 1e3}]] \
        [format %.3f [expr {[dict get $result amplitude] * 1e3}]] \
        [format %.3f [expr {[dict get $result v2_amplitude] * 1e3}]] \
        [format %.5f [dict get $result level]] \
        [format %.5f [dict get $result tail]] \
        $current \
        [format %.4f [dict get $result drift_pct]] \
        [format %.2f [expr {[dict get $result start] * 1e6}]] \
        [format %.2f [expr {[dict get $result stop] * 1e6}]]]
}

proc ::neeso::model::main {} {
    variable codes

    foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD} {
        if {![info exists ::env($name)]} {
            fail "$name is not set"
        }
    }
    set root [file dirname $::neeso_model_here]
    set folder [file normalize $::env(SIGNOFF_DIR)]
    set header [file normalize $::env(SIGNOFF_HEADER)]
    set netlist [file normalize $::env(SIGNOFF_NETLIST)]
    set top [file join $root top neeso_core.spice]
    set vdd $::env(SIGNOFF_VDD)
    foreach path [list $header $netlist $top] {
        if {![file readable $path]} {
            fail "cannot read $path"
        }
    }
    if {![string is double -strict $vdd] || $vdd <= 0} {
        fail "SIGNOFF_VDD is no supply voltage: '$vdd'"
    }
    foreach program {stdbuf ngspice} {
        if {[auto_execok $program] eq ""} {
            fail "$program is not on the PATH"
        }
    }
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
        puts [format "model run %s: %s after %.1f s" $deck $status $seconds]
        if {$status ne "ok"} {
            lappend failures "$deck: $status, see $folder/$log"
            continue
        }
        lappend passed $deck
        if {[string match "*Transient op finished*" $text]} {
            puts "model note: $deck reached its operating point only through the transient fallback"
        }
    }

    # figures
    set points {}
    if {"dac_sweep.sp" in $passed} {
        if {[catch {report_sweep dac_sweep.log} result]} {
            lappend failures "dac_sweep.sp: $result"
        } else {
            set points $result
        }
    }
    set rows {}
    foreach code $codes {
        if {"core_code$code.sp" ni $passed} {
            continue
        }
        if {[catch {report_code $code $points} row]} {
            lappend failures "core_code$code.sp: $row"
        } else {
            lappend rows $row
        }
    }
    write_csv fixed_codes.csv {code freq_khz amp_mv v2_amp_mv out_mean_v tail_v
        dac_na freq_drift_pct window_start_us window_stop_us} $rows

    if {[llength $failures] > 0} {
        foreach failure $failures {
            puts stderr "model: $failure"
        }
        exit 1
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    ::neeso::model::main
}
