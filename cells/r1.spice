* ----------------------------------------------------------------------------
* r1.spice    R1, rhigh from V1 to VCM
* ----------------------------------------------------------------------------

* 1.66 Mohm at tt, E = Gs R1 about 1.25. The cell is drawn as nine segments
* of 56.91 um in series between two dummies, which an operating point puts
* within 0.01 % of this one strip. Nine segments here, with none of the
* drawn wiring's capacitance on the joints, stalled the EN-low transient at
* ff_hot, so the schematic keeps one strip and LVS merges the drawn ones.
.subckt r1 PLUS MINUS VSS
XR1 PLUS MINUS VSS rhigh w=0.5u l=513u
.ends r1
