#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# flow.tcl    ORFS flow of the calibration logic and its figures
# ----------------------------------------------------------------------------
#
# Usage: tclsh scripts/flow.tcl   (work folder $SIGNOFF_DIR, else build/flow)

package require Tcl 8.6

namespace eval ::neeso::flow {
    namespace export read_report route_violations derate_pct worst_slacks layout_figures

    variable platform ihp-sg13g2
    variable design   neeso_cal
    variable threads  2
    variable corners {
        slow sg13g2_stdcell_slow_1p08V_125C.lib
        fast sg13g2_stdcell_fast_1p32V_m40C.lib
    }
}

# ----------------------------------------------------------------------------
# Reports
# ----------------------------------------------------------------------------

proc ::neeso::flow::read_report {path} {
    if {![file isfile $path]} {
        error "missing report $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# Violations left by the last pass of the detailed router, which must have
# finished after that count.
proc ::neeso::flow::route_violations {log} {
    set text [read_report $log]
    set counts [regexp -all -inline -indices -line \
        {^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.?\s*$} $text]
    if {![llength $counts]} {
        error "no violation count in $log"
    }
    set last [lindex $counts end]
    set finish [regexp -all -inline -indices -line \
        {^\[INFO DRT-0198\] Complete detail routing\.} $text]
    if {![llength $finish] || [lindex $finish end 0] < [lindex $last 0]} {
        error "detailed routing did not finish in $log"
    }
    return [string range $text {*}$last]
}

# The derate of the flow's last SDC in percent, the smaller of the early and
# late margins. Only global derates on cells and nets together are read;
# any other derate line is an error rather than a guess.
proc ::neeso::flow::derate_pct {sdc} {
    set text [read_report $sdc]
    set factors {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {![string match set_timing_derate* $line]} continue
        if {![regexp {^set_timing_derate\s+-(early|late)\s+([0-9.]+)$} $line -> side value]} {
            error "unread derate line in $sdc: $line"
        }
        dict set factors $side $value
    }
    foreach side {early late} {
        if {![dict exists $factors $side]} {
            error "no $side derate in $sdc"
        }
    }
    set early [expr {100.0 * (1.0 - [dict get $factors early])}]
    set late  [expr {100.0 * ([dict get $factors late] - 1.0)}]
    return [expr {round(100.0 * min($early, $late)) / 100.0}]
}

# Worst setup and hold slack in ns from a timing report, as a dict with
# keys setup and hold.
proc ::neeso::flow::worst_slacks {report} {
    set text [read_report $report]
    set slacks {}
    foreach {side key} {max setup min hold} {
        if {![regexp -line "^worst slack $side (\\S+)\\s*\$" $text -> value]} {
            error "no $key slack in $report"
        }
        if {![string is double -strict $value] || [regexp -nocase {inf|nan} $value]} {
            error "$key slack '$value' in $report is not a number"
        }
        dict set slacks $key $value
    }
    return $slacks
}

# Die, core and cell area in um^2 and the count of cells without fillers,
# as a dict.
proc ::neeso::flow::layout_figures {report} {
    set text [read_report $report]
    set figures {}
    foreach {label key} {{Die area} die {Core area} core {Cell area} cell} {
        if {![regexp -line "^$label (\[0-9.\]+) um\\^2\\s*\$" $text -> value]} {
            error "no [string tolower $label] in $report"
        }
        dict set figures $key $value
    }
    if {![regexp -line {^Cells (\d+)\s*$} $text -> count]} {
        error "no cell count in $report"
    }
    dict set figures cells $count
    return $figures
}

# ----------------------------------------------------------------------------
# Tools
# ----------------------------------------------------------------------------

proc ::neeso::flow::die {message} {
    puts stderr "flow: $message"
    exit 1
}

# A tool as ORFS finds it, in its own install folder first and on PATH then.
proc ::neeso::flow::tool {home relative name} {
    set bundled [file join [file dirname $home] tools install $relative]
    if {[file executable $bundled]} {
        return $bundled
    }
    set found [auto_execok $name]
    if {$found eq ""} {
        die "$name not found in ORFS or on PATH"
    }
    return [lindex $found 0]
}

proc ::neeso::flow::tools {} {
    if {![info exists ::env(FLOW_HOME)] || $::env(FLOW_HOME) eq ""} {
        die "FLOW_HOME is not set"
    }
    set home [file normalize $::env(FLOW_HOME)]
    variable platform
    foreach path [list [file join $home Makefile] [file join $home platforms $platform config.mk]] {
        if {![file isfile $path]} {
            die "no $path"
        }
    }
    foreach name {make python3} {
        if {[auto_execok $name] eq ""} {
            die "$name not found on PATH"
        }
    }
    if {[catch {exec python3 -c {import yaml} 2>@1} message]} {
        die "python3 cannot import yaml, which ORFS needs: $message"
    }
    return [dict create home $home \
        openroad [tool $home OpenROAD/bin/openroad openroad] \
        yosys    [tool $home yosys/bin/yosys yosys] \
        klayout  [tool $home klayout/klayout klayout]]
}

# ----------------------------------------------------------------------------
# Run
# ----------------------------------------------------------------------------

# Runs a command with its output in a log. On failure the log's tail is
# printed and the script stops.
proc ::neeso::flow::run {log args} {
    if {[catch {exec {*}$args >& $log} message]} {
        set lines [split [string trimright [read_report $log]] \n]
        puts stderr [join [lrange $lines end-30 end] \n]
        die "[file tail [lindex $args 0]] failed, see $log"
    }
}

# CPU seconds of every finished child process, or "" where /proc is missing.
proc ::neeso::flow::child_seconds {} {
    if {[catch {
        set stat  [read_report /proc/self/stat]
        set ticks [exec getconf CLK_TCK]
    }]} {
        return ""
    }
    set fields [split [string range $stat [expr {[string last ")" $stat] + 2}] end]]
    return [expr {([lindex $fields 13] + [lindex $fields 14]) / double($ticks)}]
}

proc ::neeso::flow::main {} {
    variable platform
    variable design
    variable threads
    variable corners

    set started [clock milliseconds]
    set root [file dirname [file dirname [file normalize [info script]]]]
    set found [tools]
    set home [dict get $found home]

    if {[info exists ::env(SIGNOFF_DIR)] && $::env(SIGNOFF_DIR) ne ""} {
        set work [file normalize $::env(SIGNOFF_DIR)]
    } else {
        set work [file join $root build flow]
    }

    # Results of an earlier run must not be read as this run's.
    foreach folder {logs objects reports results timing} {
        file delete -force [file join $work $folder]
    }
    file mkdir [file join $work timing]

    # Flow
    set config [file join $root flow config.mk]
    run [file join $work flow.log] make -C $home \
        DESIGN_CONFIG=$config WORK_HOME=$work NUM_CORES=$threads \
        OPENROAD_EXE=[dict get $found openroad] YOSYS_EXE=[dict get $found yosys] \
        KLAYOUT_CMD=[dict get $found klayout]

    set stage   [file join $platform $design base]
    set results [file join $work results $stage]
    set logs    [file join $work logs $stage]

    # Timing, one corner at a time
    set ::env(NEESO_RESULTS) $results
    set ::env(NEESO_SDC)     [file join $root flow constraint.sdc]
    foreach {corner liberty} $corners {
        set report [file join $work timing $corner.rpt]
        set ::env(NEESO_CORNER)  $corner
        set ::env(NEESO_LIBERTY) [file join $home platforms $platform lib $liberty]
        set ::env(NEESO_REPORT)  $report
        run [file join $work timing $corner.log] [dict get $found openroad] \
            -no_init -no_splash -exit -threads $threads [file join $root flow timing.tcl]
        dict set slacks $corner [worst_slacks $report]
    }

    # Figures
    set violations [route_violations [file join $logs 5_2_route.log]]
    set derate     [derate_pct [file join $results 6_final.sdc]]
    set layout     [layout_figures [file join $work timing slow.rpt]]

    puts "route_violations = $violations"
    foreach {corner liberty} $corners {
        puts "setup_slack_${corner}_ns = [dict get $slacks $corner setup]"
        puts "hold_slack_${corner}_ns = [dict get $slacks $corner hold]"
    }
    puts "derate_pct = $derate"
    puts [format "flow: die area %.1f um2, core area %.1f um2, cell area %.1f um2" \
        [dict get $layout die] [dict get $layout core] [dict get $layout cell]]
    puts "flow: [dict get $layout cells] cells without fillers"

    set seconds [expr {([clock milliseconds] - $started) / 1000.0}]
    set cpu [child_seconds]
    if {$cpu eq ""} {
        puts [format "flow: wall time %.0f s" $seconds]
    } else {
        puts [format "flow: wall time %.0f s, CPU time %.0f s" $seconds $cpu]
    }
    puts "flow: layout in [file join $results 6_final.gds]"
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    ::neeso::flow::main
}
