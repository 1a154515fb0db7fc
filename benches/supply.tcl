#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# supply.tcl    supply current after DONE, core plus stopped logic
# ----------------------------------------------------------------------------

# code that calibration ends on at tt
set calibrated_code 23

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts measure.tcl]
source [file join $root scripts core_deck.tcl]
namespace import ::neeso::measure::*

# ----------------------------------------------------------------------------
# Measurements
# ----------------------------------------------------------------------------

# Supply current drawn over the last whole periods of out before stop, with
# the periods taken between rising crossings of their mean. Returns a dict:
# idd (positive when drawn from the supply), freq, amplitude, start, stop,
# and drift, the relative change between the window's two halves.
proc settled_supply {times out idd stop cycles} {
    set period [expr {1.0 / [dict get [frequency $times $out [expr {$stop - 150e-6}] 4] freq]}]
    set settled [frequency $times $out [expr {$stop - ($cycles + 1.5) * $period}] $cycles]
    set from [dict get $settled start]
    set to   [dict get $settled stop]
    set middle [expr {($from + $to) / 2.0}]

    lassign [window $times $idd $from $to] window_times window_currents
    lassign [window $times $idd $from $middle] first_times first_currents
    lassign [window $times $idd $middle $to] second_times second_currents
    set current [expr {-[level_at $window_times $window_currents]}]
    if {$current == 0} {
        error "no supply current in the window"
    }
    set drift [expr {abs([level_at $second_times $second_currents]
                         - [level_at $first_times $first_currents]) / abs($current)}]

    return [dict create idd $current freq [dict get $settled freq] \
        amplitude [amplitude $times $out $from $to] start $from stop $to drift $drift]
}

# Figures from "name = number" lines. Any other line is an error.
proc read_figures {text} {
    set figures [dict create]
    foreach line [split [string trim $text] \n] {
        if {![regexp {^(\w+) = (\S+)$} [string trim $line] -> name value]
            || ![string is double -strict $value]
            || [catch {expr {abs($value) < Inf}} finite] || !$finite} {
            error "unreadable figure line: $line"
        }
        dict set figures $name $value
    }
    if {[dict size $figures] == 0} {
        error "no figures"
    }
    return $figures
}

# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------

proc die {message} {
    puts stderr "supply: $message"
    exit 1
}

proc check_log {log} {
    set handle [open $log]
    set text [read $handle]
    close $handle
    foreach pattern {{Timestep too small} {simulation\(s\) aborted} {^Error} {failed!?$}} {
        if {[regexp -line -nocase $pattern $text line]} {
            die "ngspice reported '[string trim $line]', see $log"
        }
    }
}

proc main {} {
    global env root calibrated_code

    foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST} {
        if {![info exists env($name)] || $env($name) eq ""} { die "$name is not set" }
    }
    set work    [file normalize $env(SIGNOFF_DIR)]
    set header  [file normalize $env(SIGNOFF_HEADER)]
    set netlist [file normalize $env(SIGNOFF_NETLIST)]
    set core    [file join $root top neeso_core.spice]
    set tclsh   [info nameofexecutable]

    foreach path [list $header $netlist $core] {
        if {![file readable $path]} { die "cannot read $path" }
    }
    foreach tool {ngspice yosys} {
        if {[auto_execok $tool] eq ""} { die "$tool not found" }
    }

    # The core's blocks must come from the bench's own netlist, so that a
    # drawn block is simulated as extracted.
    set handle [open $netlist]
    set netlist_text [read $handle]
    close $handle
    foreach cell {vdta dac bias kick comparator cap_c1 cap_c2} {
        if {![regexp -line -nocase "^\\.subckt\\s+$cell\\s" $netlist_text]} {
            die "cell $cell is not in $netlist, so the bench's cell list lacks it"
        }
    }

    # ------------------------------------------------------------------------
    # Logic synthesis
    # ------------------------------------------------------------------------

    set logic [file join $work logic]
    file mkdir $logic
    set yosys_log [file join $logic yosys.log]
    if {[catch {exec yosys -c [file join $root syn synth.tcl] -- $logic >& $yosys_log}]} {
        die "synthesis failed, see $yosys_log"
    }
    if {[catch {exec $tclsh [file join $root syn netlist_spice.tcl] \
            [file join $logic neeso_cal_syn.v] [file join $logic neeso_cal_syn.spice] 2>@1} message]} {
        die "netlist conversion failed: $message"
    }

    # ------------------------------------------------------------------------
    # Analog core after DONE
    # ------------------------------------------------------------------------

    set stop   600e-6
    set cycles 16

    set deck [file join $work supply_analog.sp]
    set handle [open $deck w]
    puts -nonewline $handle [::neeso::core::deck $header $netlist $core $calibrated_code \
        $stop 100e-9 supply_analog.raw {time v(OUT) i(Vdd)}]
    close $handle

    set log [file join $work supply_analog.log]
    set start [clock milliseconds]
    cd $work
    if {[catch {exec ngspice -b $deck >& $log}]} { die "ngspice failed, see $log" }
    set analog_seconds [expr {([clock milliseconds] - $start) / 1000.0}]
    check_log $log

    if {[catch {
        set raw  [read_raw [file join $work supply_analog.raw]]
        set time [vector $raw time]
        if {[lindex $time end] < 0.999 * $stop} {
            error "the run ends at [lindex $time end] s, not $stop s"
        }
        set analog [settled_supply $time [vector $raw v(out)] [vector $raw i(vdd)] $stop $cycles]
    } message]} {
        die "analog measurement failed: $message"
    }
    if {[dict get $analog amplitude] < 0.030} {
        die [format "the core does not oscillate (%.1f mV peak)" [expr {[dict get $analog amplitude] * 1e3}]]
    }
    if {[dict get $analog drift] > 0.01} {
        die [format "the core current still moves by %.2f percent over the window" \
            [expr {[dict get $analog drift] * 100}]]
    }

    puts [format "analog_freq_khz = %.3f" [expr {[dict get $analog freq] / 1e3}]]
    puts [format "analog_amp_mv = %.1f" [expr {[dict get $analog amplitude] * 1e3}]]
    puts [format "analog_window_us = %.1f" [expr {[dict get $analog start] * 1e6}]]
    puts [format "analog_idd_ua = %.4f" [expr {[dict get $analog idd] * 1e6}]]
    puts [format "analog_run_s = %.0f" $analog_seconds]

    # ------------------------------------------------------------------------
    # Stopped logic on the kit's transistor cells
    # ------------------------------------------------------------------------

    if {[catch {exec $tclsh [file join $root scripts logic_supply.tcl] \
            $header [file join $work logic_supply] $logic 2>@1} output]} {
        die "logic run failed: $output"
    }
    if {[catch {read_figures $output} figures]} {
        die "logic_supply.tcl: $figures"
    }
    foreach name {logic_clocked_na logic_leakage_na} {
        if {![dict exists $figures $name]} { die "logic_supply.tcl printed no $name" }
    }
    puts [string trim $output]

    # ------------------------------------------------------------------------
    # Total
    # ------------------------------------------------------------------------

    set total [expr {[dict get $analog idd] * 1e6 + [dict get $figures logic_clocked_na] * 1e-3}]
    puts [format "idd_ua = %.4f" $total]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    main
}
