* sbp_vref: the channel's reference, vref = 0.4 vdd (architecture section 6). Hand-written.
* Ports: vref (out), vdd, vss.
* A poly divider of five equal units, three from vdd to vref and two from vref to vss:
* vref = 2/5 vdd by ratio alone. 3.75 Mohm in all: 0.4 uA at 1.5 V (plan section 8).
* Thevenin 0.9 Mohm on a 12-unit MIM (11.8 pF nominal, 10.4 pF at cap low): tau = 10.6 us
* (microseconds: the plan's "9 ms" is 1000x too long), so t_settle ~ 0.05 ms from 0 V.
* The divider is not gated by en: the specification's enable gates the bias, and a reference
* that floats while disabled drifts to vss in seconds (0.4 vdd away), where sbp_settle holds xp,
* xn and out with it; re-enabled, the held nodes then had to travel 0.6 V through the settle
* switches (ready bench, a first cut: -280 mV on out 0.5 s after en rose at tt; doc/design_notes.md).
* It also keeps the ADC's reference pin valid. Cost: 0.4 uA while disabled.
*
* FALLBACK: res_high_po, not the specification's res_xhigh_po. In the combined models res_xhigh_po's
* body is a behavioural resistor (r = expression of v()), which ngspice simulates without noise and
* without temperature coefficient. Seen in benches/blocks/vref_xhigh.sp: one 750 kohm unit makes
* 1.7 nV/rtHz (its two ~92 ohm heads only) against 111 nV/rtHz for 4kTR, and the same R at 0, 27 and
* 70 C (the kit's body tc1 is -2.47e-3/K). The noise cannot be worked round with kit devices, so the
* divider is res_high_po, whose body is a plain resistor (noise and tc simulated). A design-review
* item (doc/design_review.rst; architecture section 6). The false operating point was not seen.
.subckt sbp_vref vref vdd vss
* divider: five equal units of res_high_po, w 0.35 (the kit's narrow standard width: least area at
* 317 ohm/sq), l 753: 750 kohm each at tt (815 k ss_cold, 678 k ff_hot). Body terminal on vss.
XR5 vdd n4   vss sky130_fd_pr__res_high_po w=0.35 l=753
XR4 n4  n3   vss sky130_fd_pr__res_high_po w=0.35 l=753
XR3 n3  vref vss sky130_fd_pr__res_high_po w=0.35 l=753
XR2 vref n1  vss sky130_fd_pr__res_high_po w=0.35 l=753
XR1 n1  vss  vss sky130_fd_pr__res_high_po w=0.35 l=753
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
Cw4 n1  vss 5f $ wire estimate
Cw5 n3  vss 5f $ wire estimate
Cw6 n4  vss 5f $ wire estimate
.ends sbp_vref
