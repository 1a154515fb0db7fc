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

# The run starts disabled, EN and RDY low with CLK running, for the disabled
# window. The search is then driven as fast as the logic allows: OSC runs at
# CLK/2 with its edges on the clock's falling edges, so every level is
# sampled exactly once, and DONE rises after 58 OSC periods, about 60 us after
# EN. Window limits sit 100 ns before a rising clock edge, where no node moves.
set clock_period  500e-9
set clock_delay   100e-9
set clock_pulses  146
set disabled_from 1e-6
set disabled_to   5e-6
set rdy_rise      5.2e-6
set en_rise       5.45e-6
set osc_period    1e-6
set osc_delay     350e-9
set clocked_from  69e-6
set clocked_to    73e-6
set leakage_from  75e-6
set leakage_to    85e-6
set stop          86e-6
set done_by       [expr {$clocked_from - 2 * $clock_period}]
set expected_code 0
set reset_code    32
set charge_cap    1e-9
set options       "method=gear reltol=1e-4 klu"
set slow_edge     2e-9
set fast_edge     200e-12

set clock_stop [expr {$clock_delay + $clock_pulses * $clock_period}]
if {$clock_stop <= $clocked_to || $clock_stop >= $leakage_from} {
    die "the clock stops at [expr {$clock_stop * 1e6}] us, outside the gap between the windows"
}

# Rising edges at clock_delay + k * clock_period. Edges are 2 ns while the
# gate is closed, in the disabled window and from two cycles before the
# clocked window, and 200 ps in between.
set fast_from [expr {$disabled_to}]
set slow_from [expr {$clocked_from - 2 * $clock_period}]
set clock_points [list "+ 0 0"]
for {set pulse 0} {$pulse < $clock_pulses} {incr pulse} {
    set rise [expr {$clock_delay + $pulse * $clock_period}]
    set edge [expr {$rise > $fast_from && $rise < $slow_from ? $fast_edge : $slow_edge}]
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
puts $handle "* synthesised calibration logic, supply current disabled and after DONE
.include $header
.include $cells
.include $netlist

.option $options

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

* The clock has 200 ps edges while the gate is open in the search and 2 ns
* edges while it is closed. With 2 ns edges on the clock gate while it is
* open, the kit's PSP model returns NaN at a clock edge every few tens of
* cycles and the run stops with a too small time step.
vclk clk_source 0 pwl(
[join $clock_points \n]
+ )
rclk clk_source clk 1k

* EN and RDY low for the disabled window, then release the reset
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
save i(vdd_logic) v(charge) v(done) v(fail) v(cmp_en) v(xlogic.gclk)
+ v(code0) v(code1) v(code2) v(code3) v(code4) v(code5)
tran 10n $stop 0 100n
meas tran gclk_disabled_max max v(xlogic.gclk) from=$disabled_from to=$disabled_to
meas tran gclk_clocked_max max v(xlogic.gclk) from=$clocked_from to=$clocked_to
meas tran done_disabled find v(done) at=$disabled_to
meas tran fail_disabled find v(fail) at=$disabled_to
meas tran cmp_en_disabled find v(cmp_en) at=$disabled_to
meas tran code0_disabled find v(code0) at=$disabled_to
meas tran code1_disabled find v(code1) at=$disabled_to
meas tran code2_disabled find v(code2) at=$disabled_to
meas tran code3_disabled find v(code3) at=$disabled_to
meas tran code4_disabled find v(code4) at=$disabled_to
meas tran code5_disabled find v(code5) at=$disabled_to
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
meas tran charge_disabled_from find v(charge) at=$disabled_from
meas tran charge_disabled_to find v(charge) at=$disabled_to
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

proc code_at {suffix} {
    global threshold
    set code 0
    for {set bit 0} {$bit < 6} {incr bit} {
        if {[measure code${bit}_$suffix] > $threshold} { incr code [expr {1 << $bit}] }
    }
    return $code
}

# disabled: held in reset with the gated clock still
set disabled_held [expr {[measure done_disabled] < $threshold && [measure fail_disabled] < $threshold
                         && [measure cmp_en_disabled] < $threshold && [code_at disabled] == $reset_code}]
puts "logic_disabled_held = $disabled_held"
puts [format "logic_gclk_disabled_max_v = %.3f" [measure gclk_disabled_max]]
if {!$disabled_held} { die "the logic is not held in reset with EN and RDY low" }
if {[measure gclk_disabled_max] > $threshold} { die "the gated clock runs with EN and RDY low" }

# after DONE: the search ended and the gated clock is still
set t_done [measure t_done]
set done [expr {[measure done_clocked] > $threshold && [measure done_end] > $threshold}]
set fail [expr {[measure fail_end] > $threshold}]
set code [code_at end]

puts "logic_done = $done"
puts "logic_fail = $fail"
puts "logic_code = $code"
puts [format "logic_done_us = %.2f" [expr {$t_done * 1e6}]]
puts [format "logic_gclk_clocked_max_v = %.3f" [measure gclk_clocked_max]]

if {!$done} { die "DONE is not high through the current windows" }
if {$t_done > $done_by} {
    die [format "DONE rose at %.2f us, after %.2f us" [expr {$t_done * 1e6}] [expr {$done_by * 1e6}]]
}
if {$fail} { die "FAIL is set, so the search did not run to its end" }
if {$code != $expected_code} { die "the search ended on code $code, not $expected_code" }
if {[measure gclk_clocked_max] > $threshold} { die "the gated clock runs after DONE" }

# ----------------------------------------------------------------------------
# Currents
# ----------------------------------------------------------------------------

set disabled [expr {$charge_cap * ([measure charge_disabled_to] - [measure charge_disabled_from])
                    / ($disabled_to - $disabled_from)}]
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

puts [format "logic_disabled_na = %.2f" [expr {$disabled * 1e9}]]
puts [format "logic_clocked_na = %.2f" [expr {$clocked * 1e9}]]
puts [format "logic_leakage_na = %.2f" [expr {$leakage * 1e9}]]
puts [format "logic_run_s = %.0f" $seconds]
