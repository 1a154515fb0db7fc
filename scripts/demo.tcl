#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# demo.tcl    calibration transient at tt with progress lines
# ----------------------------------------------------------------------------
#
# Usage: tclsh scripts/demo.tcl ?signoff_command? ?png?

set signoff [expr {[llength $argv] > 0 ? [lindex $argv 0] : "signoff"}]
set png     [expr {[llength $argv] > 1 ? [lindex $argv 1] : "build/demo/calibration_tt.png"}]
set root    [file dirname [file dirname [file normalize [info script]]]]
set out     [file join $root build signoff neeso.sim.calibration]
set folder  [file join $out spec calibration tt]

# Wall times on one core of the machine the README names, for the estimate.
set expected_extraction 30
set expected_simulation 360
set report_every        30

proc say {message} {
    puts "demo: $message"
    flush stdout
}

proc minutes {seconds} {
    return [format "%d min %02d s" [expr {$seconds / 60}] [expr {$seconds % 60}]]
}

# ----------------------------------------------------------------------------
# Sign-off simulation
# ----------------------------------------------------------------------------

cd $root
if {[auto_execok [lindex $signoff 0]] eq ""} {
    say "[lindex $signoff 0] is not on the PATH"
    exit 1
}

say "step 1 of 2: extraction of the drawn VDTA, C1 and C2, then the calibration"
say "transient at tt (EN at 0, 2.5 ms of circuit time, the logic in Icarus)."
say "This takes about [minutes [expr {$expected_extraction + $expected_simulation}]] on one core."

set log [file join $root build demo_signoff.log]
file mkdir [file dirname $log]
set log_channel [open $log w]
set channel [open |[list {*}$signoff sim signoff/neeso.toml calibration --corner tt 2>@1] r]
fconfigure $channel -blocking 0
fileevent $channel readable [list apply {{channel output} {
    puts -nonewline $output [read $channel]
    if {[eof $channel]} {
        fconfigure $channel -blocking 1
        close $output
        set ::finished [catch {close $channel}]
    }
}} $channel $log_channel]

set start [clock seconds]
set simulation_start ""
proc report {} {
    global start simulation_start folder report_every expected_simulation
    set now [clock seconds]
    if {$simulation_start eq "" && [file exists [file join $folder run.sp]]} {
        set simulation_start $now
        say "extraction done after [minutes [expr {$now - $start}]], the transient is running"
    }
    if {$simulation_start eq ""} {
        say "extracting and netlisting, [minutes [expr {$now - $start}]] so far"
    } else {
        set running [expr {$now - $simulation_start}]
        say [format "transient running for %s, about %d %% of the usual %s" [minutes $running] \
            [expr {min(99, 100 * $running / $expected_simulation)}] [minutes $expected_simulation]]
    }
    set ::tick [after [expr {$report_every * 1000}] report]
}
set tick [after [expr {$report_every * 1000}] report]
vwait finished
after cancel $tick

set text ""
catch {
    set handle [open $log]
    set text [read $handle]
    close $handle
}
puts -nonewline $text
if {$finished} {
    say "the calibration run failed after [minutes [expr {[clock seconds] - $start}]], see $log"
    exit 1
}
say "calibration run finished after [minutes [expr {[clock seconds] - $start}]]"

# ----------------------------------------------------------------------------
# Plot
# ----------------------------------------------------------------------------

say "step 2 of 2: plot of V1 and the code against time"
file mkdir [file dirname [file normalize $png]]
if {[catch {exec [info nameofexecutable] [file join $root scripts plot_calibration.tcl] \
        [file join $folder calibration.raw] $png 2>@1} message]} {
    say "the plot failed: $message"
    exit 1
}
say "plot written to $png"
