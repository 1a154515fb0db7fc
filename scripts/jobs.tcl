# ----------------------------------------------------------------------------
# jobs.tcl    commands run side by side, each with its own log
# ----------------------------------------------------------------------------

namespace eval ::neeso::jobs {
    namespace export run
    variable finished {}
}

# Runs jobs, each a list {name command log}, with at most parallel of them at
# once (every job at once when parallel is 0). A job's output and errors go to
# its log. Returns a dict name -> {status seconds}, where status is ok or the
# reason the job failed.
proc ::neeso::jobs::run {jobs {parallel 0}} {
    variable finished {}
    if {$parallel <= 0} {
        set parallel [llength $jobs]
    }
    set queue $jobs
    set started 0
    while {[llength $queue] > 0 || $started > [llength $finished]} {
        while {[llength $queue] > 0 && $started - [llength $finished] < $parallel} {
            set queue [lassign $queue job]
            lassign $job name command log
            if {[catch {Launch $name $command $log} message]} {
                lappend finished [list $name "cannot start: $message" 0.0]
            }
            incr started
        }
        if {$started > [llength $finished]} {
            vwait ::neeso::jobs::finished
        }
    }
    set results [dict create]
    foreach entry $finished {
        lassign $entry name status seconds
        dict set results $name [list $status $seconds]
    }
    return $results
}

proc ::neeso::jobs::Launch {name command log} {
    set output [open $log w]
    if {[catch {open |[list {*}$command 2>@1] r} channel]} {
        close $output
        return -code error $channel
    }
    fconfigure $channel -blocking 0
    fileevent $channel readable \
        [list ::neeso::jobs::Collect $channel $output $name [clock milliseconds]]
}

proc ::neeso::jobs::Collect {channel output name started} {
    variable finished
    puts -nonewline $output [read $channel]
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    set status ok
    if {[catch {close $channel} message options]} {
        set code [dict get $options -errorcode]
        switch -- [lindex $code 0] {
            CHILDSTATUS { set status "exit code [lindex $code 2]" }
            CHILDKILLED { set status "killed by [lindex $code 2]" }
            default     { set status "failed: $message" }
        }
    }
    close $output
    lappend finished [list $name $status [expr {([clock milliseconds] - $started) / 1000.0}]]
}
