#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# crossings.tcl    block benches at the corner crossings
# ----------------------------------------------------------------------------
#
# Usage: tclsh scripts/crossings.tcl ?output_folder? ?document?
#        (defaults build/crossings and doc/crossings.rst)

set root     [file dirname [file dirname [file normalize [info script]]]]
# rst_table, heading and commit_of
source [file join $root scripts report.tcl]
set out      [expr {[llength $argv] > 0 ? [file normalize [lindex $argv 0]] : [file join $root build crossings]}]
set document [expr {[llength $argv] > 1 ? [file normalize [lindex $argv 1]] : [file join $root doc crossings.rst]}]
set parallel 3

# band that the tuning range must cover, in kHz
set band_low  49.0
set band_high 51.0

# ----------------------------------------------------------------------------
# Crossings and benches
# ----------------------------------------------------------------------------

# name, process, vdd, temp, passives (typ leaves them at the model's typical),
# and the words for the table
set crossings {
    {ss_0c_bcs    ss 1.08  0 bcs "ss, 1.08 V, 0 C, bcs passives"}
    {ff_70c_1v08  ff 1.08 70 bcs "ff, 1.08 V, 70 C, bcs passives"}
    {ff_70c_wcs   ff 1.32 70 wcs "ff, 1.32 V, 70 C, wcs passives"}
    {ss_70c_wcs   ss 1.08 70 wcs "ss, 1.08 V, 70 C, wcs passives"}
    {sf_27c       sf 1.2  27 typ "sf, 1.2 V, 27 C, typical passives"}
    {fs_27c       fs 1.2  27 typ "fs, 1.2 V, 27 C, typical passives"}
}

# Crossings where the whole calibration bench runs once, with the logic in
# the loop: sf and fs at low supply and cold, where REF, the comparator's
# common mode, is lowest and highest.
set calibrations {
    {sf_0c_1v08   sf 1.08  0 typ "sf, 1.08 V, 0 C, typical passives"}
    {fs_0c_1v08   fs 1.08  0 typ "fs, 1.08 V, 0 C, typical passives"}
}

# name, block deck or command lines, cores it takes, what it shows, and the
# netlists: the block decks run on the schematic, and the core at codes 0 and
# 63 with the bias block on the whole circuit's netlists, with the drawn cells
# extracted as in signoff/neeso.toml. benches/blocks/core_code.sp
# is left out, because its bench bias is typed in for the three locked
# corners and it prints no figure.
set benches {
    {bias_start  benches/blocks/bias_start.sp 1
        "bias block start-up, VCM, REF and output currents" schematic}
    {vdta_gm     benches/blocks/vdta_gm.sp 1
        "VDTA transconductances at 0.5 V" schematic}
    {comparator  benches/blocks/comparator.sp 1
        "comparator trip points, delays and supply current" schematic}
    {core_codes  {command = "tclsh scripts/core_codes.tcl"
                  cell    = ["dac", "vdta", "bias", "kick", "comparator", "cap_c1", "cap_c2", "r1"]} 2
        "core at codes 0 and 63 with the bias block, comparator off" extracted}
}

proc die {message} {
    puts stderr "crossings: $message"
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

# ----------------------------------------------------------------------------
# Scratch configuration
# ----------------------------------------------------------------------------

# A block deck without its corner.spi, which the block decks include for
# runs by hand. signoff supplies the corner's models itself.
proc scratch_deck {source} {
    set lines {}
    set dropped 0
    foreach line [split [read_text $source] \n] {
        if {[regexp -nocase {^\.include\s+"?corner\.spi"?\s*$} $line]} {
            incr dropped
            continue
        }
        lappend lines $line
    }
    if {$dropped != 1} {
        error "$source does not include corner.spi once"
    }
    return [join $lines \n]
}

# The project's configuration with a corner for each crossing and a bench for
# each block. A crossing of process and passives cannot be reached from the
# locked corners with --at, so the corners live in this scratch copy. decks
# maps a block deck to its scratch copy.
proc scratch_configuration {source crossings benches decks} {
    set text [read_text $source]
    append text "\n# ----------------------------------------------------------------------------\n"
    append text "# Crossings, written by scripts/crossings.tcl\n"
    append text "# ----------------------------------------------------------------------------\n"
    foreach crossing $crossings {
        lassign $crossing name process vdd temp passives
        append text "\n\[\[corner\]\]\n"
        append text [format "%-8s= \"%s\"\n" name $name]
        append text [format "%-8s= \"%s\"\n" process $process]
        append text [format "%-8s= %s\n" vdd $vdd]
        append text [format "%-8s= %s\n" temp $temp]
        if {$passives ne "typ"} {
            foreach kind {res cap hbt} {
                append text [format "%-8s= \"%s\"\n" $kind $passives]
            }
        }
    }
    foreach bench $benches {
        lassign $bench name lines
        append text "\n\[\[bench\]\]\nname = \"$name\"\n"
        if {[dict exists $decks $lines]} {
            set lines "deck = \"[dict get $decks $lines]\""
        }
        foreach line [split $lines \n] {
            append text "[string trim $line]\n"
        }
    }
    return $text
}

# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

# Figures of one signoff sim run: the "name = number" lines of its logs whose
# name carries a unit (t_bias_us, freq_khz_code0), which leaves out the raw
# measures that a block deck turns into its figures.
proc run_figures {folder} {
    set figures [dict create]
    foreach log [lsort [glob -nocomplain -types f -directory $folder spec/*/*/run.log spec/*/*/post.log spec/*/*/command.log]] {
        foreach line [split [read_text $log] \n] {
            if {[regexp {^\s*(\w+)\s*=\s*(\S+)} $line -> name value]
                    && [string is double -strict $value]
                    && [regexp {(^|_)(us|ns|ms|na|ua|mv|v|khz|pct|lsb)(_|$)} $name]} {
                dict set figures $name $value
            }
        }
    }
    return $figures
}

# Runs each job, a list {key weight command log}, with at most parallel
# cores busy. Returns a dict key -> {status seconds}.
proc run_all {jobs parallel} {
    set ::crossings_done {}
    set busy 0
    set running 0
    set queue $jobs
    while {[llength $queue] > 0 || $running > 0} {
        while {[llength $queue] > 0} {
            lassign [lindex $queue 0] key weight command log
            if {$busy > 0 && $busy + $weight > $parallel} break
            set queue [lrange $queue 1 end]
            set output [open $log w]
            if {[catch {open |[list {*}$command 2>@1] r} channel]} {
                close $output
                lappend ::crossings_done [list $key "cannot start: $channel" 0.0 0]
                continue
            }
            incr busy $weight
            incr running
            fconfigure $channel -blocking 0
            fileevent $channel readable [list collect $channel $output $key $weight [clock milliseconds]]
        }
        if {$running > 0} {
            set count [llength $::crossings_done]
            while {[llength $::crossings_done] == $count} { vwait ::crossings_done }
            set weight [lindex $::crossings_done end 3]
            incr busy -$weight
            incr running -1
        }
    }
    set results [dict create]
    foreach entry $::crossings_done {
        lassign $entry key status seconds
        dict set results $key [list $status $seconds]
    }
    return $results
}

proc collect {channel output key weight started} {
    puts -nonewline $output [read $channel]
    flush $output
    if {![eof $channel]} return
    fconfigure $channel -blocking 1
    set status ok
    if {[catch {close $channel} message options]} {
        set code [dict get $options -errorcode]
        set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? "exit code [lindex $code 2]" : "failed: $message"}]
    }
    close $output
    lappend ::crossings_done \
        [list $key $status [expr {([clock milliseconds] - $started) / 1000.0}] $weight]
}

# The lines of a run's logs that tell why it stopped.
proc stop_reasons {folder} {
    set reasons {}
    foreach log [glob -nocomplain -directory $folder -types f */*/*/*.log */*/*/*/*.log] {
        foreach line [split [read_text $log] \n] {
            if {[regexp -nocase {Timestep too small|simulation\(s\) aborted|^\s*Error\M|unknown subckt|can't find} $line]} {
                lappend reasons "[file tail [file dirname $log]]/[file tail $log]: [string trim $line]"
            }
        }
    }
    return [lsort -unique $reasons]
}

# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[auto_execok signoff] eq ""} { die "signoff not found" }
    cd $root
    file mkdir $out
    set configuration [file join $out neeso_crossings.toml]
    set decks [dict create]
    file mkdir [file join $out decks]
    foreach bench $benches {
        set source [lindex $bench 1]
        if {[string match *.sp $source]} {
            set copy [file join $out decks [file tail $source]]
            if {[catch {write_text $copy [scratch_deck [file join $root $source]]} message]} {
                die $message
            }
            dict set decks $source $copy
        }
    }
    write_text $configuration [scratch_configuration [file join $root signoff neeso.toml] \
        [concat $crossings $calibrations] $benches $decks]
    if {[catch {exec signoff validate $configuration 2>@1} message]} {
        die "the scratch configuration is not valid: $message"
    }

    set jobs {}
    foreach bench $benches {
        lassign $bench bench_name - weight - netlists
        set netlist_flags [expr {$netlists eq "schematic" ? "--schematic" : ""}]
        foreach crossing $crossings {
            set corner [lindex $crossing 0]
            set folder [file join $out runs $corner $bench_name]
            lappend jobs [list $corner/$bench_name $weight \
                [list signoff sim $configuration $bench_name --corner $corner {*}$netlist_flags --out $folder -j 1] \
                [file join $out runs $corner.$bench_name.log]]
        }
    }
    # The calibrations are the longest runs, so they start first.
    set calibration_jobs {}
    foreach crossing $calibrations {
        set corner [lindex $crossing 0]
        set folder [file join $out runs $corner calibration]
        lappend calibration_jobs [list $corner/calibration 1 \
            [list signoff sim $configuration calibration --corner $corner --out $folder -j 1] \
            [file join $out runs $corner.calibration.log]]
    }
    set jobs [concat $calibration_jobs $jobs]
    file mkdir [file join $out runs]
    # the commit as the runs start, which the table names
    set started [clock seconds]
    set commit [commit_of $root]
    set results [run_all $jobs $parallel]

    # figures and stopped runs
    set failed {}
    foreach job $jobs {
        lassign $job key - - log
        lassign [split $key /] corner bench_name
        lassign [dict get $results $key] status seconds
        set text [read_text $log]
        set figures($key) {}
        if {$status eq "ok"} {
            set figures($key) [run_figures [file join $out runs $corner $bench_name]]
        }
        puts [format "crossings %-24s %s after %.0f s, %d figures" $key $status $seconds [dict size $figures($key)]]
        if {$status ne "ok" || [dict size $figures($key)] == 0} {
            set reasons [stop_reasons [file join $out runs $corner $bench_name]]
            foreach line [split $text \n] {
                if {[string match "$bench_name $corner: *" $line] || [string match "SIGNOFF ERROR*" $line]} {
                    lappend reasons [string trim $line]
                }
            }
            if {[llength $reasons] == 0} {
                set reasons [list [string trim [lindex [split [string trim $text] \n] end]]]
            }
            lappend failed [list $key $status $reasons]
        }
    }

    set rst ".. Generated by scripts/crossings.tcl (make crossings) from its run of\n"
    append rst "   [clock format $started -format {%Y-%m-%d %H:%M} -gmt 1] UTC on $commit,\n"
    append rst "   run folder [file join {*}[lrange [file split $out] end-1 end]]. The core_codes and calibration figures\n"
    append rst "   are from the whole circuit with the drawn cells extracted, the others from\n"
    append rst "   the schematic.\n\n"
    append rst "[string repeat = 26]\nNEESO corner crossings\n[string repeat = 26]\n\n"
    append rst "Each block's shortest bench is run once at six crossings of process, supply,\n"
    append rst "temperature and passives that the three locked corners do not reach, and the\n"
    append rst "whole calibration bench at two more (section 3). The\n"
    append rst "block benches run on the schematic netlists, and the core at codes 0 and 63\n"
    append rst "on the whole circuit's netlists with the drawn cells extracted and the\n"
    append rst "wire-load estimates between blocks. Each is simulated by\n"
    append rst "signoff sim on a scratch configuration that adds the crossings as corners.\n"
    append rst "No limit is judged here.\n\n"

    append rst [heading "1. Crossings" =]
    append rst "\nThe crossings are listed in the following table.\n\n"
    set rows {}
    foreach crossing $crossings {
        lassign $crossing name process vdd temp passives words
        lappend rows [list $name $process $vdd $temp $passives]
    }
    append rst [rst_table {Crossing Process "VDD (V)" "Temp (C)" Passives} $rows]\n\n

    append rst [heading "2. Tuning range" =]
    append rst "\nThe following table gives the core frequency at codes 0 and 63, whether\n"
    append rst "the range between them covers 49 to 51 kHz, and its room: the smaller of\n"
    append rst "f(0) below 49 kHz and f(63) above 51 kHz, as a percentage of the band\n"
    append rst "edge, which the mismatch spread of the frequency must not exceed.\n\n"
    set rows {}
    foreach crossing $crossings {
        set corner [lindex $crossing 0]
        set values $figures($corner/core_codes)
        set row [list $corner]
        foreach name {freq_khz_code0 freq_khz_code63 amp_mv_code0 amp_mv_code63} {
            lappend row [expr {[dict exists $values $name] ? [dict get $values $name] : "stopped"}]
        }
        if {[dict exists $values freq_khz_code0] && [dict exists $values freq_khz_code63]} {
            set covers [expr {[dict get $values freq_khz_code0] <= $band_low
                              && [dict get $values freq_khz_code63] >= $band_high}]
            lappend row [expr {$covers ? "yes" : "no"}]
            set room [expr {100.0 * min(($band_low - [dict get $values freq_khz_code0]) / $band_low,
                                        ([dict get $values freq_khz_code63] - $band_high) / $band_high)}]
            lappend row [format %.1f $room]
        } else {
            lappend row "not known" "not known"
        }
        lappend rows $row
    }
    append rst [rst_table {Crossing "f(0) kHz" "f(63) kHz" "V1 at 0 (mV)" "V1 at 63 (mV)" "Covers 49 to 51 kHz" "Room (%)"} $rows]\n\n

    append rst [heading "3. Calibration at sf and fs" =]
    append rst "\nThe following table gives the whole calibration bench, from enable to DONE\n"
    append rst "with the logic co-simulated, at the crossings where the comparator's common\n"
    append rst "mode REF is lowest and highest. Its rows are those of the calibration\n"
    append rst "bench: 49 to 51 kHz, DONE within 2 ms, 60 to 200 mV and THD under 5 %.\n\n"
    set rows {}
    foreach crossing $calibrations {
        set corner [lindex $crossing 0]
        set values $figures($corner/calibration)
        set row [list $corner]
        foreach name {freq_khz t_done_ms amp_mv thd_pct} {
            lappend row [expr {[dict exists $values $name] ? [format %.4g [dict get $values $name]] : "stopped"}]
        }
        lappend rows $row
    }
    append rst [rst_table {Crossing "Frequency (kHz)" "Enable to DONE (ms)" "Amplitude (mV)" "THD (%)"} $rows]\n\n

    append rst [heading "4. Block figures" =]
    set section 0
    foreach bench $benches {
        lassign $bench bench_name - - words
        incr section
        append rst "\n[heading "4.$section $bench_name" -]"
        append rst "\nThe following table gives the figures that the $bench_name bench prints\n($words).\n\n"
        set names {}
        foreach crossing $crossings {
            foreach name [dict keys $figures([lindex $crossing 0]/$bench_name)] {
                if {$name ni $names} { lappend names $name }
            }
        }
        set rows {}
        foreach name $names {
            set row [list $name]
            foreach crossing $crossings {
                set values $figures([lindex $crossing 0]/$bench_name)
                lappend row [expr {[dict exists $values $name] ? [format %.4g [dict get $values $name]] : "-"}]
            }
            lappend rows $row
        }
        if {[llength $rows] == 0} {
            append rst "No run of this bench printed a figure.\n"
        } else {
            append rst [rst_table [concat Figure [lmap crossing $crossings {lindex $crossing 0}]] $rows]\n
        }
    }

    append rst "\n[heading "5. Runs that stopped" =]"
    if {[llength $failed] == 0} {
        append rst "\nEvery run finished and printed its figures.\n"
    } else {
        append rst "\nThe following runs stopped or printed no figure, with the messages their logs\nhold.\n\n"
        foreach entry $failed {
            lassign $entry key status reasons
            append rst "- $key ($status):\n"
            foreach reason $reasons {
                append rst "  ``$reason``\n"
            }
        }
    }

    write_text $document $rst
    puts "crossings: wrote $document"
    if {[llength $failed] > 0} {
        puts "crossings: [llength $failed] of [llength $jobs] runs stopped or printed no figure"
        exit 1
    }
}
