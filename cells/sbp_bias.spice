* sbp_bias: beta-multiplier bias in weak inversion on res_high_po, with start-up and enable
* I Rs = n phiT ln(8): 0.25 uA per branch at tt. vbp is the gate line of every pfet_01v8_lvt
* W 2 L 6 unit (0.25 uA). en low: vbp to vdd, nx to vss, start-up held off.
.subckt sbp_bias vbp en vdd vss
* loop
* M1: NMOS diode, 4 fingers of W=4 L=4 (the NMOS unit): IC ~0.15 at 0.25 uA, weak inversion;
* L=4 and 64 um2 keep the M1/M2 Vth mismatch (~0.6 mV) small against I*Rs = 70 mV.
XM1 nx nx vss vss sky130_fd_pr__nfet_01v8 L=4 W=16 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
* M2: K = 8 times M1, 32 fingers of the same unit (ratio set by unit count, common centroid with M1).
XM2 vbp nx nr vss sky130_fd_pr__nfet_01v8 L=4 W=128 nf=32 ad=18.56 as=19.72 pd=137.28 ps=145.86
* M3: vbp diode, 1 unit of the lvt PMOS unit W=2 L=6 (0.25 uA): the mirror master of every vbp source;
* one unit, not two, halves the loop's share of the supply current.
XM3 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt L=6 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* M4: 1 unit, copies M3's current into M1 (1:1); lvt for headroom at 1.35 V ss_cold.
XM4 nx vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt L=6 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* Rs = 8 x (res_high_po w=0.69 l=74) = 283 kohm at tt (8 x 108 squares plus heads): 0.25 uA with n = 1.33;
* eight segments folded in the bias's own ring; w=0.69 for 0.2% matching, not needed here.
XR1 nr r1 vss sky130_fd_pr__res_high_po w=0.69 l=74
XR2 r1 r2 vss sky130_fd_pr__res_high_po w=0.69 l=74
XR3 r2 r3 vss sky130_fd_pr__res_high_po w=0.69 l=74
XR4 r3 r4 vss sky130_fd_pr__res_high_po w=0.69 l=74
XR5 r4 r5 vss sky130_fd_pr__res_high_po w=0.69 l=74
XR6 r5 r6 vss sky130_fd_pr__res_high_po w=0.69 l=74
XR7 r6 r7 vss sky130_fd_pr__res_high_po w=0.69 l=74
XR8 r7 vss vss sky130_fd_pr__res_high_po w=0.69 l=74
* enable
* Mi1/Mi2: inverter en -> enb, minimum logic devices (en is a rail-to-rail level, no static current).
XMi1 enb en vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMi2 enb en vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* Mpu: en low pulls vbp to vdd (every PMOS source off); regular Vt: pA of leakage when en is high.
XMpu vbp en vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* Mpd: en low pulls the NMOS gate net nx to vss; with en high its leakage stays under 2e-4 of the 0.25 uA branch.
XMpd nx enb vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* start-up
* Ms: weak copy of the vbp mirror (W/L 0.021 against M3's 0.67: ~16 nA when running), pulls sa to vdd.
XMs sa vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* Mr: resets sa to vss while en is low; its off leakage (pA) is all that Ms supplies when running.
XMr sa enb vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* Me: holds the start-up off while en is low (cuts Mst from vdd).
XMe sx enb vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* Mst: injects ~0.5 to 3 uA into M1 while sa is low; lvt so that it conducts from vdd ~0.6 V in a ramp;
* L=4 limits the kick; Vsg = 0 once sa = vdd: leakage only (i_startup_na in bias_op).
XMst nx sa sx vdd sky130_fd_pr__pfet_01v8_lvt L=4 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* Cs: 0.2 pF MIM (10 x 10 um, c1 = metal3 bottom plate on vss, so its plate parasitic is shorted):
* with Ms's ~16 nA, sa needs ~10 us to switch Mst off, longer than nx takes to charge.
XCs sa vss sky130_fd_pr__cap_mim_m3_1 W=10 L=10
.ends sbp_bias
