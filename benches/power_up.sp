NEESO calibration after a supply ramp under EN high
* ----------------------------------------------------------------------------
* power_up.sp    supply ramp from 0 V with EN tied high
* ----------------------------------------------------------------------------

.include top/neeso_top.spice
.include top/neeso_core.spice
.include top/neeso_logic.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.model neeso_cal_cosim d_cosim simulation="ivlng" delay=250p
+ sim_args=["$ROOT/build/logic/neeso_cal.vvp"]

* supply ramp, EN high from the start
Vdd   VDD    0 PWL(0 0 10u {vdd})
Ren   VDD    EN 1k

* 2 MHz reference clock with 2 ns edges
Vclk  clk_in 0 PULSE(0 {vdd} 1u 2n 2n 248n 500n)
Rclk  clk_in CLK 1k

* reference current, 50 nA with 100 Mohm source resistance
Iref  0 IREF 50n
Rref  IREF 0 100Meg

XTOP  VDD 0 EN CLK IREF OUT DONE FAIL CODE0 CODE1 CODE2 CODE3 CODE4 CODE5
+ neeso_top
CL    OUT 0 2p

.control
save time v(OUT) v(EN) v(DONE) v(FAIL) v(CODE0) v(CODE1) v(CODE2) v(CODE3)
+ v(CODE4) v(CODE5) v(xtop.BRDY) v(xtop.CMP_EN) v(xtop.CMP_OUT)
tran 0.1u 2.5m 0 20n
write power_up.raw
.endc
.end
