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

* supply ramp, EN high from the start and ramping with VDD
Vdd   VDD    0 PWL(0 0 10u {vdd})
Ven   EN     0 PWL(0 0 10u {vdd})

* 2 MHz reference clock from 1 us. The logic's input bridge squares it at
* VDD/2, so its shape does not reach the logic. A sine sets no breakpoints,
* where the corners of a pulse cut the time step four times a period and
* doubled the run time (design note 4.9).
Vclk  clk_in 0 SIN({vdd/2} {vdd/2} 2Meg 1u 0 -90)
Rclk  clk_in CLK 1k

* reference current, 50 nA from a source of 100 Mohm and 1 pF, its output
* and the wiring to the pin (design note 4.10)
Iref  0 IREF 50n
Rref  IREF 0 100Meg
Cref  IREF 0 1p

XTOP  VDD 0 EN CLK IREF OUT DONE FAIL CODE0 CODE1 CODE2 CODE3 CODE4 CODE5
+ neeso_top
CL    OUT 0 2p

.control
save time v(OUT) v(EN) v(DONE) v(FAIL) v(CODE0) v(CODE1) v(CODE2) v(CODE3)
+ v(CODE4) v(CODE5) v(xtop.BRDY) v(xtop.CMP_EN) v(xtop.CMP_OUT)
* The run pauses when DONE rises and ends 500 us later, which holds the post's
* window of 100 us and 17 cycles at 49 kHz (447 us). A run whose DONE does
* not rise goes on to 2.5 ms. DONE cannot rise within 200 us of the start,
* so an unknown logic level there does not end the run.
* The step cap of 50 ns follows the startup deck's (design note 6.9).
stop when time > 200u when v(DONE) > 0.5
tran 0.1u 2.5m 0 50n
let t_pause = time[length(time) - 1]
if t_pause < 2m
  delete all
  let t_end = t_pause + 500u
  stop when time > $&t_end
  resume
end
write power_up.raw
.endc
.end
