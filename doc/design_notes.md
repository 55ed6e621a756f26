# Design notes: failures met on the way

Each entry: what failed, its cause, its fix. Figures name the run that made them; all are
schematic-level ngspice runs unless a note says otherwise.

## Sizing and the OTA (sbp_ota, sizing/)

1. **Every geometric program infeasible at first.** Cause: junction capacitance written as
   W * 0.29 in um where the program works in metres, 1e6 too large. Fix: units corrected in
   `sizing/gp_size.py`.
2. **`.noise` in ota_ol aborted with "no data saved".** Cause: the bench's selective `.save`
   list, which leaves the noise analysis nothing to write. Fix: no `.save` restriction before a
   `.noise` (the same fault hit the nef bench, fixed the same way).
3. **Bench figures lost between analyses.** Cause: `let` vectors belong to the plot that was
   current; the next analysis makes a new plot. Fix: scalars carried in `set` variables, or read
   with the plot's name (`ac1.adm`).
4. **The GBW estimate of f_LP read 25% high at ss_cold.** Cause: the long-L mirror's pole-zero
   doublet (about 270 kHz) lies below the OTA's own unity crossing, so f_u is not the gain-
   bandwidth that sets the channel's f_LP. Fix: ota_ol's `gbw_hz` is |A| f at 1 kHz, where the
   channel's loop crosses; f_u is printed apart. The estimate then matches the closed-loop corner
   to 1-3% (ota_ol against ac at tt, ss_cold, ff_hot).
5. **Falling-edge slew measure failed.** Cause: open loop after saturation the output does not
   slew linearly. Fix: the rising edge only, the slower one (M7 into Cc and the load).
6. **Tail and second-stage currents moved from the plan** (tail 20 units = 5 uA, not 16;
   second-stage load 2 units = 0.5 uA, not 8). Cause: with the mirror bounded at IC >= 1 and
   L <= 20 um, the mirror's flicker noise binds at 1 Hz at ff_hot; the pair current that meets it
   is 2.5 uA per device, and the second stage only has to slew (20 V/ms). Not a failure of a row:
   the plan's split was a first guess. Kept; power is 10.8 uW at tt (power bench).

## Pseudo-resistor and reference (sbp_pseudores, sbp_vref)

7. **R0 at ff_hot below the plan's 1.3 Tohm budget** (0.98 Tohm, pr_dc at ff_hot). Cause:
   leakage along the edge of the smallest p+ drain, about 120x higher at 70 C than at 27 C.
   Fix: one element with its `a` end on the middle diffusion of a two-finger device (the least
   junction edge). f_HP at ff_hot is 0.23 Hz in the channel (ac bench), under the 0.5 Hz limit.
8. **Two elements in series failed** the expansion ratio (I(-0.3 V)/I(-0.03 V) = 9.7) and the
   offset (-39 mV at ff_hot with separate wells). Fix: one element.
9. **L = 2 to 2.5 um failed ratio_neg at ff_hot** (67 and 87 against 100). Cause: the
   junction's reverse leakage beats the channel at -30 mV. Fix: L = 1.2 um (ratio_neg >= 191 in
   five mismatch samples at ff_hot).
10. **Plain ngspice and signoff disagreed on the same element** (ratio_neg 208 against 147, and a
   BSIM4 model-check failure at ss, L = 1). Cause: signoff runs ngspice in HSPICE compatibility
   mode (`ngbehavior=hsa`). Fix: the same setting in any private `.spiceinit`.
11. **res_xhigh_po is silent in ngspice** (vref_xhigh: its body gives 0.025% of the noise of a
   res_high_po of the same value, and its temperature coefficient is lost). Cause: the kit's
   behavioural model. Fix: the divider is res_high_po, which makes noise and keeps its TC. This
   departs from the specification's wording ("a res_xhigh_po divider"): a design-review item,
   entered in doc/design_review.rst.
12. **The plan's reference settling time was off by 1000** (0.9 Mohm x 10 pF is 9 us, not 9 ms).
   vref_op: t_settle 0.06 ms, 0.3 ms with xp's 51 pF on it. No extra divider current needed.

## The channel and its benches

13. **noise bench: `meas` refused on a noise analysis.** Cause: ngspice's `meas` works on tran,
   dc, ac and sp only. Fix: a second `.noise` over exactly 1, 10, 100, 1000 Hz gives the spot
   densities as the points of its spectrum.
14. **cmrr bench: "indexing a scalar".** Cause: a one-point AC sweep gives scalar vectors. Fix: no
   index.
15. **headroom bench: device names built in a `foreach` loop** (`@m.x.$d[vds]`) read `$d[vds]` as
   an index into the loop variable and returned the device's L. Fix: one line per device.
16. **ready bench: signoff refused `--at tdis=2`** because the deck used `tdis` only inside
   another expression. Fix: `{tdis}` appears as a parameter value of its own.

## Bias and settle (sbp_bias, sbp_settle)

17. **Start-up switched off during a fast ramp.** vbp lagged vdd, the sense device charged the
   start-up node before the loop ran, and the loop took 0.55 ms to start. Fix: a weak sense
   device (L = 20 um) and a 0.2 pF MIM on the start-up node (bias_start: 2.4 / 3.7 / 1.6 us at
   tt / ss_cold / ff_hot).
18. **The hold as the second review suggested it oscillated.** With the OTA biased, xp tied to
   vref and xn tied to out through a strong switch, the OTA is a unity follower with xn's 51 pF
   behind the switch: 2.5 degrees of phase margin with 10 kohm, 4 degrees with 1 Mohm (a Tian
   probe on the OTA alone, tt), and in the channel out swung +-0.3 V through the whole hold
   (ready, tt). Cause: the two-stage OTA is sized for the channel's loop (feedback factor 1/102,
   crossing at 4 kHz); at unity feedback its crossing lies above the long mirror's pole-zero
   doublet and the second stage's pole with 51 pF. A switch of 100 Mohm or more makes the lag
   network cross where the feedback factor is 1/102 again (56 degrees at 100 Mohm, 75 at
   300 Mohm), but then xn settles with 5 to 50 ms and did not settle in the hold at ff_hot
   (ready, ff_hot: rail-to-rail swings for 25 ms after power-up).
19. **Fix chosen:** the core is off while the switches hold (sbp_settle drives the core's enable),
   so no biased OTA ever meets the closed switches; the switches open, then the bias starts and
   the channel's own loop (90 degrees) takes over. Left: out starts at vref plus the OTA's offset
   times the noise gain (101), which the pseudo-resistors remove with the HP time constant.
20. **The reference drifted while disabled.** With en low the divider was open; vref floated to
   5 to 14 mV and the held nodes with it; after re-enable they had to travel 0.6 V (ready, tt:
   -280 mV on out 0.5 s after en rose). Fix: the divider is never gated (0.4 uA while disabled).
21. **An RC timer on poly was 1000 times too fast.** 0.5 Mohm on 5 pF is 2.5 us, not 2.5 ms (the
   same slip as the plan's reference time constant). Fix: a current timer on its own reference
   branch (1 uA while timing only, mirrored down 430 times into 7.6 pF).
22. **The hold ended during the supply ramp.** The positive-feedback pull-up on the timer node,
   gated by inv1's output, was on while that output still lagged the ramp, and ended the hold at
   5 us. Without it, the timer node stopped at inv1's threshold when the reference opened and
   inv1 drew 16 nA (tt) to 150 nA (ff_hot) for good. Fix: the pull-up kept, and inv1's output
   coupled to vdd by a 0.2 pF MIM so that it follows a fast ramp (settle_hold: t_hold 1.76 / 2.75
   / 1.11 ms at tt / ss_cold / ff_hot; static current after the hold 0.6 pA / 0.08 pA / 11 pA).

## The release of the hold, in the channel

23. **A relaxation oscillation after power-up at ff_hot** (ready at ff_hot: rail to rail for the
   whole 0.5 s). Cause, from a 1 us run of the release: with the core disabled, vbp at vdd turns
   the tail and M7 off, but n1 floated up to 0.4 V, so M6 conducted and pulled out down; held at
   vref through S3, out dragged vref and the held nodes 60 mV low. At the release vref jumped back
   while S1 still closed (xp +38 mV), out fell to vss as S3 opened and kicked xn down through Cf-
   (xn tied to out, not to vref): 45 mV between the OTA's inputs, so it slewed to a rail, where
   |out - xn| reached 0.7 to 1 V and PR- conducted hard enough (its forward path) to throw xn
   past xp; the OTA slewed to the other rail and the cycle repeated every 140 us. Fix at the
   cause: sbp_ota holds n1 at vss while en is low (Mcl, with an en inverter; the OTA gained an en
   port), and S2 ties xn to vref, like S1 ties xp, so that the two inputs leave the hold at one
   potential. The same run then releases cleanly (out within 30 mV of vref 0.1 ms after).
   The large-signal path itself remains (PR- conducts hard whenever out is driven far from xn),
   but +-300 mV electrode steps at ff_hot recover in 0 to 33 ms with no oscillation (estep at
   ff_hot, four cases).
24. **Offsets after the release, and a bench that misread them.** The first ready bench (one
   copy, 0.25 ms maximum step, 20 s disabled) showed 160 to 270 mV after power-up in two of five
   samples at tt, and a relaxation oscillation at ff_hot. Two causes in the bench. The release of
   the settle switches and the core's start are us-scale events inside a 0.5 s run, and with
   ngspice's default truncation-error tolerance (trtol 7) a 2 to 250 us step jumped over them:
   the same ff_hot release gave a 70 mV split between xp and xn and a sustained oscillation at a
   2 us step, and a clean release at 1 us, at 0.1 us, and at 2 to 20 us with trtol = 1. And the
   held inputs take the electrodes' value at the release as their zero, so the 1 mV test tone
   left up to 100 mV of output offset that the bench counted as the channel's. Fix: trtol = 1
   and a 10 us step, a disabled copy that starts from its operating point, and the output
   referred to the input at the release (`settle.py --vin-ref`). A slip in that last fix: the
   band's gain term was first taken from the shifted input (up to 2 mV), which widened the band
   to 62 mV; taken again from the tone's own 1 mV, one copy of ten (sample 2, re-enable, 56 mV)
   is outside it (signoff/pending: ready_mismatch).
## Still open (listed in signoff/pending)

25. **CMRR at ff_hot and 1.35 V over mismatch.** The row's samples run at tt; `make cmrr-corners`
   runs 20 at ss_cold (worst 84.3 dB) and at ff_hot (worst 44.9 dB, one sample under 50 dB, with
   its common-mode gain at -5.4 dB). The headroom run shows the input pair 50 mV from the edge of
   saturation at ff and 1.35 V: a mismatch sample pushes it out. To look at: the mirror's Vgs
   (wider M3/M4) or the pair's.
26. **Slow drift after the release at ff_hot.** ready at ff_hot: both copies are within 21 mV of
   the ideal output 2 ms after the release, then drift to 56 mV (power-up) and 143 mV
   (re-enable) by 0.5 s, while the quiescent point (tran at ff_hot) sits 8 mV from vref. A
   candidate, not verified: the junction leakage into xp and xn (about 50 fA at ff_hot) against
   the pseudo-resistors' 1 Tohm sets their DC, which xp reaches only with R Ctot, about 50 s,
   while out follows xn's side with R Cf, 0.5 s.
