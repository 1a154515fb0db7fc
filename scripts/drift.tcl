#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# drift.tcl    frequency drift over temperature at a held code
# ----------------------------------------------------------------------------
#
# Usage: tclsh scripts/drift.tcl ?output_folder? ?document?
#        (defaults build/drift and doc/drift.rst)

set root     [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts long_runs.tcl]
namespace import ::neeso::long::*
set out      [expr {[llength $argv] > 0 ? [file normalize [lindex $argv 0]] : [file join $root build drift]}]
set document [expr {[llength $argv] > 1 ? [file normalize [lindex $argv 1]] : [file join $root doc drift.rst]}]

set bench        core_fixed
set corners      {tt ss_cold ff_hot}
set temperatures {0 27 70}
set reference    27
set target       50e3
set band         0.02
set first_codes  {16 48}
set rounds       6
set cores        3
set scripts      {scripts/drift.tcl scripts/core_fixed.tcl scripts/long_runs.tcl
                  benches/model.tcl scripts/core_deck.tcl}

# 16 cycles end at 1 ms, past the 460 us by which the frequency has settled
set stop_us      1000
set cycles       16
set settled_us   460

proc die {message} {
    puts stderr "drift: $message"
    exit 1
}

# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

proc run_name {corner code temp} {
    return ${corner}_code${code}_${temp}c
}

# Runs each {corner code temp} not run yet, one signoff sim call each, and
# keeps its outcome in runs(corner,code,temp).
proc run_requests {requests} {
    global out configuration bench cores runs
    set jobs {}
    foreach request $requests {
        lassign $request corner code temp
        if {[info exists runs($corner,$code,$temp)]} continue
        set folder [file join $out runs [run_name $corner $code $temp]]
        lappend jobs [signoff_job $request $configuration $bench \
            [list --corner $corner --at code=$code --at temp=$temp] $folder]
    }
    if {[llength $jobs] == 0} return
    puts "drift: [llength $jobs] runs: [join [lmap job $jobs {run_name {*}[lindex $job 0]}] {, }]"
    set results [::neeso::jobs::run $jobs $cores]
    foreach job $jobs {
        lassign $job request - log
        lassign $request corner code temp
        lassign [dict get $results $request] status seconds
        set folder [file join $out runs [run_name $corner $code $temp]]
        if {[catch {run_folder $folder $bench} run]} {
            set text [expr {[file readable $log] ? [read_text $log] : ""}]
            set result [dict create status failed figures {} seconds "" \
                reasons [list $run "signoff sim $status: [string trim [lindex [split [string trim $text] \n] 0]]"]]
        } else {
            set result [run_result $run $bench]
            if {[dict get $result status] eq "ok" && ![dict exists $result figures freq_khz]} {
                dict set result status failed
                dict lappend result reasons "no freq_khz in the log"
            }
        }
        dict set result wall $seconds
        set runs($corner,$code,$temp) $result
        puts [format "drift %-24s %s after %.0f s" [run_name $corner $code $temp] \
            [dict get $result status] $seconds]
    }
}

proc frequency_of {corner code temp} {
    global runs
    return [expr {[dict get $runs($corner,$code,$temp) figures freq_khz] * 1e3}]
}

proc ok {corner code temp} {
    global runs
    return [expr {[info exists runs($corner,$code,$temp)]
                  && [dict get $runs($corner,$code,$temp) status] eq "ok"}]
}

# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[auto_execok signoff] eq ""} { die "signoff not found" }
    cd $root
    file mkdir $out
    file delete -force [file join $out runs]
    file mkdir [file join $out runs]

    # scratch configuration
    set configuration [relative $root [file join $out neeso_drift.toml]]
    write_text $configuration [scratch_configuration signoff/neeso.toml \
        "Fixed-code core bench, written by scripts/drift.tcl" \
        [bench_entry $bench "tclsh scripts/core_fixed.tcl $stop_us $cycles" \
            $::neeso::long::analogCells 15]]
    if {[catch {exec signoff validate $configuration 2>@1} message]} {
        die "the scratch configuration is not valid: $message"
    }
    set started [clock seconds]
    set commit [provenance $root $scripts]

    # search at the reference temperature, each corner's held code running
    # at the other temperatures with the next round as soon as it is known
    set requests {}
    foreach corner $corners {
        set points($corner) [dict create]
        set state($corner) search
        set held($corner) ""
        set note($corner) ""
        foreach code $first_codes {
            lappend requests [list $corner $code $reference]
        }
    }
    for {set round 1} {[llength $requests] > 0} {incr round} {
        run_requests $requests
        set requests {}
        foreach corner $corners {
            if {$state($corner) ne "search"} continue
            foreach name [array names runs $corner,*,$reference] {
                lassign [split $name ,] - code -
                if {[dict exists $points($corner) $code]} continue
                if {![ok $corner $code $reference]} {
                    set state($corner) failed
                    set note($corner) "the run at code $code failed during the search"
                    break
                }
                dict set points($corner) $code [frequency_of $corner $code $reference]
                set found($corner,$code) $round
            }
            if {$state($corner) ne "search"} continue
            lassign [next_codes $points($corner) $target] action value
            if {$action eq "done"} {
                set state($corner) held
                set held($corner) $value
                foreach temp $temperatures {
                    lappend requests [list $corner $value $temp]
                }
            } elseif {$round == $rounds} {
                set state($corner) failed
                set note($corner) "the search did not end in $rounds rounds"
            } else {
                foreach code $value {
                    lappend requests [list $corner $code $reference]
                }
            }
        }
    }
    set wall [expr {[clock seconds] - $started}]

    # ------------------------------------------------------------------------
    # Figures
    # ------------------------------------------------------------------------

    set drift_rows {}
    set level_rows {}
    set failed_corners 0
    foreach corner $corners {
        if {$state($corner) ne "held"} {
            lappend drift_rows [list $corner failed - - - - - - -]
            incr failed_corners
            continue
        }
        set code $held($corner)
        set frequencies {}
        set row [list $corner $code]
        set level_row [list $corner $code]
        foreach temp $temperatures {
            if {[ok $corner $code $temp]} {
                set frequency [frequency_of $corner $code $temp]
                lappend frequencies $frequency
                lappend row [format %.3f [expr {$frequency / 1e3}]]
                set figures [dict get $runs($corner,$code,$temp) figures]
                lappend level_row [format %.1f [dict get $figures amp_mv]] \
                    [format %.2f [dict get $figures thd_pct]]
            } else {
                lappend row failed
                lappend level_row failed -
            }
        }
        lappend level_rows $level_row
        if {[llength $frequencies] != [llength $temperatures]} {
            lappend drift_rows [concat $row [list - - - -]]
            incr failed_corners
            continue
        }
        set drift [drift_figures $temperatures $frequencies $reference]
        foreach step [dict get $drift steps_pct] {
            lappend row [format %+.3f $step]
        }
        lappend row [format %+.3f [dict get $drift span_pct]] \
            [format %+.0f [dict get $drift ppm_per_kelvin]]
        lappend drift_rows $row
    }

    # every run, with those that failed and those read before settling
    set failed_runs {}
    set early_runs {}
    set search_rows {}
    set total 0.0
    foreach name [lsort -dictionary [array names runs]] {
        lassign [split $name ,] corner code temp
        set result $runs($name)
        if {[dict get $result seconds] ne ""} {
            set total [expr {$total + [dict get $result seconds]}]
        }
        if {[dict get $result status] ne "ok"} {
            lappend failed_runs [list [run_name $corner $code $temp] [dict get $result reasons]]
        } elseif {[dict get $result figures window_start_us] < $settled_us} {
            lappend early_runs [run_name $corner $code $temp]
        }
    }
    foreach corner $corners {
        foreach code [lsort -integer [dict keys $points($corner)]] {
            set frequency [dict get $points($corner) $code]
            lappend search_rows [list $corner $code $found($corner,$code) \
                [format %.3f [expr {$frequency / 1e3}]] \
                [format %+.2f [expr {100.0 * ($frequency - $target) / $target}]] \
                [expr {$code eq $held($corner) ? "held" : ""}]]
        }
        foreach name [array names runs $corner,*,$reference] {
            lassign [split $name ,] - code -
            if {![ok $corner $code $reference]} {
                lappend search_rows [list $corner $code - failed - ""]
            }
        }
    }

    # ------------------------------------------------------------------------
    # Document
    # ------------------------------------------------------------------------

    set rst ".. Generated by scripts/drift.tcl (make drift) from its run of\n"
    append rst "   [clock format $started -format {%Y-%m-%d %H:%M} -gmt 1] UTC on $commit,\n"
    append rst "   one call for each run:\n"
    append rst "   signoff sim $configuration $bench --corner CORNER --at code=CODE\n"
    append rst "   --at temp=TEMP --out [relative $root [file join $out runs]]/CORNER_codeCODE_TEMPc -j 1\n"
    append rst "   Every figure is from the core with the VDTA, cap_c1 and cap_c2 drawn and\n"
    append rst "   extracted (the layout key of signoff/neeso.toml) and the other cells from\n"
    append rst "   their schematics.\n\n"
    append rst [title "NEESO frequency drift after calibration"]
    append rst "The calibration sets the DAC code once after enable and then holds it. The\n"
    append rst "frequency then follows the temperature with that code. At each process\n"
    append rst "corner, with the corner's own supply and passives, the code whose frequency\n"
    append rst "at $reference C lies nearest 50 kHz is found from fixed-code runs of the core, and\n"
    append rst "that code is held at [join [lrange $temperatures 0 end-1] {, }] and [lindex $temperatures end] C. The calibration logic counts\n"
    append rst "periods against its own reference, so the code it ends on can lie one code\n"
    append rst "from the one held here.\n\n"
    append rst "Each run is the fixed-code core deck (EN at 10 us, comparator off, 50 ns\n"
    append rst "maximum step) to [expr {$stop_us / 1000.0}] ms, and the frequency is taken over its last $cycles whole\n"
    append rst "cycles. The search starts from codes [join $first_codes { and }], interpolates the code\n"
    append rst "linearly between the two runs that bracket 50 kHz, and runs it and its\n"
    append rst "neighbours until the nearest code has both neighbours run.\n\n"

    append rst [heading "1. Drift" =]
    append rst "\nThe following table gives the frequency at the held code at each\n"
    append rst "temperature, each step and the whole span in percent of the frequency at\n"
    append rst "$reference C, and the span as an average coefficient.\n\n"
    set header [list Corner Code]
    foreach temp $temperatures { lappend header "f at $temp C (kHz)" }
    foreach low [lrange $temperatures 0 end-1] high [lrange $temperatures 1 end] {
        lappend header "$low to $high C (%)"
    }
    lappend header "[lindex $temperatures 0] to [lindex $temperatures end] C (%)" "ppm/K"
    append rst [rst_table $header $drift_rows]\n\n
    set outside {}
    foreach corner $corners {
        if {$state($corner) ne "held"} continue
        foreach temp $temperatures {
            if {![ok $corner $held($corner) $temp]} continue
            set frequency [frequency_of $corner $held($corner) $temp]
            if {abs($frequency - $target) > $band * $target} {
                lappend outside [format "%s at %s C (%.3f kHz)" $corner $temp [expr {$frequency / 1e3}]]
            }
        }
    }
    set limits [format "%g to %g kHz" [expr {$target * (1 - $band) / 1e3}] [expr {$target * (1 + $band) / 1e3}]]
    if {[llength $outside] == 0} {
        append rst "Held at its code, the frequency stays within $limits at every corner\nand temperature.\n\n"
    } else {
        append rst "Held at its code, the frequency leaves $limits at [join $outside {, }].\n\n"
    }

    append rst "The following table gives the amplitude at V1 and its THD over the same\n"
    append rst "cycles in the same runs.\n\n"
    set header [list Corner Code]
    foreach temp $temperatures { lappend header "V1 at $temp C (mV)" "THD at $temp C (%)" }
    append rst [rst_table $header $level_rows]\n\n

    append rst [heading "2. Code search" =]
    append rst "\nThe following table gives every run at $reference C, the round of the search\n"
    append rst "that ran it, and its error from 50 kHz.\n\n"
    append rst [rst_table {Corner Code Round "f (kHz)" "Error (%)" Held} $search_rows]\n\n
    foreach corner $corners {
        if {$state($corner) eq "held" && ($held($corner) == 0 || $held($corner) == 63)} {
            append rst "At $corner the nearest code is at the end of the range, so 50 kHz may lie\n"
            append rst "outside it.\n\n"
        }
    }

    append rst [heading "3. Runs" =]
    append rst "\nThe [array size runs] runs took [format %.0f $total] s of simulation in all and\n"
    append rst "[format %.0f [expr {$wall / 60.0}]] minutes on $cores cores.\n"
    if {[llength $early_runs] > 0} {
        append rst "The frequency of [join $early_runs {, }] was taken over cycles that begin\n"
        append rst "before $settled_us us, when it may not yet have settled to 0.02 percent.\n"
    }
    append rst [::neeso::long::failed_runs_text $failed_runs]
    foreach corner $corners {
        if {$note($corner) ne ""} {
            append rst "\nAt $corner $note($corner), so no code was held.\n"
        }
    }

    write_text $document $rst
    puts "drift: wrote $document"
    if {[llength $failed_runs] > 0 || $failed_corners > 0} {
        puts stderr "drift: [llength $failed_runs] runs failed, $failed_corners corners without a drift"
        exit 1
    }
}
