NEESO core at a fixed code with bench bias
* ----------------------------------------------------------------------------
* core_code.sp    oscillator core at a fixed code, bench bias
* ----------------------------------------------------------------------------

* The bias block is replaced by bench sources so that the loop can be sized
* alone. ibx is the constant-gm current of the corner (20.5n at tt, about
* 14n at ss_cold and 34.5n at ff_hot from rhigh's corner and tempco).

.include corner.spi
.include cells/vdta.spice
.include cells/dac.spice
.include cells/cap_c1.spice
.include cells/cap_c2.spice

.param code=28 ibx=20.5n cm=0.4
.param b0={code-2*floor(code/2)}        b1={floor(code/2)-2*floor(code/4)}
.param b2={floor(code/4)-2*floor(code/8)}   b3={floor(code/8)-2*floor(code/16)}
.param b4={floor(code/16)-2*floor(code/32)} b5={floor(code/32)}

* bench bias
Vdd  VDD  0 {vdd}
Vcm  VCM  0 {cm}
Vref REF  0 {cm}
Ibx1 VDD  IBX1 {ibx}
Ibx2 VDD  IBX2 {ibx}
Iref 0    NBIAS 50n
XMD1 nd1   NBIAS 0   0 sg13_lv_nmos w=0.3u l=10u m=13
XMD2 nd2   NBIAS nd1 0 sg13_lv_nmos w=0.3u l=10u m=13
XMD3 NBIAS NBIAS nd2 0 sg13_lv_nmos w=0.3u l=10u m=13
Ven  EN    0 {vdd}
Vc0  CODE0 0 {b0*vdd}
Vc1  CODE1 0 {b1*vdd}
Vc2  CODE2 0 {b2*vdd}
Vc3  CODE3 0 {b3*vdd}
Vc4  CODE4 0 {b4*vdd}
Vc5  CODE5 0 {b5*vdd}

* core
XDAC NBIAS CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 EN TAIL VDD 0 dac
XV1  V2  REF V1 V1 V2 REF TAIL IBX1 VDD 0 vdta
XV2  VDD VDD V1 V1 V2 REF VDD  IBX2 VDD 0 vdta
XC1  V1 0 cap_c1
XC2  V2 0 cap_c2
XR1  V1 VCM 0 rhigh w=0.5u l=493u
CL   V1 0 2p
CW1  V1 0 0.1p
CW2  V2 0 0.06p

.ic v(V1)={cm+0.015}
.option method=gear reltol=1e-4
.control
tran 0.2u 2m 0 0.5u uic
wrdata core_v1.txt v(V1) v(V2)
.endc
.end
