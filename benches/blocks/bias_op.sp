bias_op: sbp_bias operating point at the corner, expected current, headroom, start-up and off current
* The bias runs with its load on vbp: 21 pfet_01v8_lvt W=2 L=6 units (the OTA's tail, second-stage
* load and Rz replica are 19; two more for margin) and 24 W=1 L=20 gates (one bench device, drain =
* source, capacitance only), on their own supply so that the cell's current is read alone. A probe of 1 unit (the size of the vbp diode M3), whose drain a bench VCVS holds at vbp,
* copies the branch current with no channel-length error: i_bias_ua.
* Expected: I = n phiT ln(K) / Rs, K = 8, Rs computed from the kit's own parameters at the corner
* (sheet resistance sw_sky130_fd_pr__res_high_po_rs, head factor sw_poly_head_res, poly CD, the body
* temperature coefficients; the geometry is the cell's: 8 segments w=0.69 l=74) and the temperature.
* n = 1.33 is fixed: the bench prints n_eff = I Rs / (phiT ln K) at each corner to justify it.

Vdd vdd 0 {vdd}
Vddl vddl 0 {vdd}
Ven en 0 {vdd}
Xb vbp en vdd 0 sbp_bias
* load: 21 units (one nf=21 device: the bench needs their capacitance and current, not their mismatch)
XL ld vbp vddl vddl sky130_fd_pr__pfet_01v8_lvt L=6 W=42 nf=21 ad=6.38 as=6.38 pd=50.4 ps=50.4
Vld ld 0 {0.4*vdd}
XLs vddl vbp vddl vddl sky130_fd_pr__pfet_01v8_lvt L=20 W=24 nf=24 ad=3.48 as=3.77 pd=30.96 ps=33.54
* probe: 1 unit, drain held at v(vbp)
XP pp vbp vddl vddl sky130_fd_pr__pfet_01v8_lvt L=6 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Ep pp 0 vbp 0 1

* expected branch current, in amperes as a voltage (temper is the corner's temperature)
.param nfix = 1.33
.param weff_rs = {0.69 - 0.001 + sw_polycd*2e6 + 2*sw_polycd}
.param rhead_rs = {345.8312*sw_poly_head_res/(weff_rs + 0.1558)}
.param rbody_rs = {sw_sky130_fd_pr__res_high_po_rs*(74 + 0.247)/weff_rs}
Brs rs 0 V = {8*rhead_rs} + {8*rbody_rs}*(1 + {tc1sky130_fd_pr__res_generic_pobody}*(temper - 30) + {tc2sky130_fd_pr__res_generic_pobody}*(temper - 30)*(temper - 30))
Bpt phit 0 V = 8.617333e-5*(temper + 273.15)
Bie iexp 0 V = {nfix}*v(phit)*ln(8)/v(rs)

.control
op
let ib = i(Ep)
let iex = v(iexp)
* least Vds - Vdsat over the loop devices (Vdsat from the BSIM4 operating point)
let m1 = v(xb.nx) - abs(@m.xb.xm1.msky130_fd_pr__nfet_01v8[vdsat])
let m2 = v(vbp) - v(xb.nr) - abs(@m.xb.xm2.msky130_fd_pr__nfet_01v8[vdsat])
let m3 = v(vdd) - v(vbp) - abs(@m.xb.xm3.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let m4 = v(vdd) - v(xb.nx) - abs(@m.xb.xm4.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let mg = m1
if m2 lt mg
  let mg = m2
end
if m3 lt mg
  let mg = m3
end
if m4 lt mg
  let mg = m4
end
let margin_mv = 1e3*mg
let margin_m2_mv = 1e3*m2
* start-up branches when running: Mst's injection and Ms's sense current
let ist = abs(@m.xb.xmst.msky130_fd_pr__pfet_01v8_lvt[id]) + abs(@m.xb.xms.msky130_fd_pr__pfet_01v8_lvt[id])
let i_startup_na = 1e9*ist
let i_bias_ua = 1e6*ib
let i_exp_ua = 1e6*iex
let n_eff = ib*v(rs)/(v(phit)*ln(8))
let rs_kohm = 1e-3*v(rs)
let vsg_diode_mv = 1e3*(v(vdd) - v(vbp))
let i_cell_ua = -1e6*i(Vdd)
* a loop that did not start (zero state, or a false operating point) prints no figure
if ib gt 0.5*iex
  echo "i_bias_ua = $&i_bias_ua"
  echo "i_exp_ua = $&i_exp_ua"
  echo "n_eff = $&n_eff"
  echo "rs_kohm = $&rs_kohm"
  echo "i_cell_ua = $&i_cell_ua"
  echo "vsg_diode_mv = $&vsg_diode_mv"
  echo "margin_mv = $&margin_mv"
  echo "margin_m2_mv = $&margin_m2_mv"
  echo "i_startup_na = $&i_startup_na"
  let rs_sim_kohm = 1e-3*v(xb.nr)/abs(@m.xb.xm2.msky130_fd_pr__nfet_01v8[id])
  echo "rs_sim_kohm = $&rs_sim_kohm"
else
  echo "ERROR: the bias loop did not start in the operating point"
end
* enable low: the cell's own supply current
alter Ven dc = 0
op
let ioff = -i(Vdd)
let i_off_na = 1e9*ioff
let vbp_off = v(vbp)/v(vdd)
if vbp_off gt 0.95
  echo "i_off_na = $&i_off_na"
else
  echo "ERROR: vbp not pulled to vdd with en low"
end
.endc
.end
