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

set root    [file dirname [file dirname [file normalize [info script]]]]
set header  [file normalize [lindex $argv 0]]
set work    [file normalize [lindex $argv 1]]
set logic   [expr {[llength $argv] > 2 ? [file normalize [lindex $argv 2]] : [file join $root build logic]}]
set kit     [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}]
set cells   [file join $kit ihp-sg13g2 libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]
set osdi    [file join $kit ihp-sg13g2 libs.tech ngspice osdi]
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

# The run costs about 10 CPU seconds per clock cycle, so the search is driven
# as fast as the logic allows. OSC runs at CLK/2 with its edges on the clock's
# falling edges, so every level is sampled exactly once, and DONE rises after
# 58 OSC periods, near 61 us. Window limits sit 100 ns before a rising clock
# edge, where no node moves.
set clock_period  500e-9
set clock_delay   100e-9
set clock_pulses  136
set rdy_rise      300e-9
set en_rise       600e-9
set osc_period    1e-6
set osc_delay     350e-9
set clocked_from  64e-6
set clocked_to    68e-6
set leakage_from  70e-6
set leakage_to    80e-6
set stop          81e-6
set done_by       [expr {$clocked_from - 2 * $clock_period}]
set expected_code 0
set charge_cap    1e-9

set clock_stop [expr {$clock_delay + $clock_pulses * $clock_period}]
if {$clock_stop <= $clocked_to || $clock_stop >= $leakage_from} {
    die "the clock stops at [expr {$clock_stop * 1e6}] us, outside the gap between the windows"
}

# clock waveform, rising edges at clock_delay + k * clock_period
set slow_from [expr {$clocked_from - 2 * $clock_period}]
set clock_points [list "+ 0 0"]
for {set pulse 0} {$pulse < $clock_pulses} {incr pulse} {
    set rise [expr {$clock_delay + $pulse * $clock_period}]
    set edge [expr {$rise < $slow_from ? 200e-12 : 2e-9}]
    set fall [expr {$rise + $clock_period / 2}]
    lappend clock_points [format "+ %.9e 0 %.9e {vdd} %.9e {vdd} %.9e 0" \
        $rise [expr {$rise + $edge}] $fall [expr {$fall + $edge}]]
}

# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

set handle [open [file join $work .spiceinit] w]
puts $handle "set num_threads=1"
puts $handle "set ng_nomodcheck"
foreach model {psp103 psp103_nqs r3_cmc mosvar} {
    puts $handle "osdi [file join $osdi $model.osdi]"
}
close $handle

set deck [file join $work logic_supply.sp]
set handle [open $deck w]
puts $handle "* synthesised calibration logic, supply current after DONE
.include $header
.include $cells
.include $netlist

.option method=gear reltol=1e-4 klu

* supplies: the logic alone on vdd_logic, bench gates on vdd_bench
vdd_logic vdd    0 {vdd}
vdd_bench vbench 0 {vdd}

* The supply charge is integrated on ccharge (1 V per nC), because under gear
* integration the average of the sampled current is not the charge drawn (3
* percent low on a clocked stretch). The source is zero at the operating
* point, so the integral starts at zero.
bcharge 0 charge i = time > 0 ? -i(vdd_logic) : 0
ccharge charge 0 $charge_cap
rcharge charge 0 1e15

* The clock has 200 ps edges until two cycles before the clocked window and
* 2 ns edges from then on. With 2 ns edges on the clock gate while it is open,
* the kit's PSP model returns NaN at a clock edge every few tens of cycles and
* the run stops with a too small time step.
vclk clk_source 0 pwl(
[join $clock_points \n]
+ )
rclk clk_source clk 1k

* EN and RDY release the reset
ven  en_source  0 pwl(0 0 $en_rise 0 [expr {$en_rise + 2e-9}] {vdd})
ren  en_source  en 1k
vrdy rdy_source 0 pwl(0 0 $rdy_rise 0 [expr {$rdy_rise + 2e-9}] {vdd})
rrdy rdy_source rdy 1k

* comparator stand-in, low while CMP_EN is low
vosc osc_source 0 pulse(0 {vdd} $osc_delay 2n 2n [expr {$osc_period / 2 - 2e-9}] $osc_period)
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
save i(vdd_logic) v(charge) v(done) v(fail) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5)
tran 10n $stop 0 100n
meas tran t_done when v(done)=$threshold rise=1
meas tran done_clocked find v(done) at=$clocked_from
meas tran done_end find v(done) at=$leakage_to
meas tran fail_end find v(fail) at=$leakage_to
meas tran code0_end find v(code0) at=$leakage_to
meas tran code1_end find v(code1) at=$leakage_to
meas tran code2_end find v(code2) at=$leakage_to
meas tran code3_end find v(code3) at=$leakage_to
meas tran code4_end find v(code4) at=$leakage_to
meas tran code5_end find v(code5) at=$leakage_to
meas tran charge_clocked_from find v(charge) at=$clocked_from
meas tran charge_clocked_to find v(charge) at=$clocked_to
meas tran charge_leakage_from find v(charge) at=$leakage_from
meas tran charge_leakage_to find v(charge) at=$leakage_to
meas tran i_leakage_avg avg i(vdd_logic) from=$leakage_from to=$leakage_to
rusage everything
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

set handle [open $log]
set text [read $handle]
close $handle

# ngspice can abort a transient and still exit 0, and a failed measure can
# print a stale or zero value, so the log is searched as well.
if {$status} { die "ngspice failed, see $log" }
foreach pattern {{Timestep too small} {simulation\(s\) aborted} {^Error} {failed!?$}} {
    if {[regexp -line -nocase $pattern $text line]} {
        die "ngspice reported '[string trim $line]', see $log"
    }
}

proc measure {name} {
    global text log
    if {![regexp -line "^$name\\s*=\\s*(\\S+)" $text -> value] || ![string is double -strict $value]} {
        die "measure $name missing in $log"
    }
    return $value
}

# ----------------------------------------------------------------------------
# State reached
# ----------------------------------------------------------------------------

set t_done [measure t_done]
set done [expr {[measure done_clocked] > $threshold && [measure done_end] > $threshold}]
set fail [expr {[measure fail_end] > $threshold}]
set code 0
for {set bit 0} {$bit < 6} {incr bit} {
    if {[measure code${bit}_end] > $threshold} { incr code [expr {1 << $bit}] }
}

puts "logic_done = $done"
puts "logic_fail = $fail"
puts "logic_code = $code"
puts [format "logic_done_us = %.2f" [expr {$t_done * 1e6}]]

if {!$done} { die "DONE is not high through the current windows" }
if {$t_done > $done_by} {
    die [format "DONE rose at %.2f us, after %.2f us" [expr {$t_done * 1e6}] [expr {$done_by * 1e6}]]
}
if {$fail} { die "FAIL is set, so the search did not run to its end" }
if {$code != $expected_code} { die "the search ended on code $code, not $expected_code" }

# ----------------------------------------------------------------------------
# Currents
# ----------------------------------------------------------------------------

set clocked [expr {$charge_cap * ([measure charge_clocked_to] - [measure charge_clocked_from])
                   / ($clocked_to - $clocked_from)}]
set leakage [expr {$charge_cap * ([measure charge_leakage_to] - [measure charge_leakage_from])
                   / ($leakage_to - $leakage_from)}]

# the leakage current is steady, so its plain average checks the integrator
set leakage_average [expr {-[measure i_leakage_avg]}]
if {abs($leakage - $leakage_average) > 0.02 * abs($leakage_average) + 0.1e-9} {
    die [format "integrated leakage %.3f nA disagrees with its average %.3f nA" \
        [expr {$leakage * 1e9}] [expr {$leakage_average * 1e9}]]
}

puts [format "logic_clocked_na = %.2f" [expr {$clocked * 1e9}]]
puts [format "logic_leakage_na = %.2f" [expr {$leakage * 1e9}]]
puts [format "logic_run_s = %.0f" $seconds]
