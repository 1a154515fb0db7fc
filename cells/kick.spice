* ----------------------------------------------------------------------------
* kick.spice    start-up charge kick onto V1, V2 held at REF
* ----------------------------------------------------------------------------

.subckt kick BRDY V1 V2 REF VDD VSS

* charged to VDD while BRDY is low, shared with V1 when BRDY rises
XMP  top    BRDY VDD VDD sg13_lv_pmos w=0.3u  l=0.13u   ; minimum switch, charges 70 fF in ns
XMN  top    BRDY V1  VSS sg13_lv_nmos w=0.3u  l=0.13u   ; minimum switch, off at BRDY low
XCK  top    VSS  cap_cmim w=6.8u l=6.8u                 ; 70 fF: 15 mV step on 3.2 pF from 0.7 V

* V2 clamp
* Nothing drives V2 while the bias is off, so it is held at REF until BRDY.
* The loop then starts from its quiescent point and the kick alone.
XMIP hold   BRDY VDD VDD sg13_lv_pmos w=0.3u  l=0.13u   ; minimum inverter
XMIN hold   BRDY VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XMH  V2     hold REF VSS sg13_lv_nmos w=0.3u  l=0.13u   ; Vgs = -0.4 V when off, fA

.ends kick
