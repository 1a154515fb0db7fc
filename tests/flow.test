# ----------------------------------------------------------------------------
# flow.test    tcltest cases for the ORFS flow's report reading
# ----------------------------------------------------------------------------

package require tcltest 2
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts flow.tcl]
namespace import ::neeso::flow::*

set cases [file join $here cases]

proc case {name} {
    global cases
    file join $cases $name
}

# ----------------------------------------------------------------------------
# Detailed routing
# ----------------------------------------------------------------------------

test route-1 {the last pass's count is read, not the first} -body {
    route_violations [case flow_route_clean.txt]
} -result 0

test route-2 {violations left after the last pass are counted} -body {
    route_violations [case flow_route_left.txt]
} -result 3

test route-3 {a router that stopped before it finished is an error} -body {
    route_violations [case flow_route_unfinished.txt]
} -returnCodes error -match glob -result {detailed routing did not finish in *}

test route-4 {a pass after the last finish is not read as finished} -body {
    route_violations [case flow_route_rerouted.txt]
} -returnCodes error -match glob -result {detailed routing did not finish in *}

test route-5 {a log without a count is an error} -body {
    route_violations [case flow_sdc.txt]
} -returnCodes error -match glob -result {no violation count in *}

test route-6 {a missing log is an error} -body {
    route_violations [case flow_missing.txt]
} -returnCodes error -match glob -result {missing report *flow_missing.txt}

# ----------------------------------------------------------------------------
# Derate
# ----------------------------------------------------------------------------

test derate-1 {early 0.95 and late 1.05 are a 5 percent derate} -body {
    derate_pct [case flow_sdc.txt]
} -result 5.0

test derate-2 {uneven derates give the smaller margin} -body {
    derate_pct [case flow_sdc_uneven.txt]
} -result 3.0

test derate-3 {a derate on cells alone is not read as a global one} -body {
    derate_pct [case flow_sdc_cells_only.txt]
} -returnCodes error -match glob -result {unread derate line in *-cell_delay -early 0.9500}

test derate-4 {an SDC without a derate is an error} -body {
    derate_pct [case flow_sdc_no_derate.txt]
} -returnCodes error -match glob -result {no early derate in *}

# ----------------------------------------------------------------------------
# Slack and area
# ----------------------------------------------------------------------------

test slack-1 {setup and hold slack of one corner} -body {
    worst_slacks [case flow_timing.txt]
} -result {setup 3.352 hold 0.300}

test slack-2 {a negative slack keeps its sign} -body {
    dict get [worst_slacks [case flow_timing_negative.txt]] hold
} -result -0.042

test slack-3 {a report without the hold slack is an error} -body {
    worst_slacks [case flow_timing_no_hold.txt]
} -returnCodes error -match glob -result {no hold slack in *}

test slack-4 {an unconstrained design's infinite slack is an error} -body {
    worst_slacks [case flow_timing_unconstrained.txt]
} -returnCodes error -match glob -result {setup slack 'INF' in * is not a number}

test slack-5 {a missing report is an error} -body {
    worst_slacks [case flow_missing.txt]
} -returnCodes error -match glob -result {missing report *}

test area-1 {die, core and cell area and the cell count} -body {
    layout_figures [case flow_timing.txt]
} -result {die 17191.1 core 9026.6 cell 5760.7 cells 422}

test area-2 {a report without the area lines is an error} -body {
    layout_figures [case flow_timing_no_area.txt]
} -returnCodes error -match glob -result {no die area in *}

# ----------------------------------------------------------------------------
# Tools
# ----------------------------------------------------------------------------

test tools-1 {a FLOW_HOME without ORFS stops the script before any run} -body {
    set scratch [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}]
    set empty [file join $scratch neeso_flow_[pid]]
    file mkdir $empty
    set status [catch {
        exec env FLOW_HOME=$empty SIGNOFF_DIR=$empty [info nameofexecutable] \
            [file join $here .. scripts flow.tcl] 2>@1
    } output]
    file delete -force $empty
    list $status [string match "flow: no */Makefile*" $output]
} -result {1 1}

cleanupTests
