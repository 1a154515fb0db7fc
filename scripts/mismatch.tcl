#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# mismatch.tcl    start-up mismatch samples at the extreme corners
# ----------------------------------------------------------------------------
#
# Usage: tclsh scripts/mismatch.tcl ?output_folder? ?document?
#        (defaults build/mismatch and doc/mismatch.rst)

set root     [file dirname [file dirname [file normalize [info script]]]]
# rst_table, heading and commit_of
source [file join $root scripts report.tcl]
set out      [expr {[llength $argv] > 0 ? [file normalize [lindex $argv 0]] : [file join $root build mismatch]}]
set document [expr {[llength $argv] > 1 ? [file normalize [lindex $argv 1]] : [file join $root doc mismatch.rst]}]

set configuration signoff/neeso.toml
set bench         startup
set corners       {ss_cold ff_hot}
set codes         {0 63}
set samples       40
set cores         5

# limits of the rows that the startup bench feeds, and of THD
set amp_min       60.0
set amp_max       200.0
set start_max     500.0
set thd_max       5.0

# settled cycles that the startup bench's post measures
set cycles        8

proc die {message} {
    puts stderr "mismatch: $message"
    exit 1
}

proc read_text {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

# Corner, code and sample of a run folder, from a name such as
# ff_hot_code_0.0_sample_3, or an empty list for another folder. The
# nominal run of a case has sample 0.
proc run_key {name corners} {
    foreach corner $corners {
        if {[regexp "^${corner}_code_(\\d+)(?:\\.0)?(?:_sample_(\\d+))?\$" $name -> code sample]} {
            return [list $corner [expr {int($code)}] [expr {$sample eq "" ? 0 : int($sample)}]]
        }
    }
    return {}
}

# "name = number" lines of a post log
proc figures_of {text} {
    set figures [dict create]
    foreach line [split $text \n] {
        if {[regexp {^(\w+) = ([-+0-9.eE]+)\s*$} $line -> name value] && [string is double -strict $value]} {
            dict set figures $name $value
        }
    }
    return $figures
}

# Why a run stopped: the ngspice lines that say so, with the time and node.
proc stop_reasons {text} {
    set reasons {}
    foreach line [split $text \n] {
        if {[regexp -nocase {Timestep too small|simulation\(s\) aborted|^\s*Error\M|unknown subckt|can't find model} $line]} {
            lappend reasons [string trim $line]
        }
    }
    return [lsort -unique $reasons]
}

# Mean and sample standard deviation
proc statistics {values} {
    set count [llength $values]
    if {$count == 0} { return {} }
    set mean [expr {[tcl::mathop::+ {*}$values] / double($count)}]
    set sum 0.0
    foreach value $values { set sum [expr {$sum + ($value - $mean) ** 2}] }
    set sigma [expr {$count > 1 ? sqrt($sum / ($count - 1)) : 0.0}]
    set sorted [lsort -real $values]
    return [dict create min [lindex $sorted 0] max [lindex $sorted end] mean $mean sigma $sigma]
}

# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[auto_execok signoff] eq ""} { die "signoff not found" }
    cd $root
    file mkdir $out

    set command [list signoff sim $configuration $bench --corner [join $corners ,] \
        --samples $samples --at code=[join $codes ,] --out [file join $out sim] -j $cores]
    set log [file join $out signoff.log]
    # the commit as the runs start, which the table names, and the cells
    # that the configuration simulates as extracted
    set drawn [regexp -all -inline -line {^name\s*=\s*"(\w+)"\s*\nlayout} [read_text $configuration]]
    set drawn [lmap {match name} $drawn {set name}]
    set started [clock seconds]
    set commit [commit_of $root]
    puts "mismatch: [join $command] > $log"
    set status [catch {exec {*}$command > $log 2>@1}]
    set seconds [expr {[clock seconds] - $started}]
    puts "mismatch: signoff sim ended after $seconds s[expr {$status ? " with an error" : ""}]"

    # every run folder of the bench
    set folders [glob -nocomplain -types d -directory [file join $out sim spec $bench] *]
    set runs [dict create]
    foreach folder $folders {
        set key [run_key [file tail $folder] $corners]
        if {$key eq ""} continue
        set post [file join $folder post.log]
        set run  [file join $folder run.log]
        dict set runs $key [dict create \
            folder  $folder \
            figures [expr {[file readable $post] ? [figures_of [read_text $post]] : {}}] \
            reasons [expr {[file readable $run] ? [stop_reasons [read_text $run]] : {{no run.log}}}]]
    }
    # cases: the nominal run is sample 0
    set rows {}
    set three_rows {}
    set thd_rows {}
    set freq_rows {}
    set misses {}
    set stopped {}
    foreach corner $corners {
        foreach code $codes {
            set keys [lsort -index 2 -integer [lsearch -all -inline -glob [dict keys $runs] "$corner $code *"]]
            if {[llength $keys] != $samples + 1} {
                die "found [llength $keys] runs of $corner at code $code, not $samples samples and the nominal run; see $log"
            }
            set amplitudes {}
            set starts {}
            set thds {}
            set nominal_amplitude -
            set nominal_start -
            set nominal_freq {}
            set freqs {}
            foreach key $keys {
                set sample [lindex $key 2]
                set run [dict get $runs $key]
                set figures [dict get $run figures]
                set what [expr {$sample == 0 ? "nominal" : "sample $sample"}]
                if {[llength [dict get $run reasons]] > 0 || ![dict exists $figures amp_mv]
                        || ![dict exists $figures t_start_us]} {
                    set reasons [dict get $run reasons]
                    set post [file join [dict get $run folder] post.log]
                    if {[llength $reasons] == 0 && [file readable $post]} {
                        set reasons [list "post.log: [string trim [lindex [split [read_text $post] \n] 0]]"]
                    }
                    if {[llength $reasons] == 0} { set reasons {{no post.log}} }
                    lappend stopped [list $corner $code $what $reasons]
                    continue
                }
                set amplitude [dict get $figures amp_mv]
                set start [dict get $figures t_start_us]
                if {$amplitude < $amp_min || $amplitude > $amp_max} {
                    lappend misses [list $corner $code $what amp_mv $amplitude]
                }
                if {$start > $start_max} {
                    lappend misses [list $corner $code $what t_start_us $start]
                }
                if {[dict exists $figures thd_pct] && [dict get $figures thd_pct] > $thd_max} {
                    lappend misses [list $corner $code $what thd_pct [dict get $figures thd_pct]]
                }
                if {$sample == 0} {
                    set nominal_amplitude [format %.1f $amplitude]
                    set nominal_start [format %.1f $start]
                    if {[dict exists $figures freq_khz]} {
                        set nominal_freq [dict get $figures freq_khz]
                    }
                } else {
                    lappend amplitudes $amplitude
                    lappend starts $start
                    if {[dict exists $figures thd_pct]} {
                        lappend thds [dict get $figures thd_pct]
                    }
                    if {[dict exists $figures freq_khz]} {
                        lappend freqs [dict get $figures freq_khz]
                    }
                }
            }
            set row [list $corner $code [llength $amplitudes] $nominal_amplitude]
            if {[llength $amplitudes] == 0} {
                lappend rows [concat $row [list - - - - $nominal_start - -]]
                continue
            }
            set amplitude [statistics $amplitudes]
            set start [statistics $starts]
            set low  [expr {[dict get $amplitude mean] - 3 * [dict get $amplitude sigma]}]
            set high [expr {[dict get $amplitude mean] + 3 * [dict get $amplitude sigma]}]
            lappend three_rows [list $corner $code [llength $amplitudes] \
                [format %.1f [dict get $amplitude mean]] [format %.1f [dict get $amplitude sigma]] \
                [format %.1f $low] [format %.1f $high] \
                [expr {$low >= $amp_min && $high <= $amp_max ? "yes" : "no"}]]
            if {[llength $thds] >= 2} {
                set thd [statistics $thds]
                set thd_high [expr {[dict get $thd mean] + 3 * [dict get $thd sigma]}]
                lappend thd_rows [list $corner $code [llength $thds] \
                    [format %.2f [dict get $thd mean]] [format %.2f [dict get $thd sigma]] \
                    [format %.2f [dict get $thd max]] [format %.2f $thd_high] \
                    [expr {$thd_high < $thd_max ? "yes" : "no"}]]
            }
            if {$nominal_freq ne "" && [llength $freqs] >= 2} {
                set freq [statistics $freqs]
                set sigma_pct [expr {100.0 * [dict get $freq sigma] / [dict get $freq mean]}]
                lappend freq_rows [list $corner $code [llength $freqs] [format %.3f $nominal_freq] \
                    [format %.3f [dict get $freq mean]] [format %.2f $sigma_pct] \
                    [format %.2f [expr {3 * $sigma_pct}]]]
            }
            lappend rows [concat $row [list \
                [format %.1f [dict get $amplitude min]] [format %.1f [dict get $amplitude max]] \
                [format %.1f [dict get $amplitude mean]] [format %.1f [dict get $amplitude sigma]] \
                $nominal_start [format %.1f [dict get $start mean]] [format %.1f [dict get $start max]]]]
        }
    }

    set rst ".. Generated by scripts/mismatch.tcl (make mismatch) from its run of\n"
    append rst "   [clock format $started -format {%Y-%m-%d %H:%M} -gmt 1] UTC on $commit:\n"
    append rst "   [join $command]\n"
    append rst "   Every figure is from the whole circuit with [join $drawn {, }] drawn\n"
    append rst "   and extracted (the layout keys of $configuration) and every other block\n"
    append rst "   simulated from its schematic.\n\n"
    append rst "[string repeat = 30]\nNEESO start-up with mismatch\n[string repeat = 30]\n\n"
    append rst "The startup bench is run with $samples fixed-seed mismatch samples at the two\n"
    append rst "extreme corners and at both ends of the code range, where the amplitude set by\n"
    append rst "the X pairs and R1 is lowest (ss_cold, code 63) and highest (ff_hot, code 0).\n"
    append rst "Each sample must start within $start_max us with its amplitude at V1 between\n"
    append rst "$amp_min and $amp_max mV, and the window must hold the mean amplitude plus\n"
    append rst "and minus three sigma. THD is taken over the same $cycles settled cycles, and its\n"
    append rst "mean plus three sigma must stay under $thd_max %.\n\n"

    append rst [heading "1. Results" =]
    append rst "\nThe following table gives the amplitude at V1 and the time from enable to\n"
    append rst "60 mV of the nominal run and of the samples that finished (Samples).\n\n"
    append rst [rst_table {Corner Code Samples "Nominal (mV)" "Min (mV)" "Max (mV)" "Mean (mV)" \
        "Sigma (mV)" "Nominal t_start (us)" "Mean t_start (us)" "Max t_start (us)"} $rows]\n\n

    append rst "The following table gives the three-sigma range of the amplitude of the same\n"
    append rst "samples and whether the window of $amp_min to $amp_max mV holds it.\n\n"
    append rst [rst_table {Corner Code Samples "Mean (mV)" "Sigma (mV)" "Mean - 3 sigma (mV)" \
        "Mean + 3 sigma (mV)" "Held"} $three_rows]\n\n

    if {[llength $thd_rows] > 0} {
        append rst "The following table gives the THD at V1 of the same samples over their last\n"
        append rst "$cycles cycles and its mean plus three sigma against $thd_max %.\n\n"
        append rst [rst_table {Corner Code Samples "Mean (%)" "Sigma (%)" "Max (%)" \
            "Mean + 3 sigma (%)" "Held"} $thd_rows]\n\n
    } else {
        append rst "The runs printed no THD (thd_pct), so no THD spread is given.\n\n"
    }

    if {[llength $freq_rows] > 0} {
        append rst "The following table gives the frequency of the same runs over their last $cycles\n"
        append rst "cycles and its spread, as a percentage of the mean.\n\n"
        append rst [rst_table {Corner Code Samples "Nominal (kHz)" "Mean (kHz)" "Sigma (%)" "3 sigma (%)"} $freq_rows]\n\n
    } else {
        append rst "The runs printed no frequency (freq_khz), so no frequency spread is given.\n\n"
    }

    append rst [heading "2. Misses" =]
    if {[llength $misses] == 0} {
        append rst "\nEvery sample that finished met every limit.\n\n"
    } else {
        append rst "\nThe following samples finished outside a limit.\n\n"
        set rows [lmap miss $misses {lassign $miss c k s name value; list $c $k $s $name $value}]
        append rst [rst_table {Corner Code Run Figure Value} $rows]\n\n
    }

    append rst [heading "3. Runs that stopped" =]
    if {[llength $stopped] == 0} {
        append rst "\nEvery run finished.\n"
    } else {
        append rst "\nThe following runs stopped before their figures were printed, with the\nngspice messages of their logs.\n\n"
        foreach entry $stopped {
            lassign $entry corner code what reasons
            append rst "- $corner, code $code, $what:\n"
            foreach reason $reasons { append rst "  ``$reason``\n" }
        }
    }

    set handle [open $document w]
    puts -nonewline $handle $rst
    close $handle
    puts "mismatch: wrote $document"
    puts "mismatch: [llength $misses] misses, [llength $stopped] stopped runs"
    if {[llength $stopped] > 0} { exit 1 }
}
