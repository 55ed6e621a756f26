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
     - ``make headroom`` (every saturated device of the core at 1.35 V, each corner); rows cmrr
       and thd at 1.35 V; ``sizing/gp_size.py``.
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
     - Row startup at every corner. The planted fault "start-up removed" is listed in
       signoff/pending (not written yet).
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
       samples): out - vref 0.5 ms after the release within 100 mV (settle_hold; worst 96.5 mV);
       ``make ready`` at every corner and over five mismatch samples at tt; what is still open
       stands in signoff/pending (ready_mismatch, ready_ff_hot_drift).

Changes to the plan met while building
--------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 30 40 30

   * - Change
     - Reason
     - Covered by
   * - sbp_vref's divider is res_high_po, not res_xhigh_po.
     - res_xhigh_po's body is a behavioural resistor in the kit's ngspice models: silent (0.025%
       of the noise of an equal res_high_po) and without temperature coefficient.
     - ``benches/blocks/vref_xhigh.sp``; ``vref_op`` (vn_r_pct about 100).
   * - sbp_vref is not gated by en; sbp_vref has no en port.
     - A floating reference drifted to vss while disabled, and the held nodes with it (ready:
       -280 mV on out 0.5 s after re-enable at tt). The specification's enable gates the bias.
       Cost: 0.4 uA while disabled.
     - ``make ready``.
   * - sbp_core has a vbp port; sbp_settle has an enc output and no vbp input.
     - The start-up bench reads the bias current at the core's ports (the same deck serves the
       extracted core); the settle timer runs while the bias is off, on its own reference.
     - Row startup; ``settle_hold``.
   * - sbp_ota has an en port (a clamp holds n1 at vss while disabled); sbp_settle's S2 ties xn
       to vref, not to out.
     - Without the clamp the disabled OTA's second stage conducted, dragged the held nodes, and
       the release at ff_hot set off a relaxation oscillation through PR- (doc/design_notes.md).
     - ``make ready`` at ff_hot.
   * - OTA currents: tail 5 uA, second stage 0.5 uA (plan: 4 and 2 uA).
     - The geometric program's optimum under the plan's noise split (mirror flicker binds).
     - ``make sizing``; rows noise, pm, power.
