vref_op: sbp_vref operating point, power-up, settling and the divider's noise by hand
* Figures:
*   vref_v, vref_ratio   operating point (ratio = vref/vdd, 0.4 by design)
*   i_ua                 supply current as simulated (the divider is never gated)
*   i_tc_ua              the same with the kit's body and head temperature coefficients applied by
*                        hand to the kit's own sheet resistance (ngspice drops them for res_xhigh_po)
*   rth_mohm             Thevenin resistance at vref, from the op, with the same coefficients
*   vn_vref_uvrms        vref noise 0.5 Hz to 1 kHz as simulated (.noise)
*   vn_4ktr_uvrms        the divider's 4kTR at vref over the same band: a plain resistor of rth_mohm
*                        on the cell's own MIM filter and the channel's 0.5 pF (the hand term)
*   vn_r_pct             vn_vref_uvrms as % of vn_4ktr_uvrms in power (~0: the xhigh body is silent)
*   t_settle_ms          supply rising (10 us edge), vref from 0 V to within 5 mV of its final
*                        value, with the channel's load (Cf+ and PR+ to xp, held at 0.4 vdd)
*   t_settle_xp_ms       the same with xp's 51 pF on vref through a closed settle switch
*   t_settle_hold_ms     the same with the channel's whole power-up load: xp and xn (51 pF each)
*                        and out (1.5 pF) held on vref by the three settle switches
*   dv_1ms_mv            how far xp then sits below the final vref 1 ms after the supply edge, the
*                        shortest hold that sbp_settle's timer gives (1 to 3 ms); once released, the
*                        pseudo-resistors remove it at the HP rate
*   vref_err_pct         worst |vref/(0.4 vdd) - 1| of the three power-up copies at 15 ms, in %
*   tc_sim_ppmk          the divider's resistance coefficient as simulated, 0 to 70 C (~0: lost)
* Any failed or implausible measure prints an error line and no figure.

* operating point and noise copy, its own supply (ac 1 for the noise's input)
Vdd vdd 0 {vdd} ac 1
* channel load: Cf+ 0.5 pF and PR+ to xp, which the loop and its 51 pF hold at 0.4 vdd
Xv vref vdd 0 sbp_vref
Cfp vref xp 0.5p
Xpr xp vref 0 sbp_pseudores
Vxp xp 0 {0.4*vdd}

* expected divider resistance at the corner, in ohms as a voltage
.param weff_xh = {0.35 - 0.056 + 2*sw_polycd - 0.0672*(0.69 - 0.35)}
.param rbody_xh = {sw_sky130_fd_pr__res_xhigh_po_rs*(678 - 0.0592)/weff_xh}
.param rhead_xh = {188.2*sw_poly_head_res/(weff_xh + 1.41)}
.param tc1_xh = {-1.47e-3 - 5e-7*sw_sky130_fd_pr__res_xhigh_po_rs}
Brk rk 0 V = 5*({rbody_xh}*(1 + {tc1_xh}*(temper - 25) + 2.7e-6*(temper - 25)*(temper - 25)) + 2*{rhead_xh}*(1 - 4.3e-4*(temper - 25) - 1.3e-5*(temper - 25)*(temper - 25)))
* the same without temperature coefficients (what ngspice simulates: checked against the op to 2%)
Brk0 rk0 0 V = {5*(rbody_xh + 2*rhead_xh)}

* power-up copies, their own supply: off for 0.2 ms, then a 10 us edge to vdd
Vdd1 vdd1 0 pwl(0 0 0.2m 0 0.21m {vdd})
* channel load on vref1, as on vref
Xv1 vref1 vdd1 0 sbp_vref
Cfp1 vref1 xp1 0.5p
Xpr1 xp1 vref1 0 sbp_pseudores
Vxp1 xp1 0 {0.4*vdd}
* one held node: 51 pF through a settle switch at its highest Ron (0.2 Mohm)
Xv2 vref2 vdd1 0 sbp_vref
Rsw vref2 xp2 200k
Cxp2 xp2 0 51p
* whole power-up load: xp3, xn3 (Cin 50 pF to the electrode, Cf 0.5 pF) and out3 (1.5 pF), each
* through a settle switch at its highest Ron
Xv3 vref3 vdd1 0 sbp_vref
Rs1 vref3 xp3 200k
Rs2 vref3 xn3 200k
Rs3 vref3 out3 200k
Cinp3 xp3 0 50p
Cfp3 xp3 vref3 0.5p
Cinn3 xn3 0 50p
Cfn3 xn3 out3 0.5p
Cout3 out3 0 1.5p

* ideal 4kTR reference: a plain resistor (set to rth below) on the cell's MIM (12 x 22 x 22 um) and
* the channel's 0.5 pF
Vn vn 0 0 ac 1
Rth vn vrn 1meg
Xcn1 vrn 0 sky130_fd_pr__cap_mim_m3_1 W=22 L=22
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
let fk = v(rk)/v(rk0)
let rerr = abs(vd/(idd*v(rk0)) - 1)
set rerrs = "$&rerr"
let rtop = (vd - vr)/idd
let rbot = vr/idd
let rth = fk*rtop*rbot/(rtop + rbot)
set vrefs = "$&vr"
set vdds = "$&vd"
set idds = "$&idd"
set fks = "$&fk"
set rths = "$&rth"

* noise, 0.5 Hz to 1 kHz (onoise_total in V rms)
noise v(vref) Vdd dec 50 0.5 1k
setplot noise2
let vnr = onoise_total
set vnrs = "$&vnr"
alter Rth = $rths
noise v(vrn) Vn dec 50 0.5 1k
setplot noise4
let vnn = onoise_total
set vnns = "$&vnn"

* power-up transient from the operating point with the supply off (uic would start vref at the
* cell's nodeset)
tran 1u 15m 0 2u
let vfin = $vrefs
let vlev = vfin - 0.005
meas tran tse when v(vref1)=vlev cross=last
meas tran tsx when v(vref2)=vlev cross=last
meas tran tsh when v(vref3)=vlev cross=last
meas tran vx1ms find v(xp3) at=1.21m
meas tran v0max max v(vref3) from=0 to=0.2m
meas tran vend1 find v(vref1) at=15m
meas tran vend2 find v(vref2) at=15m
meas tran vend3 find v(vref3) at=15m
set tses = "$&tse"
set tsxs = "$&tsx"
set tshs = "$&tsh"
set vx1mss = "$&vx1ms"
set v0maxs = "$&v0max"
set vend1s = "$&vend1"
set vend2s = "$&vend2"
set vend3s = "$&vend3"

* resistance as simulated at 0 and 70 C (last: it moves the temperature)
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
let vid = 0.4*vddv
let e1 = abs($vend1s/vid - 1)
let e2 = abs($vend2s/vid - 1)
let e3 = abs($vend3s/vid - 1)
let emax = e1
if e2 > emax
  let emax = e2
end
if e3 > emax
  let emax = e3
end
if (vrefv > 0) & (vrefv < vddv) & (iddv > 0) & ($fks > 0) & ($rerrs < 0.02) & ($tses > 0.2m) & ($tsxs > 0.2m) & ($tshs > 0.2m) & ($vx1mss > 0) & (abs($v0maxs) < 1m) & ($vnns > 0) & ($vnrs > 0)
  let ratio = vrefv/vddv
  let iua = iddv*1e6
  let itcua = iua/$fks
  let rthm = $rths/1e6
  let vnuv = $vnrs*1e6
  let vn4uv = $vnns*1e6
  let vnpct = 100*($vnrs/$vnns)^2
  let tsms = ($tses - 0.2m)*1e3
  let tsxms = ($tsxs - 0.2m)*1e3
  let tshms = ($tshs - 0.2m)*1e3
  let dv1ms = (vrefv - $vx1mss)*1e3
  let errpct = 100*emax
  let tcppm = 1e6*($i0s/$i70s - 1)/70
  echo "vref_v = $&vrefv"
  echo "vref_ratio = $&ratio"
  echo "i_ua = $&iua"
  echo "i_tc_ua = $&itcua"
  echo "rth_mohm = $&rthm"
  echo "vn_vref_uvrms = $&vnuv"
  echo "vn_4ktr_uvrms = $&vn4uv"
  echo "vn_r_pct = $&vnpct"
  echo "t_settle_ms = $&tsms"
  echo "t_settle_xp_ms = $&tsxms"
  echo "t_settle_hold_ms = $&tshms"
  echo "dv_1ms_mv = $&dv1ms"
  echo "vref_err_pct = $&errpct"
  echo "tc_sim_ppmk = $&tcppm"
else
  echo "vref_op: measure failed or implausible: no figures"
end
.endc
.end
