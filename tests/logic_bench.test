# ----------------------------------------------------------------------------
# logic_bench.test    tcltest cases for the logic bench's log reading
# ----------------------------------------------------------------------------

package require tcltest 2
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. benches logic.tcl]
namespace eval ::neeso::logic {
    namespace export figure failed_lines summary read_text
}
namespace import ::neeso::logic::*

set cases [file join $here cases]

proc case {name} {
    global cases
    read_text [file join $cases $name]
}

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

test figure-1 {the failures of a clean search log} -body {
    figure [case logic_search_clean.log] failures
} -result 0

test figure-2 {the failures of the planted fault's search log} -body {
    figure [case logic_search_fault.log] failures
} -result 47

test figure-3 {unknown outputs and failures of a reset log apart} -body {
    set text [case logic_reset_unknown.log]
    list [figure $text unknown_outputs] [figure $text failures]
} -result {18 2}

test figure-4 {a log that reached its time limit has no figure} -body {
    figure [case logic_search_timeout.log] failures
} -returnCodes error -result {no 'failures' line}

test figure-5 {two logs run together are an error, not a sum or the last} -body {
    figure "[case logic_search_clean.log][case logic_search_fault.log]" failures
} -returnCodes error -result {2 'failures' lines}

test figure-6 {a value that is no count is an error} -body {
    list [catch {figure "failures = -1\n" failures}] [catch {figure "failures = 2.5\n" failures}] \
        [catch {figure "failures = \n" failures}] [catch {figure "failures = x\n" failures}]
} -result {1 1 1 1}

test figure-7 {only whole lines count, and 08 is eight} -body {
    figure "FAIL tt dead: failures = 3\nfailures = 08\nunknown_failures = 5\n" failures
} -result 8

# ----------------------------------------------------------------------------
# Failed lines
# ----------------------------------------------------------------------------

test lines-1 {a clean log has no failed line, its FAIL case line included} -body {
    failed_lines [case logic_search_clean.log]
} -result {}

test lines-2 {every FAIL line of the fault's log, in order} -body {
    set lines [failed_lines [case logic_search_fault.log]]
    list [llength $lines] [lindex $lines 0]
} -result {47 {FAIL tt power_up: code 63, best 20, count errors 34.55 and 0.25}}

test lines-3 {unknown outputs are failed lines, PASS lines are not} -body {
    set lines [failed_lines [case logic_reset_unknown.log]]
    list [llength $lines] [lindex $lines 2]
} -result {20 {UNKNOWN unit 1 output bit 0 at 2000000}}

test lines-4 {the time limit is a failed line} -body {
    failed_lines [case logic_search_timeout.log]
} -result {{TIMEOUT search_tb: ss_cold still running at 1000000000000}}

test lines-5 {a word that only begins with FAIL is no failed line} -body {
    failed_lines "FAILED to open\nFAIL tt dead: no DONE\n"
} -result {{FAIL tt dead: no DONE}}

# ----------------------------------------------------------------------------
# Summary
# ----------------------------------------------------------------------------

test summary-1 {clean search and reset logs sum to zero} -body {
    summary [dict create search_tt [case logic_search_clean.log] \
                         search_ff_hot [case logic_search_clean.log] \
                         reset_tt [case logic_reset_clean.log]]
} -result {failures 0 unknown_outputs 0 lines {}}

test summary-2 {search and reset failures add up, each line under its run} -body {
    set result [summary [dict create search_tt [case logic_search_fault.log] \
                                     reset_tt [case logic_reset_unknown.log]]]
    list [dict get $result failures] [dict get $result unknown_outputs] \
        [llength [dict get $result lines]] [lindex [dict get $result lines] 0] \
        [lindex [dict get $result lines] end]
} -result {49 18 67 {search_tt: FAIL tt power_up: code 63, best 20, count errors 34.55 and 0.25} {reset_tt: UNKNOWN unit 2 output bit 8 at 2000000}}

test summary-3 {a run without its figure is an error naming the run} -body {
    summary [dict create search_tt [case logic_search_clean.log] \
                         search_ss_cold [case logic_search_timeout.log] \
                         reset_tt [case logic_reset_clean.log]]
} -returnCodes error -result {search_ss_cold: no 'failures' line}

test summary-4 {a reset log without unknown outputs is an error} -body {
    summary [dict create reset_tt [case logic_search_clean.log]]
} -returnCodes error -result {reset_tt: no 'unknown_outputs' line}

test summary-5 {without a reset run no unknown outputs can be zero} -body {
    summary [dict create search_tt [case logic_search_clean.log]]
} -returnCodes error -result {no reset run}

cleanupTests
