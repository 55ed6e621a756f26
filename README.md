# skybiopot

skybiopot is a single-channel biopotential front end (ECG, EEG) for a wearable patch, on the
open SkyWater sky130A kit at transistor level. A capacitively coupled, capacitive-feedback
amplifier gives 40 dB from the electrodes (10 kohm each, up to 300 mV of DC offset, blocked by
the 50 pF input capacitors) to a single-ended output around a reference at 0.4 vdd, which
drives the patch's SAR ADC (1 pF). It aims at <= 5 uVrms input noise from 0.5 Hz to 1 kHz,
<= 21 uW, a high-pass corner <= 0.5 Hz and a low-pass corner >= 1 kHz, from 1.35 to 1.8 V and
0 to 70 C, untrimmed. The OTA is a two-stage Miller amplifier with a pfet_01v8_lvt input pair,
sized by inversion coefficient with a geometric program (`sizing/`); MOS-bipolar
pseudo-resistors set the high-pass corner; a beta multiplier on res_high_po biases it; a poly
divider with a MIM filter makes the reference; settle switches hold the inputs at power-up and
while disabled.

This is a first cut: every block is a hand-written SPICE subcircuit and every figure below is
from schematic-level ngspice runs. The core is not drawn yet and the real-number model is not
written yet; `signoff/pending` lists everything still open.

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
 en --> sbp_settle --enc--> sbp_core   (holds xp, xn, out at vref with the core off while en is
                                        low and for t_hold after; then enables the core)
 sbp_vref --> vref = 0.4 vdd (a pin too; never gated)
```

out - vref = (Cin/Cf) (v(inp) - v(inn)) = 100 x the differential input. The cells are in
`cells/`, one block a file: `sbp_ota`, `sbp_bias`, `sbp_pseudores`, `sbp_vref`, `sbp_settle`
(the leaves), `sbp_core` (bias + OTA, the block to be drawn) and `sbp_channel` (the top, typed
out with its 202 MIM units by `cells/gen_channel.py`).

## Results

Every row of the specification (`signoff/skybiopot.limits.toml`, an equal copy of the locked
limits), from the run `signoff run signoff/skybiopot.toml` of this tree on 2026-12-25
(build/signoff/skybiopot/spec/table.md and values.csv): schematic netlists, with junction areas
and estimated wire loads, every corner; the mismatch rows (cmrr, thd) with 20 fixed-seed samples
where signoff runs them (cmrr at tt and 1.35 V, thd at ss_cold). Two rows are the project's own
(in signoff/skybiopot.toml): the second review's case 1, kept as a gate on the settle switches'
release, nominal at every corner and over 20 mismatch samples. The table is typed out from that
run by `doc/results_table.py` (`make readme-table`); the status is signoff's. CI reruns the
same command on every landing.

<!-- results:begin -->
| Row | Limit | Unit | tt | ss_cold | ff_hot | Status (signoff) |
|---|---|---|---|---|---|---|
| function_tt | >= 39.5 <= 40.5 | dB | 39.88 | - | - | met on the schematic |
| function | >= 39.5 <= 40.5 | dB | 39.88 | 39.88 | 39.95 | met on the schematic |
| gain | >= 39.5 <= 40.5 | dB | 39.88 | 39.88 | 39.88 | met on the schematic |
| hp_corner | <= 0.5 | Hz | 0.002239 | 5.701e-05 | 0.2262 | met on the schematic |
| lp_corner | >= 1000 | Hz | 3955 | 3099 | 5244 | met on the schematic |
| noise | <= 5 | uV | 2.369 | 2.356 | 2.396 | met on the schematic |
| cmrr | >= 50 | dB | 77.36 to 121.7 (20 samples, vdd=1.35) | - | - | met on the schematic |
| thd | <= 1 | % | - | 0.05257 to 0.05482 (20 samples) | - | met on the schematic |
| power | <= 21 | uW | 10.81 | - | - | met on the schematic |
| pm | >= 60 | deg | 90.23 | 90.58 | 89.95 | met on the schematic |
| startup | <= 1 | ms | 0.002466 | 0.003671 | 0.001634 | met on the schematic |
| model_flp | <= 15 | % | - | - | - | not measured |
| nef (stretch) | <= 5 |  | 7.521 | - | - | missed on the schematic (stretch) |
| hold_release (project's own) | >= -100 <= 100 | mV | 3.493 | 1.549 | 7.669 | met on the schematic |
| hold_release_mismatch (project's own) | >= -100 <= 100 | mV | -52.32 to 96.52 (20 samples) | - | - | met on the schematic |
<!-- results:end -->

Figures of runs that are not rows, or of row benches beyond their row: schematic netlists,
`signoff sim` through the make target named, on 2026-12-25. The ready run refers the output
to the electrodes' value at the release of the settle switches (benches/ready.sp); the estep
recovery is to the gain within 0.5 dB and out within 250 mV of vref (the output's linear
range); `make ready` runs with trtol = 1, since ngspice's default tolerance stepped over the us-scale
release (doc/design_notes.md, note 24).

| Run | Figure | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| ota_ol (`make blocks`) | A0 dB; GBW kHz (at 1 kHz); Cp pF | 83.4; 433; 2.38 | 83.1; 404; 2.35 | 83.9; 454; 2.44 |
| ota_ol | OTA supply current uA; slew V/ms | 5.75; 23.8 | 5.72; 21.5 | 5.78; 26.7 |
| startup (row bench) | settled bias current uA (expected n phiT ln 8 / Rs) | 0.503 (0.506) | 0.410 (0.416) | 0.659 (0.652) |
| pr_dc (`make prsweep`) | R0 Tohm; f_HP with Cf = 0.5 pF, Hz | 100.5; 0.0032 | 3666; 8.7e-5 | 0.98; 0.32 |
| pr_dc | I(0.3 V)/I(0.03 V), both polarities | 3525, 813 | 7027, 2073 | 1478, 243 |
| ac (row bench) | f_HP shift with gmin 100 times lower, % | 0.013 | -0.11 | 0.0002 |
| headroom at 1.35 V (`make headroom`) | least Vds - Vdsat, mV (device) | 140 (Rz replica source) | 111 (Rz replica source) | 51 (input pair) |
| headroom at 1.35 V | input common-mode window, V (vref 0.54 V) | 0.27 to 0.87 | 0.16 to 0.76 | 0.41 to 0.98 |
| settle_hold (`make blocks`) | t_hold ms; xp - xn step at release mV | 1.76; -0.18 | 2.75; -0.39 | 1.11; -0.13 |
| vref_op (`make blocks`) | vref / vdd; vref noise 0.5 Hz-1 kHz uVrms | 0.4000; 3.85 | 0.4000; 3.83 | 0.4000; 3.92 |
| power (row bench) | supply current uA, enabled; disabled (the reference alone), nA | 7.21; 400 | - | - |
| ready (`make ready`) | t_ready after power-up / after re-enable, ms | 0 / 0 | 0 / 0 | no figure: both copies within 21 mV at 2 ms, then drifting to 56 / 143 mV by 0.5 s |
| ready, 5 mismatch samples at tt | t_ready, ms; largest offset from the ideal output 2 ms after release | 0 in 9 of 10 copies; the tenth (sample 2, re-enable) stays 56 to 57 mV off, just outside its 55.9 mV band, for the whole 0.5 s: no figure | - | - |
| estep (`make estep`) | recovery, ms, for +0.3 / -0.3 V on elec+, +0.3 / -0.3 V on elec- | 615 / 4526 / 87 / 2.5 | 11789 / not within 30 s / 1368 / 0 | 0 / 33 / 1.5 / 2 |
| cmrr (`make cmrr-corners`) | worst of 20 mismatch samples at 1.35 V, dB | 77.4 (the row's run) | 84.3 | 44.9 (one sample under 50) |

## Where the design departs from the plan

Each is in `doc/design_review.rst` with its reason and the run that covers it:

- The reference divider is res_high_po, not res_xhigh_po, whose ngspice model makes no noise.
- The reference is never gated by en (0.4 uA while disabled), so that the held nodes cannot drift.
- sbp_settle holds xp, xn and out at vref with the core off (it drives the core's enable), and
  enables the core after t_hold: the held switches never meet a biased OTA (the second review's
  case 1), and no follower loop forms (the one the review suggested oscillated). After the
  release out sits at vref plus the OTA's offset times the noise gain (101), which the
  pseudo-resistors remove at the HP time constant: up to 57 mV in ten mismatch copies at tt,
  one of them just outside the ready band.
- sbp_core has a vbp port (the start-up bench reads the bias current there); sbp_ota has an en
  port (it holds M6's gate low while disabled).
- The OTA runs a 5 uA tail and a 0.5 uA second stage (plan: 4 and 2 uA): the geometric program's
  optimum for the plan's noise split.

## Open

`signoff/pending` lists, with a reason each: the model_flp row (the real-number model is not
written), the drawn and extracted core, the model, the three planted faults, the crossings runs,
the datasheet, the missed stretch row (nef), CMRR under 50 dB in one of 20 mismatch samples at
ff_hot and 1.35 V (an extra run beyond the row's), a slow output drift after the release at
ff_hot (ready), and one mismatch copy at tt that stays 56 mV off after the release (ready).

## Use

Two commands, from a clone, on a machine of the kind this project runs on (sky130A under
$PDK_ROOT, ngspice, and the sign-off command `signoff`):

- `make` runs the benches of every row at the typical corner (`signoff sim ... --corner tt`).
- `make test` is what CI runs: it makes a Python venv (numpy, scipy, cvxpy, matplotlib, pytest)
  if there is none, runs the project's own tests (`tests/`: the sizing program, the THD and
  settling post scripts) and then `signoff run signoff/skybiopot.toml`, the whole sign-off.

`signoff` is a tool that the project needs and does not ship: it is the project's sign-off, and
its last line is its verdict. Only `SIGNOFF PASS` is signed off. Today the verdict is
`SIGNOFF OPEN`: what fails is on the pending list, `signoff/pending`, which CI prints.

More targets: `make sizing` (the geometric program and its ngspice comparison), `make blocks`
(every block bench at every corner), `make headroom`, `make prsweep`, `make estep`,
`make ready`, `make cmrr-corners`.

## Layout of the repository

- `cells/`: the SPICE subcircuits (hand-written, but `sbp_channel.spice`, typed out by
  `cells/gen_channel.py`).
- `benches/`: plain ngspice decks, one a row (tran, ac, noise, cmrr, thd, power, stab, startup,
  nef) and the recorded runs (headroom, ready, estep); `benches/blocks/`: one bench a block;
  `benches/thd.py` and `benches/settle.py`: post scripts, with tests in `tests/`.
- `sizing/`: `gmid_fit.py` (fits n and I0 of gm/ID = 2/(n phiT (1+sqrt(1+IC))) to ngspice
  sweeps) and `gp_size.py` (the geometric program); see `sizing/README.md`.
- `signoff/`: the configuration, the locked limits' copy, the pending list.
- `doc/design_review.rst`: the review findings and what covers each; `doc/design_notes.md`: the
  failures met on the way, with cause and fix.
