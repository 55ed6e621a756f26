vref_op: sbp_vref operating point, noise and settling
* Figures:
*   vref_v, vref_ratio   operating point (ratio = vref/vdd, 0.4 by design)
*   i_ua                 supply current (the divider is never gated: sbp_vref's header)
*   vn_vref_uvrms        vref noise 0.5 Hz to 1 kHz (.noise); vn_r_pct = that noise power as % of an
*                        ideal 0.9 Mohm Thevenin's on the same capacitance: ~100 when the poly makes
*                        noise, ~0 when it is silent (res_xhigh_po's behavioural body gave 0.1)
*   t_settle_ms          supply rising (10 us edge), vref from 0 V to within 5 mV of its final value,
*                        with the channel's load (Cf+ and PR+ to xp, held at 0.4 vdd)
*   t_settle_xp_ms       the same with the settle switch to xp (51 pF from 0 V, 10 kohm switch) closed
*   tc_ppmk              temperature coefficient of the divider's resistance, 0 to 70 C
*                        (0 would show a behavioural resistor's lost coefficient)
* Any failed or implausible measure prints an error line and no figure.
* Notes (res_xhigh_po traps, seen with this bench on the first cut, which used res_xhigh_po; the unit
* checks are in vref_xhigh.sp): no noise (vn_r_pct 0.13, the switches only), no temperature coefficient
* (tc_ppmk 1), no false operating point (the op gave vref 0.5999 V en high and 5.5 mV floating with en
* low, at every corner), not slow here (this deck, 150 ms of transient, ran in 1 s).

* operating point and noise copy, its own supply (ac 1 for the noise's input)
Vdd vdd 0 {vdd} ac 1
* the channel's load: Cf+ 0.5 pF and PR+ to xp, which the loop and its 51 pF hold at 0.4 vdd
Xv vref vdd 0 sbp_vref
Cfp vref xp 0.5p
Xpr xp vref 0 sbp_pseudores
Vxp xp 0 {0.4*vdd}

* settling copies, their own supply: off for 0.2 ms, then a 10 us edge to vdd (a real edge)
Vdd1 vdd1 0 pwl(0 0 0.2m 0 0.21m {vdd})
* channel load on vref1: Cf+ 0.5 pF and PR+ to xp1, held at 0.4 vdd as above
Xv1 vref1 vdd1 0 sbp_vref
Cfp1 vref1 xp1 0.5p
Xpr1 xp1 vref1 0 sbp_pseudores
Vxp1 xp1 0 {0.4*vdd}
* settle phase: the settle switch ties xp2 (51 pF) to vref2
Xv2 vref2 vdd1 0 sbp_vref
Rsw vref2 xp2 10k
Cxp2 xp2 0 51p

* ideal reference for the noise comparison: 0.9 Mohm on the same MIM (12 x 22 x 22 um) plus load
Vn vn 0 0 ac 1
Rth vn vrn 0.9meg
Xcn vrn 0 sky130_fd_pr__cap_mim_m3_1 W=22 L=22
Xcn2 vrn 0 sky130_fd_pr__cap_mim_m3_1 W=22 L=22
Xcn3 vrn 0 sky130_fd_pr__cap_mim_m3_1 W=22 L=22
Xcn4 vrn 0 sky130_fd_pr__cap_mim_m3_1 W=22 L=22
Xcn5 vrn 0 sky130_fd_pr__cap_mim_m3_1 W=22 L=22
Xcn6 vrn 0 sky130_fd_pr__cap_mim_m3_1 W=22 L=22
Xcn7 vrn 0 sky130_fd_pr__cap_mim_m3_1 W=22 L=22
Xcn8 vrn 0 sky130_fd_pr__cap_mim_m3_1 W=22 L=22
Xcn9 vrn 0 sky130_fd_pr__cap_mim_m3_1 W=22 L=22
Xcn10 vrn 0 sky130_fd_pr__cap_mim_m3_1 W=22 L=22
Xcn11 vrn 0 sky130_fd_pr__cap_mim_m3_1 W=22 L=22
Xcn12 vrn 0 sky130_fd_pr__cap_mim_m3_1 W=22 L=22
Cnl vrn 0 0.5p

.control
* operating point
op
let vr = v(vref)
let vd = v(vdd)
let idd = -i(Vdd)
set vrefs = "$&vr"
set vdds = "$&vd"
set idds = "$&idd"
* noise, 0.5 Hz to 1 kHz (onoise_total is in V rms)
noise v(vref) Vdd dec 50 0.5 1k
setplot noise2
let vnr = onoise_total
set vnrs = "$&vnr"
noise v(vrn) Vn dec 50 0.5 1k
setplot noise4
let vnn = onoise_total
set vnns = "$&vnn"
* transient: the supply rises at 0.2 ms, everything from 0 V
tran 1u 3m 0 2u uic
let vfin = $vrefs
let vlev = vfin - 0.005
meas tran tse when v(vref1)=vlev cross=last
meas tran tsx when v(vref2)=vlev cross=last
meas tran vend find v(vref1) at=3m
meas tran vend2 find v(vref2) at=3m
set tses = "$&tse"
set tsxs = "$&tsx"
set vends = "$&vend"
set vend2s = "$&vend2"
* temperature coefficient of the divider: supply current at 0 and at 70 C (last: it moves the temperature)
option temp=0
op
let i0 = -i(Vdd)
set i0s = "$&i0"
option temp=70
op
let i70 = -i(Vdd)
set i70s = "$&i70"
* figures, with plausibility checks
let vrefv = $vrefs
let vddv = $vdds
let iddv = $idds
let tse = $tses
let tsx = $tsxs
let vend = $vends
let vend2 = $vend2s
let vfin = $vrefs
if (vrefv > 0) & (vrefv < vddv) & (iddv > 0) & (tse > 0.2m) & (tsx > 0.2m) & (abs(vend - vfin) < 0.005) & (abs(vend2 - vfin) < 0.005) & ($vnns > 0) & ($vnrs > 0)
  let ratio = vrefv/vddv
  let iua = iddv*1e6
  let vnuv = $vnrs*1e6
  let vnpct = 100*($vnrs/$vnns)^2
  let tsms = (tse - 0.2m)*1e3
  let tsxms = (tsx - 0.2m)*1e3
  let tcppm = 1e6*($i0s/$i70s - 1)/70
  echo "vref_v = $&vrefv"
  echo "vref_ratio = $&ratio"
  echo "i_ua = $&iua"
  echo "vn_vref_uvrms = $&vnuv"
  echo "vn_r_pct = $&vnpct"
  echo "t_settle_ms = $&tsms"
  echo "t_settle_xp_ms = $&tsxms"
  echo "tc_ppmk = $&tcppm"
else
  echo "vref_op: measure failed or implausible: no figures"
end
.endc
.end
