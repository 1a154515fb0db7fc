* ----------------------------------------------------------------------------
* vdta.spice    PMOS-input VDTA with degenerated X pairs
* ----------------------------------------------------------------------------

* PMOS pairs because an lv NMOS at 20 nA has VGS = 56 mV at ff_hot, less than
* the 100 mV swing between its gate and drain here, so it left saturation.

.subckt vdta P N Z XP XN REF TAIL IBX VDD VSS

* X-tail reference
* Gs, and with it the amplitude, follows the X tails. A single long NMOS
* diode at 14 to 35 nA sits below 4 UT at ff_hot and copied IBX 1.3 to 1.6
* times over the corners, so both sides are stacked like the X loads. At
* 0.5u wide these four set 3.3 percent of the X tails' mismatch sigma, so
* they are 2u wide.
XM5a  IBXm IBX  VSS  VSS sg13_lv_nmos w=2u   l=10u        ; IBX diode, stacked
XM5b  IBX  IBX  IBXm VSS sg13_lv_nmos w=2u   l=10u
XM6a  pbm  IBX  VSS  VSS sg13_lv_nmos w=2u   l=10u        ; 1:1 into the PMOS diode
XM6b  pb   IBX  pbm  VSS sg13_lv_nmos w=2u   l=10u
XM7   pb   pb   VDD  VDD sg13_lv_pmos w=12u  l=8u   ng=3  ; three units, 3:2 to each tail

* input pair, Z = gm1 (P - N)
* TAIL is the pair's common source. The DAC sources the tail current into it
* from VDD, so the supply carries that current once.
XM1   d1   P    TAIL VDD sg13_lv_pmos w=8u   l=8u   ng=2  ; IC 0.2 to 0.7 over the code range
XM2   Z    N    TAIL VDD sg13_lv_pmos w=8u   l=8u   ng=2  ; matched to XM1
XM3a  d1m  d1   VSS  VSS sg13_lv_nmos w=1u   l=5u         ; stacked load: VGS near V1, and the
XM3b  d1   d1   d1m  VSS sg13_lv_nmos w=1u   l=5u         ; Z conductance falls by a third
XM4a  Zm   d1   VSS  VSS sg13_lv_nmos w=1u   l=5u         ; mirror of XM3
XM4b  Z    d1   Zm   VSS sg13_lv_nmos w=1u   l=5u

* X+ pair, XP = +gx (Z - REF)
XM10  d10  Z    s10  VDD sg13_lv_pmos w=2u   l=5u   ng=2  ; weak inversion, linear range near 2 nUT
XM11  XP   REF  s11  VDD sg13_lv_pmos w=2u   l=5u   ng=2  ; matched to XM10
XR10  s10  s11  VSS      rhigh        w=0.5u l=100u       ; 0.3 Mohm, light degeneration
XM12  s10  pb   VDD  VDD sg13_lv_pmos w=8u   l=8u   ng=2  ; split tail, 13.7 nA
XM13  s11  pb   VDD  VDD sg13_lv_pmos w=8u   l=8u   ng=2  ; split tail, 13.7 nA
XM14a d10m d10  VSS  VSS sg13_lv_nmos w=0.3u l=10u        ; stacked load: diode sits near V1,
XM14b d10  d10  d10m VSS sg13_lv_nmos w=0.3u l=10u        ; so the mirror adds little offset
XM15a XPm  d10  VSS  VSS sg13_lv_nmos w=0.3u l=10u        ; mirror of XM14
XM15b XP   d10  XPm  VSS sg13_lv_nmos w=0.3u l=10u

* X- pair, XN = -gx (Z - REF)
XM20  XN   Z    s20  VDD sg13_lv_pmos w=2u   l=5u   ng=2  ; as XM10
XM21  d21  REF  s21  VDD sg13_lv_pmos w=2u   l=5u   ng=2  ; matched to XM20
XR20  s20  s21  VSS      rhigh        w=0.5u l=100u       ; as XR10
XM22  s20  pb   VDD  VDD sg13_lv_pmos w=8u   l=8u   ng=2  ; split tail, 13.7 nA
XM23  s21  pb   VDD  VDD sg13_lv_pmos w=8u   l=8u   ng=2  ; split tail, 13.7 nA
XM24a d21m d21  VSS  VSS sg13_lv_nmos w=0.3u l=10u        ; stacked load, as XM14
XM24b d21  d21  d21m VSS sg13_lv_nmos w=0.3u l=10u
XM25a XNm  d21  VSS  VSS sg13_lv_nmos w=0.3u l=10u        ; mirror of XM24
XM25b XN   d21  XNm  VSS sg13_lv_nmos w=0.3u l=10u

.ends vdta
