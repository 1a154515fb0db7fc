#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# supply.tcl    supply current, running, calibrated and disabled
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

# calibration run: settling after DONE before the window, and its length
set settle      100e-6
set after_done  500e-6
set cal_stop    2.5e-3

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

# Mean of values between from and to.
proc window_mean {times values from to} {
    lassign [window $times $values $from $to] window_times window_values
    if {[llength $window_times] < 2} {
        error "too few samples between $from and $to"
    }
    return [level_at $window_times $window_values]
}

# DAC code at each sample from the six bit voltages, CODE0 first.
proc code_trace {bits threshold} {
    if {[llength $bits] != 6} {
        error "six code bits are needed, not [llength $bits]"
    }
    set codes {}
    foreach b0 [lindex $bits 0] b1 [lindex $bits 1] b2 [lindex $bits 2] \
            b3 [lindex $bits 3] b4 [lindex $bits 4] b5 [lindex $bits 5] {
        set code 0
        set weight 1
        foreach level [list $b0 $b1 $b2 $b3 $b4 $b5] {
            if {$level eq ""} {
                error "the code bits have unequal lengths"
            }
            if {$level > $threshold} { incr code $weight }
            set weight [expr {$weight * 2}]
        }
        lappend codes $code
    }
    return $codes
}

# The one code held from from to the end, or an error naming the others.
proc held_code {times codes from} {
    set held {}
    foreach t $times code $codes {
        if {$t >= $from && $code ni $held} { lappend held $code }
    }
    if {[llength $held] != 1} {
        error "the code is not steady after [format %.1f [expr {$from * 1e6}]] us: $held"
    }
    return [lindex $held 0]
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

# The calibration bench's circuit with its logic co-simulated from image,
# run until after_done past DONE. Its includes become absolute, and its
# control block is replaced by one that pauses at DONE, then resumes to the
# end of the supply window. A run without DONE ends at stop.
proc calibration_deck {source header netlist image kit vdd after_done stop raw} {
    global root
    set handle [open $source]
    set text [read $handle]
    close $handle

    set control_at [string first "\n.control" $text]
    if {$control_at < 0} {
        error "$source has no control block"
    }
    set lines [split [string range $text 0 $control_at] \n]
    set body {}
    set images 0
    foreach line [lrange $lines 1 end] {
        if {[regexp -nocase {^\.include\s+(\S+)\s*$} $line -> path]} {
            set path [string map [list \$PDK_ROOT $kit] $path]
            if {[file pathtype $path] ne "absolute"} {
                set path [file join $root $path]
            }
            set line ".include $path"
        }
        incr images [regsub {"\$ROOT/build/logic/neeso_cal\.vvp"} $line "\"$image\"" line]
        if {[string match {*$*} $line] && ![string match "\\**" $line]} {
            error "$source: unexpanded name in '$line'"
        }
        lappend body $line
    }
    if {$images != 1} {
        error "$source does not name the logic image once"
    }

    set threshold [expr {$vdd / 2.0}]
    return "[lindex $lines 0]
.include $header
.include $netlist
[join $body \n]
.control
save time v(OUT) v(EN) v(DONE) v(FAIL) v(CODE0) v(CODE1) v(CODE2) v(CODE3) v(CODE4) v(CODE5)
+ i(Vdd) i(Viref)
stop when v(DONE) > $threshold
tran 0.1u $stop 0 20n
let t_pause = time\[length(time) - 1\]
if t_pause < [expr {$stop - $after_done}]
  delete all
  let t_end = t_pause + $after_done
  stop when time > \$&t_end
  resume
end
write $raw
.endc
.end
"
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
    global env root bound_code disabled_code bound_stop cycles settle after_done cal_stop
    global disabled_stop disabled_from

    foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD} {
        if {![info exists env($name)] || $env($name) eq ""} { die "$name is not set" }
    }
    set work    [file normalize $env(SIGNOFF_DIR)]
    set header  [file normalize $env(SIGNOFF_HEADER)]
    set netlist [file normalize $env(SIGNOFF_NETLIST)]
    set vdd     $env(SIGNOFF_VDD)
    set kit     [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}]
    set core    [file join $root top neeso_core.spice]
    set bench   [file join $root benches calibration.sp]
    set tclsh   [info nameofexecutable]

    foreach path [list $header $netlist $core $bench] {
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
    set image [file join $logic neeso_cal.vvp]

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
        # The calibration bench's own circuit with the logic co-simulated, at
        # this bench's corner, measured after DONE.
        write_text supply_calibrated.sp [calibration_deck $bench $header $netlist $image $kit \
            $vdd $after_done $cal_stop supply_calibrated.raw]
    } message]} {
        die "deck: $message"
    }

    # ------------------------------------------------------------------------
    # Runs
    # ------------------------------------------------------------------------

    set jobs [list \
        [list calibrated [list ngspice -b supply_calibrated.sp] supply_calibrated.log] \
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
        dict set bound iref [window_mean $time [vector $raw i(viref)] \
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
    # Calibrated: the whole circuit after DONE
    # ------------------------------------------------------------------------

    if {[catch {
        set raw  [read_raw supply_calibrated.raw]
        set time [vector $raw time]
        set threshold [expr {$vdd / 2.0}]
        set t_done [event_time $time [vector $raw v(done)] $threshold rise]
        if {[lindex [vector $raw v(fail)] end] > $threshold} {
            error "FAIL is set after DONE"
        }
        set codes [code_trace [lmap bit {0 1 2 3 4 5} {vector $raw v(code$bit)}] $threshold]
        set calibrated_code [held_code $time $codes [expr {$t_done + 1e-6}]]
        set calibrated [settled_supply $time [vector $raw v(out)] [vector $raw i(vdd)] \
            [lindex $time end] $cycles]
        dict set calibrated iref [window_mean $time [vector $raw i(viref)] \
            [dict get $calibrated start] [dict get $calibrated stop]]

        # calibrating: enable to DONE, the start-up and the whole search
        set t_enable [event_time $time [vector $raw v(en)] $threshold rise]
        set calibrating [dict create \
            idd  [expr {-[window_mean $time [vector $raw i(vdd)] $t_enable $t_done]}] \
            iref [window_mean $time [vector $raw i(viref)] $t_enable $t_done]]
        if {[dict get $calibrated start] < $t_done + $settle} {
            error [format "the window starts %.1f us after DONE, not %.0f us" \
                [expr {([dict get $calibrated start] - $t_done) * 1e6}] [expr {$settle * 1e6}]]
        }
    } message]} {
        die "calibrated run: $message"
    }
    if {[dict get $calibrated drift] > 0.01} {
        die [format "the calibrated core current still moves by %.2f percent over the window" \
            [expr {[dict get $calibrated drift] * 100}]]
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
        dict set disabled iref [window_mean $time [vector $raw i(viref)] $disabled_from $disabled_stop]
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
    # the IP draws from the reference pin, stated beside them in every state.
    puts [format "analog_code63_freq_khz = %.3f" [expr {[dict get $bound freq] / 1e3}]]
    puts [format "analog_code63_amp_mv = %.1f" [expr {[dict get $bound amplitude] * 1e3}]]
    puts [format "analog_code63_idd_ua = %.4f" [expr {[dict get $bound idd] * 1e6}]]
    puts [format "iref_code63_na = %.3f" [expr {[dict get $bound iref] * 1e9}]]

    puts "calibrated_code = $calibrated_code"
    puts [format "calibrated_done_ms = %.4f" [expr {$t_done * 1e3}]]
    puts [format "calibrated_freq_khz = %.3f" [expr {[dict get $calibrated freq] / 1e3}]]
    puts [format "analog_calibrated_idd_ua = %.4f" [expr {[dict get $calibrated idd] * 1e6}]]
    puts [format "analog_calibrating_idd_ua = %.4f" [expr {[dict get $calibrating idd] * 1e6}]]

    puts [format "analog_disabled_na = %.3f" [expr {[dict get $disabled idd] * 1e9}]]

    puts [string trim [read_text logic_supply.out]]

    puts [format "idd_calibrating_ua = %.4f" \
        [expr {[dict get $calibrating idd] * 1e6 + $logic_search * 1e-3}]]
    puts [format "iref_calibrating_na = %.3f" [expr {[dict get $calibrating iref] * 1e9}]]
    puts [format "idd_calibrated_ua = %.4f" \
        [expr {[dict get $calibrated idd] * 1e6 + $logic_clocked * 1e-3}]]
    puts [format "iref_calibrated_na = %.3f" [expr {[dict get $calibrated iref] * 1e9}]]
    puts [format "idd_disabled_na = %.3f" [expr {[dict get $disabled idd] * 1e9 + $logic_disabled}]]
    puts [format "iref_disabled_na = %.3f" [expr {[dict get $disabled iref] * 1e9}]]
    puts [format "idd_ua = %.4f" [expr {[dict get $bound idd] * 1e6 + $logic_clocked * 1e-3}]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    main
}
