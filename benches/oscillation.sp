NEESO settled oscillation at code 32
* ----------------------------------------------------------------------------
* oscillation.sp    settled oscillation of the core at code 32
* ----------------------------------------------------------------------------

* Every block is included here because a drawn-cell configuration supplies
* only its own cell, whose copy below signoff then drops.
.include cells/vdta.spice
.include cells/dac.spice
.include cells/bias.spice
.include cells/kick.spice
.include cells/comparator.spice
.include cells/cap_c1.spice
.include cells/cap_c2.spice
.include cells/r1.spice
.include top/neeso_core.spice

* supply and enable
Vdd    VDD     0      {vdd}
Ven    EN      0      PWL(0 0 10u 0 10.002u {vdd})

* reference current, 50 nA from a source of 100 Mohm and 1 pF, its output
* and the wiring to the pin (design note 4.10)
Iref   0       IREF   50n
Rref   IREF    0      100Meg
Cref   IREF    0      1p

* code 32, comparator off
Vhi    hi      0      {vdd}
Rc0    CODE0   0      1k
Rc1    CODE1   0      1k
Rc2    CODE2   0      1k
Rc3    CODE3   0      1k
Rc4    CODE4   0      1k
Rc5    CODE5   hi     1k
Rcmp   CMP_EN  0      1k

XDUT   VDD 0 EN IREF OUT CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CMP_EN CMP_OUT BRDY
+ neeso_core
CL     OUT     0      2p
CCMP   CMP_OUT 0      5f

* Gear integration, as in the fixed-code core deck: with the comparator off
* no decision can stall it, and trapezoidal steps stopped runs at BRDY with
* a too-small time step at IREF (design note 6.13).
.option method=gear

.control
set num_threads=1
save time v(OUT)
tran 0.2u 600u 0 50n
write oscillation.raw
.endc
.end
