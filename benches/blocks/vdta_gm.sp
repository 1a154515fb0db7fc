* vdta_gm.sp    VDTA transconductances against input voltage
* ----------------------------------------------------------------------------
* vdta_gm.sp    VDTA transconductances against input voltage
* ----------------------------------------------------------------------------
.include corner.spi
.include cells/vdta.spice

* supplies and bias
Vdd  VDD 0 {vdd}
Vref REF 0 0.5
Ibx  VDD IBX 20.5n
Itl  TAIL 0 191n
Vp   P 0 0.5
Vz   Z 0 0.5
Vxp  XP 0 0.5
Vxn  XN 0 0.5

X1 P REF Z XP XN REF TAIL IBX VDD 0 vdta

.control
dc Vp 0.3 0.7 1m
let gm1 = deriv(-i(Vz))
meas dc gm1_us find gm1 at=0.5
dc Vz 0.3 0.7 1m
let gxp = deriv(-i(Vxp))
let gxn = deriv(-i(Vxn))
meas dc gxp_us find gxp at=0.5
meas dc gxn_us find gxn at=0.5
meas dc ixp_max max i(Vxp)
meas dc idd_na find i(Vdd) at=0.5
print gm1_us*1e6 gxp_us*1e6 gxn_us*1e6
wrdata vdta_x.txt gxp gxn
.endc
.end
