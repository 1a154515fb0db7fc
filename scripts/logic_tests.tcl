#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# logic_tests.tcl    Icarus search and reset tests of the calibration logic
# ----------------------------------------------------------------------------
#
# Usage: tclsh scripts/logic_tests.tcl ?output_folder?   (default build/logic)

proc die {message} {
    puts stderr "logic_tests: $message"
    exit 1
}

set root [file dirname [file dirname [file normalize [info script]]]]
set out  [expr {[llength $argv] > 0 ? [file normalize [lindex $argv 0]] : [file join $root build logic]}]
set kit  [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}]

foreach tool {iverilog vvp} {
    if {[auto_execok $tool] eq ""} { die "$tool not found" }
}
file mkdir $out
source [file join $root scripts logic_build.tcl]

# ----------------------------------------------------------------------------
# Compile and run
# ----------------------------------------------------------------------------

set rtl   [file join $root rtl neeso_cal.sv]
set tests [file join $root tests logic]
set model [file join $tests neeso_osc_model.sv]

proc run_bench {name top} {
    global out rtl tests model
    set image [compile $name $top [list $model [file join $tests $top.sv] $rtl]]
    set log   [file join $out $name.log]
    if {[catch {exec vvp -n $image > $log 2>@1}]} {
        die "vvp $name failed, see $log"
    }
    set handle [open $log]
    set text [read $handle]
    close $handle
    return $text
}

proc figure {text name source} {
    if {![regexp -line "^$name = (\\d+)\$" $text -> value]} {
        die "no '$name' line in $source"
    }
    return $value
}

set search [run_bench search neeso_cal_search_tb]
set reset  [run_bench reset  neeso_cal_reset_tb]

set search_failures [figure $search failures search]
set reset_failures  [figure $reset failures reset]
set unknown         [figure $reset unknown_outputs reset]

foreach line [split "$search\n$reset" \n] {
    if {[string match FAIL* $line] || [string match UNKNOWN* $line]} { puts $line }
}

puts "unknown_outputs = $unknown"
puts "failures = [expr {$search_failures + $reset_failures}]"
