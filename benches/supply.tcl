#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# supply.tcl    supply current at code 63 and disabled, logic apart
# ----------------------------------------------------------------------------

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts measure.tcl]
source [file join $root scripts core_deck.tcl]
source [file join $root scripts jobs.tcl]
namespace import ::neeso::measure::*

# Code 63 draws the most DAC current, so it bounds every part. While EN is
# low the logic's outputs are isolated low, so the DAC sees code 0.
set bound_code    63
set disabled_code 0
set bound_stop    600e-6
set cycles        16

# disabled run and its window
set disabled_stop 200e-6
set disabled_from 100e-6

# ----------------------------------------------------------------------------
# Measurements
# ----------------------------------------------------------------------------

# Supply current drawn over the last whole periods of out before stop, with
# the periods taken between rising crossings of their mean. Returns a dict:
# idd (positive when drawn from the supply), freq, amplitude, start, stop,
# and drift, the relative change between the window's two halves.
proc settled_supply {times out idd stop cycles} {
    set settled [last_cycles $times $out $stop $cycles]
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

# Mean supply current between from and to with no oscillation to follow.
# Returns a dict idd and drift, as in settled_supply.
proc quiet_supply {times idd from to} {
    set middle [expr {($from + $to) / 2.0}]
    lassign [window $times $idd $from $to] window_times window_currents
    lassign [window $times $idd $from $middle] first_times first_currents
    lassign [window $times $idd $middle $to] second_times second_currents
    if {[llength $first_times] < 2 || [llength $second_times] < 2} {
        error "too few samples between $from and $to"
    }
    set current [expr {-[level_at $window_times $window_currents]}]
    if {$current == 0} {
        error "no supply current in the window"
    }
    set drift [expr {abs([level_at $second_times $second_currents]
                         - [level_at $first_times $first_currents]) / abs($current)}]
    return [dict create idd $current drift $drift]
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
# Runs side by side
# ----------------------------------------------------------------------------

# Starts every job at once, each a list {name command log} with its output
# and errors going to log. Returns a dict name -> {status seconds}, where
# status is ok or the reason the job failed.
proc run_jobs {jobs} {
    return [::neeso::jobs::run $jobs]
}

# Lines of an ngspice log that void its results.
proc log_errors {text} {
    set found {}
    foreach line [split $text \n] {
        if {[regexp -nocase {Timestep too small|simulation\(s\) aborted|^\s*Error\M|failed!?$|unknown subckt|can't find model} $line]} {
            lappend found [string trim $line]
        }
    }
    return $found
}

# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

# The core deck with EN held low from the start.
proc disabled_deck {header netlist core code stop raw saves} {
    set text [::neeso::core::deck $header $netlist $core $code $stop $raw $saves]
    set count [regsub -line {^(Ven\s+EN\s+0\s+)PWL\(.*\)$} $text {\10} text]
    if {$count != 1} {
        error "the core deck has no single EN source to hold low"
    }
    return $text
}

# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------

proc die {message} {
    puts stderr "supply: $message"
    exit 1
}

proc read_text {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

proc write_text {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

proc main {} {
    global env root bound_code disabled_code bound_stop cycles
    global disabled_stop disabled_from

    foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD} {
        if {![info exists env($name)] || $env($name) eq ""} { die "$name is not set" }
    }
    set work    [file normalize $env(SIGNOFF_DIR)]
    set header  [file normalize $env(SIGNOFF_HEADER)]
    set netlist [file normalize $env(SIGNOFF_NETLIST)]
    set vdd     $env(SIGNOFF_VDD)
    set core    [file join $root top neeso_core.spice]
    set tclsh   [info nameofexecutable]

    foreach path [list $header $netlist $core] {
        if {![file readable $path]} { die "cannot read $path" }
    }
    if {![string is double -strict $vdd] || $vdd <= 0} { die "SIGNOFF_VDD is no supply: '$vdd'" }
    foreach tool {ngspice yosys iverilog} {
        if {[auto_execok $tool] eq ""} { die "$tool not found" }
    }

    # The core's blocks must come from the bench's own netlist, so that a
    # drawn block is simulated as extracted.
    set netlist_text [read_text $netlist]
    foreach cell {vdta dac bias kick comparator cap_c1 cap_c2 r1 logic_power} {
        if {![regexp -line -nocase "^\\.subckt\\s+$cell\\s" $netlist_text]} {
            die "cell $cell is not in $netlist, so the bench's cell list lacks it"
        }
    }
    cd $work

    # ------------------------------------------------------------------------
    # Logic: Icarus image and synthesised netlist
    # ------------------------------------------------------------------------

    set logic [file join $work logic]
    file mkdir $logic
    if {[catch {exec $tclsh [file join $root scripts logic_build.tcl] $logic 2>@1} message]} {
        die "logic image failed: $message"
    }

    set yosys_log [file join $logic yosys.log]
    if {[catch {exec yosys -c [file join $root syn synth.tcl] -- $logic >& $yosys_log}]} {
        die "synthesis failed, see $yosys_log"
    }
    if {[catch {exec $tclsh [file join $root syn netlist_spice.tcl] \
            [file join $logic neeso_cal_syn.v] [file join $logic neeso_cal_syn.spice] 2>@1} message]} {
        die "netlist conversion failed: $message"
    }

    # ------------------------------------------------------------------------
    # Decks
    # ------------------------------------------------------------------------

    if {[catch {
        write_text supply_bound.sp [::neeso::core::deck $header $netlist $core $bound_code \
            $bound_stop supply_bound.raw {time v(OUT) i(Vdd) i(Viref)}]
        write_text supply_disabled.sp [disabled_deck $header $netlist $core $disabled_code \
            $disabled_stop supply_disabled.raw {time v(EN) i(Vdd) i(Viref)}]
    } message]} {
        die "deck: $message"
    }

    # ------------------------------------------------------------------------
    # Runs
    # ------------------------------------------------------------------------

    set jobs [list \
        [list logic [list $tclsh [file join $root scripts logic_supply.tcl] \
            $header $netlist [file join $work logic_supply] $logic] logic_supply.out] \
        [list bound [list ngspice -b supply_bound.sp] supply_bound.log] \
        [list disabled [list ngspice -b supply_disabled.sp] supply_disabled.log]]
    set results [run_jobs $jobs]

    set failures {}
    foreach job $jobs {
        lassign $job name command log
        lassign [dict get $results $name] status seconds
        if {$status eq "ok" && $name ne "logic"} {
            set errors [log_errors [read_text $log]]
            if {[llength $errors] > 0} { set status [lindex $errors 0] }
        }
        puts [format "supply run %s: %s after %.0f s" $name $status $seconds]
        if {$status ne "ok"} {
            lappend failures "$name: $status, see [file join $work $log]"
        }
    }
    if {[llength $failures] > 0} {
        if {[lindex [dict get $results logic] 0] ne "ok" && [file readable logic_supply.out]} {
            puts stderr [string trim [read_text logic_supply.out]]
        }
        die [join $failures "\n"]
    }

    # ------------------------------------------------------------------------
    # Bound: analog core at code 63
    # ------------------------------------------------------------------------

    if {[catch {
        set raw  [read_raw supply_bound.raw]
        set time [vector $raw time]
        if {[lindex $time end] < 0.999 * $bound_stop} {
            error "the run ends at [lindex $time end] s, not $bound_stop s"
        }
        set bound [settled_supply $time [vector $raw v(out)] [vector $raw i(vdd)] $bound_stop $cycles]
        dict set bound iref [mean_over $time [vector $raw i(viref)] \
            [dict get $bound start] [dict get $bound stop]]
    } message]} {
        die "bound run: $message"
    }
    if {[dict get $bound amplitude] < 0.030} {
        die [format "the core does not oscillate at code %d (%.1f mV peak)" \
            $bound_code [expr {[dict get $bound amplitude] * 1e3}]]
    }
    if {[dict get $bound drift] > 0.01} {
        die [format "the core current at code %d still moves by %.2f percent over the window" \
            $bound_code [expr {[dict get $bound drift] * 100}]]
    }

    # ------------------------------------------------------------------------
    # Disabled: EN low, code 0 from the isolated logic outputs
    # ------------------------------------------------------------------------

    if {[catch {
        set raw  [read_raw supply_disabled.raw]
        set time [vector $raw time]
        if {[lindex $time end] < 0.999 * $disabled_stop} {
            error "the run ends at [lindex $time end] s, not $disabled_stop s"
        }
        set disabled [quiet_supply $time [vector $raw i(vdd)] $disabled_from $disabled_stop]
        dict set disabled iref [mean_over $time [vector $raw i(viref)] $disabled_from $disabled_stop]
    } message]} {
        die "disabled run: $message"
    }
    if {[dict get $disabled drift] > 0.05} {
        die [format "the disabled core current still moves by %.1f percent over the window" \
            [expr {[dict get $disabled drift] * 100}]]
    }

    # ------------------------------------------------------------------------
    # Logic on the kit's transistor cells
    # ------------------------------------------------------------------------

    if {[catch {read_figures [read_text logic_supply.out]} figures]} {
        die "logic_supply.tcl: $figures"
    }
    foreach name {logic_disabled_na logic_clocked_na logic_leakage_na logic_search_na} {
        if {![dict exists $figures $name]} { die "logic_supply.tcl printed no $name" }
    }
    set logic_clocked  [dict get $figures logic_clocked_na]
    set logic_disabled [dict get $figures logic_disabled_na]
    set logic_search   [dict get $figures logic_search_na]

    # ------------------------------------------------------------------------
    # Figures
    # ------------------------------------------------------------------------

    # The VDD figures hold the core and the logic. IREF is the current that
    # the IP draws from the reference pin, stated beside them. The states of
    # calibration and after DONE are those of the calibration bench, whose
    # post prints the core's part; the logic's part is logic_search_na and
    # logic_clocked_na here.
    puts [format "analog_code63_freq_khz = %.3f" [expr {[dict get $bound freq] / 1e3}]]
    puts [format "analog_code63_amp_mv = %.1f" [expr {[dict get $bound amplitude] * 1e3}]]
    puts [format "analog_code63_idd_ua = %.4f" [expr {[dict get $bound idd] * 1e6}]]
    puts [format "iref_code63_na = %.3f" [expr {[dict get $bound iref] * 1e9}]]

    puts [format "analog_disabled_na = %.3f" [expr {[dict get $disabled idd] * 1e9}]]

    puts [string trim [read_text logic_supply.out]]

    puts [format "idd_disabled_na = %.3f" [expr {[dict get $disabled idd] * 1e9 + $logic_disabled}]]
    puts [format "iref_disabled_na = %.3f" [expr {[dict get $disabled iref] * 1e9}]]
    puts [format "idd_ua = %.4f" [expr {[dict get $bound idd] * 1e6 + $logic_clocked * 1e-3}]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    main
}
