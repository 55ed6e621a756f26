* sbp_settle: settle switches and start-up sequencing of skybiopot (architecture section 7, revised
* after the second review's case 1 and the ready bench; doc/design_review.rst). Hand-written.
* Ports: xp, xn (the OTA's inputs, ~51 pF each: Cin 50 pF + Cf 0.5 pF), out (the OTA output), vref,
* en (the channel's enable, a level: vdd = on), enc (out: the core's enable), vdd, vss.
*
* While en is low, and for t_hold after en rises or after the supply comes up with en high:
*   S1 (xp-vref), S2 (xn-vref) and S3 (out-vref) are on, and enc is low: the core (bias and OTA) is
*   off, so no offset current can flow into vref through the closed switches (second review,
*   case 1) and no follower loop is formed (with the OTA biased and xn tied to out, the OTA is a
*   unity follower loaded by xn's 51 pF, with 2.5 to 20 degrees of phase margin: it oscillated,
*   doc/design_notes.md). Cf- and Cf+ hold no charge; vref is never disabled (sbp_vref).
* At t_hold: the three switches open, then enc rises (one gate delay later) and the bias starts in
* a few us: the OTA wakes with xp = xn = vref and closes the channel's own loop (beta = 1/102,
* 90 degrees of margin). out then sits at vref + (Cin + Cf)/Cf Vos, the OTA's offset times the
* noise gain, which the pseudo-resistors remove with the high-pass time constant.
* t_hold: a current timer that needs no bias (the bias is off while holding): a reference branch,
* Mref (4 lvt PMOS units, diode) on Rtr (res_high_po, 0.85 Mohm) to vss, carries ~1 uA while
* timing only; a stack of 16 lvt PMOS W=1 L=20 on its gate copies ~1/430 of it (~2.3 nA) into Ct
* (7.6 pF MIM); inv1 (threshold ~0.45 vdd) ends the hold at Ct Vth / I ~1.8 ms at tt. Then the
* reference branch opens (Mon2), the stack's gate floats to vdd, and nothing conducts after the
* hold: Mfb pulls tc on to vdd. I ~ (vdd - Vsg)/Rtr and the threshold ~ vdd track, so t_hold
* moves mostly with the poly resistor's corner (+-14%), the MIM's and the temperature. en low
* resets tc (Mrs) and opens the reference.
* (An RC timer on poly alone needs ~0.5 Gohm for a ms on 5 pF: a first cut with 0.5 Mohm gave a
* 2.5 us hold, and a pull-up fed back from d1 ended the hold during the supply ramp;
* doc/design_notes.md.)
.subckt sbp_settle xp xn out vref en enc vdd vss
* --- switches: gate = hold (vdd while holding, vss after) ---
* S1: xp to vref. nfet_01v8 (regular Vt, low off leakage) W=0.84 as 2 fingers of 0.42 with xp on the
* shared middle drain (the least junction on the high-impedance node); L=4 keeps the channel charge
* (~9 fC, ~0.1 mV on 51 pF at release) and the off leakage small. Ron ~0.1 to 0.2 Mohm: 51 pF settles
* in ~10 us, far inside t_hold.
XS1 xp hold vref vss sky130_fd_pr__nfet_01v8 L=4 W=0.84 nf=2 ad=0.1218 as=0.2436 pd=1.42 ps=2.84
* S2: xn to vref, the same device as S1, so that their leakage and release charge match on xp and xn.
* To vref, not to out: xp and xn then leave the hold at the same potential however vref and out
* move during the release (with S2 on out, xn left 45 mV below xp at ff_hot and the channel went
* into a relaxation through PR-; doc/design_notes.md).
XS2 xn hold vref vss sky130_fd_pr__nfet_01v8 L=4 W=0.84 nf=2 ad=0.1218 as=0.2436 pd=1.42 ps=2.84
* S3: out to vref; out has no high-impedance role (the OTA drives it), so one finger.
XS3 out hold vref vss sky130_fd_pr__nfet_01v8 L=4 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* --- en inverter: minimum logic devices (en is a rail-to-rail level) ---
XMi1 enb en vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMi2 enb en vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* --- current timer ---
* Mref: reference diode, 4 lvt PMOS units (W=8 L=6, the bias unit's density at ~1 uA): its gate vt
* is the timer stack's gate.
XMref vt vt vdd vdd sky130_fd_pr__pfet_01v8_lvt L=6 W=8 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74
* Rtr: 2 x res_high_po w=0.35 l=425 (0.85 Mohm at tt): ~1 uA = (vdd - Vsg)/Rtr, only while timing.
XRtr1 vt rr vss sky130_fd_pr__res_high_po w=0.35 l=425
XRtr2 rr ron vss sky130_fd_pr__res_high_po w=0.35 l=425
* Mon1/Mon2: the reference conducts only while en and hold are both high (timing).
XMon1 ron en ro2 vss sky130_fd_pr__nfet_01v8 L=0.5 W=0.84 ad=0.2436 as=0.2436 pd=2.42 ps=2.42
XMon2 ro2 hold vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=0.84 ad=0.2436 as=0.2436 pd=2.42 ps=2.42
* Timer source: 16 lvt PMOS W=1 L=20 in series on vt: one W=1 L=320 device, W/L 1/107 of a unit,
* so ~1/430 of Mref's 4 units (~2.3 nA at tt); W=1 keeps the ratio within ~1.3% over the corners
* (W=0.42 drifted by 18% in a first cut's timer, simulated).
XMt1 t1 vt vdd vdd sky130_fd_pr__pfet_01v8_lvt L=20 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMt2 t2 vt t1 vdd sky130_fd_pr__pfet_01v8_lvt L=20 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMt3 t3 vt t2 vdd sky130_fd_pr__pfet_01v8_lvt L=20 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMt4 t4 vt t3 vdd sky130_fd_pr__pfet_01v8_lvt L=20 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMt5 t5 vt t4 vdd sky130_fd_pr__pfet_01v8_lvt L=20 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMt6 t6 vt t5 vdd sky130_fd_pr__pfet_01v8_lvt L=20 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMt7 t7 vt t6 vdd sky130_fd_pr__pfet_01v8_lvt L=20 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMt8 t8 vt t7 vdd sky130_fd_pr__pfet_01v8_lvt L=20 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMt9 t9 vt t8 vdd sky130_fd_pr__pfet_01v8_lvt L=20 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMt10 t10 vt t9 vdd sky130_fd_pr__pfet_01v8_lvt L=20 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMt11 t11 vt t10 vdd sky130_fd_pr__pfet_01v8_lvt L=20 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMt12 t12 vt t11 vdd sky130_fd_pr__pfet_01v8_lvt L=20 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMt13 t13 vt t12 vdd sky130_fd_pr__pfet_01v8_lvt L=20 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMt14 t14 vt t13 vdd sky130_fd_pr__pfet_01v8_lvt L=20 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMt15 t15 vt t14 vdd sky130_fd_pr__pfet_01v8_lvt L=20 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMt16 tc vt t15 vdd sky130_fd_pr__pfet_01v8_lvt L=20 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* Ct: 6 MIM units of 25 x 25 um (1.27 pF each, 7.6 pF), top plate (c0) on tc, bottom plate on vss:
* t_hold 1.8 ms at tt, 1.1 ms at ff_hot, 2.8 ms at ss_cold (the plan's 1 to 3 ms). With 4 units
* it was 1.2 / 0.76 / 1.9 ms (settle_hold bench).
XCt1 tc vss sky130_fd_pr__cap_mim_m3_1 W=25 L=25
XCt2 tc vss sky130_fd_pr__cap_mim_m3_1 W=25 L=25
XCt3 tc vss sky130_fd_pr__cap_mim_m3_1 W=25 L=25
XCt4 tc vss sky130_fd_pr__cap_mim_m3_1 W=25 L=25
XCt5 tc vss sky130_fd_pr__cap_mim_m3_1 W=25 L=25
XCt6 tc vss sky130_fd_pr__cap_mim_m3_1 W=25 L=25
* Mrs: resets tc to vss while en is low.
XMrs tc enb vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* inv1: the threshold; L=8 on both devices limits its crossing current while tc ramps slowly.
XMa1 d1 tc vdd vdd sky130_fd_pr__pfet_01v8 L=8 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMa2 d1 tc vss vss sky130_fd_pr__nfet_01v8 L=8 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* Mfb: once d1 falls, pulls tc to vdd: without it tc stops at inv1's threshold when the reference
* opens, and inv1 then draws 16 nA (tt) to 150 nA (ff_hot) for good (simulated). lvt so that it acts
* at 1.35 V ss_cold; L=4 keeps its Vsg = 0 leakage into tc small against the timer current.
XMfb tc d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt L=4 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* Cd1: 0.2 pF MIM (10 x 10 um) from d1 to vdd: d1 follows a fast supply ramp, where inv1's L=8 PMOS
* alone lags; a lagging d1 read as "done" for a few us and switched Mfb on (simulated).
XCd1 d1 vdd sky130_fd_pr__cap_mim_m3_1 W=10 L=10
* inv2: d1 -> dn (done).
XMb1 dn d1 vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMb2 dn d1 vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* --- hold = NAND(en, dn); enc = not hold ---
XMn1 hold en vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMn2 hold dn vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMn3 hold en nh vss sky130_fd_pr__nfet_01v8 L=0.5 W=0.84 ad=0.2436 as=0.2436 pd=2.42 ps=2.42
XMn4 nh dn vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=0.84 ad=0.2436 as=0.2436 pd=2.42 ps=2.42
* enc drives the core's enable pins (sbp_bias: three minimum gates).
XMc1 enc hold vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=0.84 ad=0.2436 as=0.2436 pd=2.42 ps=2.42
XMc2 enc hold vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* --- wire estimates ---
Cw_hold hold vss 5f $ wire estimate
Cw_enb enb vss 5f $ wire estimate
Cw_vt vt vss 5f $ wire estimate
Cw_rr rr vss 5f $ wire estimate
Cw_ron ron vss 5f $ wire estimate
Cw_ro2 ro2 vss 5f $ wire estimate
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
Cw_tc tc vss 5f $ wire estimate
Cw_d1 d1 vss 5f $ wire estimate
Cw_dn dn vss 5f $ wire estimate
Cw_nh nh vss 5f $ wire estimate
Cw_enc enc vss 5f $ wire estimate
.ends sbp_settle
