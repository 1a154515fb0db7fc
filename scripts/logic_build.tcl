#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# logic_build.tcl    Icarus image of the calibration logic for d_cosim
# ----------------------------------------------------------------------------
#
# Usage: tclsh scripts/logic_build.tcl ?output_folder?   (default build/logic)

proc die {message} {
    puts stderr "logic_build: $message"
    exit 1
}

set root [file dirname [file dirname [file normalize [info script]]]]
set out  [expr {[llength $argv] > 0 ? [file normalize [lindex $argv 0]] : [file join $root build logic]}]
set kit  [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}]
set cell_verilog [file join $kit ihp-sg13g2 libs.ref sg13g2_stdcell verilog]

if {[auto_execok iverilog] eq ""} { die "iverilog not found" }

# ----------------------------------------------------------------------------
# Clock gate model
# ----------------------------------------------------------------------------

# Icarus rejects the kit's whole cell file, so the clock gate is cut out of it
# into a scratch file that is removed after use.
proc extract {path first last} {
    if {[catch {open $path} handle]} { die "cannot read $path" }
    set text [read $handle]
    close $handle
    set start [string first $first $text]
    set end   [string first $last $text [expr {max($start, 0)}]]
    if {$start < 0 || $end < 0} { die "no [string trim $first] in $path" }
    return [string range $text $start [expr {$end + [string length $last] - 1}]]
}

proc gate_model {path} {
    global cell_verilog
    set handle [open $path w]
    puts $handle "`timescale 1ns / 10ps"
    puts $handle [extract [file join $cell_verilog sg13g2_stdcell.v] \
                      "\nmodule sg13g2_or2_1 " "\nendmodule"]
    close $handle
}

# Models of every kit cell that a synthesised netlist uses, with the latch
# and flip-flop primitives, for a gate-level run. Icarus cannot elaborate
# ifnone with an edge-sensitive path, so those specify lines are dropped.
# Every delay in them is zero.
proc cell_models {netlist path} {
    global cell_verilog
    if {[catch {open $netlist} handle]} { die "cannot read $netlist" }
    set cells [lsort -unique [regexp -all -inline {\msg13g2_\w+} [read $handle]]]
    close $handle
    set handle [open [file join $cell_verilog sg13g2_stdcell.v]]
    set library [read $handle]
    close $handle
    set handle [open [file join $cell_verilog sg13g2_udp.v]]
    set primitives [read $handle]
    close $handle

    set output [open $path w]
    puts $output "`timescale 1ns / 10ps"
    puts $output $primitives
    foreach cell $cells {
        set model [extract [file join $cell_verilog sg13g2_stdcell.v] "\nmodule $cell " "\nendmodule"]
        set kept [lsearch -all -inline -not -glob [split $model \n] *ifnone*]
        puts $output "`celldefine\n[join $kept \n]\n`endcelldefine"
    }
    close $output
    return $cells
}

# ----------------------------------------------------------------------------
# Compile
# ----------------------------------------------------------------------------

# compile name top sources ?folder?: one image in folder (the output folder
# by default), with the gate
proc compile {name top sources {folder ""}} {
    global out
    if {$folder eq ""} { set folder $out }
    set scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] \
                     "neeso_gate_[pid]_$name.v"]
    gate_model $scratch
    set image [file join $folder $name.vvp]
    set status [catch {exec iverilog -g2012 -o $image -s $top {*}$sources $scratch 2>@1} message]
    file delete $scratch
    if {$status} { die "compile of $top failed:\n$message" }
    return $image
}

if {[info script] eq $argv0} {
    file mkdir $out
    compile neeso_cal neeso_cal [list [file join $root rtl neeso_cal.sv]]
    puts "logic_build: [file join $out neeso_cal.vvp]"
}
