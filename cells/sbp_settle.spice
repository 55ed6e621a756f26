* sbp_settle: settle switches of skybiopot (architecture section 7, with the second review's case 1).
* Hand-written. Ports: xp, xn (the OTA's inputs, ~51 pF each: Cin 50 pF + Cf 0.5 pF), out (the OTA
* output), vref, en (level, vdd = on), vbp (the bias line: 0.25 uA per pfet_01v8_lvt W=2 L=6 unit), vdd, vss.
* en low: S1 (xp-vref), S2 (xn-out), S3 (out-vref) on: xp, xn, out follow vref while the OTA is off.
* en high: S3 opens at once; S1 and S2 stay on for t_hold, so the biased OTA is a unity follower
* (xp at vref, xn tied to out: out = vref + Vos) and cannot push its offset into vref through
* three closed switches. t_hold starts when the bias runs: a current copied from vbp (~2.4 nA at tt)
* charges Ct (7.5 pF) from 0 V to inv1's threshold (~0.5 V): 1.3 / 1.7 / 2.2 ms at ff_hot / tt / ss_cold.
* Mfb then snaps c to vdd (no slow crossing, ~20 nA peak in inv1), and the stack, with c at vdd,
* carries no current: after t_hold the cell draws leakage only. en low resets c to vss (Mrs).
*
* Switches: nfet_01v8 (regular Vt) W=0.84 (2 fingers of 0.42) L=4. Gate drive at 1.35 V ss_cold with
* the nodes at 0.54 V: Vgs = 0.81 V, Ron ~0.25 Mohm (Ron * 51 pF = 13 us << t_hold). Off (gate at vss,
* nodes at 0.4 vdd): Vgs = -0.4 vdd, no channel current; what xp and xn see is the reverse-biased n+
* junction of the switch's drain, a ~50 fA current to the substrate at ff_hot with no conductance
* (> 10 Tohm small-signal), the same on xp (S1) and xn (S2), so that it cancels in out - vref.
* xp and xn are the middle diffusion of the 2-finger device (ad 0.12 um2, the least field-edge
* perimeter). Charge at release: W L Cox (Vgs - Vt) ~ 9 fC, half of it on 51 pF: ~0.1 mV on xp and
* on xn alike, far below 2 mV on xp - xn. S2's Ron also isolates Cin (50 pF) from out while the OTA
* follows during t_hold.
.subckt sbp_settle xp xn out vref en vbp vdd vss
* --- switches ---
* S1: xp to vref (xp on the middle drain, the least junction on the high-impedance node).
XS1 xp hold vref vss sky130_fd_pr__nfet_01v8 L=4 W=0.84 nf=2 ad=0.1218 as=0.2436 pd=1.42 ps=2.84
* S2: xn to out, the same device as S1 so that their leakage and charge injection match.
XS2 xn hold out vss sky130_fd_pr__nfet_01v8 L=4 W=0.84 nf=2 ad=0.1218 as=0.2436 pd=1.42 ps=2.84
* S3: out to vref while en is low; both ends are driven, so its size only sets Ron (~0.45 Mohm, ss_cold).
XS3 out enb vref vss sky130_fd_pr__nfet_01v8 L=4 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* --- en inverter: minimum logic devices (en is a rail-to-rail level) ---
XMi1 enb en vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMi2 enb en vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* --- timer current: 16 lvt PMOS W=1 L=20 in series, gates on vbp: one W=1 L=320 device, 1/100 of a
* unit (2.4 nA at tt). W=1, not 0.42: at W=0.42 the narrow-width shift moves the ratio to the unit
* by +-18% over the corners; at W=1 it holds within 1.3% (simulated), so the timer follows the bias.
XMt1 t1 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt L=20 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMt2 t2 vbp t1 vdd sky130_fd_pr__pfet_01v8_lvt L=20 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMt3 t3 vbp t2 vdd sky130_fd_pr__pfet_01v8_lvt L=20 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMt4 t4 vbp t3 vdd sky130_fd_pr__pfet_01v8_lvt L=20 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMt5 t5 vbp t4 vdd sky130_fd_pr__pfet_01v8_lvt L=20 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMt6 t6 vbp t5 vdd sky130_fd_pr__pfet_01v8_lvt L=20 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMt7 t7 vbp t6 vdd sky130_fd_pr__pfet_01v8_lvt L=20 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMt8 t8 vbp t7 vdd sky130_fd_pr__pfet_01v8_lvt L=20 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMt9 t9 vbp t8 vdd sky130_fd_pr__pfet_01v8_lvt L=20 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMt10 t10 vbp t9 vdd sky130_fd_pr__pfet_01v8_lvt L=20 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMt11 t11 vbp t10 vdd sky130_fd_pr__pfet_01v8_lvt L=20 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMt12 t12 vbp t11 vdd sky130_fd_pr__pfet_01v8_lvt L=20 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMt13 t13 vbp t12 vdd sky130_fd_pr__pfet_01v8_lvt L=20 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMt14 t14 vbp t13 vdd sky130_fd_pr__pfet_01v8_lvt L=20 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMt15 t15 vbp t14 vdd sky130_fd_pr__pfet_01v8_lvt L=20 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMt16 c vbp t15 vdd sky130_fd_pr__pfet_01v8_lvt L=20 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* --- timing capacitor: 6 MIM units of 25 x 25 um (1.25 pF each, 7.5 pF), top plate (c0) on c, bottom
* plate (c1) on vss, so its plate parasitic is shorted. Size: t_hold = Ct * Vth(inv1) / I.
XCt1 c vss sky130_fd_pr__cap_mim_m3_1 W=25 L=25
XCt2 c vss sky130_fd_pr__cap_mim_m3_1 W=25 L=25
XCt3 c vss sky130_fd_pr__cap_mim_m3_1 W=25 L=25
XCt4 c vss sky130_fd_pr__cap_mim_m3_1 W=25 L=25
XCt5 c vss sky130_fd_pr__cap_mim_m3_1 W=25 L=25
XCt6 c vss sky130_fd_pr__cap_mim_m3_1 W=25 L=25
* Mrs: resets c to vss while en is low; stronger than Mfb (L 0.5 against 4), which holds c high once done.
XMrs c enb vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* Mfb: positive feedback, pulls c to vdd as soon as d1 falls ~0.5 V below vdd; lvt so that it acts at
* 1.35 V ss_cold; L=4 keeps its Vsg = 0 leakage into c (~40 pA at ff_hot) at 1% of the timer current.
XMfb c d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt L=4 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* inv1: the threshold (~0.5 V), L=8 on both devices limits its crossing current (~20 nA peak);
* (L=20 at W=0.42 is avoided: the ss model bin fails to converge there at 0 C).
XMa1 d1 c vdd vdd sky130_fd_pr__pfet_01v8 L=8 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMa2 d1 c vss vss sky130_fd_pr__nfet_01v8 L=8 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* inv2 (d1 -> dn = done) and inv3 (dn -> hold): buffers, minimum logic devices.
XMb1 dn d1 vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMb2 dn d1 vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMc1 hold dn vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMc2 hold dn vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* --- wire estimates ---
Cw_hold hold vss 5f $ wire estimate
Cw_enb enb vss 5f $ wire estimate
Cw_d1 d1 vss 5f $ wire estimate
Cw_dn dn vss 5f $ wire estimate
Cw_c c vss 5f $ wire estimate
Cw_t1 t1 vss 5f $ wire estimate
Cw_t2 t2 vss 5f $ wire estimate
Cw_t3 t3 vss 5f $ wire estimate
Cw_t4 t4 vss 5f $ wire estimate
Cw_t5 t5 vss 5f $ wire estimate
Cw_t6 t6 vss 5f $ wire estimate
Cw_t7 t7 vss 5f $ wire estimate
Cw_t8 t8 vss 5f $ wire estimate
Cw_t9 t9 vss 5f $ wire estimate
Cw_t10 t10 vss 5f $ wire estimate
Cw_t11 t11 vss 5f $ wire estimate
Cw_t12 t12 vss 5f $ wire estimate
Cw_t13 t13 vss 5f $ wire estimate
Cw_t14 t14 vss 5f $ wire estimate
Cw_t15 t15 vss 5f $ wire estimate
.ends sbp_settle
