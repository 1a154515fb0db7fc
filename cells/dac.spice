* ----------------------------------------------------------------------------
* dac.spice    6-bit binary current DAC for the gm1 tail
* ----------------------------------------------------------------------------

* Each unit is three 0.3u/10u devices in series, matched to the IREF diode in
* bias. A single 1u/8u unit ran with VGS = 45 mV at ff_hot, so the diode was
* out of saturation and the mirror gained 50 percent.

.subckt dac NBIAS CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 EN TAIL VDD VSS

* power-down clamp
* The logic holds code 32 while EN is low, so the bits are cut at NBIAS. The
* clamp also takes the external 50 nA off the IREF diode.
XMIP en_b  EN   VDD VDD sg13_lv_pmos w=0.3u  l=0.13u    ; minimum inverter
XMIN en_b  EN   VSS VSS sg13_lv_nmos w=0.15u l=0.13u    ; minimum inverter
XMCL NBIAS en_b VSS VSS sg13_lv_nmos w=0.3u  l=0.13u    ; short channel, pA when off

* base, 24 units
XMB1 nb1 NBIAS VSS VSS sg13_lv_nmos w=0.3u l=10u m=24   ; 0.44 Inom: widened for the compressed f span
XMB2 nb2 NBIAS nb1 VSS sg13_lv_nmos w=0.3u l=10u m=24
XMB3 nb  NBIAS nb2 VSS sg13_lv_nmos w=0.3u l=10u m=24
XSB  TAIL EN   nb  VSS sg13_lv_nmos w=1u   l=0.13u      ; short switch: off leakage in pA

* bit 0, 1 unit of 3.85 nA
XM01 a01 NBIAS VSS VSS sg13_lv_nmos w=0.3u l=10u m=1
XM02 a02 NBIAS a01 VSS sg13_lv_nmos w=0.3u l=10u m=1
XM03 n0  NBIAS a02 VSS sg13_lv_nmos w=0.3u l=10u m=1
XS0  TAIL CODE0 n0 VSS sg13_lv_nmos w=1u   l=0.13u

* bit 1, 2 units
XM11 a11 NBIAS VSS VSS sg13_lv_nmos w=0.3u l=10u m=2
XM12 a12 NBIAS a11 VSS sg13_lv_nmos w=0.3u l=10u m=2
XM13 n1  NBIAS a12 VSS sg13_lv_nmos w=0.3u l=10u m=2
XS1  TAIL CODE1 n1 VSS sg13_lv_nmos w=1u   l=0.13u

* bit 2, 4 units
XM21 a21 NBIAS VSS VSS sg13_lv_nmos w=0.3u l=10u m=4
XM22 a22 NBIAS a21 VSS sg13_lv_nmos w=0.3u l=10u m=4
XM23 n2  NBIAS a22 VSS sg13_lv_nmos w=0.3u l=10u m=4
XS2  TAIL CODE2 n2 VSS sg13_lv_nmos w=1u   l=0.13u

* bit 3, 8 units
XM31 a31 NBIAS VSS VSS sg13_lv_nmos w=0.3u l=10u m=8
XM32 a32 NBIAS a31 VSS sg13_lv_nmos w=0.3u l=10u m=8
XM33 n3  NBIAS a32 VSS sg13_lv_nmos w=0.3u l=10u m=8
XS3  TAIL CODE3 n3 VSS sg13_lv_nmos w=1u   l=0.13u

* bit 4, 16 units
XM41 a41 NBIAS VSS VSS sg13_lv_nmos w=0.3u l=10u m=16
XM42 a42 NBIAS a41 VSS sg13_lv_nmos w=0.3u l=10u m=16
XM43 n4  NBIAS a42 VSS sg13_lv_nmos w=0.3u l=10u m=16
XS4  TAIL CODE4 n4 VSS sg13_lv_nmos w=1u   l=0.13u

* bit 5, 32 units
XM51 a51 NBIAS VSS VSS sg13_lv_nmos w=0.3u l=10u m=32
XM52 a52 NBIAS a51 VSS sg13_lv_nmos w=0.3u l=10u m=32
XM53 n5  NBIAS a52 VSS sg13_lv_nmos w=0.3u l=10u m=32
XS5  TAIL CODE5 n5 VSS sg13_lv_nmos w=1u   l=0.13u

.ends dac
