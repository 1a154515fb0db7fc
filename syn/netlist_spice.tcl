#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# netlist_spice.tcl    synthesised netlist to a SPICE subckt of kit cells
# ----------------------------------------------------------------------------
#
# Usage: tclsh syn/netlist_spice.tcl ?netlist.v? ?out.spice?
#        (defaults build/logic/neeso_cal_syn.v and build/logic/neeso_cal_syn.spice)

proc die {message} {
    puts stderr "netlist_spice: $message"
    exit 1
}

set root [file dirname [file dirname [file normalize [info script]]]]
set kit  [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}]
set cell_spice [file join $kit ihp-sg13g2 libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]
set source [expr {[llength $argv] > 0 ? [lindex $argv 0] : [file join $root build logic neeso_cal_syn.v]}]
set target [expr {[llength $argv] > 1 ? [lindex $argv 1] : [file join $root build logic neeso_cal_syn.spice]}]

set ports {clk en rdy osc code0 code1 code2 code3 code4 code5 done fail cmp_en}

proc slurp {path} {
    if {[catch {open $path} handle]} { die "cannot read $path" }
    set text [read $handle]
    close $handle
    return $text
}

# ----------------------------------------------------------------------------
# Kit pin order
# ----------------------------------------------------------------------------

foreach line [split [slurp $cell_spice] \n] {
    if {[regexp -nocase {^\.subckt\s+(\S+)\s+(.*)$} $line -> cell pins]} {
        set pin_order($cell) [string trim $pins]
    }
}

# ----------------------------------------------------------------------------
# Net names
# ----------------------------------------------------------------------------

# code[3] becomes code3 at the ports and state_1 style inside
proc net_name {verilog} {
    set name [string trim $verilog]
    set name [string trimleft $name \\]
    if {[regexp {^code\[(\d)\]$} $name -> bit]} { return code$bit }
    return [string map {[ _ ] "" . _ $ _} $name]
}

set text [slurp $source]
regsub -all {/\*.*?\*/} $text {} text

if {![regexp {module\s+neeso_cal\s*\(} $text]} { die "no module neeso_cal in $source" }

# simple net aliases from assign statements
array set alias {}
foreach {- left right} [regexp -all -inline {assign\s+([^=;]+?)\s*=\s*([^;]+?)\s*;} $text] {
    if {![regexp {^\\?[\w\[\]$.]+$} [string trim $right]]} {
        die "unsupported assign: $left = $right"
    }
    set alias([net_name $left]) [net_name $right]
}

proc resolve {net} {
    global alias
    while {[info exists alias($net)]} { set net $alias($net) }
    return $net
}

# ----------------------------------------------------------------------------
# Instances
# ----------------------------------------------------------------------------

set lines {}
set cells 0
set spare 0
foreach {- cell instance body} [regexp -all -inline {(sg13g2_\w+)\s+(\S+)\s*\(((?:[^;])*?)\)\s*;} $text] {
    if {![info exists pin_order($cell)]} { die "cell $cell is not in $cell_spice" }
    array unset pin
    foreach {- name net} [regexp -all -inline {\.(\w+)\s*\(\s*([^()]*?)\s*\)} $body] {
        set pin($name) [resolve [net_name $net]]
    }
    set nodes {}
    foreach name $pin_order($cell) {
        switch -- $name {
            VDD     { lappend nodes VDD }
            VSS     { lappend nodes VSS }
            default {
                if {[info exists pin($name)] && $pin($name) ne ""} {
                    lappend nodes $pin($name)
                } else {
                    lappend nodes open[incr spare]
                }
            }
        }
    }
    lappend lines "x[net_name $instance] [join $nodes] $cell"
    incr cells
}
if {$cells == 0} { die "no kit cells found in $source" }

# every port must reach a cell
set used [join $lines " "]
foreach port $ports {
    if {[lsearch -exact $used $port] < 0} { die "port $port is not connected" }
}

# ----------------------------------------------------------------------------
# Write
# ----------------------------------------------------------------------------

set handle [open $target w]
puts $handle "* ----------------------------------------------------------------------------"
puts $handle "* [file tail $target]    synthesised calibration logic on kit cells"
puts $handle "* ----------------------------------------------------------------------------"
puts $handle "* Written by syn/netlist_spice.tcl from [file tail $source], $cells cells."
puts $handle ""
puts $handle ".subckt neeso_cal_syn [join $ports] VDD VSS"
foreach line $lines { puts $handle $line }
puts $handle ".ends neeso_cal_syn"
close $handle
