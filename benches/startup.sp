startup: bias start-up of the core (sbp_bias + sbp_ota) in three cases, to 90% of the absolute expected current
* Three copies of sbp_core, each with its OTA closed as in the channel (Cin 50 pF, Cf 0.5 pF, 1 Tohm
* for DC, 1 pF on out; a unity follower rang and took 20k time steps),
* its vbp line loaded by 24 more W=1 L=20 lvt gates (one bench device, capacitance only: a bias shared
* between channels) and by a 1-unit probe whose drain a bench VCVS holds at vbp (it copies the bias
* branch current). Everything is read at the core's ports, so the deck serves the extracted core.
*   a: supply and en ramp together from 0 in 10 us (en tied to the supply);
*   b: the same in 10 ms;
*   c: supply on from t = 0 with en low (the disabled operating point), en rises at 100 us in 100 ns.
* The threshold is 0.9 * n phiT ln(8) / Rs, Rs from the kit's parameters at the corner (sheet resistance
* sw_sky130_fd_pr__res_high_po_rs, head factor, poly CD, body temperature coefficients; sbp_bias's
* geometry: 8 segments w=0.69 l=74) and the temperature; n = 1.33 (benches/blocks/bias_op.sp: n_eff
* 1.31 to 1.35 over the corners). Never the run's own end value: a loop that stays off fails.
* t_on of a case: from the end of its ramp (a, b) or from en rising (c) to the last upward crossing of
* the threshold; 0 when the bias is already there when the ramp ends. A case whose current is still
* below the threshold at the end of the run (12 ms) gets the time from its event to the end, at least
* 2 ms, as its t_on: a lower bound, so that a bias that never starts fails the row with a figure.
.include cells/sbp_core.spice

* a: 10 us ramp
Vdda vdda 0 pwl(0 0 10u {vdd})
Vcma cma 0 pwl(0 0 10u {0.4*vdd})
Xa cma ina outa vbpa vdda vdda vdda 0 sbp_core
Cla outa 0 1p
Cia ina cma 50p
Cfa ina outa 0.5p
Rfa ina outa 1e12
XSa vdda vbpa vdda vdda sky130_fd_pr__pfet_01v8_lvt L=20 W=24 nf=24 ad=3.48 as=3.77 pd=30.96 ps=33.54
XPa ppa vbpa vdda vdda sky130_fd_pr__pfet_01v8_lvt L=6 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Epa ppa 0 vbpa 0 1
* b: 10 ms ramp
Vddb vddb 0 pwl(0 0 10m {vdd})
Vcmb cmb 0 pwl(0 0 10m {0.4*vdd})
Xb cmb inb outb vbpb vddb vddb vddb 0 sbp_core
Clb outb 0 1p
Cib inb cmb 50p
Cfb inb outb 0.5p
Rfb inb outb 1e12
XSb vddb vbpb vddb vddb sky130_fd_pr__pfet_01v8_lvt L=20 W=24 nf=24 ad=3.48 as=3.77 pd=30.96 ps=33.54
XPb ppb vbpb vddb vddb sky130_fd_pr__pfet_01v8_lvt L=6 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Epb ppb 0 vbpb 0 1
* c: en rising with the supply on
Vddc vddc 0 {vdd}
Venc enc 0 pwl(0 0 100u 0 100.1u {vdd})
Vcmc cmc 0 {0.4*vdd}
Xc cmc inc outc vbpc enc enc vddc 0 sbp_core
Clc outc 0 1p
Cic inc cmc 50p
Cfc inc outc 0.5p
Rfc inc outc 1e12
XSc vddc vbpc vddc vddc sky130_fd_pr__pfet_01v8_lvt L=20 W=24 nf=24 ad=3.48 as=3.77 pd=30.96 ps=33.54
XPc ppc vbpc vddc vddc sky130_fd_pr__pfet_01v8_lvt L=6 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Epc ppc 0 vbpc 0 1

* expected branch current (A, as a voltage), as in bias_op
.param nfix = 1.33
.param weff_rs = {0.69 - 0.001 + sw_polycd*2e6 + 2*sw_polycd}
.param rhead_rs = {345.8312*sw_poly_head_res/(weff_rs + 0.1558)}
.param rbody_rs = {sw_sky130_fd_pr__res_high_po_rs*(74 + 0.247)/weff_rs}
Brs rs 0 V = {8*rhead_rs} + {8*rbody_rs}*(1 + {tc1sky130_fd_pr__res_generic_pobody}*(temper - 30) + {tc2sky130_fd_pr__res_generic_pobody}*(temper - 30)*(temper - 30))
Bie iexp 0 V = {nfix}*8.617333e-5*(temper + 273.15)*ln(8)/v(rs)

.control
save i(Epa) i(Epb) i(Epc) v(iexp)
tran 0.5u 12m 0 2u
let thr = 0.9*v(iexp)[length(v(iexp)) - 1]
let nlast = length(time) - 1
let idx = vector(length(time))
let worst = 0
* case a
let ip = i(Epa)
let k = vecmax((ip lt thr)*idx)
if k lt nlast
  let t1 = time[k] + (thr - ip[k])*(time[k+1] - time[k])/(ip[k+1] - ip[k])
  let ton = t1 - 10u
  if ton lt 0
    let ton = 0
  end
else
  echo "note: case a (10 us ramp): bias below 90% of the expected current at the end"
  let ton = time[nlast] - 10u
end
let t_on_ramp10us_ms = 1e3*ton
echo "t_on_ramp10us_ms = $&t_on_ramp10us_ms"
if ton gt worst
  let worst = ton
end
* case b
let ip = i(Epb)
let k = vecmax((ip lt thr)*idx)
if k lt nlast
  let t1 = time[k] + (thr - ip[k])*(time[k+1] - time[k])/(ip[k+1] - ip[k])
  let ton = t1 - 10m
  if ton lt 0
    let ton = 0
  end
else
  echo "note: case b (10 ms ramp): bias below 90% of the expected current at the end"
  let ton = time[nlast] - 10m
end
let t_on_ramp10ms_ms = 1e3*ton
echo "t_on_ramp10ms_ms = $&t_on_ramp10ms_ms"
if ton gt worst
  let worst = ton
end
* case c
let ip = i(Epc)
let k = vecmax((ip lt thr)*idx)
if k lt nlast
  let t1 = time[k] + (thr - ip[k])*(time[k+1] - time[k])/(ip[k+1] - ip[k])
  let ton = t1 - 100u
else
  echo "note: case c (en rising): bias below 90% of the expected current at the end"
  let ton = time[nlast] - 100u
end
let t_on_en_ms = 1e3*ton
echo "t_on_en_ms = $&t_on_en_ms"
if ton gt worst
  let worst = ton
end
let i_bias_ua = 1e6*ip[nlast]
let i_exp_ua = 1e6*thr/0.9
echo "i_bias_ua = $&i_bias_ua"
echo "i_exp_ua = $&i_exp_ua"
let t_on_ms = 1e3*worst
echo "t_on_ms = $&t_on_ms"
.endc
.end
