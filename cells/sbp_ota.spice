* sbp_ota: two-stage Miller OTA with an lvt pfet input pair and a degenerated lvt mirror
.subckt sbp_ota inp inn out vbp en vdd vss

* first stage
* tail: 16 units of 0.25 uA (4 uA); Vsd,sat 0.15 V at ss_cold
XM5 tail vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=6 nf=16 ad=4.64 as=5.22 pd=36.6 ps=41.2
* pair: 2 uA each, gm/ID 20 /V; W*L 4992 um2 for the release offset (Avt 10.9 mV um, noise
* gain 106) and flicker; L 4 (W/L 312) lifts |Vgs1| by 50 mV over L 2, which keeps the drains
* 180 mV from triode at fs, 1.35 V, 70 C; 64 fingers of 19.5 um for the ABBA centroid
XM1 n1 inp tail tail sky130_fd_pr__pfet_01v8_lvt w=1248 l=4 nf=64 ad=181 as=187 pd=1267 ps=1306
XM2 nm inn tail tail sky130_fd_pr__pfet_01v8_lvt w=1248 l=4 nf=64 ad=181 as=187 pd=1267 ps=1306
* mirror: lvt (Vgs 110 mV below nfet_01v8) at W/L 35 (gm/ID 26 /V, another 30 mV), the pair's
* room at fs_hot; W*L 3520 um2 for flicker and offset; L 10, not 20: at L 20 nm's gate load rose
* far slower than n1 at the release and out hit vss (135 mV left after power-up, tt);
* 8 fingers of 44 um, M6 and M6r on the same finger, each its own diffusion between tap columns
* (22 um fingers stalled ngspice in the disabled mirror of one ss_cold sample)
XM3 nm nm s3 vss sky130_fd_pr__nfet_01v8_lvt w=352 l=10 nf=8 ad=102.1 as=102.1 pd=708.6 ps=708.6
XM4 n1 nm s4 vss sky130_fd_pr__nfet_01v8_lvt w=352 l=10 nf=8 ad=102.1 as=102.1 pd=708.6 ps=708.6
* degeneration: 28 kohm (gm3 R 1.45 at tt, 56 mV): the mirror's drain noise current falls by
* (1 + (gm3 + gmb3) R)^2, about 8, for a resistor's 4kT/R (21 kohm left the mirror's noise power
* 3.9 times under the undegenerated nfet_01v8 mirror's); 41 um2 a unit, 0.3% matching
XR3 s3 vss vss sky130_fd_pr__res_high_po w=0.69 l=60
XR4 s4 vss vss sky130_fd_pr__res_high_po w=0.69 l=60

* second stage
* M6: 2 mirror fingers, W/L = I6/I3 = 0.5/2, and R6 = 4 x R3: Vgs6 + I6 R6 = Vgs3 + I3 R3, so
* n1 sits at nm and both pair devices see one Vds (an undegenerated M6 left CMRR at 44 dB, fs_hot)
XM6 out n1 s6 vss sky130_fd_pr__nfet_01v8_lvt w=88 l=10 nf=2 ad=25.52 as=25.52 pd=177.2 ps=177.2
XR6a s6 r6a vss sky130_fd_pr__res_high_po w=0.69 l=60
XR6b r6a r6b vss sky130_fd_pr__res_high_po w=0.69 l=60
XR6c r6b r6c vss sky130_fd_pr__res_high_po w=0.69 l=60
XR6d r6c vss vss sky130_fd_pr__res_high_po w=0.69 l=60
* M7: 2 units (0.5 uA): slew I6/(1.1 Cc + Cout) 22 V/ms at ss_cold, against 1.6 V/ms for 0.5 Vpp at 1 kHz
XM7 out vbp s7 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=6 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16

* Miller capacitor: 14 units of 25 x 25 um (17.7 pF): f_LP = beta GBW 2.3 to 3.7 kHz; top plate on nz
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
* 120 mV at ss, 1.35 V, 0 C with low res) on M6r (one mirror finger and R6r = 8 x R3: its source
* and gate sit where M6's do, so Rz's Vgs is Rd's)
XM5r vgr vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=6 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRd vgr vgr nr vss sky130_fd_pr__nfet_01v8_lvt w=30 l=4 nf=5 ad=5.22 as=5.22 pd=37.74 ps=37.74
XM6r nr nr s6r vss sky130_fd_pr__nfet_01v8_lvt w=44 l=10 nf=1 ad=12.76 as=12.76 pd=88.6 ps=88.6
XR6ra s6r r6ra vss sky130_fd_pr__res_high_po w=0.69 l=60
XR6rb r6ra r6rb vss sky130_fd_pr__res_high_po w=0.69 l=60
XR6rc r6rb r6rc vss sky130_fd_pr__res_high_po w=0.69 l=60
XR6rd r6rc r6rd vss sky130_fd_pr__res_high_po w=0.69 l=60
XR6re r6rd r6re vss sky130_fd_pr__res_high_po w=0.69 l=60
XR6rf r6re r6rf vss sky130_fd_pr__res_high_po w=0.69 l=60
XR6rg r6rf r6rg vss sky130_fd_pr__res_high_po w=0.69 l=60
XR6rh r6rg vss vss sky130_fd_pr__res_high_po w=0.69 l=60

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
