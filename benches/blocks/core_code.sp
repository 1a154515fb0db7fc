* core_code.sp    oscillator core at a fixed code, ideal bias
* ----------------------------------------------------------------------------
* ----------------------------------------------------------------------------
.include corner.spi
.include cells/vdta.spice
.include cells/dac.spice
.include cells/cap_c1.spice
.include cells/cap_c2.spice
.param code=27 ibx=20.5n lr1=558u
.param b0={code-2*floor(code/2)} b1={floor(code/2)-2*floor(code/4)} b2={floor(code/4)-2*floor(code/8)}
.param b3={floor(code/8)-2*floor(code/16)} b4={floor(code/16)-2*floor(code/32)} b5={floor(code/32)}

* bench bias in place of the bias block
Vdd  VDD 0 {vdd}
Vcm  VCM 0 0.5
Vref REF 0 0.5
Ibx1 VDD IBX1 {ibx}
Ibx2 VDD IBX2 {ibx}
Iref 0 NBIAS 50n
XMD1 nd1 NBIAS 0 0 sg13_lv_nmos w=0.3u l=10u m=13
XMD2 nd2 NBIAS nd1 0 sg13_lv_nmos w=0.3u l=10u m=13
XMD3 NBIAS NBIAS nd2 0 sg13_lv_nmos w=0.3u l=10u m=13
Ven  EN 0 {vdd}
Vc0  CODE0 0 {b0*vdd}
Vc1  CODE1 0 {b1*vdd}
Vc2  CODE2 0 {b2*vdd}
Vc3  CODE3 0 {b3*vdd}
Vc4  CODE4 0 {b4*vdd}
Vc5  CODE5 0 {b5*vdd}

* core
XDAC NBIAS CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 EN TAIL VDD 0 dac
XV1  V2 REF V1 V1 V2 REF TAIL IBX1 VDD 0 vdta
XV2  0 0 V1 V1 V2 REF 0 IBX2 VDD 0 vdta
XC1  V1 0 cap_c1
XC2  V2 0 cap_c2
XR1  V1 VCM 0 rhigh w=0.5u l={lr1}
CL   V1 0 2p
CW1  V1 0 0.1p
CW2  V2 0 0.1p

.ic v(V1)=0.515
.option method=gear reltol=1e-4
.control
tran 0.2u 1.6m 0 0.5u uic
meas tran vmax max v(V1) from=1.0m to=1.2m
meas tran vmin min v(V1) from=1.0m to=1.2m
meas tran t1 when v(V1)=0.5 rise=40
meas tran t2 when v(V1)=0.5 rise=50
let freq_khz = 10/(t2-t1)/1000
let amp_mv = (vmax-vmin)/2*1000
print freq_khz amp_mv
wrdata core_v1.txt v(V1) v(V2)
.endc
.end
