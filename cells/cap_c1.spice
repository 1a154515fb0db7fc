* ----------------------------------------------------------------------------
* cap_c1.spice    C1, MIM capacitor on V1
* ----------------------------------------------------------------------------

.subckt cap_c1 PLUS MINUS
XC1 PLUS MINUS cap_cmim w=18.2u l=18.2u   ; 0.5 pF: the fixed 2 pF load dominates C_A
.ends cap_c1
