* sbp_vref: the channel's reference, vref = 0.4 vdd (architecture section 6). Hand-written.
* Ports: vref (out), en (level: vdd = enabled), vdd, vss.
* A poly divider of five equal units, three from the top switch to vref and two from vref to the
* bottom switch: vref = 2/5 vdd by ratio alone. 3.75 Mohm in all: 0.4 uA at 1.5 V (plan section 8).
* Thevenin 0.9 Mohm on a 12-unit MIM (11.8 pF nominal, 10.4 pF at cap low): tau = 10.6 us
* (microseconds: the plan's "9 ms" is 1000x too long), so t_settle ~ 0.05 ms from 0 V.
* en low opens the divider at both ends (PMOS at the top, NMOS at the bottom): vref floats on its MIM.
*
* FALLBACK: res_high_po, not the specification's res_xhigh_po. In the combined models res_xhigh_po's
* body is a behavioural resistor (r = expression of v()), which ngspice simulates without noise and
* without temperature coefficient. Seen in benches/blocks/vref_xhigh.sp: one 750 kohm unit makes
* 1.7 nV/rtHz (its two ~92 ohm heads only) against 111 nV/rtHz for 4kTR, and the same R at 0, 27 and
* 70 C (the kit's body tc1 is -2.47e-3/K). The noise cannot be worked round with kit devices, so the
* divider is res_high_po, whose body is a plain resistor (noise and tc simulated). A design-review
* item for the lead (architecture section 6). The false operating point was not seen (en high or low).
.subckt sbp_vref vref en vdd vss
* enable inverter: makes the top switch's gate. Minimum width, L 0.5 for low leakage with en low;
* it only ever drives MP1's gate (~2 fF).
XMIP enb en vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMIN enb en vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* top switch: Ron ~ 5 kohm at ss_cold (Vsg 1.35 V) against the 2.25 Mohm top leg: vref moves by
* < 0.1 %. L 0.5 keeps its off leakage (the disabled drift of vref) low.
XMP1 top enb vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* bottom switch: Ron ~ 3 kohm at ss_cold against the 1.5 Mohm bottom leg.
XMN1 bot en vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* divider: five equal units of res_high_po, w 0.35 (the kit's narrow standard width: least area at
* 317 ohm/sq), l 753: 750 kohm each at tt (815 k ss_cold, 678 k ff_hot). Body terminal on vss.
XR5 top n4   vss sky130_fd_pr__res_high_po w=0.35 l=753
XR4 n4  n3   vss sky130_fd_pr__res_high_po w=0.35 l=753
XR3 n3  vref vss sky130_fd_pr__res_high_po w=0.35 l=753
XR2 vref n1  vss sky130_fd_pr__res_high_po w=0.35 l=753
XR1 n1  bot  vss sky130_fd_pr__res_high_po w=0.35 l=753
* filter: 12 units of 22 x 22 um (0.98 pF each at 2 fF/um2), top plate (c0) on vref, bottom plate
* (c1, metal3) on vss, so its bottom-plate parasitic is shorted and none is added.
* >= 10 pF at the cap-low corner: it holds vref against the 51 pF it meets in the settle phase.
XC1  vref vss sky130_fd_pr__cap_mim_m3_1 W=22 L=22
XC2  vref vss sky130_fd_pr__cap_mim_m3_1 W=22 L=22
XC3  vref vss sky130_fd_pr__cap_mim_m3_1 W=22 L=22
XC4  vref vss sky130_fd_pr__cap_mim_m3_1 W=22 L=22
XC5  vref vss sky130_fd_pr__cap_mim_m3_1 W=22 L=22
XC6  vref vss sky130_fd_pr__cap_mim_m3_1 W=22 L=22
XC7  vref vss sky130_fd_pr__cap_mim_m3_1 W=22 L=22
XC8  vref vss sky130_fd_pr__cap_mim_m3_1 W=22 L=22
XC9  vref vss sky130_fd_pr__cap_mim_m3_1 W=22 L=22
XC10 vref vss sky130_fd_pr__cap_mim_m3_1 W=22 L=22
XC11 vref vss sky130_fd_pr__cap_mim_m3_1 W=22 L=22
XC12 vref vss sky130_fd_pr__cap_mim_m3_1 W=22 L=22
* wire estimates
Cw1 enb vss 5f $ wire estimate
Cw2 top vss 5f $ wire estimate
Cw3 bot vss 5f $ wire estimate
Cw4 n1  vss 5f $ wire estimate
Cw5 n3  vss 5f $ wire estimate
Cw6 n4  vss 5f $ wire estimate
.ends sbp_vref
