* ----------------------------------------------------------------------------
* cap_c2.spice    C2, MIM capacitor on V2
* ----------------------------------------------------------------------------

.subckt cap_c2 PLUS MINUS
XC2 PLUS MINUS cap_cmim w=64.5u l=64.5u   ; 6.25 pF: C_B = 2.3 C_A keeps V2 small
.ends cap_c2
