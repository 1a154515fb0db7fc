bias start-up, VCM settling and ripple
* ----------------------------------------------------------------------------
* bias_start.sp    bias block start-up and VCM ripple
* ----------------------------------------------------------------------------
.include corner.spi
.include cells/bias.spice

.param supply_start=1 en_mid=0 en_mid_time=10u en_high_time=10.002u
.option method=gear reltol=1e-4

* supply and enable
Vdd   VDD   0 PWL(0 {supply_start*vdd} 10u {vdd})
Ven   en_in 0 PWL(0 0 {en_mid_time} {en_mid*vdd} {en_high_time} {vdd})
Ren   en_in EN 1k

* reference current, 50 nA from a source of 100 Mohm and 1 pF, its output
* and the wiring to the pin (design note 4.10)
Iref  0 IREF 50n
Rref  IREF 0 100Meg
Cref  IREF 0 1p

XDUT  IREF EN IBX1 IBX2 ICMP VCM REF BRDY VDD 0 bias

* output loads: receiving diodes behind ammeters
Vam1  IBX1 load1 0
Vam2  IBX2 load2 0
Vam3  ICMP load3 0
XML1  load1 load1 0 0 sg13_lv_nmos w=1u l=8u
XML2  load2 load2 0 0 sg13_lv_nmos w=1u l=8u
XML3  load3 load3 0 0 sg13_lv_nmos w=1u l=8u

* R1 of 1.4 Mohm from a V1 that sits on REF, with 100 mV at 50 kHz from 200 us
Bv1   v1 0 V = v(REF) + (time > 200u ? 0.1*sin(3.141593e5*(time-200u)) : 0)
XR1   v1 VCM 0 rhigh w=0.5u l=473u
CBRDY BRDY 0 20f

.control
save v(VDD) v(EN) v(VCM) v(REF) v(BRDY) i(Vdd) i(Vam1) i(Vam2) i(Vam3)

* EN step at 10 us with the supply up
tran 0.1u 300u 0 0.2u
let   ibx1     = i(Vam1)
let   iload    = i(Vam1) + i(Vam2) + i(Vam3)
let   brdy_mid = v(BRDY) - 0.5*v(VDD)
meas tran m_off_supply avg i(Vdd) from=5u to=9.9u
meas tran m_off_load   avg iload from=5u to=9.9u
meas tran m_i0         avg ibx1 from=180u to=200u
let   ibx_err  = ibx1 - 0.9*m_i0
meas tran m_core       when ibx_err=0 rise=1
meas tran m_ready      when brdy_mid=0 rise=1
meas tran m_vcm_ready  find v(VCM) at=m_ready
meas tran m_ref_ready  find v(REF) at=m_ready
meas tran m_vcm        avg v(VCM) from=180u to=200u
meas tran m_ref        avg v(REF) from=180u to=200u
meas tran m_supply     avg i(Vdd) from=180u to=200u
meas tran m_load       avg iload from=180u to=200u
meas tran m_vcm_max    max v(VCM) from=260u to=300u
meas tran m_vcm_min    min v(VCM) from=260u to=300u
meas tran m_ref_max    max v(REF) from=260u to=300u
meas tran m_ref_min    min v(REF) from=260u to=300u

* idd_na is the supply current less the three output currents
let t_bias_us     = (m_core - 10u)*1e6
let t_brdy_us     = (m_ready - 10u)*1e6
let vcm_v         = m_vcm
let ref_v         = m_ref
let vcm_err_mv    = (m_vcm_ready - m_vcm)*1e3
let ref_err_mv    = (m_ref_ready - m_ref)*1e3
let i0_na         = m_i0*1e9
let idd_na        = (-m_supply - m_load)*1e9
let idd_off_na    = (-m_off_supply - m_off_load)*1e9
let vcm_ripple_mv = (m_vcm_max - m_vcm_min)*0.5e3
let ref_ripple_mv = (m_ref_max - m_ref_min)*0.5e3
print t_bias_us t_brdy_us vcm_v ref_v vcm_err_mv ref_err_mv i0_na idd_na idd_off_na
print vcm_ripple_mv ref_ripple_mv

* supply ramp from 0 over 10 us with EN tied to it
alterparam supply_start=0
alterparam en_mid=1
alterparam en_mid_time=10u
alterparam en_high_time=20u
reset
tran 0.1u 300u 0 0.2u
let   brdy_mid = v(BRDY) - 0.5*v(VDD)
let   ibx1     = i(Vam1)
meas tran m_ramp_glitch max v(BRDY) from=0 to=12u
meas tran m_ramp_ready  when brdy_mid=0 rise=1 td=12u
meas tran m_ramp_i0     avg ibx1 from=180u to=200u
let ramp_brdy_us  = m_ramp_ready*1e6
let ramp_i0_na    = m_ramp_i0*1e9
let ramp_brdy_max_v = m_ramp_glitch
print ramp_brdy_us ramp_i0_na ramp_brdy_max_v
.endc
.end
