* sbp_settle: settle switches and power-up sequencing of the skybiopot channel
.subckt sbp_settle xp xn out vref en enc vbp ovl vdd vss
* switches: gate = hold (vdd while holding, vss after)
* S1, S2, S3 sit in one isolated pwell (deep nwell on vdd) whose body is vref, so that the n+ drains
* on xp and xn are at zero bias: a body on vss leaked ~50 fA per drain at ff_hot into the
* pseudo-resistors' Tohm and set the OTA's inputs 64 to 84 mV below vref.
* S1: xp to vref. W 2 x 0.42 with xp on the shared middle drain: least junction on xp
* L 4: channel charge ~9 fC (~0.1 mV on 51 pF at release), low off leakage; Ron 43 to 106 kohm (settle_sw)
XS1 xp hold vref vref sky130_fd_pr__nfet_01v8 L=4 W=0.84 nf=2 ad=0.1218 as=0.2436 pd=1.42 ps=2.84
* S2: xn to vref, a copy of S1: equal leakage and release charge on xp and xn
XS2 xn hold vref vref sky130_fd_pr__nfet_01v8 L=4 W=0.84 nf=2 ad=0.1218 as=0.2436 pd=1.42 ps=2.84
* S3: out to vref, one finger (out is driven)
XS3 out hold vref vref sky130_fd_pr__nfet_01v8 L=4 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* deep nwell 11 x 8 um on vdd: its diode to the substrate, absent from the MOS model
Xddn vss vdd sky130_fd_pr__model__parasitic__diode_ps2dn area=88 perim=38
* The pwell-to-deep-nwell diode (fA into vref, which the divider holds at <= 7.4 Mohm) is left out:
* the kit's pw2dn model on vref made every operating point fail to converge (gmin 1e-21).
* en inverter, minimum logic devices
XMi1 enb en vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMi2 enb en vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* current timer
* The bias is off during the hold, so the timer has its own reference. Regular-Vt devices: the
* reference cannot run below about 0.8 V, so the timer does not end the hold on a low supply.
* Mref: reference diode, 4 fingers W 2 L 6; its gate vt feeds the timer stack
XMref vt vt vdd vdd sky130_fd_pr__pfet_01v8 L=6 W=8 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74
* Rtr: 2 x res_high_po w 0.35 l 200 (0.4 Mohm): (vdd - Vsg)/Rtr = 0.6 to 2.9 uA, only while timing
XRtr1 vt rr vss sky130_fd_pr__res_high_po w=0.35 l=200
XRtr2 rr ron vss sky130_fd_pr__res_high_po w=0.35 l=200
* Mon1/Mon2: the reference conducts only while en and hold are both high (timing).
XMon1 ron en ro2 vss sky130_fd_pr__nfet_01v8 L=0.5 W=0.84 ad=0.2436 as=0.2436 pd=2.42 ps=2.42
XMon2 ro2 hold vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=0.84 ad=0.2436 as=0.2436 pd=2.42 ps=2.42
* timer source: 16 x W 1 L 20 in series, one W 1 L 320 device: 1/430 of Mref (1.4 to 7 nA); W 1
* keeps the ratio within ~1.3% over the corners (W 0.42 drifted by 18%)
XMt1 t1 vt vdd vdd sky130_fd_pr__pfet_01v8 L=20 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMt2 t2 vt t1 vdd sky130_fd_pr__pfet_01v8 L=20 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMt3 t3 vt t2 vdd sky130_fd_pr__pfet_01v8 L=20 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMt4 t4 vt t3 vdd sky130_fd_pr__pfet_01v8 L=20 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMt5 t5 vt t4 vdd sky130_fd_pr__pfet_01v8 L=20 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMt6 t6 vt t5 vdd sky130_fd_pr__pfet_01v8 L=20 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMt7 t7 vt t6 vdd sky130_fd_pr__pfet_01v8 L=20 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMt8 t8 vt t7 vdd sky130_fd_pr__pfet_01v8 L=20 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMt9 t9 vt t8 vdd sky130_fd_pr__pfet_01v8 L=20 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMt10 t10 vt t9 vdd sky130_fd_pr__pfet_01v8 L=20 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMt11 t11 vt t10 vdd sky130_fd_pr__pfet_01v8 L=20 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMt12 t12 vt t11 vdd sky130_fd_pr__pfet_01v8 L=20 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMt13 t13 vt t12 vdd sky130_fd_pr__pfet_01v8 L=20 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMt14 t14 vt t13 vdd sky130_fd_pr__pfet_01v8 L=20 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMt15 t15 vt t14 vdd sky130_fd_pr__pfet_01v8 L=20 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMt16 tc vt t15 vdd sky130_fd_pr__pfet_01v8 L=20 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* Ct: 6 MIM units of 25 x 25 um (1.27 pF each, 7.6 pF), top plate (c0) on tc, bottom plate on vss:
* t_hold 1.3 to 3.3 ms at 1.35 V, 0.9 to 1.7 ms at 1.8 V over the corners (settle_hold)
XCt1 tc vss sky130_fd_pr__cap_mim_m3_1 W=25 L=25
XCt2 tc vss sky130_fd_pr__cap_mim_m3_1 W=25 L=25
XCt3 tc vss sky130_fd_pr__cap_mim_m3_1 W=25 L=25
XCt4 tc vss sky130_fd_pr__cap_mim_m3_1 W=25 L=25
XCt5 tc vss sky130_fd_pr__cap_mim_m3_1 W=25 L=25
XCt6 tc vss sky130_fd_pr__cap_mim_m3_1 W=25 L=25
* Mrs: resets tc to vss while en is low
XMrs tc enb vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* supply-rise reset: while vdd rises, Cr's displacement current into the diode Mgn is mirrored
* x100 into Mdis, which holds tc at vss, so that a power-up ramp does not end the hold part-way up
* (the held nodes would then lag vref by 0.4 of the rest of the ramp). 2 pF x 100 = 200 pF: 36 nA
* for 1.8 V in 10 ms, which kept the hold through that ramp at every corner (ready), but only
* 3.6 nA for 1.8 V in 100 ms, too little against the timer at ff_hot, so a slower ramp releases
* early. After a fast ramp the reset decays as C n phiT / t, so the hold ends later than t_hold.
* Cr: 2 pF MIM (32 x 32 um), bottom plate on vdd
XCr g vdd sky130_fd_pr__cap_mim_m3_1 W=32 L=32
* Mgn: the diode, W/L 0.21, 1/100 of Mdis
XMgn g g vss vss sky130_fd_pr__nfet_01v8 L=2 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* Mdis: small gate (21 um2) so that g's capacitance is mostly Cr
XMdis tc g vss vss sky130_fd_pr__nfet_01v8 L=1 W=21 ad=6.09 as=6.09 pd=42.58 ps=42.58
* inv1: the threshold; L=8 on both devices limits its crossing current while tc ramps slowly.
XMa1 d1 tc vdd vdd sky130_fd_pr__pfet_01v8 L=8 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMa2 d1 tc vss vss sky130_fd_pr__nfet_01v8 L=8 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* Mfb: once d1 falls, pulls tc to vdd: without it tc stops at inv1's threshold when the reference
* opens, and inv1 then draws 16 nA (tt) to 150 nA (ff_hot) for good. Regular Vt and L 4: an lvt Mfb
* leaked enough into tc at ff_hot to end the hold on a 0.3 V supply.
XMfb tc d1 vdd vdd sky130_fd_pr__pfet_01v8 L=4 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* Cd1: 0.2 pF MIM (10 x 10 um) from d1 to vdd: d1 follows a fast supply ramp, where inv1's L=8 PMOS
* alone lags; a lagging d1 read as "done" for a few us and switched Mfb on (simulated).
XCd1 d1 vdd sky130_fd_pr__cap_mim_m3_1 W=10 L=10
* inv2: d1 to dn (done)
XMb1 dn d1 vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMb2 dn d1 vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* hold = NAND(en, dn), enc = not hold
XMn1 hold en vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMn2 hold dn vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMn3 hold en nh vss sky130_fd_pr__nfet_01v8 L=0.5 W=0.84 ad=0.2436 as=0.2436 pd=2.42 ps=2.42
XMn4 nh dn vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=0.84 ad=0.2436 as=0.2436 pd=2.42 ps=2.42
* enc drives the OTA's second-stage enable (run)
XMc1 enc hold vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=0.84 ad=0.2436 as=0.2436 pd=2.42 ps=2.42
XMc2 enc hold vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* vref boost
* While the hold times, a res_high_po divider 2:3 of 1 Mohm (the ratio of sbp_vref's) stands beside
* sbp_vref's 7 Mohm, so vref and the held nodes settle in tens of us: a restore dumps up to 56 pF x
* 0.26 V into vref, and through sbp_vref alone (0.74 ms on 124 pF) a 1 ms hold at ff_hot released
* xp and xn 55 mV above vref, where the pseudo-resistors conduct several times more: the 20 Hz gain
* read -0.5 dB and 7 degrees for 30 ms. 1.35 to 1.8 uA, only while timing.
* Mbn1 to Mbn4: nand(hold, en), minimum logic devices (W 0.84 for the series pair)
XMbn1 bt hold vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=0.84 ad=0.2436 as=0.2436 pd=2.42 ps=2.42
XMbn2 bt en vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=0.84 ad=0.2436 as=0.2436 pd=2.42 ps=2.42
XMbn3 bt hold bn vss sky130_fd_pr__nfet_01v8 L=0.5 W=0.84 ad=0.2436 as=0.2436 pd=2.42 ps=2.42
XMbn4 bn en vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=0.84 ad=0.2436 as=0.2436 pd=2.42 ps=2.42
* Mbp: top switch, gate bt = nand(hold, en); Mbs1, Mbs2: bottom switches on hold and en. At W 4
* their kohms move the ratio by a few mV
XMbp b0 bt vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
XRb5 b0 b1 vss sky130_fd_pr__res_high_po w=0.35 l=200
XRb4 b1 b2 vss sky130_fd_pr__res_high_po w=0.35 l=200
XRb3 b2 vref vss sky130_fd_pr__res_high_po w=0.35 l=200
XRb2 vref b3 vss sky130_fd_pr__res_high_po w=0.35 l=200
XRb1 b3 b4 vss sky130_fd_pr__res_high_po w=0.35 l=200
XMbs1 b4 hold b5 vss sky130_fd_pr__nfet_01v8 L=0.5 W=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
XMbs2 b5 en vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16

* fast restore
* The detector runs only while enc is high and its count restarts with every hold: during a hold the
* OTA clamps its first stage, which a detector on the core's nodes would take for an overload.
Xdet xp xn vbp enc det vdd vss sbp_ovldet
* restart: det's rising edge, through Crs, turns Mrst on and pulls tc to vss (Mfb's 1 uA gives way),
* so the hold starts again; Mrp ends the pulse once the hold has begun. A DC path from det to tc
* closed the loop det, tc, hold, det, and Newton never converged in the channel's operating point.
XCrs rsp det sky130_fd_pr__cap_mim_m3_1 W=10 L=10
* Mrp: minimum device, it only discharges rsp's 0.2 pF; Mrst: W 1 against Mfb
XMrp rsp hold vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMrst tc rsp vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* restore flag
* f is set by det, kept on Cf through the restore's hold, and cleared at its release (clr: hold low
* with no detection), while en is low and while vdd rises. A dynamic node, not a latch: a NOR latch
* left free through the power-up hold flipped to "set" in ngspice at a 0.2 ms step.
* clr = nor(hold, det) and detn = not det: minimum logic devices, series pfets W 0.84
XMr1 clr1 hold vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=0.84 ad=0.2436 as=0.2436 pd=2.42 ps=2.42
XMr2 clr det clr1 vdd sky130_fd_pr__pfet_01v8 L=0.5 W=0.84 ad=0.2436 as=0.2436 pd=2.42 ps=2.42
XMr3 clr hold vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMr4 clr det vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMt1n detn det vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMt2n detn det vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* Mf1 sets f, Mf2 and Mf3 clear it: minimum devices on 0.2 pF; Mf4 on g, W 2 L 1 as Mdis
XMf1 f detn vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMf2 f clr vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMf3 f enb vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMf4 f g vss vss sky130_fd_pr__nfet_01v8 L=1 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* Cf: 0.2 pF MIM (10 x 10 um): the junctions' fA move f by mV over a 3.3 ms hold
XCf f vss sky130_fd_pr__cap_mim_m3_1 W=10 L=10
* ovl buffer: minimum first inverter on f, W 0.84 pfet to drive the pin
XMv1 fb f vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMv2 fb f vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMv3 ovl fb vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=0.84 ad=0.2436 as=0.2436 pd=2.42 ps=2.42
XMv4 ovl fb vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* wire estimates
Cw_det det vss 5f $ wire estimate
Cw_bt bt vss 5f $ wire estimate
Cw_bn bn vss 5f $ wire estimate
Cw_b0 b0 vss 5f $ wire estimate
Cw_b1 b1 vss 5f $ wire estimate
Cw_b2 b2 vss 5f $ wire estimate
Cw_b3 b3 vss 5f $ wire estimate
Cw_b4 b4 vss 5f $ wire estimate
Cw_b5 b5 vss 5f $ wire estimate
Cw_rsp rsp vss 5f $ wire estimate
Cw_clr1 clr1 vss 5f $ wire estimate
Cw_clr clr vss 5f $ wire estimate
Cw_detn detn vss 5f $ wire estimate
Cw_f f vss 5f $ wire estimate
Cw_fb fb vss 5f $ wire estimate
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
Cw_g g vss 5f $ wire estimate
.ends sbp_settle
