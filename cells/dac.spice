* ----------------------------------------------------------------------------
* dac.spice    6-bit PMOS current DAC sourcing the gm1 tail
* ----------------------------------------------------------------------------

* The units source their current straight into the input pair's common
* source, so VDD carries the DAC current once. NBIAS is turned into a PMOS
* reference by one NMOS copy of four IREF units.

.subckt dac NBIAS CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 EN TAIL VDD VSS

* enable and code inverters
XMIP  en_b  EN    VDD VDD sg13_lv_pmos w=0.3u  l=0.13u    ; minimum inverter
XMIN  en_b  EN    VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XI0P  on0_b CODE0 VDD VDD sg13_lv_pmos w=0.3u  l=0.13u    ; PMOS switches need active-low gates
XI0N  on0_b CODE0 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XI1P  on1_b CODE1 VDD VDD sg13_lv_pmos w=0.3u  l=0.13u
XI1N  on1_b CODE1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XI2P  on2_b CODE2 VDD VDD sg13_lv_pmos w=0.3u  l=0.13u
XI2N  on2_b CODE2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XI3P  on3_b CODE3 VDD VDD sg13_lv_pmos w=0.3u  l=0.13u
XI3N  on3_b CODE3 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XI4P  on4_b CODE4 VDD VDD sg13_lv_pmos w=0.3u  l=0.13u
XI4N  on4_b CODE4 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XI5P  on5_b CODE5 VDD VDD sg13_lv_pmos w=0.3u  l=0.13u
XI5N  on5_b CODE5 VSS VSS sg13_lv_nmos w=0.15u l=0.13u

* power-down clamps
* The logic's outputs are held low while EN is low, but the units are cut at
* their gates all the same. The NBIAS clamp also takes the external 50 nA off
* the IREF diode.
XMCL  NBIAS en_b  VSS VSS sg13_lv_nmos w=0.3u  l=0.13u    ; short channel, pA when off
XPCL  pbias EN    VDD VDD sg13_lv_pmos w=0.3u  l=0.13u    ; parks the PMOS gates at VDD

* PMOS reference, 15.4 nA
XMR1  r1    NBIAS VSS VSS sg13_lv_nmos w=0.3u  l=10u  m=4 ; four IREF units, stacked as the diode
XMR2  r2    NBIAS r1  VSS sg13_lv_nmos w=0.3u  l=10u  m=4
XMR3  pbias NBIAS r2  VSS sg13_lv_nmos w=0.3u  l=10u  m=4
XPD   pbias pbias VDD VDD sg13_lv_pmos w=2u    l=10u  m=2 ; two units: 7.7 nA a unit

* Units are 2u/10u PMOS in weak inversion, so they saturate at 0.1 V and
* leave headroom for the tail at 1.08 V. An off switch sits at Vgs = 0 with
* 0.5 V across it. At ff_hot a 0.3u/0.13u switch leaked 0.54 nA, which made
* the 31 to 32 step 10.3 nA against 7.5 nA for 0 to 1. At l=1u it leaks
* about 0.06 nA and the two steps are 8.3 and 8.0 nA.

* base, 24 units
XPB   nb    pbias VDD VDD sg13_lv_pmos w=2u    l=10u  m=24 ; 185 nA, 0.44 of the nominal tail
XSB   TAIL  en_b  nb  VDD sg13_lv_pmos w=0.3u  l=1u

* binary bits
XP0   n0    pbias VDD VDD sg13_lv_pmos w=2u    l=10u  m=1
XS0   TAIL  on0_b n0  VDD sg13_lv_pmos w=0.3u  l=1u
XP1   n1    pbias VDD VDD sg13_lv_pmos w=2u    l=10u  m=2
XS1   TAIL  on1_b n1  VDD sg13_lv_pmos w=0.3u  l=1u
XP2   n2    pbias VDD VDD sg13_lv_pmos w=2u    l=10u  m=4
XS2   TAIL  on2_b n2  VDD sg13_lv_pmos w=0.3u  l=1u
XP3   n3    pbias VDD VDD sg13_lv_pmos w=2u    l=10u  m=8
XS3   TAIL  on3_b n3  VDD sg13_lv_pmos w=0.3u  l=1u
XP4   n4    pbias VDD VDD sg13_lv_pmos w=2u    l=10u  m=16
XS4   TAIL  on4_b n4  VDD sg13_lv_pmos w=0.3u  l=1u
XP5   n5    pbias VDD VDD sg13_lv_pmos w=2u    l=10u  m=32
XS5   TAIL  on5_b n5  VDD sg13_lv_pmos w=0.3u  l=1u

.ends dac
