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
set cell_verilog [file join $kit ihp-sg13g2 libs.ref sg13g2_stdcell verilog]

foreach tool {iverilog vvp} {
    if {[auto_execok $tool] eq ""} { die "$tool not found" }
}
file mkdir $out

# ----------------------------------------------------------------------------
# Clock gate model
# ----------------------------------------------------------------------------

# Icarus rejects the kit's whole cell file, so the clock gate and its latch
# primitive are copied out of it unchanged.
proc extract {path first last} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    set start [string first $first $text]
    set end   [string first $last $text $start]
    if {$start < 0 || $end < 0} { die "no $first in $path" }
    return [string range $text $start [expr {$end + [string length $last] - 1}]]
}

set gate_model [file join $out tests_lgcp_1.v]
set handle [open $gate_model w]
puts $handle "`timescale 1ns / 10ps"
puts $handle [extract [file join $cell_verilog sg13g2_udp.v] \
                  "\nprimitive ihp_latch " "\nendprimitive"]
puts $handle [extract [file join $cell_verilog sg13g2_stdcell.v] \
                  "\nmodule sg13g2_lgcp_1 " "\nendmodule"]
close $handle

# ----------------------------------------------------------------------------
# Compile and run
# ----------------------------------------------------------------------------

set rtl   [file join $root rtl neeso_cal.sv]
set tests [file join $root tests logic]
set model [file join $tests neeso_osc_model.sv]

proc run_bench {name top} {
    global out rtl tests model gate_model
    set image [file join $out $name.vvp]
    set log   [file join $out $name.log]
    if {[catch {exec iverilog -g2012 -o $image -s $top $model \
                    [file join $tests $top.sv] $rtl $gate_model 2>@1} message]} {
        die "compile of $top failed:\n$message"
    }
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
