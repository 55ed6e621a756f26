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
6. **Tail and second-stage currents moved from the first budget** (tail 20 units = 5 uA, not 16;
   second-stage load 2 units = 0.5 uA, not 8). Cause: with the mirror bounded at IC >= 1 and
   L <= 20 um, the mirror's flicker noise binds at 1 Hz at ff_hot; the pair current that meets it
   is 2.5 uA per device, and the second stage only has to slew (20 V/ms). Not a failure of a row:
   the first split was a guess. Kept; power is 10.8 uW at tt (power bench).

## Pseudo-resistor and reference (sbp_pseudores, sbp_vref)

7. **R0 at ff_hot below its 1.3 Tohm budget** (0.98 Tohm, pr_dc at ff_hot). Cause:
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
   behavioural model. First fix: a res_high_po divider. Fix now: the divider is res_xhigh_po at
   0.1 uA, and vref_op adds its 4kTR at vref and its body temperature coefficient by hand
   (vn_4ktr_uvrms, i_tc_ua); vref_xhigh keeps res_high_po as the noisy reference (note 38).
12. **The first estimate of the reference settling time was off by 1000** (0.9 Mohm x 10 pF is 9 us, not 9 ms).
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
18. **A hold with xn tied to out oscillated.** With the OTA biased, xp tied to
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
   same slip as the first reference time constant). Fix: a current timer on its own reference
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
## Corners and mismatch at 1.35 V

25. **CMRR 44.9 dB at ff, 1.35 V in one of 20 samples, and the input pair 51 mV from triode.**
   Cause: the settle switches' n+ drains on xp and xn sat in the p substrate, reverse-biased by
   vref, and leaked about 50 fA each at ff_hot into the pseudo-resistors' Tohm: xp and xn sat 64 to
   84 mV below vref at every corner. Fix: S1, S2 and S3 in one isolated pwell (deep nwell on vdd)
   whose body is vref, so that their drains are at zero bias. xp - vref is now under 1 mV at every
   corner (headroom, xp_vref_mv) and the worst CMRR 60.6 dB (the row, extracted core). A first try
   with the kit's pw2dn diode on vref made every operating point fail to converge; that diode
   (fA into vref) is left out.
26. **f_HP at ff_hot rose from 0.23 to 0.36 Hz with that fix.** Not a fault: the leakage offset had
   biased PR- by about 90 mV, where its junction conducts less; 0.36 Hz is R0's own corner
   (0.98 Tohm on Cf at cap low).
27. **hold_release_mismatch 100.6 mV at ff and 1.35 V.** Each device group's Vth difference was
   printed over 20 samples (an op of the core as a follower): the pair's sigma was 0.33 mV, the
   mirror's 0.10 mV, and Vos followed dVth12 + (gm3/gm1) dVth34 sample by sample. Fix: the pair's
   W L from 2496 to 4992 um2. As W 1248 L 4 the noise rose to 2.69 uV and NEF to 8.44 (gm/ID fell);
   as W 2496 L 2 (128 fingers) the noise fell to 2.39 uV, but the pair's Vsd margin at ff, 1.35 V
   fell to 99 mV (a lower |Vgs1|).
28. **That margin.** Fix: the mirror from W 165 to 220 um at L 20 (IC 0.75, a lower Vgs3), with M6 and
   M6r on the same finger: 114 mV at ff_hot, 125 at ss_cold, 155 at tt (1.35 V); noise 2.2 to
   2.3 uV. The sizing program now holds the ff, 1.35 V margin and the release offset as
   constraints (sizing/README.md).
29. **A common-mode kick at the release.** With the larger pair, enabling the core moved the tail
   from 0.41 to 0.98 V, and the pair's gate-to-tail capacitance lifted xp and xn by 100 mV (tt),
   which the pseudo-resistors remove only in hours. With the tone on top, their expansive I-V
   rectified and out sat 65 to 220 mV off (ready, tt). The pair's body on vdd removed the kick but
   broke the ss_cold operating point (tail headroom). Fix: the bias and the first stage run during
   the hold (the core's en), and only the second stage waits for the release (run): M7s opens M7
   and Mcl holds n1 while run is low. Kick 14 mV.
30. **Then the pair's gate-drain charge.** With n1 alone clamped during the hold, n1 rose by Vgs6 at
   the release and M1's Cgd put out 40 mV off (tt). Fix: Mcl2 clamps nm as well, so both drains
   rise together: -7.5 mV.
31. **CMRR fell from 82 to 54 dB (nominal, ff, 1.35 V) with M7s at W 0.84.** Its on-resistance
   (18 kohm) in M7's source was the cause: W 2, 4, 8.4 gave 61, 67, 75 dB. Fix: W 8 as 4 fingers
   (75 dB). Why the load's source resistance moves the common-mode gain was not analysed further.

## Power-up on a slow supply

32. **The hold ended part-way up a slow supply ramp** (10 ms ramp at ff_hot: at 0.81 V). A level
   detector alone would not do: the held nodes then lag vref by 0.4 of the rest of the ramp, 0.2 V
   for a release at 1.3 V on a ramp to 1.8 V. Fix: a supply-rise reset holds the timer's capacitor
   at vss while vdd rises, so that the hold ends t_hold after the supply stops rising.
33. **The first reset never let go at ff_hot.** An lvt pfet diode on a 2 pF MIM, mirrored x260: the
   lvt mirror's leakage at Vsg = 0, times 260, outran the timer. With regular-Vt pfets a 50 ms ramp
   at ff_hot still ended the hold at vdd = 0.32 V: the lvt Mfb and the lvt timer leaked into tc
   enough to cross inv1's threshold on a low supply. Fix: the timer reference and Mfb are
   regular-Vt; they cannot run below about 0.8 V.
34. **The peak detector's node had no DC value.** Its diode and MIM left it at whatever Newton
   chose; settle_hold's operating point fell back to a transient one, which left the node low and
   stretched the hold to 7.7 ms at ss_cold. Fix: Cr from vdd into an nfet diode, mirrored x100
   into Mdis. With 5 pF and a large Mdis the diode's 1/t discharge kept the reset on for 15 to
   25 ms after a fast ramp; 2 pF and a 21 um2 Mdis: ready in 0 to 1.5 ms after 10 us, 10 ms and
   50 ms ramps at every corner (ready, schematic). A 50 ms ramp at ff_hot still releases at about
   1.4 V; the held nodes then start up to 0.17 V below vref, and the switches' n+ drains, now
   forward-biased to vref, pull them back at once at that corner (ready 0 ms).
35. **The "drift" at ff_hot after the release.** The ready bench kept the input at the release as the
   output's zero for good, while at ff_hot the HP corner (tau 0.44 s) removes that offset, and the
   leakage offset of note 25 added to it. Fix: the tone starts after both releases; a 2 s run of
   the re-enable copy without the tone stays within 5 mV.
36. **settle_hold's operating point fell back to a transient one** in some ss_cold samples, with the
   core disabled (the off bias and M7's source float), and one sample then never released within
   the run. A nodeset made it worse. Fix: the bench starts from a power-up with en low (10 us
   ramps) and raises en at 8 ms: no fallback in 66 runs. The supply-rise reset's tail, 8 ms after
   that power-up, still slows the timer: t_hold is 3.4 to 3.6 ms at ss_cold and 1.35 V there,
   against 2.6 ms from a long-settled supply.
37. **The start-up bench took 13 minutes a corner on the extracted core.** Its three copies had the
   OTA as a unity follower, which rang (20,000 time steps over 11 ms). Fix: each OTA is closed as
   in the channel (Cin 50 pF, Cf 0.5 pF, 1 Tohm for DC): 5,600 steps, 49 s at tt.

## Reference, noise bench, layout

38. **The res_xhigh_po divider gave a false operating point in the channel.** At ss_cold the first
   operating point of 6 of 11 channel decks fell back to ngspice's transient op and left vref at
   0.25 vdd, and 3 more overflowed. Cause: a 7 Mohm reference on Tohm inputs needs more than 100
   DC iterations at gmin 1e-21, and the kit's xhigh body has no voltage limiting. Fix: a nodeset
   on the divider in sbp_vref and itl1 = 1000 in the simulator options (363 of 363 operating
   points clean over three corners and ten samples). vref now settles in 2.9 to 3.7 ms with the
   held nodes on it (0.3 ms before); the hold after a ramp is longer than that.
39. **The noise bench's conductance steps were lost in rounding** at 0.6 V (current steps of
   1e-17 A against a quantum of about 1e-18 A). Fix: each bench copy is referred to 0 V with the
   same terminal voltages; the step agrees with an AC conductance within 0.06%.
40. **Layout.** Magic's mos_draw resets the box to 0,0: every device is its own cell, placed with
   getcell. A gate contact on one end only re-centres the device by 0.18 um: both ends drawn.
   LU.3 failed in the two-row pair and mirror: tap lines between rows. The Cs via3 pad sat 0.46 um
   from its bottom plate (capm.2b_a, capm.11): moved to 1.36 um.
41. **A second GDS written in one Magic run lost the bias resistor's marker layer** (LVS saw a
   res_generic_po). Fix: one Magic run for each GDS (make layout).
42. **Probes into the core inside sbp_channel read nothing on the extracted core.** signoff maps
   v(xcore.xota.tail) to the extracted net when sbp_core is instantiated in the deck itself, not
   when it sits inside sbp_channel. Fix: the headroom bench instantiates the channel's two halves
   (sbp_core and sbp_frontend), as the stab bench does; Vdsat comes from replicas of each device
   held at its terminal voltages, since the extracted devices are renumbered.
43. **The sizing program's ff headroom bound made it infeasible at first.** Its Vdsat was the
   textbook phiT (sqrt(1 + IC) + 3), 119 mV for the pair at 70 C, against BSIM4's 48 mV, and a bound
   taken at the least allowed IC1 hinged on that bound. Fix: BSIM4's long-channel Vdsat and the
   whole inequality as one monomial bound (sizing/README.md).

## Crossings

44. **The headroom margin missed at ss, 1.35 V, 0 C with res and cap low** (make crossings: 79 mV
   on the extracted core against the project's 100 mV). The limiting device was M5r, the Rz
   replica's current source: with low res the bias current is 35% above ss_cold's, so the replica
   stack (M6r and Rd diodes) sat higher, on slow, cold thresholds. Fix: Rd and Rz three times
   wider (6 um fingers, IC 0.16), which keeps Rz at 1/gm6 in weak inversion and lowers the stack
   top by about 40 mV: 132 mV there, phase margin 89.8 degrees (headroom and stab at ss_rc_low,
   ff_hot_lv and ff_rc_high, extracted core).

## The real-number model

The figures of notes 45 to 51 come from the model bench, whose block runs and ac run use the
extracted core in the channel, and from the model itself in Icarus.

45. **The model's f_LP from ota_ol's figures would read 14 / 36 / -9% off** (beta GBW with ota_ol's
   GBW and Cp against the ac bench, tt / ss_cold / ff_hot). Cause: ota_ol biases the OTA from an
   ideal 0.5 uA, so it misses the bias cell's spread over the corners (GBW 431 kHz against the
   drawn core's 341 kHz at ss_cold). Fix: the model bench takes its OTA figures from core_ol, the
   drawn core with its own bias, on the same extracted netlist as the channel.
46. **With core_ol's figures, beta GBW still read 9 / 7 / 13% high.** Cause: the pair's gate
   capacitance goes to a tail that follows the inputs, so part of xn's swing reaches xp, which in
   the channel floats on Cin+ (a loop-gain run with an injection at Cf-: xp / xn = 0.118, crossing
   at 3.54 kHz where |A| beta alone would put it at 4.0 kHz). Fix: core_ol also prints cpd_pf,
   the part of xn's capacitance that bridges to xp (6.8 pF, with -1.6 pF to ground: 5.2 pF in all),
   and the model carries it as a capacitor between xp and xn: -2.1 / -1.6 / -1.9%.
47. **Backward Euler read the model's f_LP 1% low at a 1 us step** (3529 Hz against 3563 Hz
   extrapolated from 0.5 and 0.25 us). Fix: the tones run at 0.5 us (0.4% low).
48. **The record ran at 1.5 V at every corner** (tb_record's default), so at ff_hot out never
   reached a rail and the recovery read 0 s. Fix: the bench passes the corner's supply to both
   testbenches and fails when the record's vref is not 0.4 vdd.
49. **The record did not recover within 7 s at ss_cold** with out clipped 0.15 V inside the rails, a
   guess. Cause: PR- recharges xn with a current exponential in the voltage across it, which the
   guess cut by e^(0.1 / 0.043). Fix: the bench measures the core's rails open loop (within 2 mV
   of each supply): 1.7 s at ss_cold.
50. **The model's flicker test failed on one 6 Hz bin** (12.3 against 7.5). Cause: a 2 s record gives
   one bin there with about 30% scatter; a 8 s record showed the spectrum within 10% from 2 Hz to
   600 Hz. Fix: the test averages bands (5 to 20 Hz and 100 to 500 Hz).
51. **The noise row gave no value at any corner** after the bench began to write its density for
   the datasheet ("no such vector inoise_spectrum"). Cause: `wrdata` ran while the integrated-noise
   plot was current, and the spectrum plot of a run with a summary interval holds one row. Fix:
   the first, spot-density run sweeps 10 points a decade from 1 Hz to 1 kHz and writes the density.

## The datasheet's runs

The psrr bench of note 52 runs the channel with the extracted core.

52. **The psrr bench's reference term gave no figure** ("indexing a scalar"). Cause: `ac lin 2 10
   100` held one point in that plot, so `hrf[1]` did not exist. Fix: the reference run sweeps 20
   points a decade from 0.5 Hz to 1 kHz and integrates both powers by trapezoids, which also
   weights the rising rejection over the band (0.157% at tt, where 10 Hz alone gave 0.011%).
53. **Two make targets started at once rebuilt the layout at the same time** (both found the GDS
   older than an edited script, and each rule empties build/layout first). Cause: the GDS rule is
   not safe to run twice at once. Fix: `make layout` once before starting parallel targets; the
   runs made during the overlap were discarded and made again.

## The fourth corner and the quieter mirror

The figures of notes 54 to 60 come from `signoff sim` runs of the row benches on the schematic
core (`--schematic`) unless a note names the extracted core; nef, noise and ac at tt, headroom at
1.35 V.

54. **The input pair 19.3 mV from triode at fs, 1.35 V, 70 C** (headroom bench, extracted core,
   the design as it was). Cause: at the kit's fs corner pfet_01v8_lvt's threshold moves by 155 mV
   towards zero while nfet_01v8's rises, so the pair's |Vgs1| is least and the mirror's Vgs3 most;
   the pair's drains sit at Vgs3 and its sources at vref + |Vgs1|. Fix, first step: M3, M4, M6
   and M6r as nfet_01v8_lvt at the same sizes (about 110 mV less Vgs at every corner): 123 mV at
   fs_hot and 227 mV at ff, 1.35 V; with the mirror twice as wide (W 440 um), 156 and 260 mV.
55. **The lvt mirror alone left the mirror at 61% of the input noise power** (NEF 5.21, mirror
   1.36 uVrms against 2.01). Cause: its flicker fell about sixfold, but its thermal part did not,
   and with the kit's tnoimod = 1 the mirror's drain noise at IC 0.75 is about 2.5 times the
   weak-inversion 2qI, so it stayed three times the pair's thermal part. Fix: source degeneration
   by res_high_po, which divides the drain noise current by (1 + gm3 R)^2 for the resistor's
   4kT/R. Attempts, all with 5 uA in the tail: W 440 um, 19 kohm: NEF 3.71 but 90 mV at fs_hot
   (the IR drop comes straight out of the pair's room); W 880 um, 19 kohm: NEF 3.67, 120 mV; W 440
   um, 9.4 kohm: NEF 4.04, 122 mV.
56. **CMRR 44 dB at fs_hot** (cmrr, 20 samples, 1.35 V, all samples within 43.5 to 44.8 dB) once
   the mirror was degenerated and M6 was not. Cause: n1 then sat at Vgs6 and nm at Vgs3 + I3 R,
   so the two pair devices had Vsd 40 mV apart, 137 mV from triode, where a weakly inverted
   device's output conductance still moves with Vsd: the common mode reached out - vref at -4 dB.
   Fix: M6 degenerated by 4 R and M6r by 8 R (the current ratios), so n1 sits at nm: 74 dB
   nominal at fs_hot. The second stage's gain falls by about 1 + gm6 R6, and the gain at fs_hot
   from 39.87 to 39.75 dB.
57. **The gain at fs_hot 39.75 dB and 137 mV of room** (pair W 2496 L 2). Fix: the pair as W 1248
   L 4, the same gate area, so |Vgs1| rises by about 50 mV (W/L 312 against 1248) and its output
   conductance falls: 185 mV at fs_hot, gain 39.83 dB, CMRR 84 dB nominal at fs_hot, NEF 3.99
   with 15 kohm of degeneration and 3.79 with 21 kohm (180 mV). The 21 kohm version was built.
58. **One ss_cold mismatch sample of settle_hold stalled ngspice** (sample 3, killed after 16
   minutes; 1 ms of circuit time not reached in 300 s alone). In the disabled core (bias off, nm
   clamped to vss) M3 sat at Vgs = Vds = 0 with its source on R3, and from the end of the supply
   ramp ngspice cut its step to 10 ps to 2 ns with s3 jumping by millivolts at every step.
   method = gear did not help; with M3's source on vss, or without the nm clamp, the same sample
   ran in 1 to 5 s. Fix: 44 um fingers instead of 22 um (the same W, L and junction areas): every
   sample at every corner runs in seconds. The L 10 mirror of note 61 stalled again in the same
   sample as 16 fingers of 22 um and ran in 13 s as 8 fingers of 44 um. Why the finger width
   matters to the solver was not found; the mismatch rows at every corner keep it watched.
59. **The bias loop took 1 uA of the 6.86 uA** (power bench, tt), 15% of the NEF's current for no
   noise. Fix: the loop runs 0.25 uA a branch (M3 and M4 one unit each, Rs 283 kohm in eight
   segments); every vbp unit still carries 0.25 uA. With the tail at 4 uA the channel draws 5.21
   uA (7.82 uW): NEF 3.79, noise 1.48 uVrms at tt and at most 2.20 uVrms at any corner (the L 20
   mirror with 21 kohm, schematic).
60. **The recovery measure passed a channel held at vref** (a record at the rail for 3 ms, then
   held at vref, read t_rec_ms = 2.5). Cause: the band of offset plus 0.5 dB of the tone around 100
   vin accepts a zero output once the band is wider than the tone. Fix: `benches/settle.py` fits
   the tone and the mean in sliding 50 ms windows and asks the fitted gain within 0.5 dB as a
   vector (amplitude and 3.4 degrees of phase) and the mean within the bound;
   `tests/cases/estep_held_at_vref.txt` (typed out by tests/test_settle.py) must fail.
61. **135 mV left on out after power-up** (ready at tt, the L 20 mirror: t_ready none, the mean
   130 mV off at 0.45 s). At the release the clamps let go of n1 and nm together, but nm carried
   the gates of M3 and M4 (2 x 14080 um2) and rose far slower than n1 (0.26 V against 0.71 V 10
   us after the release): n1 overshot, M6 pulled out to vss, and PR- conducted across the 0.55 V it then saw and
   moved xn's charge, an offset that the high-pass corner removes in minutes. Fix: the mirror at L
   10, W 352 (the same W/L and IC, a quarter of the gate area): out within 2 mV of vref 2 ms after
   the release, ready at once at every corner after a 10 us ramp. NEF 3.93 against 3.79, and the
   mirror's flicker four times higher, still a small share.

62. **LVS of sbp_ota: Mcl, Men and the resistors' vss ends reached vss only through the
   substrate** once the mirror shrank to one L 10 row. Cause: the right ring (small NMOS row and
   resistor array) had shared its bottom side with the mirror's ring, its one metal path to vss,
   and the narrower mirror ring no longer ran under it. Fix: the mirror's vss track runs on under
   the right ring and an m3 riser ties it to the small row's vss track.
63. **The mirror's noise power only 3.9 times under the first design's** (noise row, extracted
   core at tt, the L 10 mirror with 21 kohm: 1.02 uVrms for the mirror and its resistors against
   2.01). Cause: at L 10 the mirror's flicker is four times that at L 20, and 21 kohm (gms3 R 1.5)
   did not make it up. Fix: 28 kohm as res_high_po w 0.69 l 60 units (gms3 R 1.76, a 56 mV drop):
   0.914 uVrms at tt, 4.8 times less power than before (4.5 at ss_cold, 5.3 at ff_hot); the pair
   keeps 160 mV at fs_hot. The 0.69 um units match to 0.3% against 0.2% at 1.41 um; the release
   offset over the 20 samples reads -90 to +73 mV (hold_release_mismatch, every corner), where the
   drawn 21 kohm version read -62 to +42 mV. The schematic with the same seeds reads -64 to +60
   mV: the seeds fall on other devices once the drawing changes, and by hand the resistors add
   about 12 mV of sigma to some 30 mV from the pair.

## Redrawing the core, the sizing program and the recorded runs

64. **The redrawn OTA failed DRC four times and once in its own script.** The mirror fingers at a
   21.2 um pitch came within 0.27 um of the tap columns (diff/tap.3): 21.4 um. The small NMOS row's
   ring sides sat about 17 um away (LU.2, 16 markers): a tap line across the right ring. The nm
   gate strip stopped 0.05 um short of the outer finger's drain tie (met1.2): the strip runs over
   the outer stripes. The via2 onto the Cc sheet sat 0.1 um from a MIM top plate (capm.8): moved
   1.6 um. A Tcl coordinate written with spaces split `rect`'s arguments: computed first.
65. **The w 0.69 resistor array failed DRC and LVS at first** (met1.2 at the heads; s3, s4 and s6
   unmatched). Cause: the pitch taken as 0.96 um, where res_high_po_0p69's generator places its
   bodies 1.17 um apart, so the head joins landed on the wrong bodies. Fix: a 1.17 um pitch.
66. **The sizing program, brought to the degenerated mirror.** Its sweep deck stopped on the
   resistor's parasitic capacitor (models_capacitors.spice had to come before the resistors); its
   thermal-noise factor, the textbook n/2 to 2n/3, was half of what the kit's tnoimod = 1 gives
   for the nfets, so gamma is now fitted per device from ngspice's drain noise; its exp bound on
   the IR drop covered 4 phiT only, and the optimum sat on that edge (now 6 phiT, 7 terms); the
   gain row left out the rise of rds4 with degeneration (1.9 dB off the built OTA); GBW left out
   1/(Gm6 R1), about 8% once gm6 is degenerated (the rounded proposal's f_LP read 2356 Hz in
   ngspice against a met row); and M7's flicker was integrated with the nfet's exponent.
67. **The ready bench's figures after a late tone** (re-enable copy, 50 ms ramp: the tone starts
   at 60 ms, 50 ms after the release). The windowed measure failed every window with no input
   tone, so the figure waited for the tone. Fix: a window with little input tone passes on its
   mean and on the output following that tone within 0.5 dB of the full one (tests in
   tests/test_settle.py). The same runs showed a copy that failed its first post script never
   got its second: signoff runs post lines under `bash -e`, so each script's failure is now
   caught with `||` and the line still fails at its end.

## Fast restore

68. **The detector's 3:4 mirrors gave 0.93, not 4/3,** and the detector never tripped in the
   channel (-300 mV on elec+, tt: ca stopped at 1.33 V). Cause: the mirrors were W 3 nf 3 against
   W 4 nf 4, and the kit's model bins and narrows them differently (a lone op: 3.69 nA against
   3.44 nA at one Vgs). Fix: every finger its own W 1 L 8 instance, three against four.
69. **Counts on each comparator lost the race with PR-.** With 2.5 pF on ca and on cb (t_det
   0.72 ms at tt) the forward current of PR- brought xn after xp within about 1 ms, and the loop
   closed with out 0.2 V off vref and no error left to see (+300 mV on elec-, tt: mean 156 mV off
   after 0.25 s). At ff_hot the loop chattered between the rails instead, the error changed sign
   every 50 us and each side's count started again. Fix: one count cn, charged by a tail copy
   while either comparator is tripped and discharged by a third of the tail always, on 0.4 pF
   (t_det 42 to 99 us over the corners, settle_det).
70. **A DC path from det to tc stopped Newton in the channel's operating point.** The loop det,
   tc, hold, run, det has gain at DC; Newton failed and dynamic gmin stepping landed on a false
   root of the res_xhigh_po divider (vref -0.7 V or +3.8 V; tran at tt read -127 dB). A nodeset on
   det mended one deck and not the next. Fix: det's rising edge reaches Mrst through a 0.2 pF MIM,
   and Mrp ends the pulse once the hold has begun, so there is no loop at DC.
71. **The detector drew 9 nA while held.** Its references, switched off with the tail, conducted
   backwards from the count nodes (pulled to vdd while held) into the tail and the pair. Fix: the
   references sit on vdd and only the tail is switched.
72. **A NOR latch for ovl flipped to "set" during the power-up hold** in the norestore bench at
   its 0.2 ms step (one false pulse at tt). Nothing drives a latch's inputs during that hold, and
   Newton took the other state after a large step; a plain ngspice run of the same deck, without
   the ngbehavior=hsa that signoff's start-up file sets, did not show it. Fix: the restore flag is
   a dynamic node on 0.2 pF with no regeneration, set by det and cleared at the release, while en
   is low and while vdd rises.
73. **The kit's res_xhigh_po divider jumped to a false solution across a restore's release** in the
   estep bench at a 0.5 ms step (+300 mV on elec-, tt: vref 3.8 V, one divider node at -3e6 V).
   Fix: the bench holds its step at 20 us.
74. **After a restore at ff_hot the inputs were released 55 mV above vref.** A restore ties xp (56
   pF, 0.26 V off) to vref, whose divider (about 6 Mohm on 124 pF with the held nodes) needs
   0.74 ms a time constant, against a 0.9 ms hold at 1.8 V. Released above vref, both
   pseudo-resistors conducted several times more and the 20 Hz gain read -0.5 dB and 7 degrees for
   30 ms (restore_elecp at ff_hot: 26 ms). Fix: a res_high_po 2:3 divider of 1 Mohm stands beside
   vref while the hold times (1.7 to 3.7 uA during the hold only, settle_hold), and the four steps
   recover in 1 to 5.5 ms at every corner.
75. **The recovery measure passed a restore inside its window.** A 50 ms window fits the tone
   within 0.5 dB across a 2 to 4 ms hold, so t_rec read 1 ms where the release came at 1.5 to
   4 ms. Fix: the estep record carries run, and the figure is at least the time to the last
   release, with run high at the end. A drifting mean inside a window also turned into a phase
   error of the fitted tone; the fit now has its own slope term.
76. **The phase after a restore at the hot corners.** At ff_hot and fs_hot the 20 Hz tone leads by
   3 to 7 degrees for 15 to 130 ms after the release, with the amplitude within 0.5 dB. The likely
   cause, not isolated by its own run, is PR- biased into conduction by the output's mean, which
   starts at minus the tone's value at the release (up to 100 mV here). The restore rows judge the
   amplitude and the mean, and the bench prints the vector figure beside them (t_rec_vector_ms).
   With the reference boost (note 74) and the final detector (note 80) the two figures agree at
   every corner.
77. **The model's C_G came out negative** (-1.47 pF at tt). Cause: it was Cp less the bridge seen
   from xn, and xp takes 6.90 pF of current per volt of xn's swing while xn takes 4.90 pF per volt
   of xp's, mostly through M1's gate-drain capacitance to n1. Fix: core_ol splits the capacitance
   from a common-mode and a differential drive of the open-loop core (C_G 0.30 pF, C_D 5.90 pF at
   tt), and the model bench stops if either is negative.
78. **The model's recovery ran 15 to 26% off the transistors'** with the hold taken from
   settle_hold. Cause: settle_hold's hold follows a supply ramp, and the supply-rise reset still
   holds the timer back there (1.62 against 1.43 ms at tt), while the estep bench at its default
   tolerance read the restore's hold 0.5 ms long (1.92 ms). Fix: settle_restore times a restore
   from the running channel, and estep runs at trtol = 1: the two agree within the record's
   0.1 ms step at every corner.
79. **The model's 10 s record at ff_hot did not restore** (no ovl pulse, 37.3 dB over its last 2 s).
   Cause: the exponential pseudo-resistor, extrapolated past the 0.3 V of its sweep, passed
   milliamps at 1 V and brought xn after xp within microseconds, before the count could trip.
   Fix: straight beyond 0.3 V with the slope there.
80. **The 45 mV threshold missed a chattering loop.** After +300 mV on elec- at ff_hot (`make
   estep`, schematic core) the loop chattered between the rails for the whole 1 s record with no
   restore (gain -19.5 dB at the end): the input error peaked at 50 to 65 mV every 80 us, a few mV
   past the comparators' threshold, and they never tripped. Fix: each side trips where one device
   carries 2/3 of the tail (n phiT ln 2, 28 to 33 mV over the corners) and the count discharges at
   a sixth of the tail; that record now restores in 1 ms. The threshold's lowest over 10 mismatch
   samples at tt is 8 mV, four times the error of a clipped 5 mV R wave (rows norestore and
   norestore_mismatch).
81. **ngspice stalled in settle_hold at the crossing ss_rc_low** with the detector's 3:4 sizes (30
   minutes at each supply without finishing, `make crossings`). With the final sizes the same run
   takes under a minute. The cause was not found.
82. **Three runs of the first full sign-off failed in ngspice, not in the design.** The norestore
   bench's operating point with en low sent the kit's res_xhigh_po into an overflow during gmin
   stepping at ss_cold ("1.2e+249 out of range for ^"), one of its mismatch samples stopped on a
   too small time step at 1.2 s, and settle_restore's operating point with en low fell back to a
   transient one at ss_cold, which left the hold timing. Fix: norestore starts from the running
   operating point and pulses en low for 0.5 ms, with 0.1 ms steps at trtol = 1; settle_restore
   starts from a 10 us power-up and steps at 0.5 s, when the supply-rise reset has faded.
83. **The noise bench at the crossing ff_cold_lv starts from a false operating point** (`make
   crossings`, extracted core: vref 3.7 V after gmin stepping). Without the restore detector the
   same deck converges at once (vref 0.540 V); without the reference boost it converges to vref
   0.572 V. The lock's four corners converge, and the noise row holds there. The cause in the
   detector is not found; the case is listed in signoff/pending.

## Supply ramps and releases

84. **The hold was said to end t_hold after the supply stops rising, whatever the ramp.** It
   does not on a slow ramp. The reset's current is 100 Cr dV/dt, 3.6 nA for 1.8 V in 100 ms,
   too little against the timer at ff_hot, so the channel is released part-way up. The ready
   bench's release times (rel_up.txt, schematic core, `--at tramp=` 10m, 50m and 100m): a 10 ms
   ramp held at every corner and ended the hold 1.6 to 6.7 ms after the ramp, later than t_hold;
   the 50 ms ramp released ff_hot 12 ms early, and the 100 ms ramp released ff_hot 38 ms and tt
   and fs_hot 15 ms early. The ready figure judges out alone, so the 50 ms ramp at ff_hot showed
   only as a 67 ms ready time. Fix: the datasheet (Supply ramps), the README and the comment in
   sbp_settle give the ramps that hold, what a slower ramp does and that en held low avoids it.
   The circuit is unchanged.
85. **What a signal present at a release does was not stated.** The thd row's tone starts on a
   running channel, but a tone present at a power-up release is stored on the input capacitors and
   moves out's mean for as long as the high-pass corner takes (a time constant of about 35 minutes
   at ss_cold, from the hp_corner row's 7.5e-5 Hz, extracted core), which brings one peak near a
   rail. Fix: the datasheet states the thd row's condition and widens the known limit on the
   stored value from a restore to every release.
