# skybiopot datasheet

skybiopot is a single-channel biopotential front end for ECG and EEG on sky130A. Each electrode
reaches the channel through the patch's 10 kohm, and a 50 pF MIM input capacitor blocks its DC
offset (up to 300 mV). A two-stage Miller OTA with a 0.5 pF MIM feedback capacitor sets the gain
at Cin/Cf = 100 (40 dB), and a MOS-bipolar pseudo-resistor across each feedback capacitor sets
the high-pass corner. The output is single-ended around vref = 0.4 vdd and drives the SAR ADC's
1 pF. A beta multiplier on res_high_po biases the OTA, a res_xhigh_po divider with a MIM filter
makes vref, and the settle switches hold the inputs and the output at vref while en is low and
for t_hold after en rises or the supply stops rising. The OTA and its bias form the drawn core,
which is extracted and put back into the channel for every figure below.

The figures name the run that made them and the netlist they come from: the extracted core in
the channel (the other blocks are hand-written schematics with junction areas and estimated wire
loads), a block's schematic, or the real-number model (model/sbp_channel.sv).

## Pins

| Pin | Direction | Description |
|---|---|---|
| inp, inn | analog in | electrodes, each through 10 kohm, DC offset up to 300 mV |
| out | analog out | vref + 100 (v(inp) - v(inn)), into 1 pF |
| vref | analog out | 0.4 vdd, the ADC's reference for out, never gated |
| en | digital in | high runs the channel, low holds xp, xn and out at vref with the core off |
| vdd | supply | 1.35 to 1.8 V |
| vss | supply | ground |

## Operation

With en high the bias starts, then the first stage of the OTA, and sbp_settle holds xp, xn and out
at vref for t_hold before it lets the second stage run (its enc drives the run port of the core).
t_hold is 0.9 to 3.3 ms over the corners and supplies (settle_hold, `make blocks`, the settle cell
on the schematic core). The first stage has settled by the time the inputs are released, so out
starts at vref plus the offset of the OTA times the noise gain (about 101), which the
pseudo-resistors then remove at the high-pass rate. A supply that is still rising keeps the timer
of the hold at zero, so the hold ends t_hold after the supply has stopped rising, whatever the
ramp. With en low the core is off and the three switches hold xp, xn and out at vref. The reference
is never gated (60 nA while disabled at tt, the power row's run on the extracted core), so that the
held nodes cannot drift and the channel is ready again t_hold after en rises.

While run is low the OTA clamps both pair drains and opens a switch in the source of M7, so that
the disabled second stage cannot drag the held nodes. The settle switches sit in an isolated
pwell whose body is vref, which keeps their drains at zero bias and their leakage out of the
inputs. The OTA runs a 5 uA tail and a 0.5 uA second stage, and each device of its input pair has
4992 um2 of gate, a size set by the offset that out shows after the release.

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Supply vdd | 1.35 | 1.5 | 1.8 | V |
| Temperature | 0 | 27 | 70 | C |
| Electrode source resistance, each side | | 10 | | kohm |
| Electrode DC offset | -300 | | 300 | mV |
| Load on out | | 1 | | pF |
| en high / low | vdd - 0.3 | | 0.3 | V |

The corners are tt (tt, 1.5 V, 27 C), ss_cold (ss, 1.35 V, 0 C, res and cap high) and ff_hot
(ff, 1.8 V, 70 C, res and cap low). Nothing is trimmed.

## Electrical characteristics

From `signoff run signoff/skybiopot.toml` on 2026-12-25 (build/signoff/skybiopot, spec/values.csv),
typed out by `doc/results_table.py`. Min and max are taken over the corners, the rows' supplies
and the mismatch samples (20 fixed seeds); typ is the tt corner's value (the median of its
samples where a row has them). The netlist column says where each figure comes from.

<!-- characteristics:begin -->
| Parameter | Conditions | Min | Typ | Max | Unit | Limit | Netlist |
|---|---|---|---|---|---|---|---|
| Transient gain of the whole channel, 20 Hz tone over 300 mV electrode offset, typical | tt | 39.85 | 39.85 | 39.85 | dB | >= 39.5 <= 40.5 | extracted core, other blocks schematic |
| Transient gain of the whole channel, 20 Hz tone over 300 mV electrode offset | tt, ss_cold, ff_hot | 39.71 | 39.85 | 39.86 | dB | >= 39.5 <= 40.5 | extracted core, other blocks schematic |
| Gain at 20 Hz, 40 dB within 0.5 dB, extracted core in the channel | tt, ss_cold, ff_hot | 39.86 | 39.86 | 39.86 | dB | >= 39.5 <= 40.5 | extracted core, other blocks schematic |
| High-pass -3 dB corner | tt, ss_cold, ff_hot | 7.71e-05 | 0.003123 | 0.3632 | Hz | <= 0.5 | extracted core, other blocks schematic |
| Low-pass -3 dB corner into the 1 pF sampling load | tt, ss_cold, ff_hot | 2867 | 3624 | 4691 | Hz | >= 1000 | extracted core, other blocks schematic |
| Input-referred noise, 0.5 Hz to 1 kHz, 10 kohm source resistors included, rms | tt, ss_cold, ff_hot | 2.236 | 2.288 | 2.828 | uV | <= 5 | extracted core, other blocks schematic |
| CMRR at 50 Hz, worst mismatch sample, at 1.35 V, every corner | tt, ss_cold, ff_hot, vdd=1.35, 20 mismatch samples at each | 62.55 | 96.06 | 122.4 | dB | >= 50 | extracted core, other blocks schematic |
| THD for a 5 mVpp 100 Hz input, 1.35 V, slow, 0 C, every mismatch sample | ss_cold, 20 mismatch samples at each | 0.06751 | - | 0.07445 | % | <= 1 | extracted core, other blocks schematic |
| Total supply power, enabled, typical | tt | 10.29 | 10.29 | 10.29 | uW | <= 21 | extracted core, other blocks schematic |
| Phase margin of the feedback loop in the channel, 1 pF load | tt, ss_cold, ff_hot | 89.52 | 89.77 | 89.97 | deg | >= 60 | extracted core, other blocks schematic |
| Bias start-up time after supply ramp or enable | tt, ss_cold, ff_hot | 0.001651 | 0.002542 | 0.003822 | ms | <= 1 | extracted core |
| Real-number model's upper -3 dB frequency against the transistors', same corner | tt, ss_cold, ff_hot | 1.645 | 2.09 | 2.09 | % | <= 15 | model, parameters from the extracted core's block runs |
| Noise efficiency factor, total supply current, source resistors shorted (stretch) | tt | 7.056 | 7.056 | 7.056 |  | <= 5 | extracted core, other blocks schematic |
| Least Vds - Vdsat of the core's saturated devices in the channel's quiescent point, 1.35 V | tt, ss_cold, ff_hot, vdd=1.35 | 114.1 | 209.7 | 209.7 | mV | >= 100 | extracted core, other blocks schematic |
| out - vref 0.5 ms after the settle switches release the channel, at most 100 mV so that a +-0.25 V swing stays inside the output range at 1.35 V | tt, ss_cold, ff_hot, vdd=1.35, vdd=1.8 | -4.678 | -3.608 | -2.413 | mV | >= -100 <= 100 | extracted core, other blocks schematic |
| The same over 20 mismatch samples at 1.35 V: the OTA's offset times the noise gain | tt, ss_cold, ff_hot, vdd=1.35, 20 mismatch samples at each | -70.53 | -23.17 | 24.11 | mV | >= -100 <= 100 | extracted core, other blocks schematic |
| Real-number model's gain at 20 Hz, its own response, parameters from the corner's block runs | tt, ss_cold, ff_hot | 39.87 | 39.87 | 39.87 | dB | >= 39.5 <= 40.5 | model, parameters from the extracted core's block runs |
<!-- characteristics:end -->

The supply current is 6.86 uA enabled and 60 nA with en low (the reference alone) at tt, from the
power row's run on the extracted core. The stretch row nef is not met, because the load mirror
carries most of the input noise (noise budget below).

## Noise budget

The input-referred noise from 0.5 Hz to 1 kHz by source, from the noise row's runs (extracted
core, `signoff run`), typed out by `doc/datasheet_tables.py`. `doc/noise_budget.py` sums
ngspice's per-generator contributions (`noise_contrib.txt`) by the place of each device in the
netlist. ngspice leaves three sources silent, and each is added in quadrature as follows. The
noise bench adds the 4kTG of the pseudo-resistors and the settle switches, with G from copies at
the channel's operating point, shaped by the channel (the "4kTG added" lines, part of the noise
row). The last line is the reference's divider (res_xhigh_po), its 4kTR at vref (vn_4ktr_uvrms,
vref_op, `make blocks`) times the part of a noise current into vref that reaches the input
(ref_in_pct of the psrr bench, `make psrr`, 0.16% at tt). That line is not in the noise row.
Powers add, so the shares sum to 100%, and the sum is set against the row.

<!-- noise-budget:begin -->
| Source | tt uVrms | tt % | ss_cold uVrms | ss_cold % | ff_hot uVrms | ff_hot % |
|---|---:|---:|---:|---:|---:|---:|
| input pair | 0.9125 | 15.91 | 0.8896 | 15.83 | 0.9565 | 11.44 |
| load mirror | 2.0120 | 77.33 | 1.9747 | 78.01 | 2.0811 | 54.15 |
| second stage | 0.0787 | 0.12 | 0.0752 | 0.11 | 0.0833 | 0.09 |
| tail and bias | 0.0154 | 0.00 | 0.0150 | 0.00 | 0.0159 | 0.00 |
| electrode resistors | 0.5753 | 6.32 | 0.5491 | 6.03 | 0.6150 | 4.73 |
| pseudo-resistors | 0.0000 | 0.00 | 0.0000 | 0.00 | 0.0015 | 0.00 |
| pseudo-resistors, 4kTG added | 0.0819 | 0.13 | 0.0114 | 0.00 | 1.0068 | 12.67 |
| settle switches | 0.0000 | 0.00 | 0.0000 | 0.00 | 0.0000 | 0.00 |
| settle switches, 4kTG added | 0.0974 | 0.18 | 0.0137 | 0.00 | 1.1631 | 16.91 |
| reference | 0.0001 | 0.00 | 0.0001 | 0.00 | 0.0001 | 0.00 |
| other | 0.0000 | 0.00 | 0.0000 | 0.00 | 0.0000 | 0.00 |
| reference, 4kTR through the channel | 0.0151 | 0.00 | 0.0191 | 0.01 | 0.0114 | 0.00 |
| sum (root-sum-square) | 2.2879 | 100.00 | 2.2358 | 100.00 | 2.8280 | 100.00 |
| noise row | 2.2879 |  | 2.2357 |  | 2.8280 |  |
<!-- noise-budget:end -->

The load mirror (M3, M4, W/L 220/20) dominates at every corner. In the tt run's per-generator
file its 1/f part is 51% of the power and its thermal part 26%, three times the thermal part of
the input pair (9%). A larger pair would not lower it, and the stretch row nef is missed for this
reason. At ff_hot the junction terms of the pseudo-resistors and the switches, whose conductance
is about a hundred times that at tt, add almost a third of the power. The reference reaches out and
vref alike, so out - vref rejects it and its line stays below 0.02 uVrms.

## Gain error

The gain row (ac bench, 20 Hz, extracted core) against the two terms of the model's equations,
from the model bench in the same `signoff run` at the same corner (`model/model_bench.py`). The
capacitor ratio uses the unit capacitance at the corner, the unit counts of the arrays, the
pseudo-resistor's a-b capacitance across each Cf (pr_dc) and the OTA's input capacitance (Cp and
the part of it that bridges xp and xn through the pair, from core_ol). The loop term is
-20 log10(1 + 1/(A0 beta)), with A0 from core_ol and beta = Cf/(Cin + Cf + Cp) less the part of
the swing at xn that the bridge carries to xp. With equal Cp on both inputs Cp drops out of the
ideal ratio, so its line is small.

<!-- gain-error:begin -->
| Term | tt | ss_cold | ff_hot |
|---|---:|---:|---:|
| A0, dB (core_ol) | 83.17 | 82.73 | 83.95 |
| beta | 0.007920 | 0.008147 | 0.007630 |
| Cin/Cf from the unit counts, dB | +40.0000 | +40.0000 | +40.0000 |
| the pseudo-resistor's a-b capacitance across Cf, dB | -0.0520 | -0.0492 | -0.0555 |
| Cp and the bridge through the pair's gate capacitance, dB | +0.0000 | +0.0000 | +0.0000 |
| capacitor ratio, dB | +39.9480 | +39.9508 | +39.9445 |
| finite loop gain -20 log10(1 + 1/(A0 beta)), dB | -0.0758 | -0.0775 | -0.0719 |
| sum of the two terms, dB | +39.8721 | +39.8733 | +39.8726 |
| gain row (ac, 20 Hz), dB | 39.8567 | 39.8588 | 39.8559 |
| row less the sum, dB | -0.0154 | -0.0145 | -0.0167 |
<!-- gain-error:end -->

The two terms leave about 0.015 dB of the row unexplained at each corner, which we have not traced
further. It is small against the row's 0.5 dB.

## Curves

The curves are drawn by `doc/plot_curves.py` (`make curves`) from the runs of the `signoff run`
above and of `make psrr`. Gain and phase of out - vref against frequency, extracted core (the ac
runs of the gain row):

![gain and phase](gain_phase.png)

Input-referred noise density, extracted core, the part that ngspice simulates (the noise row's
runs):

![noise density](noise_density.png)

The 10 s record of the model at tt, an ECG-like input with a +300 mV step on inp at 3 s (the
model bench's run for model_flp). The beat is the Gaussian sum of P. E. McSharry et al., "A
dynamical model for generating synthetic electrocardiogram signals" (IEEE Trans. Biomed. Eng.,
2003), Table 1, scaled to a 1 mV R wave:

![model record](model_record.png)

The drawn core (sbp_core), drawn from its GDS by `doc/plot_layout.py`:

![sbp_core layout](sbp_core_layout.png)

## The drawn core

`layout/sbp_core.tcl` places the OTA (`layout/sbp_ota.tcl`) and the bias mirrored to its west
(`layout/sbp_bias.tcl`) and joins them on metal 2 to 4. Each script draws its devices with the
kit's Magic generators and wires them by hand. The input pair is two rows of 64 two-finger units
in ABBA / BAAB order with dummies at both row ends, in its own nwell on the tail. The mirror
M3/M4 is interdigitated with M6 and M6r on the same 22 um finger, the bias's M1 and M2 (1:8) are
a common centroid with Rs folded beside them, and Cc is a 3 x 5 array of 25 um MIM units. Every
well has its ring (p+ on vss, n+ on the well's supply).

From `signoff run signoff/sbp_core.toml` on 2026-12-25, which runs DRC in the kit's KLayout deck
and in Magic, LVS in netgen and the capacitance extraction (no wire resistance, no antenna or
density rules):

<!-- core:begin -->
| Cell | Area, um2 | Extracted wiring, fF | DRC | LVS |
|---|---:|---:|---|---|
| sbp_core | 76,948 | 5,673 | no violation | 47 devices and 8 ports match |
| sbp_ota | 57,934 | 5,401 | no violation | 30 devices and 7 ports match |
| sbp_bias | 2,737 | 244 | no violation | 17 devices and 4 ports match |
<!-- core:end -->

## Supply rejection

A 1 V ac source on vdd over its DC, with the electrodes quiet through their 10 kohm and 300 mV of
offset, the extracted core and the 1 pF load (psrr bench, `make psrr`). Each PSRR is the 20 Hz
differential gain over the supply's transfer at 100 Hz, so it is referred to the input.

<!-- psrr:begin -->
| At 100 Hz | tt | ss_cold | ff_hot |
|---|---:|---:|---:|
| out - vref per volt on vdd, dB | -39.1 | -37.0 | -41.2 |
| out per volt on vdd, dB | -8.0 | -8.0 | -8.0 |
| vref per volt on vdd, dB | -8.0 | -8.0 | -8.0 |
| differential gain at 20 Hz, dB | 39.9 | 39.9 | 39.9 |
| PSRR of out - vref, input-referred, dB | 78.9 | 76.9 | 81.1 |
| PSRR of out alone, input-referred, dB | 47.8 | 47.9 | 47.8 |
<!-- psrr:end -->

out follows vref, and vref is 0.4 vdd by design, so out alone carries 0.4 of any supply ripple.
The ADC must therefore take vref as its reference for out (a pseudo-differential input, or a
reference derived from the vref pin). 1 mVpp of 100 Hz ripple then reads as 0.1 uVpp at the
input, against 4 uVpp for an ADC that samples out against ground or its own reference. The
rejection of out - vref falls to about 60 dB at 1 kHz (psrr.png, from the same runs).

![supply rejection](psrr.png)

## The real-number model

model/sbp_channel.sv solves the channel as three unknowns on a fixed time step: the OTA's inputs
xp and xn, each on its input capacitor, feedback capacitor (with the pseudo-resistor's a-b
capacitance) and pseudo-resistor, and bridged by the pair's gate capacitance, and the OTA's
output, a one-pole amplifier of A0 and GBW that stops at the rails. The pseudo-resistors are
exponential in each direction, fitted through their conductance at 0 V and their current at
+-0.3 V, so that a large electrode step recovers through their forward current as the
transistors do. The input noise is a seeded sequence: a white floor and a 1/f corner at the OTA's
input (a bank of twelve first-order filters, two a decade), and each pseudo-resistor's 4kTG.
The bench `model` (model/model_bench.py) takes every parameter from block simulations at the
corner, on the same header and extracted netlist as the channel's rows, runs the model in Icarus
and compares its f_LP with the ac bench's. It never reads the channel's own f_LP to build the
model's.

<!-- model:begin -->
| Parameter or figure | tt | ss_cold | ff_hot |
|---|---:|---:|---:|
| C unit, fF | 499.9 | 564.1 | 439.6 |
| A0, dB | 83.17 | 82.73 | 83.95 |
| GBW, kHz | 439.9 | 340.7 | 589.5 |
| C_D (bridge), pF | 6.82 | 6.66 | 7.08 |
| C_G, pF | -1.59 | -1.47 | -1.74 |
| G_PR at 0 V, fS | 9.951 | 0.2728 | 1019 |
| V_KP, V_KN, mV | 35.7, 51.0 | 32.5, 42.7 | 40.8, 67.9 |
| C_PR, fF | 3.00 | 3.20 | 2.82 |
| white floor, nV/rtHz | 40.6 | 40.9 | 40.6 |
| 1/f corner, Hz | 110 | 108 | 110 |
| rails: headroom to vdd, to vss, mV | 0, 3 | 0, 2 | 0, 5 |
| midband gain (tones), dB | 39.873 | 39.874 | 39.866 |
| f_LP of the model (tones), Hz | 3548 | 2820 | 4603 |
| f_LP of the transistors (ac), Hz | 3624 | 2867 | 4691 |
| flp_err_pct | 2.09 | 1.65 | 1.87 |
| f_HP from the equations, Hz | 0.00315 | 7.65e-05 | 0.366 |
| noise from the equations, uVrms | 2.285 | 2.223 | 2.582 |
| record: gain before the step, dB | 39.88 | 39.88 | 39.60 |
| record: recovery to the linear range, s | 0.049 | 1.73 | 0.00101 |
| record: gain over its last 2 s, dB | 37.96 | 39.32 | 37.42 |
| noise of a 20 s record (`make model-noise`), uVrms | 2.225 | 2.160 | 2.455 |
| THD of a 5 mVpp 100 Hz input (`make model-linearity`), % | 0.095 | 0.007 | 0.751 |
| largest 100 Hz input within 1% THD, 1 mVpp steps, mVpp | 9 | 11 | 5 |
<!-- model:end -->

The parameters come from the model bench in the `signoff run` at each corner; the figures below
them are the model's own. C_G is what is left of Cp to ground once the bridge C_D is taken out,
and it comes out negative. Both are fitted to the two measurements of core_ol (Cp and the swing
that the pair carries from xn to xp), and only their sum and C_D enter the equations. The
headroom to the rails is where core_ol's open-loop output stops. The record's recovery time is
measured to the output's linear range (100 mV inside the rails), and its gains are fitted to the
ECG input over 1 to 3 s and over the last 2 s of the 10 s. The 20 s noise records (`make
model-noise`) hold the inputs quiet and read the band's rms from the output's spectrum, with the
electrode resistors' 4kTR added, against the equations' figure in the table. The linearity runs
(`make model-linearity`, model/linearity.py) step a 100 Hz tone from 1 to 20 mVpp at the corner's
supply and read THD from the first ten harmonics over three whole periods. The model's only
nonlinear parts are the rails and the exponential pseudo-resistors, so its THD says where those
set in and leaves out the OTA's own distortion.

## Recorded runs

Runs that are not rows, made on 2026-12-25 from this tree by the make target named, typed out by
`doc/datasheet_tables.py`. The block benches run each block's schematic at the corner (ota_ol
with an ideal bias), core_ol runs the extracted core, and psrr the channel with the extracted core.

<!-- blocks:begin -->
| Run and figure | tt | ss_cold | ff_hot |
|---|---:|---:|---:|
| ota_ol (schematic OTA, ideal bias): A0, dB | 83.2 | 83.0 | 83.5 |
| ota_ol: GBW at 1 kHz, kHz | 458 | 431 | 475 |
| ota_ol: input capacitance Cp, pF | 4.80 | 4.74 | 4.92 |
| ota_ol: slew rate, V/ms | 25.7 | 22.8 | 29.2 |
| core_ol (extracted core): A0, dB | 83.17 | 82.73 | 83.95 |
| core_ol: GBW at 1 kHz, kHz | 439.9 | 340.7 | 589.5 |
| core_ol: Cp, pF | 5.23 | 5.19 | 5.34 |
| core_ol: Cp's bridge from xn to xp, pF | 6.82 | 6.66 | 7.08 |
| bias_op: bias current, uA | 0.503 | 0.410 | 0.659 |
| bias_op: n phiT ln 8 / Rs, uA | 0.505 | 0.416 | 0.652 |
| bias_start: bias on after en rises, us | 2.49 | 3.72 | 1.64 |
| pr_dc: R0 at 0 V, Tohm | 100.5 | 3666 | 0.9818 |
| pr_dc: f_HP with Cf 0.5 pF, Hz | 0.0032 | 8.7e-05 | 0.32 |
| pr_dc: I(+0.3 V) / I(+0.03 V) | 3525 | 7027 | 1478 |
| pr_dc: I(-0.3 V) / I(-0.03 V) | 813 | 2073 | 243 |
| pr_dc: a-b capacitance, fF | 3.00 | 3.20 | 2.82 |
| vref_op: vref / vdd | 0.4001 | 0.4001 | 0.4001 |
| vref_op: divider current as simulated, nA | 60 | 47 | 85 |
| vref_op: the same with the kit's temperature coefficient by hand, nA | 60 | 44 | 94 |
| vref_op: Thevenin resistance at vref, Mohm | 5.97 | 7.36 | 4.59 |
| vref_op: 4kTR at vref by hand, 0.5 Hz to 1 kHz, uVrms | 9.62 | 9.93 | 9.17 |
| vref_op: vref settled after the supply edge, held nodes on it, ms | 3.29 | 3.75 | 2.88 |
| psrr: a noise current into vref that reaches the input, % | 0.157 | 0.192 | 0.124 |
| settle_hold: t_hold at 1.35 V, ms | 2.04 | 3.25 | 1.29 |
| settle_hold: t_hold at 1.8 V, ms | 1.23 | 1.71 | 0.88 |
| settle_sw: switch on-resistance, kohm | 66 | 106 | 43 |
| settle_sw: static current after the hold, nA | 0.0023 | 0.00021 | 0.053 |
| vref_xhigh: res_xhigh_po noise as % of 4kTR | 0.004 | 0.004 | 0.004 |
| vref_xhigh: res_xhigh_po temperature coefficient, ppm/K | -0.03 | -0.02 | -0.03 |
<!-- blocks:end -->

The long records (ready, estep) run on the schematic core (`--schematic`), because the extracted
core makes a 0.5 to 30 s transient about ten times slower. The ready figure is the time from the
end of the supply ramp, or from en rising, until out stays within 50 mV of 100 vin and the tone's
gain within 0.5 dB (`benches/settle.py`). It is 0 when out never leaves that band, because the hold
keeps out at vref until the channel works. The estep figure is the recovery to the gain within
0.5 dB with out within 250 mV of vref (the output's linear range), after a step at 0.1 s, and
"none in 30 s" where the record ends outside that band.

<!-- records:begin -->
| Run and figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| ready: after a 10 us / 10 ms / 50 ms supply ramp, ms | 0 / 0 / 1.5 | 0 / 0 / 0 | 0 / 0 / 0 |
| ready: after en rises, ms | 0 / 0 / 0 | 0 / 0 / 0 | 0 / 0 / 0 |
| ready: worst of both over 5 mismatch samples, 10 us ramp, ms | 0 to 0 | - | - |
| thd (`make thd-corners`, extracted core): 5 mVpp at 100 Hz, % | 0.117 | 0.068 to 0.074 (the thd row, 20 samples) | 0.722 |
| estep: recovery after +0.3 / -0.3 V on elec+, then on elec-, ms | 132 / 3065 / 0 / 1 | 2900 / none in 30 s / 177 / 0.5 | 3.5 / 48 / 15.5 / 1.5 |
| estep: the same at 1.35 V, ms | - | - | 6 / 418.5 / 0 / 0 |
<!-- records:end -->

## Crossing corners

`make crossings` runs the short benches at six crossings of the ranges (benches/crossings.toml),
with the channel's row benches on the extracted core, the block benches on the schematic and
ready on the schematic core. headroom and settle_hold run at the supplies of their rows (1.35 V,
and 1.35 and 1.8 V), so ff_hot_lv repeats ff_hot there and ff_cold repeats ff_cold_lv.

<!-- crossings:begin -->
| Corner | gain, dB | f_HP, Hz | f_LP, Hz | noise, uVrms | phase margin, deg | t_on, us | tran gain, dB | headroom, mV | hold release at 1.35 / 1.8 V, mV | ready after ramp / en, ms |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---|---|
| ff_hot_lv (ff, 1.35 V, 70 C, res low, cap low) | 39.78 | 0.36 | 4212 | 2.84 | 90.2 | 2.4 | 39.64 | 114 | -4.7 / -4.5 | 0 / 0 |
| ss_hot (ss, 1.8 V, 70 C, res high, cap high) | 39.88 | 0.28 | 3083 | 2.65 | 89.7 | 2.4 | 39.75 | 237 | -3.2 / -4.1 | 0 / 0 |
| ff_cold (ff, 1.8 V, 0 C, res low, cap low) | 39.85 | 9.6e-05 | 4570 | 2.25 | 89.7 | 1.7 | 39.85 | 191 | -3.3 / -4.1 | 0 / 0 |
| ff_cold_lv (ff, 1.35 V, 0 C, res low, cap low) | 39.83 | 0.0001 | 4338 | 2.27 | 89.9 | 2.5 | 39.83 | 191 | -3.3 / -4.1 | 0 / 0 |
| ss_rc_low (ss, 1.35 V, 0 C, res low, cap low) | 39.84 | 9.6e-05 | 4535 | 2.22 | 89.8 | 3.4 | 39.84 | 132 | -2.6 / -3.6 | 0 / 1.75 |
| ff_rc_high (ff, 1.8 V, 70 C, res high, cap high) | 39.87 | 0.28 | 2963 | 2.70 | 89.7 | 1.8 | 39.75 | 115 | -4.5 / -4.6 | 0 / 0 |

| Corner | ota_ol A0, dB | bias against n phiT ln 8 / Rs, % | pseudo-resistor ratios + / - | vref / vdd | t_hold at 1.35 / 1.8 V, ms |
|---|---:|---:|---|---:|---|
| ff_hot_lv | 77.2 | -1.3 | 1478 / 243 | 0.4001 | 1.29 / 0.88 |
| ss_hot | 84.3 | +0.0 | 1503 / 156 | 0.4001 | 2.37 / 1.51 |
| ff_cold | 83.4 | +3.3 | 6913 / 2601 | 0.4001 | 1.67 / 0.96 |
| ff_cold_lv | 81.6 | +0.2 | 6913 / 2685 | 0.4001 | 1.67 / 0.96 |
| ss_rc_low | 83.0 | -0.4 | 7027 / 2073 | 0.4001 | 2.06 / 1.07 |
| ff_rc_high | 83.5 | +0.5 | 1478 / 243 | 0.4001 | 1.99 / 1.38 |
<!-- crossings:end -->

Every row's figure stays inside its limit at every crossing. The first table's ready column is
the supply-ramp copy after a 10 us ramp and the re-enable copy. At the cold crossings f_HP sits
near 1e-4 Hz, where the ac bench's figure moves by up to 12% (ff_cold) when gmin falls 100 times
(its f_hp_shift_pct), so it is known there to about that.

## Known limits

<!-- limits:begin -->
- The high-pass corner follows the junction leakage of the pseudo-resistors, which halves for about
  every 6 C. It is 0.36 Hz at ff_hot, 0.0031 Hz at tt and 7.7e-5 Hz at ss_cold (hp_corner row,
  extracted core). At 0 C a corner that low leaves the recovery from an electrode-offset step to
  the forward current of the pseudo-resistors, which falls with the voltage across them. After +300
  mV on elec+ the channel recovers in 132 ms at tt and 2.9 s at ss_cold, and after -300 mV in 3.1 s
  at tt and not within 30 s at ss_cold (`make estep`, schematic core, recorded runs above). Once
  the output is back, the common mode of the inputs still sits above vref, so the pseudo-resistors
  conduct far more than at 0 V and the high-pass corner stays high until it has decayed. The
  model's record shows this as a loss of about 2 dB on the ECG beat at tt and ff_hot for the rest
  of its 10 s. A channel that must recover within a second at 0 C needs a fast-reset mode that
  re-arms the settle hold on overload, and that mode is not built.
- Distortion grows with the output swing because the pseudo-resistor across Cf- sees the whole
  swing and conducts exponentially at its peaks. The thd row holds where it is set (ss_cold, 1.35
  V, 0.075% at most), but at ff_hot, where that element conducts a hundred times more, a 5 mVpp 100
  Hz input gives 0.72% on the transistors (`make thd-corners`, extracted core) and 0.75% in the
  model, and the model passes 1% from 6 mVpp (`make model-linearity`). At tt the two read 0.12% and
  0.09%, and the model stays within 1% up to 9 mVpp.
- ngspice leaves three things silent, and each figure accounts for them as follows. The noise bench
  adds the junction noise of the pseudo-resistors and the settle switches (4kTG of each, with G
  from copies at the operating point of the channel, shaped by the channel), and the noise row
  includes it. The thermal noise of res_xhigh_po is the hand 4kTR of the divider through the
  measured rejection of the channel, below 20 nVrms at the input and not in the row (noise budget
  above). The kit's res_xhigh_po model has no temperature coefficient. The ratio of the divider,
  and with it vref / vdd, does not depend on it because both legs are the same resistor, and only
  the divider current moves (94 nA at ff_hot with the kit's coefficient applied by hand, against 85
  nA simulated, vref_op on the schematic). The power row is set at tt, where the two agree.
- The model leaves out the input common-mode range of the OTA (0.29 to 0.90 V at tt and 1.35 V,
  headroom row's run, extracted core), the leakage and noise of the settle switches, and the second
  pole of the OTA. It reads the large-step recovery within an order of magnitude of the
  transistors, not to a percent, while its gain and f_LP match the transistors within 0.02 dB and
  2.1%.
- ngspice transients carry no device noise, so every noise figure of a time record comes from the
  model.
<!-- limits:end -->
