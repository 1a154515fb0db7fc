NEESO restart after a short enable pulse
* ----------------------------------------------------------------------------
* restart.sp    restart after EN is pulsed low for 20 us
* ----------------------------------------------------------------------------

.include top/neeso_core.spice

* supply and enable
Vdd   VDD   0 {vdd}
Ven   EN    0 PWL(0 0 10u 0 10.002u {vdd} 450u {vdd} 450.002u 0 470u 0 470.002u {vdd})

* reference current, 50 nA from a source of 100 Mohm and 1 pF, its output
* and the wiring to the pin (design note 4.10)
Iref  0 IREF 50n
Rref  IREF 0 100Meg
Cref  IREF 0 1p

* code 32, the logic's reset code, from stiff sources
Vhi   hi 0 {vdd}
Rc0   CODE0 0  1k
Rc1   CODE1 0  1k
Rc2   CODE2 0  1k
Rc3   CODE3 0  1k
Rc4   CODE4 0  1k
Rc5   CODE5 hi 1k

* comparator runs from bias ready, as after the logic's reset release
XDUT  VDD 0 EN IREF OUT CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 BRDY CMP_OUT BRDY
+ neeso_core
CL    OUT 0 2p
CCMP  CMP_OUT 0 5f

.control
save time v(OUT) v(EN) v(BRDY) v(CMP_OUT) v(xdut.VCM) v(xdut.REF)
+ @n.xdut.xbias.xmo1.nsg13_lv_pmos[ids]
* The step cap of 50 ns follows the startup deck's (design note 6.9).
tran 0.2u 900u 0 50n
write restart.raw
.endc
.end
