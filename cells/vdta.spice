* ----------------------------------------------------------------------------
* vdta.spice    weak-inversion VDTA with degenerated X pairs
* ----------------------------------------------------------------------------

.subckt vdta P N Z XP XN REF TAIL IBX VDD VSS

* input pair, Z = gm1 (P - N)
XM1  d1  P  TAIL VSS sg13_lv_nmos w=8u  l=8u   ; long pair: Z output resistance, IC 0.13
XM2  Z   N  TAIL VSS sg13_lv_nmos w=8u  l=8u   ; matched to XM1
XM3  d1  d1 VDD  VDD sg13_lv_pmos w=2u  l=8u   ; long load, VSD 0.45 V at ss_cold
XM4  Z   d1 VDD  VDD sg13_lv_pmos w=2u  l=8u   ; mirror of XM3

* tail reference, IBX sourced by bias
XM5  IBX IBX VSS VSS sg13_lv_nmos w=1u  l=8u   ; unit of the X tails, 1:1

* X+ pair, XP = +gx (Z - REF)
XM10 d10 Z   s10 VSS sg13_lv_nmos w=2u  l=2u   ; W/L 1: weak inversion at 20 nA
XM11 XP  REF s11 VSS sg13_lv_nmos w=2u  l=2u   ; matched to XM10
XR10 s10 s11 VSS rhigh w=0.5u l=518u           ; Rd = 1/gm of one device, D = 1.5
XM12 s10 IBX VSS VSS sg13_lv_nmos w=1u  l=8u   ; split tail, 20.5 nA
XM13 s11 IBX VSS VSS sg13_lv_nmos w=1u  l=8u   ; split tail, 20.5 nA
XM14 d10 d10 VDD VDD sg13_lv_pmos w=1u  l=8u   ; long load for output resistance
XM15 XP  d10 VDD VDD sg13_lv_pmos w=1u  l=8u   ; mirror of XM14

* X- pair, XN = -gx (Z - REF)
XM20 XN  Z   s20 VSS sg13_lv_nmos w=2u  l=2u   ; W/L 1: weak inversion at 20 nA
XM21 d21 REF s21 VSS sg13_lv_nmos w=2u  l=2u   ; matched to XM20
XR20 s20 s21 VSS rhigh w=0.5u l=518u           ; Rd = 1/gm of one device, D = 1.5
XM22 s20 IBX VSS VSS sg13_lv_nmos w=1u  l=8u   ; split tail, 20.5 nA
XM23 s21 IBX VSS VSS sg13_lv_nmos w=1u  l=8u   ; split tail, 20.5 nA
XM24 d21 d21 VDD VDD sg13_lv_pmos w=1u  l=8u   ; long load for output resistance
XM25 XN  d21 VDD VDD sg13_lv_pmos w=1u  l=8u   ; mirror of XM24

.ends vdta
