* sbp_ota: two-stage Miller OTA of skybiopot (architecture section 3). Hand-written.
* Ports: inp (non-inverting: out rises with inp), inn, out, vbp (PMOS bias line, 0.25 uA per
* W=2 L=6 pfet_01v8_lvt unit at tt), en (the core's enable, a level), vdd, vss.
* Sized by sizing/gp_size.py (inversion coefficient, geometric program; fits sizing/gmid_fit.toml).
* The GP's optimum at the plan's noise split: I1 = 2.56 uA per pair device, I6 = 0.48 uA,
* L1 = 2 um, L3 = 20 um, Cc = 16.8 pF; built as 2.5 uA (20-unit tail), 0.5 uA (2-unit load),
* Cc = 14 MIM units. IC and gm/ID below are gp_size.py's as-built table at tt.
* Supply current 2 x 2.5 + 0.5 + 0.25 (Rz replica) = 5.75 uA at tt.
.subckt sbp_ota inp inn out vbp en vdd vss

* Tail: 20 PMOS units (W=2 L=6 each) from vbp = 5.0 uA (IC 11.3); Vsd,sat 0.15 V at ss_cold.
XM5 tail vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=6 nf=20 ad=5.8 as=6.38 pd=45.8 ps=50.38
* Input pair, 2.5 uA each (noise sets it), IC 0.049 (weak inversion), gm/ID 20.8/V: W*L = 2496 um2
* for the pair flicker budget (0.7 uV); L = 2 um keeps Cp = 2.4 pF in the loop (noise gain 1.06);
* nwell on tail (no body effect: |Vgs1| 0.46 V at ss_cold, headroom margin 0.2 V). 64 fingers of
* 19.5 um, a multiple of 4 for the ABBA common centroid.
XM1 n1 inp tail tail sky130_fd_pr__pfet_01v8_lvt w=1248 l=2 nf=64 ad=181 as=186.6 pd=1267 ps=1306
XM2 nm inn tail tail sky130_fd_pr__pfet_01v8_lvt w=1248 l=2 nf=64 ad=181 as=186.6 pd=1267 ps=1306
* Mirror load, 2.5 uA, IC 1.0 (GP lower bound), gm/ID 21.0/V, L = 20 um: the largest W*L (3300 um2)
* for its flicker (noia 2.5e42, ef 0.84), which sets the pair current. 10 fingers of 16.5 um,
* one finger per 0.25 uA unit, the same finger as M6.
XM3 nm nm vss vss sky130_fd_pr__nfet_01v8 w=165 l=20 nf=10 ad=23.92 as=28.71 pd=167.9 ps=201.5
XM4 n1 nm vss vss sky130_fd_pr__nfet_01v8 w=165 l=20 nf=10 ad=23.92 as=28.71 pd=167.9 ps=201.5

* Second stage, 0.5 uA: slew I6/(1.1 Cc + Cout) >= 20 V/ms at ss_cold sets it. M6 = 2 fingers of
* M3's finger: W/L ratio = current ratio 0.5/2.5, so Vgs6 = Vgs3 (no systematic offset), IC 1.0.
XM6 out n1 vss vss sky130_fd_pr__nfet_01v8 w=33 l=20 nf=2 ad=4.785 as=9.57 pd=33.58 ps=67.16
* Load: 2 PMOS units = 0.5 uA (IC 11.3), Vsd,sat 0.15 V: out up to vdd - 0.2 V.
XM7 out vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=6 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16

* Miller capacitor: 14 units of cap_mim_m3_1 25 x 25 um (1.265 pF each, 17.7 pF): f_LP =
* beta GBW = 4.0 kHz at tt (the GP's 16.8 pF rounded up, keeping f_LP <= 5 kHz); slew 21 V/ms
* at ss_cold (I6 into Cc + out). Top plate (c0) on nz, bottom plate (c1) on out.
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

* Nulling resistor: nfet_01v8_lvt in triode between n1 and nz. At Vds = 0 its conductance is
* n gm of a saturated device at the same Vgs; with W/L 1.2x its replica Rd, Rz ~ 1/gm6.
XRz nz vgr n1 vss sky130_fd_pr__nfet_01v8_lvt w=12 l=4 nf=6 ad=1.74 as=2.32 pd=13.74 ps=18.32
* Replica stack for Rz's gate: 1 PMOS unit (0.25 uA) into Rd (diode, IC 0.47, matched to Rz)
* on M6r (diode, one finger of M6 at 0.25 uA: Vgs = Vgs6 = Rz's source voltage). Stack top
* Vgs6 + VgsRd = 1.02 V at ss_cold, <= vdd - 0.2 V.
XM5r vgr vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=6 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRd vgr vgr nr vss sky130_fd_pr__nfet_01v8_lvt w=10 l=4 nf=5 ad=1.74 as=1.74 pd=13.74 ps=13.74
XM6r nr nr vss vss sky130_fd_pr__nfet_01v8 w=16.5 l=20 nf=1 ad=4.785 as=4.785 pd=33.58 ps=33.58

* Disable: with vbp at vdd the tail and M7 are off, but n1 floated up to ~0.4 V (ff_hot), so M6
* went on and pulled out down; held at vref by the settle switches, out dragged vref, and at release
* out crashed and set off a relaxation through PR- (doc/design_notes.md). Mcl holds n1 at vss while
* en is low. Mei/Men: en inverter, minimum logic devices. Mcl: L=1 so that its off leakage into n1
* (pA at ff_hot, against the first stage's ~10 Mohm) is harmless; its drain adds ~1 fF to n1.
XMei enb en vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMen enb en vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMcl n1 enb vss vss sky130_fd_pr__nfet_01v8 L=1 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Estimated wire loads (replaced by extraction once drawn).
Cw_tail tail vss 5f  $ wire estimate
Cw_nm nm vss 5f      $ wire estimate
Cw_n1 n1 vss 5f      $ wire estimate
Cw_nz nz vss 5f      $ wire estimate
Cw_vgr vgr vss 5f    $ wire estimate
Cw_nr nr vss 5f      $ wire estimate
Cw_enb enb vss 5f    $ wire estimate
Cb_out out vss 1.77p $ MIM bottom-plate estimate (10% of Cc on its bottom plate, out)
.ends sbp_ota
