# ----------------------------------------------------------------------------
# constraint.sdc    timing constraints of the calibration logic
# ----------------------------------------------------------------------------

set period 500.0

# ----------------------------------------------------------------------------
# Clocks
# ----------------------------------------------------------------------------

create_clock -name clk -period $period [get_ports clk]

# The OR gate's output carries a combinational clock of its own, the master
# of every register, so that the latency is taken through the gate's clock
# pin alone and never through the DONE register behind its enable.
create_generated_clock -name gclk -combinational -divide_by 1 \
    -source [get_ports clk] [get_pins clock_gate/X]

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# ----------------------------------------------------------------------------
# On-chip variation
# ----------------------------------------------------------------------------

set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------

set asynchronous [get_ports {osc en rdy}]

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load         0.010 [all_outputs]
set_max_fanout   8     [current_design]

# OSC enters a two-stage synchroniser, and EN and RDY are the asynchronous
# reset and the clock gate's enable. Their paths are bounded to 5 ns from the
# pin, which leaves the synchroniser nearly a whole period to settle, and
# they have no hold check.
set_input_delay 0.0 -clock clk $asynchronous
set_max_delay   5.0 -ignore_clock_latency -from $asynchronous
set_false_path  -hold -from $asynchronous

# CODE, DONE, FAIL and CMP_EN feed the DAC, the comparator and the status
# pins, none of which samples them on CLK. Half a period is left to them.
set_output_delay [expr {$period / 2}] -max -clock clk [all_outputs]
set_output_delay 0.0                  -min -clock clk [all_outputs]
