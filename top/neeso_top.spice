* ----------------------------------------------------------------------------
* neeso_top.spice    NEESO top level: analog core and calibration logic
* ----------------------------------------------------------------------------

.subckt neeso_top VDD VSS EN CLK IREF OUT DONE FAIL CODE0 CODE1 CODE2 CODE3
+ CODE4 CODE5

XCORE  VDD VSS EN IREF OUT CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CMP_EN CMP_OUT
+ BRDY neeso_core
XLOGIC CLK EN BRDY CMP_OUT CMP_EN DONE FAIL CODE0 CODE1 CODE2 CODE3 CODE4 CODE5
+ VDD VSS neeso_logic

* wire-load estimates
CW_CODE0 CODE0 VSS 15f
CW_CODE1 CODE1 VSS 15f
CW_CODE2 CODE2 VSS 15f
CW_CODE3 CODE3 VSS 15f
CW_CODE4 CODE4 VSS 15f
CW_CODE5 CODE5 VSS 15f
CW_CMP   CMP_OUT VSS 10f
CW_BRDY  BRDY VSS 10f

.ends neeso_top
