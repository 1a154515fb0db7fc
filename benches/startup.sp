NEESO start-up at the reset code
* ----------------------------------------------------------------------------
* startup.sp    enable to oscillation at code 32
* ----------------------------------------------------------------------------

.include top/neeso_core.spice

* supply and enable
Vdd   VDD   0 {vdd}
Ven   EN    0 PWL(0 0 10u 0 10.002u {vdd})

* reference current, 50 nA from a source of 100 Mohm and 1 pF, its output
* and the wiring to the pin (design note 4.10)
Iref  0 IREF 50n
Rref  IREF 0 100Meg
Cref  IREF 0 1p

* code from stiff sources, by default 32, the logic's reset code
.param code=32
.param b0={code-2*floor(code/2)}            b1={floor(code/2)-2*floor(code/4)}
.param b2={floor(code/4)-2*floor(code/8)}   b3={floor(code/8)-2*floor(code/16)}
.param b4={floor(code/16)-2*floor(code/32)} b5={floor(code/32)}
Vc0   c0 0 {b0*vdd}
Vc1   c1 0 {b1*vdd}
Vc2   c2 0 {b2*vdd}
Vc3   c3 0 {b3*vdd}
Vc4   c4 0 {b4*vdd}
Vc5   c5 0 {b5*vdd}
Rc0   c0 CODE0 1k
Rc1   c1 CODE1 1k
Rc2   c2 CODE2 1k
Rc3   c3 CODE3 1k
Rc4   c4 CODE4 1k
Rc5   c5 CODE5 1k

* comparator runs from bias ready, as after the logic's reset release
XDUT  VDD 0 EN IREF OUT CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 BRDY CMP_OUT BRDY
+ neeso_core
CL    OUT 0 2p
CCMP  CMP_OUT 0 5f

.control
save time v(OUT) v(EN) v(BRDY) v(CMP_OUT) v(xdut.VCM) v(xdut.REF)
+ @n.xdut.xbias.xmo1.nsg13_lv_pmos[ids]
* The step is capped at 50 ns, where 20 ns took 2.2 times the time points
* for the same figures (design note 6.9).
tran 0.2u 600u 0 50n
write startup.raw
.endc
.end
