#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# logic_tests.tcl    logic bench for make test
# ----------------------------------------------------------------------------
#
# Usage: tclsh scripts/logic_tests.tcl ?output_folder?   (default build/logic)

set root [file dirname [file dirname [file normalize [info script]]]]
set out  [expr {[llength $argv] > 0 ? [file normalize [lindex $argv 0]] : [file join $root build logic]}]
set bench [file join $root benches logic.tcl]
source $bench

# The bench prints its figures and exits non-zero when it cannot judge. Here
# any failed check or unknown output fails the test run as well.
set env(SIGNOFF_DIR) $out
if {[catch {exec [info nameofexecutable] $bench 2>@stderr} text]} {
    puts $text
    puts stderr "logic_tests: the logic bench stopped"
    exit 1
}
puts $text

set status 0
foreach name {failures unknown_outputs} {
    if {[catch {::neeso::logic::figure $text $name} value]} {
        puts stderr "logic_tests: $value"
        exit 1
    }
    if {$value > 0} {
        puts stderr "logic_tests: $name = $value"
        set status 1
    }
}
exit $status
