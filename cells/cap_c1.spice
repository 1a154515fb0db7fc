* ----------------------------------------------------------------------------
* cap_c1.spice    C1, MIM capacitor on V1
* ----------------------------------------------------------------------------

.subckt cap_c1 PLUS MINUS
XC1 PLUS MINUS cap_cmim w=25.8u l=25.8u   ; 1.0 pF: C_A = C1 + 2 pF load + wiring
.ends cap_c1
