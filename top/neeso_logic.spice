* ----------------------------------------------------------------------------
* neeso_logic.spice    calibration logic co-simulated in Icarus
* ----------------------------------------------------------------------------
*
* The calling deck must include the kit's standard-cell netlist and define the
* co-simulation model, because only the deck knows where the project is:
*   .model neeso_cal_cosim d_cosim simulation="ivlng" delay=250p
*   + sim_args=["$ROOT/build/logic/neeso_cal.vvp"]
* The delay of 250 ps stands for the clock gate and the flip-flop clock-to-Q.
* The logic itself runs in Icarus, so its rail VDDL carries only the header
* and a wire-load estimate. While EN is low the power cell holds every output
* low.

.subckt neeso_logic CLK EN RDY OSC CMP_EN DONE FAIL CODE0 CODE1 CODE2 CODE3 CODE4 CODE5
+ VDD VSS

* ----------------------------------------------------------------------------
* Input gates
* ----------------------------------------------------------------------------

* CLK reaches only the clock gate, so its load is the pin capacitance alone.
* A transistor buffer here tripled the run time, because its fast internal
* edges at 4 MHz set the time step. The slow inputs keep real inverters,
* which restore their polarity in the bridges.
cin_clk  CLK      VSS  2.3f                    ; sg13g2_or2_1 B pin, typical Liberty
xin_en   en_bar   EN   VDD VSS sg13g2_inv_1    ; real gate load on EN
xin_rdy  rdy_bar  RDY  VDD VSS sg13g2_inv_1    ; real gate load on BRDY
xin_osc  osc_bar  OSC  VDD VSS sg13g2_inv_1    ; real gate load on the comparator output

* ----------------------------------------------------------------------------
* Bridges and logic
* ----------------------------------------------------------------------------

* One threshold at mid-supply keeps X off the Icarus inputs. The 100 ps delay
* stands for the input stage of the first cell behind each pin.
ain [CLK en_bar rdy_bar osc_bar] [clk_d ~en_d ~rdy_d ~osc_d] neeso_logic_in
.model neeso_logic_in adc_bridge in_low={vdd/2} in_high={vdd/2}
+ rise_delay=100p fall_delay=100p

* Icarus output vectors run from the most significant bit.
acal [clk_d en_d rdy_d osc_d]
+ [code5_d code4_d code3_d code2_d code1_d code0_d done_d fail_d cmp_en_d] neeso_cal_cosim

* The 150 ps edges are those of a flip-flop output at a light load. X drives
* mid-supply, so an unknown output shows up on the analog side.
aout [code0_d code1_d code2_d code3_d code4_d code5_d done_d fail_d cmp_en_d]
+ [code0_l code1_l code2_l code3_l code4_l code5_l done_l fail_l cmp_en_l] neeso_logic_out
.model neeso_logic_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}
+ t_rise=150p t_fall=150p

* ----------------------------------------------------------------------------
* Power switch and output isolation
* ----------------------------------------------------------------------------

* The isolation gates give the outputs CMOS edges on VDD.
xpower EN vddl code0_l code1_l code2_l code3_l code4_l code5_l done_l fail_l
+ cmp_en_l CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 DONE FAIL CMP_EN VDD VSS
+ logic_power
cw_vddl vddl VSS 2p                              ; logic rail, 2.6 pC to power up at transistor level

.ends neeso_logic
