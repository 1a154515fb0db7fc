#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# logic.tcl    Icarus search and reset benches of the calibration logic
# ----------------------------------------------------------------------------

package require Tcl 8.6

namespace eval ::neeso::logic {
    variable here    [file dirname [file normalize [info script]]]
    variable corners {tt ss_cold ff_hot}
    variable resetCorner tt
}

proc ::neeso::logic::fail {message} {
    puts stderr "logic: $message"
    exit 1
}

# ----------------------------------------------------------------------------
# Logs
# ----------------------------------------------------------------------------

# The count printed as "NAME = N" exactly once in a testbench log.
proc ::neeso::logic::figure {text name} {
    set values {}
    foreach {line value} [regexp -all -line -inline "^$name = (\\S*)\\s*\$" $text] {
        lappend values $value
    }
    if {[llength $values] == 0} {
        error "no '$name' line"
    }
    if {[llength $values] > 1} {
        error "[llength $values] '$name' lines"
    }
    set value [lindex $values 0]
    if {![string is digit -strict $value]} {
        error "'$name' is no count: '$value'"
    }
    return [scan $value %d]
}

# The lines of a testbench log that report a failed check, an unknown output
# or the run's time limit, in order.
proc ::neeso::logic::failed_lines {text} {
    regexp -all -line -inline {^(?:FAIL|UNKNOWN|TIMEOUT)\M.*$} $text
}

# Totals over the logs of a dict run -> text, with every search and reset
# run's failures and the reset run's unknown outputs. Returns a dict
# failures, unknown_outputs and lines, the failed lines prefixed by their run.
proc ::neeso::logic::summary {logs} {
    set failures 0
    set unknown  0
    set lines    {}
    set resets   0
    dict for {run text} $logs {
        foreach line [failed_lines $text] {
            lappend lines "$run: $line"
        }
        if {[catch {figure $text failures} value]} {
            error "$run: $value"
        }
        incr failures $value
        if {[string match reset* $run]} {
            if {[catch {figure $text unknown_outputs} value]} {
                error "$run: $value"
            }
            incr unknown $value
            incr resets
        }
    }
    if {$resets == 0} {
        error "no reset run"
    }
    return [dict create failures $failures unknown_outputs $unknown lines $lines]
}

# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

proc ::neeso::logic::read_text {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# Runs one image to the log run.log and returns the log's text.
proc ::neeso::logic::simulate {run image arguments} {
    set log [file join [pwd] $run.log]
    set start [clock milliseconds]
    if {[catch {exec vvp -n $image {*}$arguments > $log 2>@1}]} {
        set text [expr {[file readable $log] ? [read_text $log] : ""}]
        fail "vvp $run stopped:\n[join [lrange [split [string trimright $text] \n] end-9 end] \n]\nsee $log"
    }
    puts [format "logic run %s: %.1f s" $run [expr {([clock milliseconds] - $start) / 1000.0}]]
    return [read_text $log]
}

# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------

proc ::neeso::logic::main {} {
    variable here
    variable corners
    variable resetCorner

    set root [file dirname $here]
    set folder [expr {[info exists ::env(SIGNOFF_DIR)] && $::env(SIGNOFF_DIR) ne ""
                      ? $::env(SIGNOFF_DIR) : [file join $root build logic_bench]}]
    set folder [file normalize $folder]
    foreach program {iverilog vvp} {
        if {[auto_execok $program] eq ""} {
            fail "$program is not on the PATH"
        }
    }
    catch {exec iverilog -V 2>@1} banner
    if {![regexp {Icarus Verilog version (\d+)\.} $banner -> major] || $major < 13} {
        fail "Icarus 13 or later is needed: [lindex [split $banner \n] 0]"
    }
    set tests [file join $root tests logic]
    set sources [list [file join $tests neeso_cal_rule.sv] \
                      [file join $root model neeso_osc_model.sv] \
                      [file join $root rtl neeso_cal.sv]]
    foreach corner $corners {
        set inputs($corner) [file join $root tests cases model_inputs_$corner.txt]
    }
    foreach path [concat $sources [lmap corner $corners {set inputs($corner)}]] {
        if {![file readable $path]} {
            fail "cannot read $path"
        }
    }
    file mkdir $folder
    cd $folder

    # logic_build.tcl supplies compile, which adds the kit's clock gate
    uplevel #0 [list source [file join $root scripts logic_build.tcl]]
    set search [::compile search neeso_cal_search_tb \
        [concat $sources [list [file join $tests neeso_cal_search_tb.sv]]] $folder]
    set reset [::compile reset neeso_cal_reset_tb \
        [concat $sources [list [file join $tests neeso_cal_reset_tb.sv]]] $folder]

    set logs [dict create]
    foreach corner $corners {
        dict set logs search_$corner [simulate search_$corner $search \
            [list +inputs=$inputs($corner) +corner=$corner]]
    }
    dict set logs reset_$resetCorner [simulate reset_$resetCorner $reset \
        [list +inputs=$inputs($resetCorner)]]

    if {[catch {summary $logs} result]} {
        set lines {}
        dict for {run text} $logs {
            foreach line [failed_lines $text] {
                lappend lines "$run: $line"
            }
        }
        fail [join [concat $lines [list $result]] \n]
    }
    foreach line [dict get $result lines] {
        puts $line
    }
    puts "failures = [dict get $result failures]"
    puts "unknown_outputs = [dict get $result unknown_outputs]"
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    ::neeso::logic::main
}
