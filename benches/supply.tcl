#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# supply.tcl    supply current after DONE, core plus stopped logic
# ----------------------------------------------------------------------------

# code that calibration ends on at tt
set calibrated_code 32

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts measure.tcl]
namespace import ::neeso::measure::*

proc die {message} {
    puts stderr "supply: $message"
    exit 1
}

foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST} {
    if {![info exists env($name)] || $env($name) eq ""} { die "$name is not set" }
}
set work    [file normalize $env(SIGNOFF_DIR)]
set header  [file normalize $env(SIGNOFF_HEADER)]
set netlist [file normalize $env(SIGNOFF_NETLIST)]
set core    [file join $root top neeso_core.spice]
set kit     [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}]
set osdi    [file join $kit ihp-sg13g2 libs.tech ngspice osdi]
set tclsh   [info nameofexecutable]

foreach path [list $header $netlist $core] {
    if {![file readable $path]} { die "cannot read $path" }
}
foreach tool {ngspice yosys} {
    if {[auto_execok $tool] eq ""} { die "$tool not found" }
}

# The core's blocks must come from the bench's own netlist, so that a drawn
# block is simulated as extracted. A block missing there is not in the
# bench's cell list.
set handle [open $netlist]
set netlist_text [read $handle]
close $handle
foreach cell {vdta dac bias kick comparator cap_c1 cap_c2} {
    if {![regexp -line -nocase "^\\.subckt\\s+$cell\\s" $netlist_text]} {
        die "cell $cell is not in $netlist, so it is missing from the bench's cell list"
    }
}

proc check_log {log} {
    set handle [open $log]
    set text [read $handle]
    close $handle
    foreach pattern {{Timestep too small} {simulation\(s\) aborted} {^Error} {failed!?$}} {
        if {[regexp -line -nocase $pattern $text line]} {
            die "ngspice reported '[string trim $line]', see $log"
        }
    }
}

# ----------------------------------------------------------------------------
# Logic synthesis
# ----------------------------------------------------------------------------

set logic [file join $work logic]
file mkdir $logic
if {[catch {exec yosys -c [file join $root syn synth.tcl] -- $logic >& [file join $logic yosys.log]}]} {
    die "synthesis failed, see [file join $logic yosys.log]"
}
if {[catch {exec $tclsh [file join $root syn netlist_spice.tcl] \
        [file join $logic neeso_cal_syn.v] [file join $logic neeso_cal_syn.spice] 2>@1} message]} {
    die "netlist conversion failed: $message"
}

# ----------------------------------------------------------------------------
# Analog core after DONE
# ----------------------------------------------------------------------------

set stop   600e-6
set cycles 16

set handle [open [file join $work .spiceinit] w]
puts $handle "set num_threads=1"
puts $handle "set ng_nomodcheck"
foreach model {psp103 psp103_nqs r3_cmc mosvar} {
    puts $handle "osdi [file join $osdi $model.osdi]"
}
close $handle

set code_lines {}
for {set bit 0} {$bit < 6} {incr bit} {
    set level [expr {($calibrated_code >> $bit) & 1 ? "hi" : "0"}]
    lappend code_lines "rcode$bit code$bit $level 1k"
}

set deck [file join $work supply_analog.sp]
set handle [open $deck w]
puts $handle "NEESO core supply current at code $calibrated_code, comparator off
.include $header
.include $netlist
.include $core
.option method=gear reltol=1e-4

* supply and enable
vdd   vdd   0 {vdd}
ven   en_in 0 pwl(0 0 10u 0 10.002u {vdd})
ren   en_in en 1k

* reference current, 50 nA with 100 Mohm source resistance
iref  0 iref 50n
rref  iref 0 100meg

* calibrated code and a disabled comparator, as the logic leaves them
vhi   hi 0 {vdd}
[join $code_lines \n]
rcmp  cmp_en 0 1k

xcore vdd 0 en iref out code0 code1 code2 code3 code4 code5 cmp_en cmp_out brdy
+ neeso_core
cl    out 0 2p
ccmp  cmp_out 0 5f
cbrdy brdy 0 5f

.control
save time v(out) i(vdd)
tran 0.2u $stop 0 0.5u
write supply_analog.raw
rusage everything
.endc
.end"
close $handle

set log [file join $work supply_analog.log]
set start [clock milliseconds]
cd $work
if {[catch {exec ngspice -b $deck >& $log}]} { die "ngspice failed, see $log" }
set analog_seconds [expr {([clock milliseconds] - $start) / 1000.0}]
check_log $log

if {[catch {
    set raw  [read_raw [file join $work supply_analog.raw]]
    set time [vector $raw time]
    set out  [vector $raw v(out)]
    set idd  [vector $raw i(vdd)]
    if {[lindex $time end] < 0.999 * $stop} {
        error "the run ends at [lindex $time end] s, not $stop s"
    }

    # last 16 whole periods, between rising crossings of their mean
    set period [expr {1.0 / [dict get [frequency $time $out [expr {$stop - 150e-6}] 4] freq]}]
    set settled [frequency $time $out [expr {$stop - ($cycles + 1.5) * $period}] $cycles]
    set from [dict get $settled start]
    set to   [dict get $settled stop]
    lassign [window $time $idd $from $to] window_times window_currents
    set analog [expr {-[level_at $window_times $window_currents]}]
    set amplitude [amplitude $time $out $from $to]

    # both halves of the window must agree, or the core has not settled
    set middle [expr {($from + $to) / 2.0}]
    lassign [window $time $idd $from $middle] first_times first_currents
    lassign [window $time $idd $middle $to] second_times second_currents
    set drift [expr {abs([level_at $first_times $first_currents]
                         - [level_at $second_times $second_currents]) / $analog}]
} message]} {
    die "analog measurement failed: $message"
}
if {$amplitude < 0.030} {
    die [format "the core does not oscillate (%.1f mV peak)" [expr {$amplitude * 1e3}]]
}
if {$drift > 0.01} {
    die [format "the core current still moves by %.2f percent over the window" [expr {$drift * 100}]]
}

puts [format "analog_freq_khz = %.3f" [expr {[dict get $settled freq] / 1e3}]]
puts [format "analog_amp_mv = %.1f" [expr {$amplitude * 1e3}]]
puts [format "analog_window_us = %.1f" [expr {$from * 1e6}]]
puts [format "analog_idd_ua = %.4f" [expr {$analog * 1e6}]]
puts [format "analog_run_s = %.0f" $analog_seconds]

# ----------------------------------------------------------------------------
# Stopped logic on the kit's transistor cells
# ----------------------------------------------------------------------------

if {[catch {exec $tclsh [file join $root scripts logic_supply.tcl] \
        $header [file join $work logic_supply] $logic 2>@1} output]} {
    die "logic run failed: $output"
}
set figures [dict create]
foreach line [split [string trim $output] \n] {
    if {![regexp {^(\w+) = (\S+)$} $line -> name value] || ![string is double -strict $value]} {
        die "unreadable line from logic_supply.tcl: $line"
    }
    dict set figures $name $value
    puts $line
}
foreach name {logic_clocked_na logic_leakage_na} {
    if {![dict exists $figures $name]} { die "logic_supply.tcl printed no $name" }
}

# ----------------------------------------------------------------------------
# Total
# ----------------------------------------------------------------------------

set total [expr {$analog * 1e6 + [dict get $figures logic_clocked_na] * 1e-3}]
puts [format "idd_ua = %.4f" $total]
