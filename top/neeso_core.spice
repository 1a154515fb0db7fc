* ----------------------------------------------------------------------------
* neeso_core.spice    analog core: oscillator, DAC, bias, kick, comparator
* ----------------------------------------------------------------------------

.subckt neeso_core VDD VSS EN IREF OUT CODE0 CODE1 CODE2 CODE3 CODE4 CODE5
+ CMP_EN CMP_OUT BRDY

* bias and tuning
XBIAS IREF EN IBX1 IBX2 ICMP VCM REF BRDY VDD VSS bias
XDAC  IREF  CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 EN TAIL VDD VSS dac

* gm-C loop, V1 = OUT
XV1   V2  REF OUT OUT V2 REF TAIL IBX1 VDD VSS vdta
XV2   VDD VDD OUT OUT V2 REF VDD  IBX2 VDD VSS vdta   ; pair and tail off at VDD
XC1   OUT VSS cap_c1
XC2   V2  VSS cap_c2
XR1   OUT VCM VSS r1

* start-up and squaring
XKICK BRDY OUT V2 REF VDD VSS kick
XCMP  OUT REF CMP_EN ICMP CMP_OUT VDD VSS comparator

* wire-load estimates
CW_OUT  OUT   VSS 100f   ; V1 to C1, both VDTAs, R1, kick and comparator
CW_V2   V2    VSS 60f    ; V2 to C2 and both X- outputs
CW_REF  REF   VSS 40f
CW_VCM  VCM   VSS 20f
CW_TAIL TAIL  VSS 20f
CW_IBX1 IBX1  VSS 10f
CW_IBX2 IBX2  VSS 10f
CW_ICMP ICMP  VSS 10f
CW_EN   EN    VSS 50f    ; EN to bias, DAC and the pin

.ends neeso_core
