* ----------------------------------------------------------------------------
* cap_c2.spice    C2, MIM capacitor on V2
* ----------------------------------------------------------------------------

.subckt cap_c2 PLUS MINUS
XC2 PLUS MINUS cap_cmim w=72.1u l=72.1u   ; 7.8 pF: C_B = 2.6 C_A keeps V2 small
.ends cap_c2
