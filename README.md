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
where signoff runs them (cmrr at tt and 1.35 V, thd at ss_cold). The table is typed out from that
run by `doc/results_table.py` (`make readme-table`); the status is signoff's. CI reruns the
same command on every landing.

<!-- results:begin -->
<!-- results:end -->

Figures of the runs that are not rows (make targets; `signoff sim`, schematic, 2026-12-25):

| Run | Figure | tt | ss_cold | ff_hot |
|---|---|---|---|---|
FIGURES_PLACEHOLDER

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
