# skybiopot

skybiopot is a single-channel biopotential front end (ECG, EEG) for a wearable patch, built at
transistor level on the open SkyWater sky130A kit. A capacitively coupled amplifier with
capacitive feedback gives 40 dB from the electrodes to a single-ended output around a reference
at 0.4 vdd, which drives the patch's SAR ADC (1 pF). Each electrode comes through 10 kohm with up
to 300 mV of DC offset, which the 50 pF input capacitors block. The channel must keep its input
noise at or below 5 uVrms from 0.5 Hz to 1 kHz and its power at or below 21 uW, with the
high-pass corner at or below 0.5 Hz and the low-pass corner at or above 1 kHz, from 1.35 to 1.8 V
and 0 to 70 C, untrimmed.

The OTA is a two-stage Miller amplifier with a pfet_01v8_lvt input pair, sized by inversion
coefficient with a geometric program (`sizing/`). MOS-bipolar pseudo-resistors set the high-pass
corner, a beta multiplier on res_high_po biases the OTA, and a res_xhigh_po divider with a MIM
filter makes the reference. Settle switches hold the inputs at vref at power-up and while the
channel is disabled. The core (bias and OTA) is drawn in Magic Tcl (`layout/`), passes DRC and LVS,
and is put back into the channel after a capacitance extraction, so every row below is judged
with the extracted core and the other blocks as hand-written schematics. A real-number
SystemVerilog model of the channel (`model/`) takes its parameters from block simulations at each
corner and runs the records that are too long for ngspice. The datasheet (`doc/datasheet.md`)
gives the characteristics, the noise budget, the gain error, the curves and the known limits.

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
 sbp_vref --> vref = 0.4 vdd (a pin too, never gated)
```

out - vref = (Cin/Cf) (v(inp) - v(inn)), which is 100 times the differential input. The cells are
in `cells/`, one block a file. The leaves are `sbp_ota`, `sbp_bias`, `sbp_pseudores`, `sbp_vref`
and `sbp_settle`, `sbp_core` (bias and OTA) is the drawn block, and `sbp_channel` is the top,
typed out with its 202 MIM units by `cells/gen_channel.py`.

| Pin | Direction | Description |
|---|---|---|
| inp, inn | in | electrodes, each through the patch's 10 kohm, up to 300 mV of DC offset |
| out | out | 0.4 vdd + 100 (v(inp) - v(inn)), into the ADC's 1 pF |
| vref | out | 0.4 vdd, the ADC's reference for out, never gated |
| en | in | level, high runs the channel, low holds xp, xn and out at vref with the core off |
| vdd, vss | supply | 1.35 to 1.8 V |

## Results

The table holds every row of the specification (`signoff/skybiopot.limits.toml`, an equal copy of
the locked limits) and the project's own rows (`signoff/skybiopot.toml`) at every corner, with 20
fixed-seed samples for the mismatch rows. It comes from the run `signoff run
signoff/skybiopot.toml` of this tree on 2026-12-25 (build/signoff/skybiopot, spec/values.csv) and
is typed out by `doc/results_table.py` (`make datasheet`), which writes the datasheet's
characteristics from the same run. The netlist column comes from the run's values.csv. The status
column is signoff's own wording, which says "schematic" because the blocks around the core are
schematics. The model's rows run the model on parameters that the model bench measures on the
extracted core and the schematic blocks at the same corner.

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
| model_flp | <= 15 | % | 2.09 | 1.645 | 1.87 | model, parameters from the extracted core's block runs | met on the schematic |
| nef (stretch) | <= 5 |  | 7.056 | - | - | extracted core, other blocks schematic | missed on the schematic (stretch) |
| headroom (project's own) | >= 100 | mV | 209.7 (vdd=1.35) | 175 (vdd=1.35) | 114.1 (vdd=1.35) | extracted core, other blocks schematic | met on the schematic |
| hold_release (project's own) | >= -100 <= 100 | mV | -4.067 to -3.148 (vdd=1.35, vdd=1.8) | -3.588 to -2.413 (vdd=1.35, vdd=1.8) | -4.678 to -4.492 (vdd=1.35, vdd=1.8) | extracted core, other blocks schematic | met on the schematic |
| hold_release_mismatch (project's own) | >= -100 <= 100 | mV | -68.62 to 23.21 (20 samples, vdd=1.35) | -68.07 to 24.11 (20 samples, vdd=1.35) | -70.53 to 20.24 (20 samples, vdd=1.35) | extracted core, other blocks schematic | met on the schematic |
| model_gain (project's own) | >= 39.5 <= 40.5 | dB | 39.87 | 39.87 | 39.87 | model, parameters from the extracted core's block runs | met on the schematic |
<!-- results:end -->

The drawn core alone (`signoff run signoff/sbp_core.toml`) passes DRC, LVS and its row core_gbw.
The planted faults (`tests/faults/`) are caught, each by the run of its configuration. One unit
too many in Cf- fails the gain row (33.95 dB at ff_hot, extracted core) and the model's gain row,
because the model bench counts the units again and its gain parameter falls from 39.87 to 33.96 dB
at tt (model). The start-up device drawn without its drain contact fails the start-up row (11.99 ms
at ss_cold, extracted core), and one pair finger on the wrong gate fails LVS of the core. These
figures come from the faults' runs in the same `signoff run`.

## Use

Two commands do everything from a clone, on a machine with sky130A under $PDK_ROOT, ngspice,
Magic, netgen, KLayout, Icarus Verilog and the sign-off command `signoff`:

- `make` draws the core (`make layout`) and runs the benches of every row at the typical corner
  (`signoff sim ... --corner tt`).
- `make test` is what CI runs. It makes a Python venv (numpy, scipy, cvxpy, matplotlib, pytest)
  if there is none, runs the project's own tests (`tests/`), and then the whole sign-off, which is
  `signoff run signoff/skybiopot.toml` (the channel) and `signoff run signoff/sbp_core.toml` (the
  drawn core).

`signoff` is a tool that the project needs and does not ship. It is the project's sign-off, and
the last line of each run is its verdict. Only `SIGNOFF PASS` is signed off.

The datasheet also records the results of these targets, which CI does not run:

| Target | Runs |
|---|---|
| `make sizing` | the geometric program and its ngspice comparison |
| `make blocks` | every block bench at every corner |
| `make model` | the model bench at every corner, on its own |
| `make model-noise` | 20 s noise records of the model |
| `make model-linearity` | the model's gain and THD for 1 to 20 mVpp at 100 Hz |
| `make thd-corners` | the thd bench at tt and ff_hot, where the row does not run |
| `make psrr` | supply rejection and the reference's noise through the channel |
| `make headroom`, `make prsweep` | the rows' headroom bench and the pseudo-resistor's sweep, alone |
| `make estep`, `make ready` | electrode steps and power-up on the schematic core |
| `make crossings` | short benches at the crossings of the ranges |
| `make datasheet`, `make curves` | the README's and the datasheet's tables, and its PNGs |

Targets that run several benches take `JOBS=N` (4 by default), one ngspice thread each.

## Repository layout

| Folder | Contents |
|---|---|
| `cells/` | the SPICE subcircuits, one block a file, hand-written except `sbp_channel.spice` (`cells/gen_channel.py` types it out) |
| `layout/` | the Magic Tcl scripts of the core (`make layout` writes build/layout/*.gds) |
| `model/` | the real-number model `sbp_channel.sv`, its testbenches, the model bench (`model_bench.py`, with `measure.py`), the long noise record (`long_noise.py`) and the linearity sweep (`linearity.py`) |
| `benches/` | plain ngspice decks, one for each row (tran, ac, noise, cmrr, thd, power, stab, startup, nef, headroom) and the recorded runs (ready, estep, psrr), with the post scripts `thd.py` and `settle.py` |
| `benches/blocks/` | one bench for each block |
| `benches/crossings.toml` | the crossing corners |
| `sizing/` | `gmid_fit.py` (fits n and I0 of gm/ID = 2/(n phiT (1 + sqrt(1 + IC))) to ngspice sweeps) and `gp_size.py` (the geometric program), described in `sizing/README.md` |
| `signoff/` | the configurations (the channel of kind models, the core of kind analog), the copy of the locked limits and the pending list |
| `tests/` | the project's tests, with the planted faults in `tests/faults/` |
| `doc/` | the datasheet, the scripts that type out its tables and draw its curves, `design_review.rst` (the failing cases found in review and while building, and what covers each) and `design_notes.md` (the failures met on the way, with cause and fix) |

## Open

`signoff/pending` lists what is open, with a reason each. The stretch row nef is missed (7.06
against 5 at tt, the nef row's run on the extracted core, because of the load mirror's noise). The
recovery after a -300 mV electrode step at 0 C takes more than 30 s and needs a fast-reset mode
that is not built (doc/datasheet.md, known limits).