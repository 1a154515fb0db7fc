* ----------------------------------------------------------------------------
* cap_c2.spice    C2, MIM capacitor on V2
* ----------------------------------------------------------------------------

.subckt cap_c2 PLUS MINUS
XC2 PLUS MINUS cap_cmim w=60.5u l=60.5u   ; 5.5 pF: C_B = 2 C_A keeps V2 small
.ends cap_c2
