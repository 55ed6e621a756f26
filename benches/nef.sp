skybiopot nef: noise efficiency factor of the whole channel (stretch row, tt)
* Row nef (nef.nef): NEF = Vni sqrt(2 Itot / (pi UT 4kT BW)), Vni the input-referred noise over
* BW = 0.5 Hz to 1 kHz with the source resistors shorted (the electrodes drive inp and inn
* directly), Itot the whole channel's supply current from a transient (never the op), UT = kT/q
* at the corner's temperature. Prints nef, vni_uvrms, itot_ua.
.include cells/sbp_core.spice
.include cells/sbp_channel.spice
.param vcm = {0.4*vdd}
Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Vcm inn 0 dc {vcm}
Vsig inp inn dc 0.3 ac 1
Xch inp inn out vref ovl en vdd 0 sbp_channel
Cadc out 0 1p
Btemp ntemp 0 v = temper
.control
noise v(out, vref) Vsig dec 40 0.5 1k
setplot noise2
let vni = inoise_total
tran 10u 2m 0 10u
meas tran iavg avg i(Vdd) from=1m to=2m
let itot = -iavg
let kb = 1.380649e-23
let q = 1.602176634e-19
let tk = 273.15 + mean(v(ntemp))
let ut = kb*tk/q
let bw = 1000 - 0.5
let nef = noise2.vni*sqrt(2*itot/(pi*ut*4*kb*tk*bw))
let vni_uvrms = noise2.vni*1e6
let itot_ua = itot*1e6
echo "nef = $&nef"
echo "vni_uvrms = $&vni_uvrms"
echo "itot_ua = $&itot_ua"
.endc
.end
