Design review of skybiopot
==========================

The failing cases that the design review and the building of the channel showed, each with its
severity, the fix (or the reason for none) and the row, bench or make target that covers it now.
The numbers are the review's findings, and the row marked - was found while building the hold.
Figures come from the ngspice runs named in the last column (``make`` targets run ``signoff sim``,
rows run ``signoff run``).

.. list-table::
   :header-rows: 1
   :widths: 4 28 8 32 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A regular pfet_01v8 input pair needs about 0.9 to 0.97 V of gate drive at 2 uA, more than the
       0.81 V between vdd and vref at 1.35 V. The tail then leaves saturation and the pair starves.
     - blocker
     - The input pair is pfet_01v8_lvt (\|Vgs\| 0.46 V at ss_cold). The sizing program holds \|Vgs1\| +
       Vsd,sat5 <= vdd - vref at ss_cold as a constraint.
     - Row headroom (every saturated device of the extracted core at 1.35 V, each corner), rows cmrr
       and thd at 1.35 V, and ``sizing/gp_size.py``.
   * - 2
     - A short mirror load (L 4 um, IC 3 to 10) gives about 9 uVrms of flicker noise alone.
     - serious
     - The mirror has L = 20 um at low IC, now nfet_01v8_lvt with source degeneration (finding 18),
       and the sizing program uses the noia and ef of each device.
     - Row noise at every corner, with the spot densities of the noise bench and its per-device file
       ``noise_contrib.txt``.
   * - 3
     - Rz stays off when its gate is taken from a plain replica of M6. An nfet_01v8 tracking stack does
       not fit at ss_cold, and a phase margin read at the first crossing misses a second crossing.
     - serious
     - Rz and its replica diode are nfet_01v8_lvt on a diode copy of M6. The stab bench reads every
       unity crossing and prints the worst margin and the gain margin.
     - Row pm at every corner (stab). ``make headroom`` prints the room from the stack to vdd.
   * - 4
     - A pseudo-resistor with gate and nwell on the same end rectifies. One polarity of a 300 mV
       electrode step blocks the channel for hours.
     - blocker
     - The element of Harrison and Charles, with the gate on ``a`` and the nwell on ``b`` (the vref or
       out side), is expansive both ways. One element is used, because two in series failed the ratio
       (doc/design_notes.md, note 8).
     - ``make prsweep`` (pr_dc at every corner, ratio_pos and ratio_neg >= 100) and ``make estep``
       (+-300 mV on each electrode at tt and ss_cold, recovery time).
   * - 5
     - After power-up or re-enable the input nodes start far from vref, and only the pseudo-resistors
       bring them back, which takes seconds.
     - serious
     - sbp_settle holds xp, xn and out at vref while en is low and for t_hold after. The core is off
       during the hold (next row).
     - ``make ready`` (t_ready_up_ms and t_ready_en_ms at every corner and over mismatch samples).
   * - -
     - While the settle switches hold xp, xn and out at vref with the OTA biased, the OTA offset has no
       feedback. It drives up to about 0.6 uA into the 0.9 Mohm of vref and moves vref, xp and xn by up
       to 0.5 V.
     - serious
     - A hold with xp to vref, xn to out and no switch from out to vref was built and failed. With the
       OTA biased and xn tied to out, the OTA is a unity follower with the 51 pF of xn behind the
       switch, and its phase margin is 2.5 degrees with a 10 kohm switch and 4 degrees at 1 Mohm
       (simulated). In the channel out swung by +-0.3 V for the whole hold. A weak switch (about 100
       Mohm to 1 Gohm) kept the loop stable but did not settle in the hold at ff_hot. The built fix is
       that sbp_settle disables the core (its output ``enc`` drives the core enable) while it holds xp,
       xn and out at vref, so no biased OTA ever sees the closed switches. The three switches open,
       then the bias starts with xp = xn = vref and the channel loop (90 degrees) takes over. The
       reference is no longer gated by en, so the held nodes cannot drift while disabled. What remains
       is that out starts at vref plus the offset times the noise gain.
     - Rows hold_release (every corner) and hold_release_mismatch (20 samples), which require out -
       vref within 100 mV 0.5 ms after the release (settle_hold), and ``make ready`` at every corner
       and over five mismatch samples at tt.
   * - 6
     - A start-up time measured against the final value of the same run passes a bias that never
       starts.
     - serious
     - The start-up bench measures to 90% of n phiT ln(8)/Rs, with Rs from the sheet resistance of the
       kit at the corner. It prints i_bias_ua and gives no figure when a case never crosses.
     - Row startup at every corner, on the extracted core. The planted fault
       ``tests/faults/startup_removed.patch`` (Mst drawn without its drain contact) must fail it.
   * - 7
     - An AC sweep from 1 mHz cannot find f_HP at ss_cold, and the default gmin of ngspice (1e-12 S)
       would set f_HP near 0.3 Hz.
     - serious
     - The ac bench sweeps from 1 uHz and prints no figure when a crossing is missing. The
       configuration sets gmin = 1e-21 S, and the ac bench reruns with gmin 100 times lower.
     - Row hp_corner at every corner, and ``f_hp_shift_pct`` from the ac bench (0.01% at tt).
   * - 8
     - A model whose f_LP is the f_LP of the channel itself compares the transistors with themselves.
     - serious
     - The model builds f_LP from block figures (GBW, A0 and Cp of the OTA in open loop), taken from
       core_ol rather than ota_ol (doc/design_notes.md, notes 45 and 46), and never reads the f_LP of
       the channel.
     - Row model_flp at every corner (the model bench, model/model_bench.py), and the planted
       fault ``cf_extra_unit_model`` (one unit too many in Cf-), which moves the model's gain and
       fails row model_gain.
   * - 9
     - Some figures had no row that could fail them (the slew need, the loop gain at 100 Hz, pseudo-
       resistor matching, junction noise, the missing well diode, and an NEF of about 8).
     - minor
     - The figures were corrected. The pseudo-resistor adds sky130_fd_pr__model__parasitic__diode_pd2nw
       for its nwell, and the noise bench adds the junction noise (4kTG of each pseudo-resistor and
       settle switch) that ngspice leaves silent.
     - Row noise at every corner, and doc/datasheet.md, noise budget and known limits.
   * - 10
     - A supply ramp slower than the hold time (10 ms, en tied to vdd, ff_hot) ended the hold at vdd =
       0.81 V. That left xp 0.35 V below vref and the gain at 36 dB after 0.5 s.
     - serious
     - A supply-rise reset in sbp_settle holds the timer at zero while vdd rises, and the timer runs on
       regular-Vt devices that cannot run below about 0.8 V. A level detector alone was not enough,
       because the held nodes lag vref by 0.4 of the rest of the ramp. The reset holds ramps up to
       10 ms at every corner. Slower ones can release early, and en held low until the supply settles
       avoids it (datasheet, Supply ramps).
     - ``make ready`` with the power-up copy after 10 us, 10 ms and 50 ms ramps and the re-enable copy,
       at every corner (schematic core). At ff_hot the 50 ms ramp still releases before its end
       (doc/design_notes.md, notes 34 and 84).
   * - 11
     - A -300 mV step on elec+ blinds the channel for seconds at tt and longer at ss_cold, because only
       the forward current of the pseudo-resistors recharges 51 pF.
     - serious
     - An overload detector that re-arms the hold is left to a later mode. Until then the recovery is
       recorded at every corner and at ff, 1.35 V, and the case is listed in signoff/pending.
     - ``make estep`` (schematic core), doc/datasheet.md, recorded runs, and ``estep_recovery`` in
       signoff/pending.
   * - 12
     - Drain leakage of the settle switches put xp and xn 64 to 84 mV below vref at every corner. At ff
       and 1.35 V the pair was 46 mV from triode, and CMRR fell to 44.9 dB in one sample.
     - serious
     - The switches sit in an isolated pwell whose body is vref, so their drains are at zero bias. The
       mirror is wider (lower Vgs3), and the sizing program holds the margin at ff and 1.35 V.
     - Row cmrr (20 samples, every corner, 1.35 V) and row headroom (>= 100 mV at every corner, 1.35
       V), whose bench prints xp_vref_mv and xn_vref_mv.
   * - 13
     - hold_release_mismatch reached 100.6 mV at ff and 1.35 V.
     - minor
     - The pair doubled in area, since it is the dominant group (0.33 mV of Vth sigma against 0.10 mV
       for the mirror). The first stage runs during the hold and both pair drains are clamped, so the
       release adds no common-mode or gate-drain kick.
     - Rows hold_release (1.35 and 1.8 V, every corner) and hold_release_mismatch (20 samples, every
       corner, 1.35 V).
   * - 14
     - At the kit's fs corner at 1.35 V and 70 C the lvt pair's \|Vgs\| is least and the nfet_01v8
       mirror's Vgs most, so the pair's drains sat 19 mV from triode (headroom bench, extracted core).
       The gain read 38.94 dB (ac) and 38.84 dB (tran), and CMRR 37.7 dB in the worst of 20 samples.
     - serious
     - fs_hot (fs, 1.35 V, 70 C, res and cap low) is a corner of the lock and of sbp_core.toml. The
       mirror, M6 and M6r are nfet_01v8_lvt (about 110 mV less Vgs) at W/L 35, and the pair is W 1248
       L 4 (50 mV more \|Vgs1\| at the same area). The sizing program holds the pair's margin at fs_hot
       and at ff, 1.35 V (doc/design_notes.md, notes 54 to 57).
     - Every locked row at fs_hot (cmrr's 20 samples too), row headroom at every corner, and ``make
       crossings`` at fs and sf, 1.35 V, 0 and 70 C.
   * - 15
     - A restore detector enabled by en and sensing n1 sees the hold's own clamp (n1 at vss through
       the hold), which is also what a high-side overload looks like, and restarts the hold for ever.
     - serious
     - The detector sbp_ovldet senses \|xp - xn\|, runs only while run (enc) is high and has its
       count reset while held, so the hold's clamp never counts. Its restart reaches the hold timer
       through an edge pulse that ends once the hold begins.
     - The ready bench with the detector fitted (``make ready``, every corner, supply ramps and en
       rising), whose record would not end if the hold restarted for ever, and the rows
       restore_elecp and restore_elecn (run high at the end of each record).
   * - 16
     - At 1.35 V a downward R wave above about 3.2 mV clips the output for about 30 ms with the loop
       open, so a detector on the output level or on n1 restores on every beat. A 100 Hz tone cannot
       show it.
     - serious
     - The detector senses the input error with a threshold of 28 to 33 mV each way over the corners
       (settle_det, sigma about 7 mV over 10 mismatch samples at tt), where a clipped 5 mV R wave
       leaves about 2 mV, with no DC path and about 10 fF on xp and on xn.
     - Rows norestore (the McSharry beat with 3 and 5 mV R waves of either polarity and 0.5 mV of 0.3
       Hz wander, 1.35 V, every corner) and norestore_mismatch (the same over 20 samples at tt); the
       datasheet's largest unclipped R wave.
   * - 17
     - The recovery measure of estep (a 250 mV band around a 2 mVpp tone) passed a channel held at
       vref, and the steps that were run left out +300 mV on elec+.
     - serious
     - ``benches/settle.py`` fits the 20 Hz tone, the mean and its slope in sliding 50 ms windows and
       asks the gain within 0.5 dB (as a vector for ready, the amplitude for the restore rows) and
       the mean within the bound (100 mV for estep, 50 mV for ready). The estep record carries run:
       the figure counts at least to the last release, and run must be high at the end. The restore
       rows run all four +-300 mV steps at every corner on the extracted core, and ``make estep`` at
       every corner and at ff, 1.35 V.
     - tests/test_settle.py (with the held record ``tests/cases/estep_held_at_vref.txt``, which must
       fail, and records whose run column is low at the end or holds a restore), rows restore_elecp
       and restore_elecn with the planted fault ``tests/faults/restart_on_flag.patch``, ``make
       estep`` and ``make ready``.
   * - 18
     - A fourfold cut of the mirror's noise power by degeneration needs gm R >= 1.5, a 69 to 79 mV
       drop against 14.5 mV of slack at ff, 1.35 V; a strong-inversion mirror raises Vgs3 by 0.2 V.
     - serious
     - The mirror bought its room first (lvt, low IC), shown on the headroom bench before any noise
       work. Then 28 kohm of res_high_po (gm3 R 1.45 at tt, 56 mV) under M3 and M4: the mirror and
       its resistors give 0.91 uVrms against 2.01 before (4.8 times less power at tt, 4.5 at
       ss_cold), the pair keeps 160 mV at fs_hot, and NEF is 3.77 (nef row, extracted core).
     - Rows headroom, noise and nef (stretch); the sizing program's headroom and noise constraints.
   * - 19
     - Four channels on one bias: en low on one channel pulls the shared vbp to vdd; a PGA with this
       pseudo-resistor adds a 0.32 Hz pole; at gain 8 the release offset clips the PGA; a restore
       pulls the shared vref.
     - serious
     - Not built yet: it belongs to the four-channel version and the PGA.
     - None yet.

Interface and budget choices
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 30 40 30

   * - Choice
     - Reason
     - Covered by
   * - sbp_vref is not gated by en and has no en port.
     - A floating reference drifted to vss while disabled and took the held nodes with it (ready showed
       -280 mV on out 0.5 s after re-enable at tt). The enable gates the bias instead. The cost is 60
       nA while disabled (power bench, tt).
     - ``make ready``
   * - sbp_core has the ports vbp and run. sbp_settle has an output enc and no input vbp.
     - The start-up bench reads the bias current at the core ports, so the same deck serves the
       extracted core. en enables the bias and the first stage, and run (from enc of sbp_settle)
       enables the second stage, so the first stage has settled when the hold ends. The settle timer
       has its own reference.
     - Row startup, rows hold_release and hold_release_mismatch, and ``make ready``.
   * - sbp_ota has an en port, the second-stage enable (clamps on n1 and nm and a switch in the source
       of M7). Switch S2 of sbp_settle ties xn to vref, not to out.
     - Without the clamp the second stage of the disabled OTA conducted and dragged the held nodes, and
       the release at ff_hot set off a relaxation oscillation through PR- (doc/design_notes.md, note
       23).
     - ``make ready`` at ff_hot
   * - The OTA runs 4 uA in the tail and 0.5 uA in the second stage, and the bias loop 0.25 uA a
       branch (7.8 uW in all at tt). The pair has W L = 4992 um2.
     - The first cut ran 5 uA in the tail and 0.5 uA a bias branch, where mirror flicker bound the
       noise. With the degenerated lvt mirror the pair dominates, and the current is split for NEF
       under power <= 8 uW (doc/design_notes.md, note 59). The release offset sets the pair area.
     - ``make sizing`` and rows noise, nef, pm, power and hold_release_mismatch.
