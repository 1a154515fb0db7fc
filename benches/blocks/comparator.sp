comparator block deck: trip points, delays, supply current, disable
* ----------------------------------------------------------------------------
* comparator.sp    comparator trip points, delays and supply current
* ----------------------------------------------------------------------------

.include corner.spi
.include cells/comparator.spice
.include cells/bias.spice

* ----------------------------------------------------------------------------
* Supplies and bias
* ----------------------------------------------------------------------------

* The comparator supply is kept apart from the bench supply so that its
* current is measured alone. IBIAS comes from a PMOS mirror, as in the bias
* block, so that it rises to VDD with no current when the switch opens.
vdd        vdd        0      {vdd}
vbench     vdd_bench  0      {vdd}
ireference mirror_p   0      20n
xmp1       mirror_p   mirror_p vdd_bench vdd_bench sg13_lv_pmos w=1u l=8u
xmp2       ibias_src  mirror_p vdd_bench vdd_bench sg13_lv_pmos w=1u l=8u
cmirror    mirror_p   vdd_bench 100f
vibias     ibias_src  ibias  0

* INN is REF from the bias block, enabled at 1 us, so the input pair sits at
* the common mode that the core gives it at each corner.
iref       0          iref   50n
rref       iref       0      100Meg
cref       iref       0      1p
vbias_en   bias_en    0      pwl(0 0  1u 0  1.002u {vdd})
xbias      iref bias_en ibx1 ibx2 icmp vcm ref brdy vdd_bench 0 bias

* enable
ven        en_src     0      pwl(0 0  10u 0  10.002u {vdd}  2.6m {vdd}  2.602m 0)
ren        en_src     en     100

* ----------------------------------------------------------------------------
* Inputs
* ----------------------------------------------------------------------------

* INP is a slow triangle (0.12 mV/us) for the trip points, then a 50 kHz sine
* of 60 mV peak from 2.2 ms, raised to 200 mV peak at 2.4 ms by a second sine
* in phase with the first.
vinn       inn        ref    0
vtriangle  triangle   ref    pwl(0 -0.06  0.1m -0.06  1.1m 0.06  2.1m -0.06  2.2m 0)
vsine60    inp        sine60 sin(0 0.06 50k 2.2m)
vsine140   sine60     triangle sin(0 0.14 50k 2.4m)

* ----------------------------------------------------------------------------
* Device under test
* ----------------------------------------------------------------------------

xcomparator inp inn en ibias out vdd 0 comparator
cload      out        0      5f

* The bench mirror gate stopped with "timestep too small" at ss and 0 C.
* The capacitor on that gate and the low abstol avoid it.
.option method=gear reltol=1e-4 abstol=1e-14

* ----------------------------------------------------------------------------
* Measurements
* ----------------------------------------------------------------------------

.control
save v(inp) v(inn) v(out) v(vdd) i(vdd) i(vibias)
tran 50n 2.8m 0 20n

* stop here if the transient ended early, because each measure would then
* report a stale or zero value
let tstop = time[length(time) - 1]
if tstop < 2.79e-3
  echo "error: transient stopped at $&tstop s"
  quit 1
end

let vref = mean(v(inn))
let half = 0.5 * mean(v(vdd))

* A failed measure keeps whatever value its vector held, so every result
* starts at a sentinel that is checked below.
foreach name t_up t_down rise60 fall60 rise200 fall200 edge_rise edge_fall vdd60 bias60 vdd200 bias200 vddoff biasoff out_off_v
  let $name = 1e9
end

* trip points on the triangle
meas tran t_up   when v(out) = $&half rise=1
meas tran t_down when v(out) = $&half fall=1

* delays from the INP crossing of INN to the OUT crossing of VDD/2
meas tran rise60  trig v(inp) val=$&vref td=2.255m rise=1 targ v(out) val=$&half td=2.255m rise=1
meas tran fall60  trig v(inp) val=$&vref td=2.245m fall=1 targ v(out) val=$&half td=2.245m fall=1
meas tran rise200 trig v(inp) val=$&vref td=2.455m rise=1 targ v(out) val=$&half td=2.455m rise=1
meas tran fall200 trig v(inp) val=$&vref td=2.445m fall=1 targ v(out) val=$&half td=2.445m fall=1

* output edges, 10 to 90 percent
let low  = 0.2 * half
let high = 1.8 * half
meas tran edge_rise trig v(out) val=$&low  td=2.455m rise=1 targ v(out) val=$&high td=2.455m rise=1
meas tran edge_fall trig v(out) val=$&high td=2.445m fall=1 targ v(out) val=$&low  td=2.445m fall=1

* supply current over five periods
meas tran vdd60     avg i(vdd)    from=2.3m to=2.4m
meas tran bias60    avg i(vibias) from=2.3m to=2.4m
meas tran vdd200    avg i(vdd)    from=2.5m to=2.6m
meas tran bias200   avg i(vibias) from=2.5m to=2.6m
meas tran vddoff    avg i(vdd)    from=2.7m to=2.8m
meas tran biasoff   avg i(vibias) from=2.7m to=2.8m
meas tran out_off_v max v(out)    from=2.61m to=2.8m

* checks
let failed = 0
foreach name t_up t_down rise60 fall60 rise200 fall200 edge_rise edge_fall vdd60 bias60 vdd200 bias200 vddoff biasoff out_off_v
  if $name > 1e8
    echo "error: measure $name failed"
    let failed = 1
  end
end
if t_up > 2.2e-3 or t_down > 2.2e-3
  echo "error: no trip on the triangle"
  let failed = 1
end
if failed > 0
  quit 1
end

* figures
meas tran trip_up   find v(inp) at=$&t_up
meas tran trip_down find v(inp) at=$&t_down
let hyst_mv         = (trip_up - trip_down) * 1e3
let offset_mv       = ((trip_up + trip_down) / 2 - vref) * 1e3
let tpd_rise_us     = rise60 * 1e6
let tpd_fall_us     = fall60 * 1e6
let tpd_rise_200_us = rise200 * 1e6
let tpd_fall_200_us = fall200 * 1e6
let edge_rise_ns    = edge_rise * 1e9
let edge_fall_ns    = edge_fall * 1e9

* The supply figures include the IBIAS branch, which the bias block draws
* from VDD on behalf of the comparator.
let idd_60_na  = (bias60 - vdd60) * 1e9
let idd_200_na = (bias200 - vdd200) * 1e9
let idd_na     = idd_60_na
if idd_200_na > idd_60_na
  let idd_na = idd_200_na
end
let ibias_na   = bias200 * 1e9
let idd_off_na = (biasoff - vddoff) * 1e9

echo
echo "hyst_mv = $&hyst_mv"
echo "offset_mv = $&offset_mv"
echo "tpd_rise_us = $&tpd_rise_us"
echo "tpd_fall_us = $&tpd_fall_us"
echo "tpd_rise_200_us = $&tpd_rise_200_us"
echo "tpd_fall_200_us = $&tpd_fall_200_us"
echo "edge_rise_ns = $&edge_rise_ns"
echo "edge_fall_ns = $&edge_fall_ns"
echo "idd_60_na = $&idd_60_na"
echo "idd_200_na = $&idd_200_na"
echo "idd_na = $&idd_na"
echo "ibias_na = $&ibias_na"
echo "idd_off_na = $&idd_off_na"
echo "out_off_v = $&out_off_v"
.endc

.end
