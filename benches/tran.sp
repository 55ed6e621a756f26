skybiopot tran: the whole channel amplifies a 20 Hz tone over a 300 mV electrode offset
* Rows function_tt and function (figure tran.gain_db). From the quiescent point with en high:
* +300 mV DC on elec+, a 2 mVpp differential 20 Hz tone, 10 kohm on each side, 1 pF SAR load.
* The gain is the 20 Hz Fourier component of out - vref over the last two periods (100-150 ms),
* against the 1 mV differential amplitude. Prints gain_db, phase_deg, vout_dc.
.include cells/sbp_core.spice
.include cells/sbp_channel.spice
.param vcm = {0.4*vdd}
Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Vep elecp 0 dc {vcm + 0.3} sin({vcm + 0.3} 0.5m 20 0 0 0)
Ven2 elecn 0 dc {vcm} sin({vcm} 0.5m 20 0 0 180)
Rsp elecp inp 10k
Rsn elecn inn 10k
Xch inp inn out vref ovl en vdd 0 sbp_channel
Cadc out 0 1p
.save v(out) v(vref)
.control
tran 20u 150m 0 20u
linearize v(out) v(vref)
let x = v(out) - v(vref)
let t = time
let n = length(t)
let i0 = n - 1 - 5000
let xs = x[i0, n - 2]
let ts = t[i0, n - 2]
let xm = mean(xs)
let a = 2*mean((xs - xm)*sin(2*pi*20*ts))
let b = 2*mean((xs - xm)*cos(2*pi*20*ts))
let amp = sqrt(a*a + b*b)
let gain_db = 20*log10(amp/1m)
let phase_deg = 180/pi*atan(b/a)
if a < 0
  let phase_deg = phase_deg + 180
end
let vout_dc = mean(v(out)[i0, n - 2])
echo "gain_db = $&gain_db"
echo "phase_deg = $&phase_deg"
echo "vout_dc = $&vout_dc"
.endc
.end
