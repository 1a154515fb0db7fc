* ----------------------------------------------------------------------------
* vdta_gm.sp    VDTA transconductances against input voltage
* ----------------------------------------------------------------------------
.include corner.spi
.include cells/vdta.spice

* supplies and bias
Vdd  VDD 0 {vdd}
Vref REF 0 0.5
Ibx  VDD IBX 20.5n
Itl  0 TAIL 191n      ; DAC current at code 0, sourced into the pair's common source
Vp   P 0 0.5
Vz   Z 0 0.5
Vxp  XP 0 0.5
Vxn  XN 0 0.5

X1 P REF Z XP XN REF TAIL IBX VDD 0 vdta

* Currents out of the VDTA into its outputs, so XN gives a negative gx.
.control
dc Vp 0.3 0.7 1m
let gm1 = deriv(i(Vz)) * 1e6
meas dc gm1_us find gm1 at=0.5
dc Vz 0.3 0.7 1m
let gxp = deriv(i(Vxp)) * 1e6
let gxn = deriv(i(Vxn)) * 1e6
let ixp = i(Vxp) * 1e9
let idd = -i(Vdd) * 1e9
meas dc gxp_us find gxp at=0.5
meas dc gxn_us find gxn at=0.5
meas dc ixp_max_na max ixp
meas dc idd_na find idd at=0.5
.endc
.end
