* sbp_ovldet: input-error detector of the fast restore, with its persistence count
* det rises once |xp - xn| has stood above about 30 mV (either sign) for t_det, about 60 us, and
* only while run is high. Each side compares 3/2 of its pair current with the tail's copy, so it
* trips where one device carries 2/3 of the tail: xp - xn = n phiT ln 2. While either side is
* tripped, a tail copy charges the count capacitor, and a sixth of the tail discharges it always,
* so an error that changes sign (the loop chattering between the rails) still counts up. A 3/4
* threshold (n phiT ln 3, 45 to 53 mV) missed that chatter at ff_hot, whose error peaks at 50 to
* 65 mV every 80 us, and the count never rose.
.subckt sbp_ovldet xp xn vbp run det vdd vss

* run inverter
XMi1 runb run vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMi2 runb run vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* tail switch: off while held. The references stay on vdd: switched with the tail, they conducted
* backwards from the reset count nodes into the tail (9 nA while held)
XMs sd runb vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=0.84 ad=0.2436 as=0.2436 pd=2.42 ps=2.42

* current unit: two W 0.42 L 20 lvt devices in series on vbp, about 8 nA at tt (1/32 of the OTA's
* W 2 L 6 unit); 17 um2 a unit for ~3% matching of the tail against each reference
XMt1 t1 vbp sd vdd sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMt2 tl vbp t1 vdd sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMra1 ra1 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMra2 ca vbp ra1 vdd sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMrb1 rb1 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMrb2 cb vbp rb1 vdd sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* sense pair: W 2 L 3, gates only (no DC path on the inputs); 6 um2 for the threshold's matching
XMa na xp tl vdd sky130_fd_pr__pfet_01v8_lvt L=3 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMb nb xn tl vdd sky130_fd_pr__pfet_01v8_lvt L=3 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* 2:3 mirrors of W 1 L 8 devices, one instance each: nf ratios bin differently in the kit's model
* (W 4 nf 4 against W 3 nf 3 gave 0.93, not 4/3, and the detector never tripped in the channel);
* 16 and 24 um2, ~1.2 mV of Vth mismatch, ~4 mV on the threshold
XMna1 na na vss vss sky130_fd_pr__nfet_01v8 L=8 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMna2 na na vss vss sky130_fd_pr__nfet_01v8 L=8 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMnc1 ca na vss vss sky130_fd_pr__nfet_01v8 L=8 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMnc2 ca na vss vss sky130_fd_pr__nfet_01v8 L=8 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMnc3 ca na vss vss sky130_fd_pr__nfet_01v8 L=8 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMnb1 nb nb vss vss sky130_fd_pr__nfet_01v8 L=8 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMnb2 nb nb vss vss sky130_fd_pr__nfet_01v8 L=8 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMnd1 cb nb vss vss sky130_fd_pr__nfet_01v8 L=8 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMnd2 cb nb vss vss sky130_fd_pr__nfet_01v8 L=8 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMnd3 cb nb vss vss sky130_fd_pr__nfet_01v8 L=8 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* comparator reset: run low holds ca and cb at vdd
XMua ca run vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMub cb run vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* comparator outputs: L 8 limits the crossing current while ca or cb moves slowly
XMia1 ia ca vdd vdd sky130_fd_pr__pfet_01v8 L=8 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMia2 ia ca vss vss sky130_fd_pr__nfet_01v8 L=8 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMib1 ib cb vdd vdd sky130_fd_pr__pfet_01v8 L=8 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMib2 ib cb vss vss sky130_fd_pr__nfet_01v8 L=8 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* over = ia or ib, as its complement overb
XMo1 o1 ia vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=0.84 ad=0.2436 as=0.2436 pd=2.42 ps=2.42
XMo2 overb ib o1 vdd sky130_fd_pr__pfet_01v8 L=0.5 W=0.84 ad=0.2436 as=0.2436 pd=2.42 ps=2.42
XMo3 overb ia vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMo4 overb ib vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* persistence count on cn
* up: one current unit through Mcs while over is high
XMu1 u1 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMu2 u2 vbp u1 vdd sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMcs cn overb u2 vdd sky130_fd_pr__pfet_01v8 L=0.5 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* down: three mirror fingers in series on each diode sink (Ia + Ib)/6, a sixth of the tail, while
* run is high, so the count still rises while the error is over threshold a sixth of the time
XMk1 cn na k1 vss sky130_fd_pr__nfet_01v8 L=8 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMk2 k1 na k2 vss sky130_fd_pr__nfet_01v8 L=8 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMk3 k2 na vss vss sky130_fd_pr__nfet_01v8 L=8 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMk4 cn nb k4 vss sky130_fd_pr__nfet_01v8 L=8 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMk5 k4 nb k5 vss sky130_fd_pr__nfet_01v8 L=8 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMk6 k5 nb vss vss sky130_fd_pr__nfet_01v8 L=8 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* reset: runb holds cn at vss while held
XMkr cn runb vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* Cn: one 16 x 16 um MIM unit (0.5 pF): 5/6 of the tail (6 nA at tt) takes cn to the inverter's
* threshold in about 60 us. The count must win the race with PR-, whose forward current brings xn
* after xp within about 1 ms at tt and then leaves out 0.2 V off vref with the loop closed, where
* no error is left to see (a 0.7 ms count lost it). Separate counts on ca and cb never tripped at
* ff_hot, where the loop chattered between the rails and the error changed sign every 50 us.
XCn cn vss sky130_fd_pr__cap_mim_m3_1 W=16 L=16

* det = count done
XMd1 dnb cn vdd vdd sky130_fd_pr__pfet_01v8 L=4 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMd2 dnb cn vss vss sky130_fd_pr__nfet_01v8 L=4 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMd3 det dnb vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=0.84 ad=0.2436 as=0.2436 pd=2.42 ps=2.42
XMd4 det dnb vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* wire estimates
Cw_runb runb vss 5f $ wire estimate
Cw_sd sd vss 5f $ wire estimate
Cw_t1 t1 vss 5f $ wire estimate
Cw_tl tl vss 5f $ wire estimate
Cw_ra1 ra1 vss 5f $ wire estimate
Cw_rb1 rb1 vss 5f $ wire estimate
Cw_na na vss 5f $ wire estimate
Cw_nb nb vss 5f $ wire estimate
Cw_ca ca vss 5f $ wire estimate
Cw_cb cb vss 5f $ wire estimate
Cw_ia ia vss 5f $ wire estimate
Cw_ib ib vss 5f $ wire estimate
Cw_o1 o1 vss 5f $ wire estimate
Cw_overb overb vss 5f $ wire estimate
Cw_u1 u1 vss 5f $ wire estimate
Cw_u2 u2 vss 5f $ wire estimate
Cw_cn cn vss 5f $ wire estimate
Cw_k1 k1 vss 5f $ wire estimate
Cw_k2 k2 vss 5f $ wire estimate
Cw_k4 k4 vss 5f $ wire estimate
Cw_k5 k5 vss 5f $ wire estimate
Cw_dnb dnb vss 5f $ wire estimate
.ends sbp_ovldet
