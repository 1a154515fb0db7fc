* ----------------------------------------------------------------------------
* r1.spice    R1, nine rhigh segments from V1 to VCM
* ----------------------------------------------------------------------------

* 1.66 Mohm at tt, E = Gs R1 about 1.25. Each segment adds its own head and
* contact resistance, so 56.91 um segments match the single l = 513 um
* strip within 0.01 %. The drawn dummy strips are shorted to VSS.
.subckt r1 PLUS MINUS VSS
XR1 PLUS  n1    VSS rhigh w=0.5u l=56.91u
XR2 n1    n2    VSS rhigh w=0.5u l=56.91u
XR3 n2    n3    VSS rhigh w=0.5u l=56.91u
XR4 n3    n4    VSS rhigh w=0.5u l=56.91u
XR5 n4    n5    VSS rhigh w=0.5u l=56.91u
XR6 n5    n6    VSS rhigh w=0.5u l=56.91u
XR7 n6    n7    VSS rhigh w=0.5u l=56.91u
XR8 n7    n8    VSS rhigh w=0.5u l=56.91u
XR9 n8    MINUS VSS rhigh w=0.5u l=56.91u
.ends r1
