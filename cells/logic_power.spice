* ----------------------------------------------------------------------------
* logic_power.spice    power switch and output isolation of the logic
* ----------------------------------------------------------------------------

* The logic runs on VDDL, which the header cuts while EN is low. Every output
* is then held low by an AND with EN on VDD, so the code reads 0, not the
* reset code 32. The DAC is cut at its gates by EN in any case. An AND input
* that floats with VDDL draws no current, because the EN transistor in its
* NMOS stack is off.
*
* VDDL is pulled to VSS while EN is low. Left to the logic's own leakage it
* would decay over hundreds of microseconds at 27 C and longer when cold, with
* the isolation inputs at undefined levels meanwhile.

.subckt logic_power EN VDDL CODE0_L CODE1_L CODE2_L CODE3_L CODE4_L CODE5_L
+ DONE_L FAIL_L CMP_EN_L CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 DONE FAIL CMP_EN
+ VDD VSS

* header and rail discharge
XINV     en_b     EN       VDD VSS sg13g2_inv_1                 ; always on, 20 fF of gates to drive
XHEAD    VDDL     en_b     VDD VDD sg13_lv_pmos w=6u    l=0.2u  ; 550 ohm, clock-edge peak of 0.35 mA within 1 ns; L 0.2 leaks 4x less than 0.13 at ff_hot
XDIS     VDDL     en_b     VSS VSS sg13_lv_nmos w=0.15u l=0.13u ; minimum, empties the 2 pF rail within 50 ns; short channel, pA when off

* output isolation
XISO0    CODE0    CODE0_L  EN       VDD VSS sg13g2_and2_1        ; smallest kit AND, least leakage
XISO1    CODE1    CODE1_L  EN       VDD VSS sg13g2_and2_1
XISO2    CODE2    CODE2_L  EN       VDD VSS sg13g2_and2_1
XISO3    CODE3    CODE3_L  EN       VDD VSS sg13g2_and2_1
XISO4    CODE4    CODE4_L  EN       VDD VSS sg13g2_and2_1
XISO5    CODE5    CODE5_L  EN       VDD VSS sg13g2_and2_1
XISODONE DONE     DONE_L   EN       VDD VSS sg13g2_and2_1
XISOFAIL FAIL     FAIL_L   EN       VDD VSS sg13g2_and2_1
XISOCMP  CMP_EN   CMP_EN_L EN       VDD VSS sg13g2_and2_1

.ends logic_power
