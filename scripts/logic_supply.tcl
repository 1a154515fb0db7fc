#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# logic_supply.tcl    supply current of the synthesised logic after DONE
# ----------------------------------------------------------------------------
#
# Usage: tclsh scripts/logic_supply.tcl corner_header work_folder ?logic_folder?
#        (logic_folder holds neeso_cal_syn.spice, default build/logic)

proc die {message} {
    puts stderr "logic_supply: $message"
    exit 1
}

if {[llength $argv] < 2} { die "usage: logic_supply.tcl corner_header work_folder ?logic_folder?" }

set root   [file dirname [file dirname [file normalize [info script]]]]
set header [file normalize [lindex $argv 0]]
set work   [file normalize [lindex $argv 1]]
set logic  [expr {[llength $argv] > 2 ? [file normalize [lindex $argv 2]] : [file join $root build logic]}]
set kit    [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}]
set cells  [file join $kit ihp-sg13g2 libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]
set netlist [file join $logic neeso_cal_syn.spice]

foreach path [list $header $cells $netlist] {
    if {![file readable $path]} { die "cannot read $path" }
}
if {[auto_execok ngspice] eq ""} { die "ngspice not found" }
file mkdir $work

set handle [open $header]
set header_text [read $handle]
close $handle
if {![regexp -line {^\.param\s+vdd\s*=\s*([0-9.eE+-]+)} $header_text -> vdd]} {
    die "no .param vdd in $header"
}
set threshold [expr {$vdd / 2.0}]

# ----------------------------------------------------------------------------
# Schedule
# ----------------------------------------------------------------------------

# OSC at 400 kHz stays below CLK/4, so the synchroniser sees every level, and
# the search ends after 58 periods (about 150 us). Both windows hold whole
# clock periods. The clock stops low after its last pulse.
set clock_period 500e-9
set clock_pulses 369
set en_rise      5e-6
set done_by      165e-6
set clocked_from 170e-6
set clocked_to   180e-6
set leak_from    195e-6
set leak_to      205e-6

# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

set deck [file join $work logic_supply.sp]
set handle [open $deck w]
puts $handle "* synthesised calibration logic, supply current after DONE
.include $header
.include $cells
.include $netlist
.option method=gear reltol=1e-4

* supplies: the logic alone on vdd_logic, bench gates on vdd_bench
vdd_logic vdd    0 {vdd}
vdd_bench vbench 0 {vdd}

* clock through 1 kohm with 2 ns edges
vclk clk_source 0 pulse(0 {vdd} 100n 2n 2n 248n $clock_period $clock_pulses)
rclk clk_source clk 1k

* EN holds the logic in reset for the first microseconds
ven  en_source  0 pwl(0 0 $en_rise 0 [expr {$en_rise + 2e-9}] {vdd})
ren  en_source  en 100
vrdy rdy_source 0 pwl(0 0 1u 0 1.002u {vdd})
rrdy rdy_source rdy 100

* comparator stand-in: a 400 kHz square, low while CMP_EN is low
vosc osc_source 0 pulse(0 {vdd} 300n 2n 2n 1.248u 2.5u)
rosc osc_source osc_raw 1k
xosc osc osc_raw cmp_en vbench 0 sg13g2_and2_1

xlogic clk en rdy osc code0 code1 code2 code3 code4 code5 done fail cmp_en vdd 0 neeso_cal_syn

* pin loads
ccode0 code0 0 5f
ccode1 code1 0 5f
ccode2 code2 0 5f
ccode3 code3 0 5f
ccode4 code4 0 5f
ccode5 code5 0 5f
cdone  done  0 5f
cfail  fail  0 5f

.control
set num_threads=1
save i(vdd_logic) v(done) v(fail) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5)
tran 100n $leak_to
meas tran t_done when v(done)=$threshold rise=1
meas tran done_end find v(done) at=$leak_to
meas tran fail_end find v(fail) at=$leak_to
meas tran code0_end find v(code0) at=$leak_to
meas tran code1_end find v(code1) at=$leak_to
meas tran code2_end find v(code2) at=$leak_to
meas tran code3_end find v(code3) at=$leak_to
meas tran code4_end find v(code4) at=$leak_to
meas tran code5_end find v(code5) at=$leak_to
meas tran i_clocked avg i(vdd_logic) from=$clocked_from to=$clocked_to
meas tran i_leak avg i(vdd_logic) from=$leak_from to=$leak_to
.endc
.end"
close $handle

# ----------------------------------------------------------------------------
# Run
# ----------------------------------------------------------------------------

set log [file join $work logic_supply.log]
set start [clock milliseconds]
cd $work
set status [catch {exec ngspice -b $deck >& $log}]
set seconds [expr {([clock milliseconds] - $start) / 1000.0}]
if {$status} { die "ngspice failed, see $log" }

set handle [open $log]
set text [read $handle]
close $handle

proc measure {name} {
    global text log
    if {![regexp -line "^$name\\s*=\\s*(\\S+)" $text -> value] || ![string is double -strict $value]} {
        die "measure $name missing in $log"
    }
    return $value
}

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

set done [expr {[regexp -line {^t_done\s*=\s*(\S+)} $text -> t_done]
                && [string is double -strict $t_done] && $t_done < $done_by
                && [measure done_end] > $threshold}]
set code 0
for {set bit 0} {$bit < 6} {incr bit} {
    if {[measure code${bit}_end] > $threshold} { incr code [expr {1 << $bit}] }
}

puts "logic_done = $done"
if {!$done} { die "DONE not reached by [expr {$done_by * 1e6}] us" }

puts [format "logic_clocked_na = %.2f" [expr {-[measure i_clocked] * 1e9}]]
puts [format "logic_leak_na = %.2f" [expr {-[measure i_leak] * 1e9}]]
puts "logic_code = $code"
puts "logic_fail = [expr {[measure fail_end] > $threshold}]"
puts [format "logic_done_us = %.1f" [expr {$t_done * 1e6}]]
puts [format "logic_run_s = %.0f" $seconds]
