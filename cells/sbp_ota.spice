* sbp_ota: two-stage Miller OTA with an lvt pfet input pair
.subckt sbp_ota inp inn out vbp en vdd vss

* first stage
* tail: 20 units of 0.25 uA (5 uA, IC 11); Vsd,sat 0.15 V at ss_cold
XM5 tail vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=6 nf=20 ad=5.8 as=6.38 pd=45.8 ps=50.38
* pair: 2.5 uA each, IC 0.024 (gm/ID 20.9/V); W*L 4992 um2 for the release offset (Avt 10.9 mV um,
* noise gain 106) and flicker; L 2 for gm/ID; 128 fingers of 19.5 um for the ABBA centroid
XM1 n1 inp tail tail sky130_fd_pr__pfet_01v8_lvt w=2496 l=2 nf=128 ad=362 as=368 pd=2534 ps=2573
XM2 nm inn tail tail sky130_fd_pr__pfet_01v8_lvt w=2496 l=2 nf=128 ad=362 as=368 pd=2534 ps=2573
* mirror: IC 0.755 at L 20 (W*L 4400 um2 for flicker and offset, Vgs low enough for the pair's
* Vsd at ff and 1.35 V); 10 fingers of 22 um, the finger shared with M6 and M6r
XM3 nm nm vss vss sky130_fd_pr__nfet_01v8 w=220 l=20 nf=10 ad=31.9 as=38.28 pd=223.9 ps=268.7
XM4 n1 nm vss vss sky130_fd_pr__nfet_01v8 w=220 l=20 nf=10 ad=31.9 as=38.28 pd=223.9 ps=268.7

* second stage
* M6: 2 mirror fingers, W/L = I6/I1 = 0.5/2.5, so Vgs6 = Vgs3 (no systematic offset)
XM6 out n1 vss vss sky130_fd_pr__nfet_01v8 w=44 l=20 nf=2 ad=6.38 as=12.76 pd=44.77 ps=89.55
* M7: 2 units (0.5 uA): slew I6/(1.1 Cc + Cout) >= 20 V/ms at ss_cold
XM7 out vbp s7 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=6 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16

* Miller capacitor: 14 units of 25 x 25 um (17.7 pF): f_LP = beta GBW 3 to 5 kHz; top plate on nz
XCc1 nz out sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCc2 nz out sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCc3 nz out sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCc4 nz out sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCc5 nz out sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCc6 nz out sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCc7 nz out sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCc8 nz out sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCc9 nz out sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCc10 nz out sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCc11 nz out sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCc12 nz out sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCc13 nz out sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCc14 nz out sky130_fd_pr__cap_mim_m3_1 w=25 l=25

* nulling resistor: lvt in triode, W/L 1.2x its replica Rd, so Rz ~ 1/gm6 at every corner
XRz nz vgr n1 vss sky130_fd_pr__nfet_01v8_lvt w=36 l=4 nf=6 ad=5.22 as=6.96 pd=37.74 ps=50.32
* Rz gate replica: 1 unit (0.25 uA) into Rd (IC 0.16, low so that the stack top leaves M5r
* 120 mV at ss, 1.35 V, 0 C with low res) on M6r (one M6 finger: Vgs = Vgs6)
XM5r vgr vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=6 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRd vgr vgr nr vss sky130_fd_pr__nfet_01v8_lvt w=30 l=4 nf=5 ad=5.22 as=5.22 pd=37.74 ps=37.74
XM6r nr nr vss vss sky130_fd_pr__nfet_01v8 w=22 l=20 nf=1 ad=6.38 as=6.38 pd=44.77 ps=44.77

* second-stage enable
* en low turns the second stage off while the first stage and the bias may run: Mcl holds n1 at
* vss (M6 off) and M7s opens M7, so out is not driven while the settle switches hold it; L 1 keeps
* Mcl's off leakage into n1 at pA.
XMei enb en vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMen enb en vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMcl n1 enb vss vss sky130_fd_pr__nfet_01v8 L=1 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* Mcl2 holds nm with n1, so that at the release both pair drains rise by about Vgs3 and their
* gate-drain charges on xp and xn cancel (with n1 alone, out sat 40 mV off after the release)
XMcl2 nm enb vss vss sky130_fd_pr__nfet_01v8 L=1 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* M7s cuts M7 while en is low (the first stage may run); W 8 keeps its Ron (2 kohm) from
* degrading M7 (at W 0.84 the channel's CMRR fell from 82 to 54 dB at ff and 1.35 V)
XM7s s7 enb vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=8 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74

.ends sbp_ota
