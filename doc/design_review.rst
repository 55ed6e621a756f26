Design review of skybiopot
==========================

The plan (architecture, sections 1 to 13) was reviewed before design work by readers who had
only the specification and the plan, and again by a second reader later. Each case below is a
failing case they showed; the table keeps its severity, the fix, and the bench, row or make
target that covers it now. Figures quoted are from schematic-level ngspice runs named in the
last column (``make`` targets run ``signoff sim``; rows are ``signoff run``).

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A regular pfet_01v8 input pair needs about 0.9 to 0.97 V of gate drive at 2 uA, more than
       the 0.81 V between vdd and vref at 1.35 V: the tail leaves saturation and the pair starves.
     - blocker
     - Input pair pfet_01v8_lvt (|Vgs| 0.46 V at ss_cold); the sizing program holds
       |Vgs1| + Vsd,sat5 <= vdd - vref at ss_cold as a constraint.
     - The project's row ``headroom`` (every saturated device of the extracted core at 1.35 V,
       each corner); rows cmrr and thd at 1.35 V; ``sizing/gp_size.py``.
   * - 2
     - A short mirror load (L 4 um, IC 3 to 10) gives about 9 uVrms of flicker noise alone.
     - serious
     - Mirror nfet_01v8 L = 20 um, IC 1.0; the sizing program uses each device's own noia and ef.
     - Row noise at every corner; the noise bench's spot densities and per-device file
       ``noise_contrib.txt``.
   * - 3
     - Rz's gate taken from a plain replica of M6 leaves Rz off; an nfet_01v8 tracking stack does
       not fit at ss_cold; a first-crossing phase margin misses a second crossing.
     - serious
     - Rz and its replica diode nfet_01v8_lvt on a diode copy of M6; stab reads every unity
       crossing and prints the worst margin and the gain margin.
     - Row pm at every corner (stab); ``make headroom`` prints the stack's room to vdd.
   * - 4
     - A pseudo-resistor with gate and nwell on the same end rectifies: one polarity of a 300 mV
       electrode step blocks the channel for hours.
     - blocker
     - Harrison and Charles's element, gate on ``a``, nwell on ``b`` (vref or out side),
       expansive both ways; one element (two failed the ratio, doc/design_notes.md).
     - ``make prsweep`` (pr_dc at every corner: ratio_pos, ratio_neg >= 100); ``make estep``
       (+-300 mV on each electrode at tt and ss_cold, recovery time).
   * - 5
     - After power-up or re-enable the input nodes start far from vref and only the
       pseudo-resistors bring them back, for seconds.
     - serious
     - sbp_settle holds xp, xn and out at vref while en is low and for t_hold after; see the second
       review's case 1 for how the hold works now.
     - ``make ready`` (t_ready_up_ms, t_ready_en_ms at every corner, and over mismatch samples).
   * - 6
     - A start-up time measured against the run's own final value passes a bias that never starts.
     - serious
     - startup measures to 90% of n phiT ln(8)/Rs from the kit's sheet resistance at the corner,
       prints i_bias_ua, and prints no figure when a case never crosses.
     - Row startup at every corner, on the extracted core. The planted fault
       ``tests/faults/startup_removed.patch`` (Mst drawn without its drain contact) must fail it.
   * - 7
     - An AC sweep from 1 mHz cannot find f_HP at ss_cold, and ngspice's default gmin (1e-12 S)
       would set f_HP near 0.3 Hz.
     - serious
     - ac sweeps from 1 uHz and a missing crossing prints no figure; gmin = 1e-21 S in the
       configuration; the ac bench reruns with gmin 100 times lower.
     - Row hp_corner at every corner; ac's ``f_hp_shift_pct`` (0.01% at tt).
   * - 8
     - A model whose f_LP is the channel's own f_LP compares the transistors with themselves.
     - serious
     - The model will build f_LP from block figures (ota_ol: GBW, A0, Cp).
     - Row model_flp: listed in signoff/pending (the model is not built yet).
   * - 9
     - Numbers without a failing row (slew need, loop gain at 100 Hz, pseudo-resistor matching,
       junction noise, the missing well diode, NEF about 8).
     - minor
     - Plan text corrected; the pseudo-resistor adds sky130_fd_pr__model__parasitic__diode_pd2nw
       for its nwell; junction noise goes into the datasheet by hand.
     - The datasheet (listed in signoff/pending).

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - While the settle switches hold xp, xn and out at vref with the OTA biased, the OTA's
       offset has no feedback and drives up to about 0.6 uA into vref's 0.9 Mohm, moving vref, xp
       and xn by up to 0.5 V.
     - serious
     - Held for the plan as written. The suggested fix (xp to vref, xn to out, no out-to-vref
       switch) was built and failed: with the OTA biased and xn tied to out, the OTA is a unity
       follower with xn's 51 pF behind the switch, and its phase margin is 2.5 degrees with a
       10 kohm switch, 4 degrees at 1 Mohm (simulated); in the channel out swung by +-0.3 V for
       the whole hold. A weak switch (~100 Mohm to 1 Gohm) kept the loop stable but did not
       settle in the hold at ff_hot. The fix built: sbp_settle disables the core (its ``enc``
       drives the core's enable) while it holds xp, xn and out at vref, so no biased OTA ever sees
       the closed switches;
       the three switches open, then the bias starts with xp = xn = vref and the channel's own
       loop (90 degrees) takes over. The reference is no longer gated by en, so the held nodes
       cannot drift while disabled. Left: out starts at vref plus the offset times the noise gain.
     - The project's rows ``hold_release`` (every corner) and ``hold_release_mismatch`` (20
       samples): out - vref 0.5 ms after the release within 100 mV (settle_hold);
       ``make ready`` at every corner and over five mismatch samples at tt.

Review of the channel as first built
------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 10
     - A supply ramp slower than the hold time (10 ms, en tied to vdd, ff_hot) ended the hold at
       vdd = 0.81 V, leaving xp 0.35 V below vref and the gain at 36 dB after 0.5 s.
     - serious
     - A supply-rise reset in sbp_settle holds the timer at zero while vdd rises, and the timer runs
       on regular-Vt devices that cannot run below about 0.8 V, so the hold ends t_hold after the
       supply stops rising. A level detector alone was not enough (the held nodes lag vref by 0.4 of
       the rest of the ramp).
     - ``make ready``: power-up copy after 10 us, 10 ms and 50 ms ramps and the re-enable copy, every
       corner (schematic core); ready in 0 to 1.5 ms. At ff_hot a 50 ms ramp still releases at
       about 1.4 V and recovers at once (doc/design_notes.md, note 34).
   * - 11
     - A -300 mV step on elec+ blinds the channel for seconds at tt and longer at ss_cold: the
       pseudo-resistors' forward current alone recharges 51 pF.
     - serious
     - A later mode (an overload detector that re-arms the hold). Until then the recovery is recorded
       at every corner and at ff, 1.35 V, and listed in signoff/pending.
     - ``make estep`` (schematic core), the README's recorded runs; signoff/pending ``estep_recovery``.
   * - 12
     - The settle switches' drain leakage put xp and xn 64 to 84 mV below vref at every corner; at ff
       and 1.35 V the pair was 46 mV from triode and CMRR fell to 44.9 dB in one sample.
     - serious
     - The switches sit in an isolated pwell whose body is vref, so their drains are at zero bias;
       the mirror is wider (lower Vgs3); the sizing program holds the ff, 1.35 V margin.
     - Row cmrr (20 samples, every corner, 1.35 V); the project's row ``headroom`` (>= 100 mV at every
       corner, 1.35 V), whose bench prints xp_vref_mv and xn_vref_mv.
   * - 13
     - hold_release_mismatch reached 100.6 mV at ff and 1.35 V.
     - minor
     - The pair (the dominant group, 0.33 mV of Vth sigma against the mirror's 0.10) doubled in area;
       the first stage runs during the hold and both pair drains are clamped, so the release adds no
       common-mode or gate-drain kick.
     - The project's rows ``hold_release`` (1.35 and 1.8 V, every corner) and
       ``hold_release_mismatch`` (20 samples, every corner, 1.35 V).

Changes to the plan met while building
--------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 30 40 30

   * - Change
     - Reason
     - Covered by
   * - sbp_vref is not gated by en; sbp_vref has no en port.
     - A floating reference drifted to vss while disabled, and the held nodes with it (ready:
       -280 mV on out 0.5 s after re-enable at tt). The specification's enable gates the bias.
       Cost: 60 nA while disabled (power bench, tt).
     - ``make ready``.
   * - sbp_core has the ports vbp and run; sbp_settle has an enc output and no vbp input.
     - The start-up bench reads the bias current at the core's ports (the same deck serves the
       extracted core). en enables the bias and first stage, run (from sbp_settle's enc) the
       second stage, so the first stage is settled when the hold ends; the settle timer has its own
       reference.
     - Row startup; rows hold_release and hold_release_mismatch; ``make ready``.
   * - sbp_ota has an en port (the second-stage enable: clamps on n1 and nm, a switch in M7's
       source); sbp_settle's S2 ties xn to vref, not to out.
     - Without the clamp the disabled OTA's second stage conducted, dragged the held nodes, and
       the release at ff_hot set off a relaxation oscillation through PR- (doc/design_notes.md).
     - ``make ready`` at ff_hot.
   * - OTA currents: tail 5 uA, second stage 0.5 uA (plan: 4 and 2 uA); pair W L 4992 um2.
     - The geometric program's optimum under the plan's noise split (mirror flicker binds) at the
       first cut; the pair's area is set by the release offset.
     - ``make sizing``; rows noise, pm, power, hold_release_mismatch.
