skybiopot ready: time from power-up and from re-enable to a working channel
* Not a row: a recorded figure (review finding 5; second review, case 1). From the supply off
* (op at vdd = 0 with the electrodes on), vdd and en ramp up in 10 us; a 2 mVpp 20 Hz
* differential tone rides on the 300 mV electrode offset (10 kohm each side, 1 pF load). At
* 0.5 s en falls, and rises again after tdis seconds disabled (20 s; the make target sets 2 s
* at ff_hot). The deck writes time, out - vref and the tone to ready_wave.txt;
* benches/settle.py prints t_ready_up_ms (0 to 0.5 s) and t_ready_en_ms (from en rising):
* the time until out stays within 50 mV of vref and the gain within 0.5 dB of 40 dB.
.include cells/sbp_core.spice
.include cells/sbp_channel.spice
.param tdis = 20
.param vcm = {0.4*vdd}
.param tdisv = {tdis}
.param ten = {0.5 + tdisv}
Vdd vdd 0 pwl(0 0 10u {vdd})
Ven en 0 pwl(0 0 10u {vdd} 0.5 {vdd} 0.50001 0 {ten} 0 {ten + 10u} {vdd})
Vep elecp 0 dc {vcm + 0.3} sin({vcm + 0.3} 0.5m 20 0 0 0)
Ven2 elecn 0 dc {vcm} sin({vcm} 0.5m 20 0 0 180)
Rsp elecp inp 10k
Rsn elecn inn 10k
Xch inp inn out vref en vdd 0 sbp_channel
Cadc out 0 1p
Bten nten 0 v = {ten}
.save v(out) v(vref) v(elecp) v(elecn) v(nten)
.tran 0.25m {ten + 0.5} 0 0.25m
.control
run
let tenv = v(nten)[0]
echo "$&tenv" > ready_ten.txt
linearize v(out) v(vref) v(elecp) v(elecn)
let x = v(out) - v(vref)
let vin = v(elecp) - v(elecn) - 0.3
set wr_singlescale
wrdata ready_wave.txt x vin
.endc
.end
