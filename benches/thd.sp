skybiopot thd: distortion of the whole channel for a 5 mVpp, 100 Hz differential input
* Row thd (thd.thd_pct) at ss_cold (1.35 V, slow, 0 C), every one of 20 mismatch samples.
* From the quiescent point with en high: 300 mV electrode offset, 10 kohm on each side, 1 pF
* SAR load, 8 periods. The deck writes out - vref on a uniform 10 us grid to thd_wave.txt;
* benches/thd.py (the bench's post script) takes the last 5 periods and prints thd_pct.
.include cells/sbp_core.spice
.include cells/sbp_channel.spice
.param vcm = {0.4*vdd}
Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Vep elecp 0 dc {vcm + 0.3} sin({vcm + 0.3} 1.25m 100 0 0 0)
Ven2 elecn 0 dc {vcm} sin({vcm} 1.25m 100 0 0 180)
Rsp elecp inp 10k
Rsn elecn inn 10k
Xch inp inn out vref ovl en vdd 0 sbp_channel
Cadc out 0 1p
.save v(out) v(vref)
.control
tran 10u 80m 0 10u
linearize v(out) v(vref)
let x = v(out) - v(vref)
set wr_singlescale
wrdata thd_wave.txt x
.endc
.end
