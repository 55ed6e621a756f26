* sbp_pseudores: MOS-bipolar pseudo-resistor, Harrison and Charles's element (architecture section 5,
* design review finding 4). Hand-written.
* Ports: a = high-impedance side (xp or xn, the OTA input), b = vref or out side, which carries the nwell,
* vss = substrate (for the nwell-to-substrate diode).
*
* One diode-connected pfet_01v8 whose gate and drain are on a and whose nwell is on b, the other end:
*   v(a) > v(b): the channel is off (Vsg = 0) and the a-side p+ / nwell(b) junction is forward: the
*                junction path conducts (>99.9 % of the current at +0.3 V, every corner);
*   v(b) > v(a): b is the source, the body sits on the source, gate = drain = a: the diode-connected
*                MOS conducts (>99 % of the current at -0.3 V, every corner).
*   Both polarities are exponential (expansive). At +-30 mV the a-side junction still carries 77 to
*   96 % of the current, so R0 is set by that junction's sidewall, not by the channel.
*   Figures (benches/blocks/pr_dc.sp): R0 100 / 3700 / 0.98 Tohm at tt / ss_cold / ff_hot, so
*   f_HP (Cf 0.5 pF) = 3.2 mHz / 0.09 mHz / 0.32 Hz: the 0.5 Hz limit holds, the plan's 0.25 Hz
*   budget (1.3 Tohm) does not. 0.98 Tohm is the most that a drain of this flavour on a can give at
*   70 C: jsws 8.04e-10 A/m x 0.58 um, x120 from 27 to 70 C, R = njs Vt / Is.
* Why one element and not two in series (simulated, tt and ff_hot):
*   - two in one nwell at b: the a-side p+ still sees the whole voltage into that well, so R0 does not
*     rise, and the MOS direction loses to body effect: I(-0.3)/I(-0.03) = 9.7 at ff_hot;
*   - two, each with its own nwell on its b side: R0 doubles (2.0 Tohm at ff_hot) but each junction sees
*     half the voltage, I(+0.3)/I(+0.03) = 46 at ff_hot, and the inner well's substrate leakage, drawn
*     through the second element, shifts a floating a by -39 mV at ff_hot (-7 mV at tt).
* Why pfet_01v8 and not pfet_01v8_lvt: the lvt channel conducts at Vsg = 0: the same element at
*   L 16 has R0 = 0.14 Tohm at tt and 0.86 Gohm at ff_hot, three decades short (its junction, jsws
*   1.45e-10, would have allowed 5.7 Tohm); pfet_01v8's channel at Vsg = 0 is ~20x below its junction.
* Noise in ngspice: the BSIM4 junction path is silent and the channel at Vds = 0 adds almost nothing:
*   pr_dc's noise_pct shows ~2e-4 % of 4kT/R0. The datasheet adds 4kT/R0 by hand (equilibrium noise
*   of the junction, 2q(If + Ir)). The well diode's shot noise is simulated but lands on b.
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
