#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# logic_supply.tcl    supply current of the synthesised logic on kit cells
# ----------------------------------------------------------------------------
#
# Usage: tclsh scripts/logic_supply.tcl corner_header cell_netlist work_folder ?logic_folder?
#        (cell_netlist holds logic_power, logic_folder holds neeso_cal_syn.v
#        and .spice, default build/logic)

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts logic_build.tcl]

proc die {message} {
    puts stderr "logic_supply: $message"
    exit 1
}

if {[llength $argv] < 3} { die "usage: logic_supply.tcl corner_header cell_netlist work_folder ?logic_folder?" }

set header  [file normalize [lindex $argv 0]]
set power   [file normalize [lindex $argv 1]]
set work    [file normalize [lindex $argv 2]]
set logic   [expr {[llength $argv] > 3 ? [file normalize [lindex $argv 3]] : [file join $root build logic]}]
set kit     [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}]
set cells   [file join $kit ihp-sg13g2 libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]
set osdi    [file join $kit ihp-sg13g2 libs.tech ngspice osdi]
set verilog [file join $logic neeso_cal_syn.v]
set netlist [file join $logic neeso_cal_syn.spice]

foreach path [list $header $power $cells $verilog $netlist] {
    if {![file readable $path]} { die "cannot read $path" }
}
foreach tool {ngspice iverilog vvp} {
    if {[auto_execok $tool] eq ""} { die "$tool not found" }
}
file mkdir $work

set handle [open $header]
set header_text [read $handle]
close $handle
if {![regexp -line {^\.param\s+vdd\s*=\s*([0-9.eE+-]+)} $header_text -> vdd]} {
    die "no .param vdd in $header"
}
set threshold [expr {$vdd / 2.0}]

set handle [open $power]
set power_text [read $handle]
close $handle
if {![regexp -line -nocase {^\.subckt\s+logic_power\s} $power_text]} {
    die "no logic_power in $power"
}

# ----------------------------------------------------------------------------
# Stimulus
# ----------------------------------------------------------------------------

# The search is driven as fast as the logic allows: OSC runs at CLK/2 with its
# edges on the clock's falling edges, so every level is sampled exactly once,
# and DONE rises after 58 OSC periods, about 60 us after EN. CLK rises at
# clock_delay + k * clock_period. The state is sampled at k * clock_period,
# 100 ns before a rising edge, where no node moves.
set clock_period    500e-9
set clock_delay     100e-9
set rdy_rise        300e-9
set en_rise         600e-9
set osc_period      1e-6
set osc_delay       350e-9
set expected_code   0
set reset_code      32
set search_limit    400

# transistor cycles before DONE, the windows, and the restart
set lead_cycles     4
set clocked_cycles  8
set leakage_time    10e-6
set decay_time      2e-6
set disabled_cycles 8
set ready_delay     2e-6
set restart_cycles  6

# largest gated clock swing that counts as still, and largest move of VDDL
# over the disabled window
set still_swing     [expr {0.1 * $vdd}]
set rail_settled    5e-3

set charge_cap      1e-9
set options         "method=gear reltol=1e-4 klu rshunt=1e18"
set slow_edge       2e-9
set fast_edge       200e-12

# ----------------------------------------------------------------------------
# Search on the gate-level netlist
# ----------------------------------------------------------------------------

# The synthesised netlist runs the whole search in Icarus on the kit's cell
# models, and the state of every flip-flop is printed at each sample time.
# The transistor run then starts from the state a few cycles before DONE, so
# that the 120 search cycles are not spent on transistors.

set handle [open $verilog]
set verilog_text [read $handle]
close $handle
set flops [regexp -all -inline {sg13g2_dfrbpq_1\s+(\S+)\s*\(} $verilog_text]
set flops [lmap {match name} $flops {set name}]
if {[llength $flops] == 0} { die "no flip-flops in $verilog" }

proc verilog_name {name} {
    return [expr {[regexp {^[A-Za-z_][A-Za-z0-9_$]*$} $name] ? $name : "$name "}]
}

set bench [file join $work neeso_cal_supply_tb.sv]
set handle [open $bench w]
puts $handle "`timescale 1ns / 1ps
module neeso_cal_supply_tb;
    logic       clk     = 1'b0;
    logic       en      = 1'b0;
    logic       rdy     = 1'b0;
    logic       osc_raw = 1'b0;
    logic \[5:0\] code;
    logic       done;
    logic       fail;
    logic       cmp_en;
    wire        osc = osc_raw & cmp_en;
    int         sample = 0;

    neeso_cal dut (.clk(clk), .en(en), .rdy(rdy), .osc(osc), .code(code),
                   .done(done), .fail(fail), .cmp_en(cmp_en));

    initial begin
        #[expr {$clock_delay * 1e9}];
        forever begin clk = 1'b1; #[expr {$clock_period * 0.5e9}]; clk = 1'b0; #[expr {$clock_period * 0.5e9}]; end
    end
    initial begin #[expr {$rdy_rise * 1e9}]; rdy = 1'b1; end
    initial begin #[expr {$en_rise * 1e9}]; en = 1'b1; end
    initial begin
        #[expr {$osc_delay * 1e9}];
        forever begin osc_raw = 1'b1; #[expr {$osc_period * 0.5e9}]; osc_raw = 1'b0; #[expr {$osc_period * 0.5e9}]; end
    end

    initial forever begin
        \$display(\"sample %0d %b %b %b %b [join [lrepeat [llength $flops] %b] {}]\", sample, done, fail, code,
            cmp_en[join [lmap flop $flops {format ", dut.%s.Q" [verilog_name $flop]}] {}]);
        if (done === 1'b1 || sample == $search_limit) \$finish;
        sample++;
        #[expr {$clock_period * 1e9}];
    end
endmodule"
close $handle

set models [file join $work cell_models.v]
cell_models $verilog $models
set image [file join $work gate_level.vvp]
if {[catch {exec iverilog -g2012 -o $image -s neeso_cal_supply_tb $bench $verilog $models 2>@1} message]} {
    die "gate-level compile failed: $message"
}
if {[catch {exec vvp -n $image} gate_log]} {
    die "gate-level run failed: $gate_log"
}
set handle [open [file join $work gate_level.log] w]
puts $handle $gate_log
close $handle

# state by sample: done, fail, code, cmp_en and the flip-flops in order
set states [dict create]
foreach line [split $gate_log \n] {
    if {[regexp {^sample (\d+) (\S+) (\S+) (\S+) (\S+) (\S+)$} $line -> sample done fail code cmp_en bits]} {
        dict set states $sample [list $done $fail $code $cmp_en $bits]
    }
}
set done_sample ""
dict for {sample state} $states {
    if {[lindex $state 0] eq "1"} { set done_sample $sample; break }
}
if {$done_sample eq ""} { die "the gate-level search reached no DONE in $search_limit cycles" }
lassign [dict get $states $done_sample] - fail code_bits
if {$fail ne "0" || ![regexp {^[01]{6}$} $code_bits] || [scan $code_bits %b] != $expected_code} {
    die "the gate-level search ended with FAIL $fail and code $code_bits, not $expected_code"
}

# The start sample is even, so OSC starts low as at time zero.
set start_sample [expr {($done_sample - $lead_cycles - 1) & ~1}]
if {$start_sample < 2 || ![dict exists $states $start_sample]} {
    die "no sample $lead_cycles cycles before DONE"
}
set start_bits [lindex [dict get $states $start_sample] 4]
if {![regexp "^\[01\]{[llength $flops]}\$" $start_bits]} {
    die "the gate-level state at sample $start_sample is not known: $start_bits"
}
puts [format "logic_gate_level_done_us = %.2f" \
    [expr {($clock_delay + ($done_sample - 1) * $clock_period) * 1e6}]]

# ----------------------------------------------------------------------------
# Schedule of the transistor run
# ----------------------------------------------------------------------------

# Times count from the start sample. DONE is expected at rising edge
# done_edge. The gate is closed from the edge after it until the restart, so
# the edges are 2 ns in between; with 2 ns edges on the open gate, the kit's
# PSP model returns NaN at a clock edge every few tens of cycles and the run
# stops with a too small time step.
#
# The disabled window must start after VDDL has decayed, because until then
# the header sees less than VDD across it and leaks less. The power cell
# empties the rail within 50 ns, and the window waits decay_time with CLK
# stopped. The run fails if VDDL still moves in the window. EN then rises with
# RDY low, as BRDY stays low for about 16 us, so the rail comes up in reset,
# and the release is checked.
set done_edge      [expr {$done_sample - 1 - $start_sample}]
set done_expected  [expr {$clock_delay + $done_edge * $clock_period}]
set search_from    $clock_period
set search_to      [expr {$done_edge * $clock_period}]
set clocked_from   [expr {($done_edge + 3) * $clock_period}]
set clocked_to     [expr {$clocked_from + $clocked_cycles * $clock_period}]
set clock_stop     [expr {$clocked_to + $clock_period}]
set leakage_from   [expr {$clock_stop + 1e-6}]
set leakage_to     [expr {$leakage_from + $leakage_time}]
set enable_fall    [expr {$leakage_to + 200e-9}]
set clock_restart  [expr {$leakage_to + $decay_time}]
set disabled_from  [expr {$clock_restart + 2 * $clock_period}]
set disabled_to    [expr {$disabled_from + $disabled_cycles * $clock_period}]
set enable_rise    [expr {$disabled_to + 200e-9}]
set ready_rise     [expr {$enable_rise + $ready_delay}]
set held_at        [expr {$ready_rise - 100e-9}]
set released_at    [expr {$ready_rise + $restart_cycles * $clock_period}]
set stop           [expr {$released_at + 100e-9}]

set clock_points [list "+ 0 0"]
for {set pulse 0} {$clock_delay + $pulse * $clock_period < $stop} {incr pulse} {
    set rise [expr {$clock_delay + $pulse * $clock_period}]
    if {$rise > $clock_stop && $rise < $clock_restart} continue
    set edge [expr {$pulse <= $done_edge || $rise > $enable_rise ? $fast_edge : $slow_edge}]
    set fall [expr {$rise + $clock_period / 2}]
    lappend clock_points [format "+ %.9e 0 %.9e {vdd} %.9e {vdd} %.9e 0" \
        $rise [expr {$rise + $edge}] $fall [expr {$fall + $edge}]]
}

# Each flip-flop's slave latch (net5 = Q, net2 = not Q) takes the gate-level
# state. CLK is low at the start, so the master latches follow their inputs.
set initial_conditions {}
foreach flop $flops bit [split $start_bits {}] {
    set instance xlogic.x[string map {[ _ ] "" . _ $ _} [string trimleft $flop \\]]
    lappend initial_conditions [format ".ic v(%s.net5)=%s v(%s.net2)=%s" \
        $instance [expr {$bit ? "{vdd}" : 0}] $instance [expr {$bit ? 0 : "{vdd}"}]]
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
puts $handle "* synthesised calibration logic, supply current after DONE and disabled
.include $header
.include $cells
.include $power
.include $netlist

* The project's rshunt of 1e12 ohm added 2.7 nA to every window at tt, 1.2 pA
* at each node held at VDD. The logic has no floating node, so the shunt is
* made negligible here.
.option $options

* supplies: the logic through its power cell on vdd_logic, bench gates on
* vdd_bench
vdd_logic vdd    0 {vdd}
vdd_bench vbench 0 {vdd}

* The supply charge is integrated on ccharge (1 V per nC), because under gear
* integration the average of the sampled current is not the charge drawn (3
* percent low on a clocked stretch). The source is zero at the operating
* point, so the integral starts at zero.
bcharge 0 charge i = time > 0 ? -i(vdd_logic) : 0
ccharge charge 0 $charge_cap
rcharge charge 0 1e15

* clock: 200 ps edges while the gate is open, 2 ns edges once it is closed
vclk clk_source 0 pwl(
[join $clock_points \n]
+ )
rclk clk_source clk 1k

* EN and RDY high from the start sample, low for the disabled window, then
* EN ahead of RDY. Their edges are fast too, because a 2 ns fall of EN stopped
* the run as the clock edges did.
ven  en_source  0 pwl(0 {vdd} $enable_fall {vdd} [expr {$enable_fall + $fast_edge}] 0
+ $enable_rise 0 [expr {$enable_rise + $fast_edge}] {vdd})
ren  en_source  en 1k
vrdy rdy_source 0 pwl(0 {vdd} $enable_fall {vdd} [expr {$enable_fall + $fast_edge}] 0
+ $ready_rise 0 [expr {$ready_rise + $fast_edge}] {vdd})
rrdy rdy_source rdy 1k

* comparator stand-in, low while CMP_EN is low
vosc osc_source 0 pulse(0 {vdd} $osc_delay 2n 2n [expr {$osc_period / 2 - 2e-9}] $osc_period)
rosc osc_source osc_raw 1k
xosc osc osc_raw cmp_en vbench 0 sg13g2_and2_1

xlogic clk en rdy osc code0_l code1_l code2_l code3_l code4_l code5_l done_l fail_l cmp_en_l
+ vddl 0 neeso_cal_syn
xpower en vddl code0_l code1_l code2_l code3_l code4_l code5_l done_l fail_l cmp_en_l
+ code0 code1 code2 code3 code4 code5 done fail cmp_en vdd 0 logic_power

* pin loads
ccode0 code0 0 5f
ccode1 code1 0 5f
ccode2 code2 0 5f
ccode3 code3 0 5f
ccode4 code4 0 5f
ccode5 code5 0 5f
cdone  done  0 5f
cfail  fail  0 5f

* gate-level state at [format %.1f [expr {$start_sample * $clock_period * 1e6}]] us of the search
[join $initial_conditions \n]

* The header is on at the start. Without this the operating point failed
* gmin stepping in a trial with a 4 um header.
.ic v(vddl)={vdd}

.control
save i(vdd_logic) v(charge) v(done) v(fail) v(cmp_en) v(xlogic.gclk) v(vddl)
+ v(code0) v(code1) v(code2) v(code3) v(code4) v(code5)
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
meas tran gclk_clocked_min min v(xlogic.gclk) from=$clocked_from to=$clocked_to
meas tran gclk_clocked_pp pp v(xlogic.gclk) from=$clocked_from to=$clocked_to
meas tran gclk_disabled_pp pp v(xlogic.gclk) from=$disabled_from to=$disabled_to
meas tran vddl_open_min min v(vddl) from=$clock_delay to=$clocked_from
meas tran vddl_disabled_from find v(vddl) at=$disabled_from
meas tran vddl_disabled_to find v(vddl) at=$disabled_to
meas tran done_disabled find v(done) at=$disabled_to
meas tran fail_disabled find v(fail) at=$disabled_to
meas tran cmp_en_disabled find v(cmp_en) at=$disabled_to
meas tran code0_disabled find v(code0) at=$disabled_to
meas tran code1_disabled find v(code1) at=$disabled_to
meas tran code2_disabled find v(code2) at=$disabled_to
meas tran code3_disabled find v(code3) at=$disabled_to
meas tran code4_disabled find v(code4) at=$disabled_to
meas tran code5_disabled find v(code5) at=$disabled_to
[join [lmap {name time} [list held $held_at released $released_at] {
    join [lmap signal {done fail cmp_en code0 code1 code2 code3 code4 code5} {
        format "meas tran %s_%s find v(%s) at=%s" $signal $name $signal $time
    }] \n
}] \n]
meas tran charge_search_from find v(charge) at=$search_from
meas tran charge_search_to find v(charge) at=$search_to
meas tran charge_clocked_from find v(charge) at=$clocked_from
meas tran charge_clocked_to find v(charge) at=$clocked_to
meas tran charge_leakage_from find v(charge) at=$leakage_from
meas tran charge_leakage_to find v(charge) at=$leakage_to
meas tran charge_disabled_from find v(charge) at=$disabled_from
meas tran charge_disabled_to find v(charge) at=$disabled_to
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

proc code_at {suffix} {
    global threshold
    set code 0
    for {set bit 0} {$bit < 6} {incr bit} {
        if {[measure code${bit}_$suffix] > $threshold} { incr code [expr {1 << $bit}] }
    }
    return $code
}

# ----------------------------------------------------------------------------
# State reached
# ----------------------------------------------------------------------------

# after DONE: the search ended as at gate level and the gated clock rests high
set t_done [measure t_done]
set done [expr {[measure done_clocked] > $threshold && [measure done_end] > $threshold}]
set fail [expr {[measure fail_end] > $threshold}]
set code [code_at end]

puts "logic_done = $done"
puts "logic_fail = $fail"
puts "logic_code = $code"
puts [format "logic_done_us = %.2f" [expr {($start_sample * $clock_period + $t_done) * 1e6}]]
puts [format "logic_gclk_clocked_min_v = %.3f" [measure gclk_clocked_min]]
puts [format "logic_gclk_clocked_pp_v = %.4f" [measure gclk_clocked_pp]]
puts [format "logic_rail_open_min_v = %.3f" [measure vddl_open_min]]

if {!$done} { die "DONE is not high through the current windows" }
if {abs($t_done - $done_expected) > 50e-9} {
    die [format "DONE rose at %.3f us of the transistor run, not at %.3f us as at gate level" \
        [expr {$t_done * 1e6}] [expr {$done_expected * 1e6}]]
}
if {$fail} { die "FAIL is set, so the search did not run to its end" }
if {$code != $expected_code} { die "the search ended on code $code, not $expected_code" }
if {[measure gclk_clocked_min] < $threshold || [measure gclk_clocked_pp] > $still_swing} {
    die "the gated clock moves after DONE"
}

# disabled: rail decayed, outputs isolated low and the gated clock still
set rail_from [measure vddl_disabled_from]
set rail_to   [measure vddl_disabled_to]
set disabled_isolated [expr {[measure done_disabled] < $threshold && [measure fail_disabled] < $threshold
                             && [measure cmp_en_disabled] < $threshold && [code_at disabled] == 0}]
puts "logic_disabled_isolated = $disabled_isolated"
puts [format "logic_rail_disabled_mv = %.2f" [expr {$rail_to * 1e3}]]
puts [format "logic_gclk_disabled_pp_v = %.4f" [measure gclk_disabled_pp]]
if {!$disabled_isolated} { die "the outputs are not all low with EN and RDY low" }
if {abs($rail_to - $rail_from) > $rail_settled} {
    die [format "VDDL still moves by %.1f mV over the disabled window" [expr {($rail_to - $rail_from) * 1e3}]]
}
if {[measure gclk_disabled_pp] > $still_swing} { die "the gated clock moves with EN and RDY low" }

# restart: the rail comes up in reset under RDY low, then the reset is released
set restart_held [expr {[measure done_held] < $threshold && [measure fail_held] < $threshold
                        && [measure cmp_en_held] < $threshold && [code_at held] == $reset_code}]
set restart_released [expr {[measure done_released] < $threshold && [measure fail_released] < $threshold
                            && [measure cmp_en_released] > $threshold && [code_at released] == $reset_code}]
puts "logic_restart_held = $restart_held"
puts "logic_restart_released = $restart_released"
if {!$restart_held} { die "the logic is not in reset after its rail came up with RDY low" }
if {!$restart_released} { die "the logic did not start the search after RDY rose" }

# ----------------------------------------------------------------------------
# Currents
# ----------------------------------------------------------------------------

proc window_current {name from to} {
    global charge_cap
    return [expr {$charge_cap * ([measure charge_${name}_to] - [measure charge_${name}_from]) / ($to - $from)}]
}

set search   [window_current search $search_from $search_to]
set clocked  [window_current clocked $clocked_from $clocked_to]
set leakage  [window_current leakage $leakage_from $leakage_to]
set disabled [window_current disabled $disabled_from $disabled_to]

# the leakage current is steady, so its plain average checks the integrator
set leakage_average [expr {-[measure i_leakage_avg]}]
if {abs($leakage - $leakage_average) > 0.02 * abs($leakage_average) + 0.1e-9} {
    die [format "integrated leakage %.3f nA disagrees with its average %.3f nA" \
        [expr {$leakage * 1e9}] [expr {$leakage_average * 1e9}]]
}

puts [format "logic_search_na = %.2f" [expr {$search * 1e9}]]
puts [format "logic_clocked_na = %.2f" [expr {$clocked * 1e9}]]
puts [format "logic_leakage_na = %.2f" [expr {$leakage * 1e9}]]
puts [format "logic_disabled_na = %.2f" [expr {$disabled * 1e9}]]
puts [format "logic_run_s = %.0f" $seconds]
