# skybiopot

skybiopot is a single-channel biopotential front end (ECG, EEG) for a wearable patch, on the
open SkyWater sky130A kit at transistor level. A capacitively coupled, capacitive-feedback
amplifier gives 40 dB from the electrodes (10 kohm each, up to 300 mV of DC offset, blocked by
the 50 pF input capacitors) to a single-ended output around a reference at 0.4 vdd, which
drives the patch's SAR ADC (1 pF). It aims at <= 5 uVrms input noise from 0.5 Hz to 1 kHz,
<= 21 uW, a high-pass corner <= 0.5 Hz and a low-pass corner >= 1 kHz, from 1.35 to 1.8 V and
0 to 70 C, untrimmed. The OTA is a two-stage Miller amplifier with a pfet_01v8_lvt input pair,
sized by inversion coefficient with a geometric program (`sizing/`); MOS-bipolar
pseudo-resistors set the high-pass corner; a beta multiplier on res_high_po biases it; a
res_xhigh_po divider with a MIM filter makes the reference; settle switches hold the inputs at
power-up and while disabled.

The core (bias and OTA) is drawn in Magic Tcl (`layout/`), checked by DRC and LVS and put back
into the channel after a capacitance extraction: every row below is judged with the extracted
core and the other blocks as hand-written schematics. The real-number model is not written yet;
`signoff/pending` lists everything still open.

## Block diagram

```
          10k   Cin+ 100 x 0.5 pF        Cf+ 1 x 0.5 pF
 elec+ ---/\/\---||-----+--- xp ---+-------||-------- vref
 (+-300 mV DC)   inp    |          +-- PR+ (sbp_pseudores) -- vref
                        |        +-+------------+
                        |        | sbp_core     |
                        |        |  sbp_ota     +---------+------------- out --> SAR ADC (1 pF)
                        |        |  sbp_bias    |         |
          10k   Cin- 100 x 0.5 pF+-+------------+  Cf-    |
 elec- ---/\/\---||-------------- xn --+-----------||-----+
                 inn                   +-- PR- (sbp_pseudores) -- out
 en --------------------------------> sbp_core en (bias and first stage)
 en --> sbp_settle --enc (run)------> sbp_core run (second stage), after the hold
        (holds xp, xn, out at vref while en is low and for t_hold after the supply stops rising)
 sbp_vref --> vref = 0.4 vdd (a pin too; never gated)
```

out - vref = (Cin/Cf) (v(inp) - v(inn)) = 100 x the differential input. The cells are in
`cells/`, one block a file: `sbp_ota`, `sbp_bias`, `sbp_pseudores`, `sbp_vref`, `sbp_settle`
(the leaves), `sbp_core` (bias + OTA, the drawn block) and `sbp_channel` (the top, typed out
with its 202 MIM units by `cells/gen_channel.py`).

| Pin | Direction | Description |
|---|---|---|
| inp, inn | in | electrodes, each through the patch's 10 kohm, up to 300 mV of DC offset |
| out | out | 0.4 vdd + 100 (v(inp) - v(inn)), into the ADC's 1 pF |
| vref | out | 0.4 vdd, the ADC's reference for out; never gated |
| en | in | level: high runs the channel; low holds xp, xn and out at vref with the core off |
| vdd, vss | supply | 1.35 to 1.8 V |

## Results

Every row of the specification (`signoff/skybiopot.limits.toml`, an equal copy of the locked
limits) and the project's own rows (`signoff/skybiopot.toml`), from the run
`signoff run signoff/skybiopot.toml` of this tree on 2026-12-25 (build/signoff/skybiopot,
spec/table.md and values.csv). Every row ran with the extracted core (build/layout/sbp_core.gds,
capacitance only, from `make layout`) and the other blocks as schematics with junction areas and
estimated wire loads, at every corner; the mismatch rows with 20 fixed-seed samples. The table
is typed out from that run by `doc/results_table.py` (`make readme-table`); the netlist column
comes from the run's values.csv, and the status column is signoff's own wording, which says
"schematic" because the blocks around the core are schematics.

<!-- results:begin -->
| Row | Limit | Unit | tt | ss_cold | ff_hot | Netlist | Status (signoff) |
|---|---|---|---|---|---|---|---|
| function_tt | >= 39.5 <= 40.5 | dB | 39.85 | - | - | extracted core, other blocks schematic | met on the schematic |
| function | >= 39.5 <= 40.5 | dB | 39.85 | 39.86 | 39.71 | extracted core, other blocks schematic | met on the schematic |
| gain | >= 39.5 <= 40.5 | dB | 39.86 | 39.86 | 39.86 | extracted core, other blocks schematic | met on the schematic |
| hp_corner | <= 0.5 | Hz | 0.003123 | 7.71e-05 | 0.3632 | extracted core, other blocks schematic | met on the schematic |
| lp_corner | >= 1000 | Hz | 3624 | 2867 | 4691 | extracted core, other blocks schematic | met on the schematic |
| noise | <= 5 | uV | 2.288 | 2.236 | 2.828 | extracted core, other blocks schematic | met on the schematic |
| cmrr | >= 50 | dB | 85.27 to 122.4 (20 samples, vdd=1.35) | 88.34 to 103.6 (20 samples, vdd=1.35) | 62.55 to 95.74 (20 samples, vdd=1.35) | extracted core, other blocks schematic | met on the schematic |
| thd | <= 1 | % | - | 0.06751 to 0.07445 (20 samples) | - | extracted core, other blocks schematic | met on the schematic |
| power | <= 21 | uW | 10.29 | - | - | extracted core, other blocks schematic | met on the schematic |
| pm | >= 60 | deg | 89.77 | 89.97 | 89.52 | extracted core, other blocks schematic | met on the schematic |
| startup | <= 1 | ms | 0.002542 | 0.003822 | 0.001651 | extracted core | met |
| model_flp | <= 15 | % | - | - | - | - | not measured |
| nef (stretch) | <= 5 |  | 7.056 | - | - | extracted core, other blocks schematic | missed on the schematic (stretch) |
| headroom (project's own) | >= 100 | mV | 209.7 (vdd=1.35) | 175 (vdd=1.35) | 114.1 (vdd=1.35) | extracted core, other blocks schematic | met on the schematic |
| hold_release (project's own) | >= -100 <= 100 | mV | -4.067 to -3.148 (vdd=1.35, vdd=1.8) | -3.588 to -2.413 (vdd=1.35, vdd=1.8) | -4.678 to -4.492 (vdd=1.35, vdd=1.8) | extracted core, other blocks schematic | met on the schematic |
| hold_release_mismatch (project's own) | >= -100 <= 100 | mV | -68.62 to 23.21 (20 samples, vdd=1.35) | -68.07 to 24.11 (20 samples, vdd=1.35) | -70.53 to 20.24 (20 samples, vdd=1.35) | extracted core, other blocks schematic | met on the schematic |
<!-- results:end -->

The core alone (`signoff run signoff/sbp_core.toml`, extracted layout): open-loop gain-bandwidth
at 1 kHz with the channel's loads (benches/blocks/core_ol.sp) 440 / 341 / 590 kHz at tt /
ss_cold / ff_hot against its row's 111 kHz (the least that keeps f_LP >= 1 kHz), A0 83.2 / 82.7
/ 84.0 dB. The planted faults are caught: the start-up device drawn without its drain contact
fails spec:startup, and one pair finger on the wrong gate fails lvs.

## The drawn core

![sbp_core layout](doc/sbp_core_layout.png)

`layout/sbp_core.tcl` places the OTA (`layout/sbp_ota.tcl`) and the bias mirrored to its west
(`layout/sbp_bias.tcl`) and joins them on metal 2 to 4; each script draws its devices with the
kit's Magic generators and wires them by hand. The input pair is two rows of 64 two-finger units
in ABBA / BAAB order with dummies at both row ends, in its own nwell on the tail; the mirror M3/M4
is interdigitated with M6 and M6r on the same 22 um finger; the bias's M1 and M2 (1:8) are a
common centroid with Rs folded beside them; Cc is a 3 x 5 array of 25 um MIM units; p+ rings on
vss and n+ rings on each well. From `signoff run signoff/sbp_core.toml`: zero DRC errors in the
KLayout deck and in Magic, LVS matched in netgen for the core and for each block, and:

| Cell | Area um2 | Extracted wiring fF |
|---|---|---|
| sbp_core | 76,948 | 5,673 |
| sbp_ota | 57,934 | 5,401 |
| sbp_bias | 2,737 | 244 |

The PNG is drawn from the GDS by `doc/plot_layout.py` ($PYTHON_EXE, KLayout's module).

## Recorded runs

Figures of runs that are not rows, on 2026-12-25 through the make target named. The long records
(ready, estep) run on the schematic core (`--schematic`): the extracted core makes a 0.5 to 30 s
transient about ten times slower. The ready figure is the time until out stays within 50 mV of
100 vin and the tone's gain within 0.5 dB; the estep figure the recovery to the gain within
0.5 dB and out within 250 mV of vref (the output's linear range), after a step at 0.1 s.
ready, estep and the block benches ran before Rd and Rz were widened (note 44 of
doc/design_notes.md, the last change, which touched only the nulling resistor and its replica);
the rows' runs (the extracted core's headroom, noise, stab, power) are from after it.

| Run (make target) | Figure | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| ready (`make ready`), schematic core | t_ready after a 10 us / 10 ms / 50 ms supply ramp, ms (release at ms) | 0 / 0 / 1.5 (3.6 / 13.3 / 51.5) | 0 / 0 / 0 (6.9 / 16.6 / 55.5) | 0 / 0 / 0 (1.9 / 11.6 / 38.0) |
| ready | t_ready after en rises, ms | 0 | 0 | 0 |
| ready, 5 mismatch samples at tt | t_ready after a 10 us ramp; after en rises, ms | 0 to 4.5; 0 (10 of 10 copies ready) | - | - |
| estep (`make estep`), schematic core | recovery, ms, for +0.3 / -0.3 V on elec+, +0.3 / -0.3 V on elec- | 133 / 3065 / 0 / 29 | 2931 / not within 30 s / 179 / 0.5 | 3.5 / 48 / 0.5 / 9.5; at 1.35 V: 6 / 419 / 0 / 0 |
| headroom (the row's run), extracted core, 1.35 V | least Vds - Vdsat, mV; input window, V; xp - vref, mV | 210; 0.29 to 0.90; 0.02 | 175; 0.17 to 0.79; -0.10 | 114; 0.43 to 1.02; 0.00004 |
| noise (the row's run), extracted core | simulated and added junction terms (in quadrature), row; uVrms | 2.284, 0.127; 2.288 | 2.236, 0.018; 2.236 | 2.373, 1.538; 2.828 |
| stab (the row's run), extracted core | phase margin deg; gain margin dB; crossing kHz | 89.8; 41.5; 3.53 | 90.0; 42.0; 2.81 | 89.5; 41.0; 4.56 |
| power (the row's run), extracted core | supply current uA, enabled; disabled, nA | 6.86; 60 | - | - |
| ota_ol (`make blocks`), schematic OTA, ideal bias | A0 dB; GBW at 1 kHz, kHz; Cp pF; slew V/ms | 83.2; 458; 4.80; 25.7 | 83.0; 431; 4.74; 22.8 | 83.5; 475; 4.92; 29.2 |
| bias_op (`make blocks`), schematic | bias current uA (expected n phiT ln 8 / Rs) | 0.503 (0.506) | 0.410 (0.416) | 0.659 (0.652) |
| pr_dc (`make blocks`) | R0 Tohm; f_HP with Cf 0.5 pF, Hz; I(0.3 V)/I(0.03 V), both polarities | 100; 0.0032; 3525, 813 | 3666; 8.7e-5; 7027, 2073 | 0.98; 0.32; 1478, 243 |
| vref_op (`make blocks`) | vref / vdd; divider current nA (with the kit's TC by hand); settling with the held nodes, ms | 0.4001; 60; 3.3 | 0.4001; 44; 3.7 | 0.4001; 94; 2.9 |
| vref_op | the divider's 4kTR at vref by hand, uVrms; input-referred through the channel, nVrms | 9.6; 15 | 9.9; 19 | 9.2; 11 |
| settle_hold (`make blocks`) at 1.35 V | t_hold ms; xp - xn step at release mV | 2.0; 0.27 | 3.3; 0.04 | 1.3; 0.20 |
| settle_sw (`make blocks`) | switch on-resistance kohm; static current after the hold, nA | 66; 0.002 | 106; 0.0002 | 43; 0.05 |

The reference's divider noise reaches out and vref alike, so out - vref rejects it: the
res_high_po divider that the first cut used gave 5.9 / 7.4 / 4.6 nVrms of the input-referred
total in the noise run's per-generator file, 0.15 to 0.19% of its own noise at vref; ngspice
leaves res_xhigh_po silent, so that fraction of its 4kTR is the hand term above, negligible in
quadrature. At ff_hot a 50 ms supply ramp still releases at about 1.4 V and a 10 us ramp before
vref has settled; the held nodes start up to 0.17 V below vref and the switches' drains, then
forward-biased to their pwell on vref, pull them back at once at that corner (ready 0 ms).

## Crossings

`make crossings` (benches/crossings.toml: the locked corners' configuration plus six crossing
corners) on 2026-12-25: the channel's row benches on the extracted core, the block benches on the
schematic, ready on the schematic core; headroom and settle_hold run at their rows' supplies
(1.35 V; 1.35 and 1.8 V), so ff_hot_lv repeats ff_hot there and ff_cold repeats ff_cold_lv.

| Corner | gain dB | f_hp Hz | f_lp Hz | noise uV | pm deg | t_on us | tran dB | headroom mV | hold_release mV | t_ready up / en ms |
|---|---|---|---|---|---|---|---|---|---|---|
| ff_hot_lv (ff, 1.35 V, 70 C) | 39.78 | 0.36 | 4180 | 2.84 | 90.2 | 2.4 | 39.64 | 114 | -4.7 / -4.5 | - |
| ss_hot (ss, 1.8 V, 70 C) | 39.88 | 0.28 | 3059 | 2.65 | 90.1 | 2.4 | 39.75 | 176 | -3.2 / -4.1 | 0 / 0 |
| ff_cold (ff, 1.8 V, 0 C) | 39.85 | 1.0e-4 | 4537 | 2.25 | 90.1 | 1.7 | 39.85 | 141 | -3.3 / -4.2 | - |
| ff_cold_lv (ff, 1.35 V, 0 C) | 39.83 | 1.0e-4 | 4306 | 2.27 | 90.3 | 2.5 | 39.83 | 141 | -3.3 / -4.2 | - |
| ss_rc_low (ss, 1.35 V, 0 C, res and cap low) | 39.84 | 9.7e-5 | 4494 | 2.22 | 89.8 | 3.4 | 39.84 | 132 (79 before the fix) | -2.6 / -3.6 | 0 / 1.75 |
| ff_rc_high (ff, 1.8 V, 70 C, res and cap high) | 39.87 | 0.28 | 2942 | 2.70 | 89.7 | 1.8 | 39.75 | 115 | -4.5 / -4.6 | 0 / 0 |

Every block works at every crossing (ota_ol A0 77 to 84 dB, bias within 3.3% of n phiT ln 8 / Rs,
pseudo-resistor ratios >= 156, vref / vdd 0.4001, t_hold 0.9 to 2.4 ms). The project's headroom
row first missed at ss_rc_low (79 mV at M5r, the Rz replica's current source, with 35% more bias
current there); Rd and Rz are now three times wider, and headroom and stab were rerun at
ss_rc_low, ff_hot_lv and ff_rc_high on the new extracted core (132 / 114 / 115 mV; 89.8 / 90.2 /
89.7 deg); the other figures are from the run before that change, which touched Rz and Rd alone.
At the cold corners the ac bench's f_hp moves by up to 4.9% when gmin falls 100 times; f_hp is
there 1e-4 Hz and the sweep has 6% between points.

## Where the design departs from the plan

Each is in `doc/design_review.rst` with its reason and the run that covers it:

- The reference is never gated by en (0.1 uA while disabled), so that the held nodes cannot drift.
- sbp_settle holds xp, xn and out at vref while en is low and for t_hold after en rises or after
  the supply stops rising (a supply-rise reset restarts its timer). Its switches sit in an
  isolated pwell whose body is vref, so that their drains do not leak into the inputs.
- sbp_core has the ports vbp and run: en runs the bias and the first stage, run (sbp_settle's enc)
  the second stage once the hold ends, so the first stage has settled when the inputs are
  released. sbp_ota's en clamps both pair drains and opens a switch in M7's source.
- The OTA runs a 5 uA tail and a 0.5 uA second stage (plan: 4 and 2 uA), and its pair has
  4992 um2 a device, set by the offset after the release.

## Open

`signoff/pending` lists, with a reason each: the real-number model and its row model_flp, the
model's circuit fault, the datasheet, the missed stretch row (nef), and the recovery after a
-300 mV electrode step, which needs an overload detector (a later mode).

## Use

Two commands, from a clone, on a machine of the kind this project runs on (sky130A under
$PDK_ROOT, ngspice, Magic, netgen, KLayout and the sign-off command `signoff`):

- `make` draws the core (`make layout`) and runs the benches of every row at the typical corner
  (`signoff sim ... --corner tt`).
- `make test` is what CI runs: it makes a Python venv (numpy, scipy, cvxpy, matplotlib, pytest)
  if there is none, runs the project's own tests (`tests/`: the sizing program, the THD and
  settling post scripts), then `signoff run signoff/skybiopot.toml` (the channel) and
  `signoff run signoff/sbp_core.toml` (the drawn core), the whole sign-off.

`signoff` is a tool that the project needs and does not ship: it is the project's sign-off, and
the last line of each run is its verdict. Only `SIGNOFF PASS` is signed off. Today the channel's
verdict is `SIGNOFF OPEN` (the model's row is pending) and the core's `SIGNOFF PASS`.

More targets: `make sizing` (the geometric program and its ngspice comparison), `make blocks`
(every block bench at every corner), `make headroom`, `make prsweep`, `make estep`, `make ready`,
`make crossings`.

## Layout of the repository

- `cells/`: the SPICE subcircuits (hand-written, but `sbp_channel.spice`, typed out by
  `cells/gen_channel.py`).
- `layout/`: the Magic Tcl scripts of the core; `make layout` writes build/layout/*.gds.
- `benches/`: plain ngspice decks, one a row (tran, ac, noise, cmrr, thd, power, stab, startup,
  nef, headroom) and the recorded runs (ready, estep); `benches/blocks/`: one bench a block;
  `benches/crossings.toml`: the crossing corners; `benches/thd.py` and `benches/settle.py`: post
  scripts, with tests in `tests/`.
- `sizing/`: `gmid_fit.py` (fits n and I0 of gm/ID = 2/(n phiT (1+sqrt(1+IC))) to ngspice
  sweeps) and `gp_size.py` (the geometric program); see `sizing/README.md`.
- `signoff/`: the configurations (the channel, kind models; the core, kind analog), the locked
  limits' copy, the pending list. `tests/faults/`: the planted faults.
- `doc/design_review.rst`: the review findings and what covers each; `doc/design_notes.md`: the
  failures met on the way, with cause and fix.
