skybiopot norestore: no restore on ECG beats that clip the output
* The channel (10 kohm on each electrode, 300 mV of electrode offset on elec+, 1 pF load) takes
* the ECG of beat.inc, four beats 0.5 s apart from 20 ms whose R waves are +3, -3, +5 and -5 mV
* differential, plus 0.5 mV of 0.3 Hz baseline wander. From the running operating point en falls
* for 0.5 ms at 1 ms, so the beats meet the release offset (an operating point with en low sent
* the kit's res_xhigh_po into an overflow during gmin stepping at ss_cold). A downward 5 mV R wave
* clips the output at 1.35 V with the loop open, while the input error stays near 2 mV, far
* below the detector's threshold. ovl_pulses counts ovl's rising edges over the whole record (the
* row wants none); out_lo_mv is the lowest out - vref, which shows that the output clipped.
.include cells/sbp_core.spice
.include cells/sbp_channel.spice
.include benches/beat.inc
.param vcm = {0.4*vdd}
Vdd vdd 0 {vdd}
Ven en 0 pwl(0 {vdd} 1m {vdd} 1.01m 0 1.5m 0 1.51m {vdd})
Vw wander 0 dc 0 sin(0 0.5m 0.3 20m 0 0)
* the electrodes: half of the ECG and of the wander on each side
Ep elecp 0 vol = 'vcm + 0.3 + (v(beat) + v(wander))/2'
En elecn 0 vol = 'vcm - (v(beat) + v(wander))/2'
Rsp elecp inp 10k
Rsn elecn inn 10k
Xch inp inn out vref ovl en vdd 0 sbp_channel
Cadc out 0 1p
.save v(ovl) v(out) v(vref) v(vdd)
* 0.1 ms steps and trtol = 1: at 0.2 ms and the default tolerance one ss_cold run overflowed in
* the kit's res_xhigh_po and one mismatch sample stopped on a too small time step.
.options trtol=1
.tran 0.2m 2.04 0 0.1m
.control
run
linearize v(ovl) v(out) v(vref) v(vdd)
let half = 0.5*v(vdd)
let n = length(time)
let hi = v(ovl) gt half
let rise = (hi[1,n-1] - hi[0,n-2]) gt 0
let ovl_pulses = mean(rise)*(n - 1) + hi[0]
let x = v(out) - v(vref)
let out_lo_mv = vecmin(x)*1e3
let out_hi_mv = vecmax(x)*1e3
echo "ovl_pulses = $&ovl_pulses"
echo "out_lo_mv = $&out_lo_mv"
echo "out_hi_mv = $&out_hi_mv"
.endc
.end
