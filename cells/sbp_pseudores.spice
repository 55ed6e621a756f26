* sbp_pseudores: MOS-bipolar pseudo-resistor, one Harrison-Charles element (gate on a, nwell on b)
* a > b: the a-side p+ to nwell junction conducts; b > a: the diode-connected channel does. Both
* ways are expansive; R0 is the junction's (100 / 3700 / 0.98 Tohm at tt / ss_cold / ff_hot), which
* ngspice leaves silent: the noise bench adds its 4kT/R0.
.subckt sbp_pseudores a b vss
* W 2 x 0.42 (nf 2): a is the one middle diffusion, whose only field-edge perimeter is its two 0.29 um
* ends (BSIM4 perMod 1 takes pd - W): 0.58 um, the least junction that a drain on a can have, so the
* highest R0; W/nf = 0.42 is the kit's least. L 1.2: the channel strength that keeps
* I(-0.3)/I(-0.03) >= 190 at ff_hot in 5 mismatch samples (243 nominal) against the junction's reverse
* leakage (L 1.5 gives 147, L 2 gives 67), at ~3 % of R0.
* Gate area 1.0 um2 keeps the a-b capacitance at 3.0 fF (0.7 % of Cf, about -0.06 dB of gain).
XM1 a a b b sky130_fd_pr__pfet_01v8 W=0.84 L=1.2 nf=2 ad=0.1218 as=0.2436 pd=1.42 ps=2.84
* nwell-to-substrate diode, absent from the MOS model. Nearest kit diode in the combined models:
* sky130_fd_pr__model__parasitic__diode_pd2nw (converted from the kit's nwdiode; same js, jsw, cj and n
* as the stand-alone kit's p-substrate-to-nwell diode_ps2nw, which the combined models lack).
* Sized by the nwell estimate: 1.8 um x 4.3 um (p+ 0.42 x 3.27 with 0.18 enclosure, plus the n+ tap):
* area 8 um2, perimeter 12 um. Anode on vss, cathode on the well (b): its leakage (29 fA at ff_hot)
* flows from b to vss and never through the element.
Xdw vss b sky130_fd_pr__model__parasitic__diode_pd2nw area=8 perim=12
.ends sbp_pseudores
