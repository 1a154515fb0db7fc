* ----------------------------------------------------------------------------
* cap_c2.spice    C2, MIM capacitor on V2
* ----------------------------------------------------------------------------

.subckt cap_c2 PLUS MINUS
XC2 PLUS MINUS cap_cmim w=65.3u l=65.3u   ; 6.4 pF: C_B = 2 C_A halves V2
.ends cap_c2
