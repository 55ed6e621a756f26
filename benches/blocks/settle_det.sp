settle_det: sbp_ovldet, the restore detector: thresholds, persistence, current and input capacitance
* The core biases vbp (en high) and sits idle with its inputs at 0.4 vdd; the detector has its
* own supply so that its current is read alone. xp and xn are driven around 0.4 vdd.
*   dc: xp - xn swept over +-150 mV with run high; det_th_pos_mv and det_th_neg_mv are where the
*       count nodes cb and ca cross vdd/2 (the side's current past 3/4 of the tail).
*   tran: run high; a -260 mV step of xp at 1 ms (an electrode step as the input sees it), back at
*       4 ms, +260 mV at 6 ms, back at 9 ms, then a 100 mV pulse of 20 us at 11 ms, shorter than any t_det, that must not
*       trip. t_det_neg_ms and t_det_pos_ms run from each step to det's rise.
*   i_det_na: the detector's supply current, idle, run high; i_det_off_na with run low.
*   cin_det_ff: the detector's capacitance on xp at 1 kHz, idle.
.include cells/sbp_core.spice
.param vcm = {0.4*vdd}
Vdd vdd 0 {vdd}
Vddd vddd 0 {vdd}
Ven en 0 {vdd}
Vc xc 0 {vcm}
Xcore xc xc out vbp en en vdd 0 sbp_core
Cl out 0 1p

Vrun run 0 dc {vdd} pwl(0 {vdd} 13m {vdd} 13.001m 0)
Vxn xn 0 {vcm}
Vxp xp xs dc 0 ac 1 pwl(0 0 1m 0 1.01m -0.26 4m -0.26 4.01m 0 6m 0 6.01m 0.26 9m 0.26 9.01m 0 11m 0 11.001m 0.1 11.02m 0.1 11.021m 0)
Vxs xs 0 {vcm}
Xd xp xn vbp run det vddd 0 sbp_ovldet
Cdet det 0 5f

.control
op
let idet = -i(Vddd)*1e9
set idets = "$&idet"
ac lin 1 1k 1k
let cin = -imag(i(Vxp))/(2*pi*1k)*1e15
set cins = "$&cin"
dc Vxp -0.15 0.15 0.5m
meas dc thp when v(xd.cb)=0.5*v(vdd) fall=1
meas dc thn when v(xd.ca)=0.5*v(vdd) rise=1
let thp_mv = thp*1e3
let thn_mv = -thn*1e3
set thps = "$&thp_mv"
set thns = "$&thn_mv"
tran 2u 14m 0 2u
meas tran tn when v(det)=0.5*v(vdd) rise=1
meas tran tp when v(det)=0.5*v(vdd) rise=2
meas tran detmax max v(det) from=10.5m to=12.5m
meas tran ioff avg i(Vddd) from=13.5m to=14m
let t_det_neg_ms = (tn - 1m)*1e3
let t_det_pos_ms = (tp - 6m)*1e3
let det_th_pos_mv = $thps
let det_th_neg_mv = $thns
let det_pulse_v = detmax
let i_det_na = $idets
let i_det_off_na = -ioff*1e9
let cin_det_ff = $cins
echo "det_th_pos_mv = $&det_th_pos_mv"
echo "det_th_neg_mv = $&det_th_neg_mv"
echo "t_det_neg_ms = $&t_det_neg_ms"
echo "t_det_pos_ms = $&t_det_pos_ms"
echo "det_pulse_v = $&det_pulse_v"
echo "i_det_na = $&i_det_na"
echo "i_det_off_na = $&i_det_off_na"
echo "cin_det_ff = $&cin_det_ff"
.endc
.end
