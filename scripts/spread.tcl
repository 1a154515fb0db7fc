#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# spread.tcl    untrimmed frequency at code 32, corners and mismatch
# ----------------------------------------------------------------------------
#
# Usage: tclsh scripts/spread.tcl ?output_folder? ?document? ?samples?
#        (defaults build/spread, doc/spread.rst and 100 samples)

set root     [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts long_runs.tcl]
namespace import ::neeso::long::*
set out      [expr {[llength $argv] > 0 ? [file normalize [lindex $argv 0]] : [file join $root build spread]}]
set document [expr {[llength $argv] > 1 ? [file normalize [lindex $argv 1]] : [file join $root doc spread.rst]}]
set samples  [expr {[llength $argv] > 2 ? [lindex $argv 2] : 100}]

set bench          core_fixed
set code           32
set corners        {tt ss_cold ff_hot}
set sample_corner  tt
set cores          3
set target         50e3
set tolerance_pct  2.0
set scripts        {scripts/spread.tcl scripts/core_fixed.tcl scripts/long_runs.tcl
                    benches/model.tcl scripts/core_deck.tcl}

# 16 cycles ending at 0.85 ms begin after the 460 us by which the frequency
# has settled down to 46 kHz
set stop_us        850
set cycles         16
set settled_us     460

proc die {message} {
    puts stderr "spread: $message"
    exit 1
}

# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

# Run folders of one signoff sim call, as a dict {corner sample} -> folder,
# sample 0 for a nominal run.
proc run_folders {folder bench corners code} {
    set found [dict create]
    foreach path [glob -nocomplain -types d -directory [file join $folder spec $bench] *] {
        foreach corner $corners {
            if {[regexp "^${corner}_code_${code}(?:\\.0)?(?:_sample_(\\d+))?\$" [file tail $path] -> sample]} {
                dict set found [list $corner [expr {$sample eq "" ? 0 : int($sample)}]] $path
            }
        }
    }
    return $found
}

# Runs one signoff sim call and reads every run it should have left.
proc run_call {command log wanted} {
    global bench corners code
    set started [clock seconds]
    puts "spread: [join $command] > $log"
    set status [catch {exec {*}$command > $log 2>@1}]
    set seconds [expr {[clock seconds] - $started}]
    puts "spread: signoff sim ended after $seconds s[expr {$status ? " with an error" : ""}]"
    set folders [run_folders [lindex $command [lsearch $command --out]+1] $bench $corners $code]
    set results [dict create]
    foreach key $wanted {
        if {![dict exists $folders $key]} {
            dict set results $key [dict create status failed figures {} seconds "" folder "" \
                reasons [list "no run folder; see $log"]]
            continue
        }
        set result [run_result [dict get $folders $key] $bench]
        dict set result folder [dict get $folders $key]
        if {[dict get $result status] eq "ok" && ![dict exists $result figures freq_khz]} {
            dict set result status failed
            dict lappend result reasons "no freq_khz in the log"
        }
        dict set results $key $result
    }
    return [list $results $seconds]
}

# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[auto_execok signoff] eq ""} { die "signoff not found" }
    if {![string is integer -strict $samples] || $samples < 2} {
        die "samples must be a whole number of two or more, not '$samples'"
    }
    cd $root
    file mkdir $out

    # scratch configuration
    set configuration [relative $root [file join $out neeso_spread.toml]]
    set extra [bench_entry $bench "tclsh scripts/core_fixed.tcl $stop_us $cycles" \
        $::neeso::long::analogCells 15]
    # The row only makes signoff run the samples. Its limits hold any
    # frequency, so that signoff's exit status tells of failed runs alone.
    append extra [format "\[\[spec\]\]\n%-8s= \"%s\"\n%-8s= \"%s\"\n%-8s= %.1f\n%-8s= %.1f\n%-8s= \"%s\"\n%-8s= \"%s\"\n%-8s= %d\n" \
        name untrimmed_freq figure $bench.freq_khz min 1.0 max 1000.0 \
        unit kHz about "frequency at code $code before calibration" samples $samples]
    write_text $configuration [scratch_configuration signoff/neeso.toml \
        "Fixed-code core bench with mismatch samples, written by scripts/spread.tcl" $extra]
    if {[catch {exec signoff validate $configuration 2>@1} message]} {
        die "the scratch configuration is not valid: $message"
    }
    set started [clock seconds]
    set commit [provenance $root $scripts]

    # corners, then the samples
    set corner_command [list signoff sim $configuration $bench --corner [join $corners ,] \
        --samples 0 --at code=$code --out [relative $root [file join $out corners]] -j $cores]
    set wanted [lmap corner $corners {list $corner 0}]
    lassign [run_call $corner_command [file join $out corners.log] $wanted] corner_results corner_seconds

    set sample_command [list signoff sim $configuration $bench --corner $sample_corner \
        --samples $samples --at code=$code --out [relative $root [file join $out samples]] -j $cores]
    set wanted {}
    for {set sample 1} {$sample <= $samples} {incr sample} {
        lappend wanted [list $sample_corner $sample]
    }
    lassign [run_call $sample_command [file join $out samples.log] $wanted] sample_results sample_seconds

    # ------------------------------------------------------------------------
    # Figures
    # ------------------------------------------------------------------------

    set low  [expr {$target * (1 - $tolerance_pct / 100)}]
    set high [expr {$target * (1 + $tolerance_pct / 100)}]
    set failed {}
    set early {}
    set total 0.0
    dict for {key result} [dict merge $corner_results $sample_results] {
        lassign $key corner sample
        set what [expr {$sample == 0 ? "$corner nominal" : "$corner sample $sample"}]
        if {[dict get $result seconds] ne ""} {
            set total [expr {$total + [dict get $result seconds]}]
        }
        if {[dict get $result status] ne "ok"} {
            lappend failed [list $what [dict get $result reasons]]
        } elseif {[dict get $result figures window_start_us] < $settled_us} {
            lappend early $what
        }
    }

    set corner_rows {}
    foreach corner $corners {
        set result [dict get $corner_results [list $corner 0]]
        set where [expr {[catch {corner_of [dict get $result folder]} found] ? {} : $found}]
        set row [list $corner]
        if {$where eq ""} {
            lappend row - - - -
        } else {
            foreach key {process vdd temp passives} { lappend row [dict get $where $key] }
        }
        if {[dict get $result status] ne "ok"} {
            lappend corner_rows [concat $row [list failed - - -]]
            continue
        }
        set figures [dict get $result figures]
        set frequency [expr {[dict get $figures freq_khz] * 1e3}]
        lappend corner_rows [concat $row [list [format %.3f [expr {$frequency / 1e3}]] \
            [format %+.2f [expr {100.0 * ($frequency - $target) / $target}]] \
            [format %.1f [dict get $figures amp_mv]] [format %.2f [dict get $figures thd_pct]]]]
    }

    set frequencies {}
    set sample_rows {}
    for {set sample 1} {$sample <= $samples} {incr sample} {
        set result [dict get $sample_results [list $sample_corner $sample]]
        if {[dict get $result status] ne "ok"} {
            lappend sample_rows [list $sample failed - -]
            continue
        }
        set figures [dict get $result figures]
        set frequency [expr {[dict get $figures freq_khz] * 1e3}]
        lappend frequencies $frequency
        lappend sample_rows [list $sample [format %.3f [expr {$frequency / 1e3}]] \
            [format %+.2f [expr {100.0 * ($frequency - $target) / $target}]] \
            [format %.1f [dict get $figures amp_mv]]]
    }
    set finished [llength $frequencies]

    # ------------------------------------------------------------------------
    # Document
    # ------------------------------------------------------------------------

    set rst ".. Generated by scripts/spread.tcl (make spread) from its run of\n"
    append rst "   [clock format $started -format {%Y-%m-%d %H:%M} -gmt 1] UTC on $commit:\n"
    append rst "   [join $corner_command]\n"
    append rst "   [join $sample_command]\n"
    append rst "   Every figure is from the core with the VDTA, cap_c1 and cap_c2 drawn and\n"
    append rst "   extracted (the layout key of signoff/neeso.toml) and the other cells from\n"
    append rst "   their schematics.\n\n"
    append rst [title "NEESO untrimmed frequency spread"]
    append rst "The calibration logic starts its search from code $code. Before it has run,\n"
    append rst "the frequency at that code moves with process, supply, temperature, passives\n"
    append rst "and device mismatch, and this spread is what the calibration must take out.\n"
    append rst "It is measured with the core held at code $code in the fixed-code core deck\n"
    append rst "(EN at 10 us, comparator off, 50 ns maximum step) run to [expr {$stop_us / 1000.0}] ms, and the\n"
    append rst "frequency is taken over the last $cycles whole cycles.\n\n"

    append rst [heading "1. Corners" =]
    append rst "\nThe following table gives the frequency at code $code at each corner of the\n"
    append rst "specification, its error from 50 kHz, and the amplitude and THD at V1.\n\n"
    append rst [rst_table {Corner Process "VDD (V)" "Temp (C)" Passives "f (kHz)" "Error (%)" \
        "V1 (mV)" "THD (%)"} $corner_rows]\n\n

    append rst [heading "2. Mismatch" =]
    if {$finished < 2} {
        append rst "\nFewer than two of the $samples mismatch samples at $sample_corner finished, so no\n"
        append rst "spread is given.\n\n"
    } else {
        set stats [statistics $frequencies]
        set outside [outside_fraction $frequencies $low $high]
        set mean [dict get $stats mean]
        append rst "\nThe core is run at $sample_corner with $samples fixed-seed mismatch samples\n"
        append rst "(seeds 1 to $samples, the kit's mismatch models). The following table gives the\n"
        append rst "spread of the $finished samples that finished and the share of them that would\n"
        append rst "lie outside 50 kHz +/- [format %g $tolerance_pct] % ([format %g [expr {$low / 1e3}]] to [format %g [expr {$high / 1e3}]] kHz) if the code were not trimmed.\n\n"
        set rows [list \
            [list "Samples finished" "$finished of $samples"] \
            [list "Mean (kHz)" [format %.3f [expr {$mean / 1e3}]]] \
            [list "Sigma (kHz)" [format %.3f [expr {[dict get $stats sigma] / 1e3}]]] \
            [list "Sigma (% of mean)" [format %.2f [expr {100.0 * [dict get $stats sigma] / $mean}]]] \
            [list "Min (kHz)" [format %.3f [expr {[dict get $stats min] / 1e3}]]] \
            [list "Max (kHz)" [format %.3f [expr {[dict get $stats max] / 1e3}]]] \
            [list "Outside [format %g [expr {$low / 1e3}]] to [format %g [expr {$high / 1e3}]] kHz" [format "%d (%.1f %%)" \
                [expr {round($outside * $finished)}] [expr {100.0 * $outside}]]]]
        append rst [rst_table {Figure Value} $rows]\n\n
    }

    append rst [heading "3. Runs" =]
    append rst "\nThe [expr {[llength $corners] + $samples}] runs took [format %.0f $total] s of simulation in all, and\n"
    append rst "[format %.0f [expr {($corner_seconds + $sample_seconds) / 60.0}]] minutes on $cores cores.\n"
    if {[llength $early] > 0} {
        append rst "The frequency of [join $early {, }] was taken over cycles that\n"
        append rst "begin before $settled_us us, when it may not yet have settled to 0.02 percent.\n"
    }
    append rst [::neeso::long::failed_runs_text $failed]\n

    append rst [heading "4. Sample by sample" =]
    append rst "\nThe following table gives the frequency, its error from 50 kHz and the\n"
    append rst "amplitude at V1 of each mismatch sample at $sample_corner.\n\n"
    append rst [rst_table {Sample "f (kHz)" "Error (%)" "V1 (mV)"} $sample_rows]\n

    write_text $document $rst
    puts "spread: wrote $document"
    if {[llength $failed] > 0} {
        puts stderr "spread: [llength $failed] of [expr {[llength $corners] + $samples}] runs failed"
        exit 1
    }
}
