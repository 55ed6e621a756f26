bias_start: sbp_bias start-up in three cases, to 90% of the absolute expected current
* Three copies of sbp_bias, each with its load on vbp (21 pfet_01v8_lvt W=2 L=6 units for the OTA, the
* gates of sbp_settle's stacks: 24 W=1 L=20 as one device with drain = source) and a 1-unit probe whose drain a bench VCVS holds at vbp (it copies the branch current):
*   a: supply and en ramp together from 0 in 10 us (en tied to the supply);
*   b: the same in 10 ms;
*   c: supply on from t = 0 with en low (the disabled operating point), en rises at 100 us in 100 ns.
* The threshold is 0.9 * n phiT ln(8) / Rs, Rs from the kit's parameters at the corner (as bias_op),
* n = 1.33 (bias_op: n_eff 1.31 to 1.35 over the corners), never the run's own end value.
* t_on of a case: from the end of its ramp (a, b) or from en rising (c) to the last upward crossing of
* the threshold; 0 when the bias is already there when the ramp ends. A case whose current is below
* the threshold at the end of the run prints no t_on, and then t_on_ms (the worst) is not printed.

* a: 10 us ramp
Vdda vdda 0 pwl(0 0 10u {vdd})
Xa vbpa vdda vdda 0 sbp_bias
XLa lda vbpa vdda vdda sky130_fd_pr__pfet_01v8_lvt L=6 W=42 nf=21 ad=6.38 as=6.38 pd=50.4 ps=50.4
XSa vdda vbpa vdda vdda sky130_fd_pr__pfet_01v8_lvt L=20 W=24 nf=24 ad=3.48 as=3.77 pd=30.96 ps=33.54
Blda lda 0 V = 0.4*v(vdda)
XPa ppa vbpa vdda vdda sky130_fd_pr__pfet_01v8_lvt L=6 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Epa ppa 0 vbpa 0 1
* b: 10 ms ramp
Vddb vddb 0 pwl(0 0 10m {vdd})
Xb vbpb vddb vddb 0 sbp_bias
XLb ldb vbpb vddb vddb sky130_fd_pr__pfet_01v8_lvt L=6 W=42 nf=21 ad=6.38 as=6.38 pd=50.4 ps=50.4
XSb vddb vbpb vddb vddb sky130_fd_pr__pfet_01v8_lvt L=20 W=24 nf=24 ad=3.48 as=3.77 pd=30.96 ps=33.54
Bldb ldb 0 V = 0.4*v(vddb)
XPb ppb vbpb vddb vddb sky130_fd_pr__pfet_01v8_lvt L=6 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Epb ppb 0 vbpb 0 1
* c: en rising with the supply on
Vddc vddc 0 {vdd}
Venc enc 0 pwl(0 0 100u 0 100.1u {vdd})
Xc vbpc enc vddc 0 sbp_bias
XLc ldc vbpc vddc vddc sky130_fd_pr__pfet_01v8_lvt L=6 W=42 nf=21 ad=6.38 as=6.38 pd=50.4 ps=50.4
XSc vddc vbpc vddc vddc sky130_fd_pr__pfet_01v8_lvt L=20 W=24 nf=24 ad=3.48 as=3.77 pd=30.96 ps=33.54
Vldc ldc 0 {0.4*vdd}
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
tran 0.5u 11m 0 2u
let thr = 0.9*v(iexp)[length(v(iexp)) - 1]
let nlast = length(time) - 1
let idx = vector(length(time))
let worst = 0
let ncase = 0
* case a
let ip = i(Epa)
let t0 = 10u
let k = vecmax((ip lt thr)*idx)
if k lt nlast
  let t1 = time[k] + (thr - ip[k])*(time[k+1] - time[k])/(ip[k+1] - ip[k])
  let ton = t1 - t0
  if ton lt 0
    let ton = 0
  end
  let t_on_ramp10us_ms = 1e3*ton
  echo "t_on_ramp10us_ms = $&t_on_ramp10us_ms"
  if ton gt worst
    let worst = ton
  end
  let ncase = ncase + 1
else
  echo "ERROR: case a (10 us ramp): bias below 90% of the expected current at the end"
end
* case b
let ip = i(Epb)
let t0 = 10m
let k = vecmax((ip lt thr)*idx)
if k lt nlast
  let t1 = time[k] + (thr - ip[k])*(time[k+1] - time[k])/(ip[k+1] - ip[k])
  let ton = t1 - t0
  if ton lt 0
    let ton = 0
  end
  let t_on_ramp10ms_ms = 1e3*ton
  echo "t_on_ramp10ms_ms = $&t_on_ramp10ms_ms"
  if ton gt worst
    let worst = ton
  end
  let ncase = ncase + 1
else
  echo "ERROR: case b (10 ms ramp): bias below 90% of the expected current at the end"
end
* case c
let ip = i(Epc)
let t0 = 100u
let k = vecmax((ip lt thr)*idx)
if k lt nlast
  let t1 = time[k] + (thr - ip[k])*(time[k+1] - time[k])/(ip[k+1] - ip[k])
  let ton = t1 - t0
  let t_on_en_ms = 1e3*ton
  echo "t_on_en_ms = $&t_on_en_ms"
  if ton gt worst
    let worst = ton
  end
  let ncase = ncase + 1
else
  echo "ERROR: case c (en rising): bias below 90% of the expected current at the end"
end
let i_bias_ua = 1e6*ip[nlast]
let i_exp_ua = 1e6*thr/0.9
echo "i_bias_ua = $&i_bias_ua"
echo "i_exp_ua = $&i_exp_ua"
if ncase = 3
  let t_on_ms = 1e3*worst
  echo "t_on_ms = $&t_on_ms"
end
.endc
.end
