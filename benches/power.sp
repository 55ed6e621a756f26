skybiopot power: supply power of the whole channel, enabled and disabled
* Row power (power.p_uw) at tt. From the quiescent point with en high, the mean supply current
* over 3 to 4 ms (no signal, 300 mV electrode offset, 1 pF SAR load); then en falls at 4 ms and
* the disabled current is the mean over 9 to 10 ms (a recorded figure, budget <= 100 nA).
* Taken from a transient, never from the operating point (a self-biased loop can sit wrong there).
.include cells/sbp_core.spice
.include cells/sbp_channel.spice
.param vcm = {0.4*vdd}
Vdd vdd 0 {vdd}
Ven en 0 pwl(0 {vdd} 4m {vdd} 4.01m 0)
Vep elecp 0 dc {vcm + 0.3}
Ven2 elecn 0 dc {vcm}
Rsp elecp inp 10k
Rsn elecn inn 10k
Xch inp inn out vref ovl en vdd 0 sbp_channel
Cadc out 0 1p
.save i(Vdd) v(vdd)
.control
tran 10u 10m 0 10u
let pw = -i(Vdd)*v(vdd)
meas tran iavg avg i(Vdd) from=3m to=4m
meas tran pavg avg pw from=3m to=4m
meas tran ioff avg i(Vdd) from=9m to=10m
let i_ua = -iavg*1e6
let p_uw = pavg*1e6
let i_off_na = -ioff*1e9
echo "p_uw = $&p_uw"
echo "i_ua = $&i_ua"
echo "i_off_na = $&i_off_na"
.endc
.end
