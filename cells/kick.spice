* ----------------------------------------------------------------------------
* kick.spice    start-up charge kick onto V1
* ----------------------------------------------------------------------------

.subckt kick BRDY V1 VDD VSS

* charged to VDD while BRDY is low, shared with V1 when BRDY rises
XMP  top BRDY VDD VDD sg13_lv_pmos w=0.3u l=0.13u   ; minimum switch, charges 70 fF in ns
XMN  top BRDY V1  VSS sg13_lv_nmos w=0.3u l=0.13u   ; minimum switch, off at BRDY low
XCK  top VSS  cap_cmim w=6.8u l=6.8u                ; 70 fF: 15 mV step on 3.2 pF from 0.7 V

.ends kick
