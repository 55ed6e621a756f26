skybiopot ac: differential response of the whole channel, 1 uHz to 100 kHz
* Rows gain (ac.gain_db at 20 Hz), hp_corner (ac.f_hp_hz) and lp_corner (ac.f_lp_hz).
* 1 Vac differential through 10 kohm on each side, 300 mV electrode offset, 1 pF SAR load.
* The corners are the -3 dB points below the passband peak; a sweep with no crossing on
* either side prints no corner, so its row fails. The sweep is run
* again with gmin 100 times lower than the configuration's (1e-21 S): f_hp_lowgmin_hz and
* f_hp_shift_pct show that gmin does not set the HP corner.
.include cells/sbp_core.spice
.include cells/sbp_channel.spice
.param vcm = {0.4*vdd}
Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Vep elecp 0 dc {vcm + 0.3} ac 0.5
Ven2 elecn 0 dc {vcm} ac 0.5 180
Rsp elecp inp 10k
Rsn elecn inn 10k
Xch inp inn out vref ovl en vdd 0 sbp_channel
Cadc out 0 1p
.save v(out) v(vref)
.control
ac dec 40 1u 100k
let h = v(out) - v(vref)
let hdb = db(h)
let peak = vecmax(hdb)
let lvl = peak - 3.0103
meas ac g20 find hdb at=20
meas ac fhp when hdb=lvl rise=1
meas ac flp when hdb=lvl fall=last
let gain_db = g20
let f_hp_hz = fhp
let f_lp_hz = flp
echo "gain_db = $&gain_db"
echo "peak_db = $&peak"
echo "f_hp_hz = $&f_hp_hz"
echo "f_lp_hz = $&f_lp_hz"
* the response for the datasheet's plot: frequency, |out - vref| in dB, phase in degrees
let phd = 180*cph(h)/pi
wrdata ac_response.txt hdb phd
option gmin=1e-23
ac dec 40 1u 100k
let h2 = v(out) - v(vref)
let hdb2 = db(h2)
let lvl2 = vecmax(hdb2) - 3.0103
meas ac fhp2 when hdb2=lvl2 rise=1
let f_hp_lowgmin_hz = fhp2
let f_hp_shift_pct = 100*(fhp2 - ac1.fhp)/ac1.fhp
echo "f_hp_lowgmin_hz = $&f_hp_lowgmin_hz"
echo "f_hp_shift_pct = $&f_hp_shift_pct"
.endc
.end
