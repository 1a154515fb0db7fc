NEESO loop growth from the quiescent point
* ----------------------------------------------------------------------------
* growth.sp    small-step growth rate at a fixed code
* ----------------------------------------------------------------------------

.include top/neeso_core.spice

.param code=0
.param b0={code-2*floor(code/2)}            b1={floor(code/2)-2*floor(code/4)}
.param b2={floor(code/4)-2*floor(code/8)}   b3={floor(code/8)-2*floor(code/16)}
.param b4={floor(code/16)-2*floor(code/32)} b5={floor(code/32)}

* EN is high from the operating point, so the transient starts with the bias
* settled, BRDY high, the kick spent and the loop at its equilibrium, which
* it keeps until the step because nothing else moves. The boost and ready
* timers are latches with nA currents that have no unique DC state, so the
* operating point takes them as run out. Neither node is in the loop.
.ic v(xdut.xbias.timer1)={vdd} v(xdut.xbias.timer2)={vdd}
Vdd    VDD     0      {vdd}
Ven    EN      0      {vdd}

* reference current, 50 nA from a source of 100 Mohm and 1 pF, its output
* and the wiring to the pin (design note 4.10)
Iref   0       IREF   50n
Rref   IREF    0      100Meg
Cref   IREF    0      1p

* code from sources, comparator off
Vc0    c0      0      {b0*vdd}
Vc1    c1      0      {b1*vdd}
Vc2    c2      0      {b2*vdd}
Vc3    c3      0      {b3*vdd}
Vc4    c4      0      {b4*vdd}
Vc5    c5      0      {b5*vdd}
Rc0    c0      CODE0  1k
Rc1    c1      CODE1  1k
Rc2    c2      CODE2  1k
Rc3    c3      CODE3  1k
Rc4    c4      CODE4  1k
Rc5    c5      CODE5  1k
Rcmp   CMP_EN  0      1k

XDUT   VDD 0 EN IREF OUT CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CMP_EN CMP_OUT BRDY
+ neeso_core
CL     OUT     0      2p
CCMP   CMP_OUT 0      5f

* disturbance: a 100 mV step through 10 kohm and 10 fF, about 0.4 mV at V1
Vstep  step_in 0      PWL(0 0 20u 0 20.01u 0.1)
Rstep  step_in step   10k
Cstep  step    OUT    10f

.control
save time v(OUT) v(BRDY) @n.xdut.xbias.xmo1.nsg13_lv_pmos[ids]
tran 0.2u 800u 0 100n
write growth.raw
.endc
.end
