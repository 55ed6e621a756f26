# sizing: inversion-coefficient sizing of sbp_ota by geometric programming

- `gmid_fit.py` sweeps the kit's devices at the finger sizes of sbp_ota: pfet_01v8_lvt (the
  PMOS unit W 2 L 6, and the pair at 19.5 um fingers, L 2, 4, 6, 8) and nfet_01v8_lvt (the
  mirror, M6 and M6r at 44 um fingers, L 8, 10, 12, 16, 20; Rd and Rz at W 30 L 4). It runs plain
  ngspice in a temporary folder (one thread, `ngbehavior=hsa`) at tt, ss_cold, ff_hot and
  fs_hot; a sweep depends on process, temperature and res alone, so ff at 1.35 V and 70 C uses
  ff_hot's. Each corner gives three files in `build/sizing/`: `sweep_<corner>.csv` (gate sweep),
  `noise_<corner>.csv` (each device's drain noise current at 10 Hz, 10 kHz and 100 kHz, every
  20 mV of Vgs) and `res_<corner>.csv` (res_high_po w 0.69 at l 30 and 60, and the bias loop's
  w 0.69 l 74 segment). It fits n and I0 of gm/ID = 2/(n phiT (1+sqrt(1+IC))),
  IC = ID/(I0 W/L), then VT0 of the matching Vgs(IC) law, and monomials in IC of VA, Cgg/(W L),
  the thermal-noise factor gamma = Sid/(4kT gm) and the ratio of ngspice's flicker to the
  weak-inversion limit of the kit's model. It copies each device's noia, ef and toxe from its
  bin in the kit's `models_fet.spice` (nfet_01v8_lvt at 44 x 20 um: noia 9e41, ef 1.2).
  Output: `gmid_fit.toml` (generated; do not edit). `--from-csv [DIR]` refits existing sweeps.
  A missing or garbled sweep, noise or resistor file stops it (exit 2).
- `gp_size.py` minimises the channel's NEF^2 = Vn^2 Itot 2/(pi UT 4kT BW) at tt, Vn the OTA's
  input noise through (Cin+Cf+Cp)/Cin and Itot the tail, the second stage, the Rz replica, the
  bias loop's two branches and the reference. Its variables are I1, I6, W1, W3, Cc and R3 = R4
  (R6 = R3 I1/I6, so M6 carries the mirror's degeneration d = gms3 R3, gms = n gm). Each
  constraint set is a posynomial in log variables (cvxpy, `solve(gp=True)`), with the devices'
  laws replaced by monomials over their IC range and currents scaled at each corner as the
  beta-multiplier bias scales them (T/Rs from the resistor sweep):
  - `power`: Itot vdd <= 8 uW at tt. `bounds`: IC1, IC3, pair area, Cp, and the mirror's W L
    <= 4000 um2, whose gate load on nm must rise with n1 when the hold releases the OTA.
  - `gain`, `lp_band` (beta GBW with GBW = gm1/(Cc (1 + 1/a2 + (1 + C2/Cc)/(Gm6 R1) + ...))),
    `slew` and `phase` (second pole, Rz C1, the right-half-plane zero that the degeneration
    leaves, the mirror doublet), with gm6 and the mirror pole cut by 1 + d.
  - `noise`: integrated 0.5 Hz to 1 kHz and spot densities at 1, 10, 100, 1000 Hz, each device's
    own gamma, noia and ef. The mirror's drain noise with its resistors is
    4kT gm3 (gamma3 + n3 d)/(1 + d)^2 and its flicker falls by (1 + d)^2; R6 adds
    4kT n d/gm6 at M6's gate.
  - `headroom` at ss_cold: tail and pair, and the Rz replica stack with M6r's IR drop.
  - `pair_margin` at 1.35 V at every corner (ff_hot's devices stand for ff at 1.35 V and 70 C):
    vref + |Vgs1| - Vgs3 - n3 I3 R - Vdsat1 >= 100 mV, written as
    exp((Vgs3 - VT03)/s) exp(I3 R/phiT) <= K exp((|Vgs1| - VT01 - Vdsat1)/s), s = n3 phiT, the
    first factor a monomial of IC3 from above, the second a polynomial bound of exp on
    I3 R <= 6 phiT, the right side a monomial of IC1 from below. A source lifted by I R lifts
    the mirror's gate by n I R.
  - `matching`: the release offset NG sqrt(2 Avt_p^2/(W1 L1) + 2 Avt_n^2 (gm3/gm1)^2/((1+d)^2
    W3 L3) + R3/R4 mismatch), NG = (Cin+Cf+Cp)/Cf, the kit's sw_mm_vth0 and res_high_po
    mismatch, at every corner.

  The factors 1/(1+d), 1/(1+d)^2, d/(1+d)^2 and d/(1+d) enter as tangent monomials in d; each is
  concave in log-log, so its tangent bounds it from above. The program solves, moves the
  tangents to the optimum's d and solves again until d settles, for every pair length L1 and
  mirror length L3 swept, and keeps the least NEF.

  It rounds the optimum to buildable units and evaluates the proposal; reads the OTA as built
  from `cells/sbp_ota.spice` (mirror and M6 source chains traced through their res_high_po
  segments) and evaluates every constraint there; and prints each estimate beside ngspice on
  the schematics through `signoff sim`, at most three runs at once: `ota_ol` at tt, ss_cold,
  ff_hot, fs_hot (the bench's ideal bias), `nef` at tt, and `headroom --at vdd=1.35` at fs_hot
  and ff_hot (the channel's bias). `--out` sets the runs' folder, `--no-sim` skips ngspice,
  `--spec NAME=VALUE` changes a target; an infeasible specification exits 3 and names the
  constraint sets that cannot be met together.
- Tests: `tests/test_sizing.py` (no ngspice).

Run from the repository root: `python sizing/gmid_fit.py && python sizing/gp_size.py`.

References (cited, not copied): M. Goswami, S. Kundu, "Semi-Empirical Optimization of CMOS
Low-noise Amplifier for Biomedical Data Acquisition", slides "All-Inversion Region MOS Model" and
"Design Formulation"; M. Hershenson, S. Boyd, T. Lee, "Optimal design of a CMOS op-amp via
geometric programming", IEEE Trans. CAD 20(1), 2001, sections III (posynomial op-amp
constraints) and IV (monomial fits).

The built OTA keeps R3 = 29 kohm (gms3 R 2.1), 2 uA a pair device and the pair at L 4, where the
program's optimum takes 93 kohm, 1.3 uA and L 6 (NEF 3.09 against 3.41 estimated for the built
sizes, 3.73 on the nef bench's schematic run). The optimum runs the pair's margin at fs_hot down to
its 100 mV row (107 mV by the exact law); the built sizes leave 141 mV by the same law (162 mV on
the headroom bench), because the program's gain at fs_hot reads 3 dB high there and the extraction
and the mismatch samples take the rest. Two rows of the program read over 1 at the built sizes. The
slew row reads 1.24, 16 V/ms estimated at ss_cold with the channel's bias, which is the 16 V/ms
budget (ten times the 1.6 V/ms of 0.5 Vpp at 1 kHz) but not the program's 25% above it (ota_ol
gives 22.8 V/ms with its ideal bias, about 18 V/ms at the channel's). The matching row reads 1.10,
a release offset of 31.5 mV (1 sigma) at fs_hot against the program's 30 mV; the row
hold_release_mismatch holds (-90 to +73 mV over its 20 samples, extracted core). `make sizing`
prints both.

Known limits of the model: the OTA's own unity crossing and phase (f_u, pm_ol) are poorly
predicted above the mirror doublet; only the channel's loop (crossing at f_LP) is sized. VA is
fitted at |Vds| = 0.5 V, so the gain at fs_hot, where the pair's Vsd is least, comes out about
3 dB high. The pair-margin row is conservative by up to 12 mV (its monomials span IC3 from 0.1
to 3), and the Abulk = 1 Vdsat by another 10 to 20 mV against the headroom bench. The NEF counts
the OTA alone: the channel's pseudo-resistors and switches add about 0.5 uVrms at tt. The
offset counts Vth and resistor mismatch alone.
