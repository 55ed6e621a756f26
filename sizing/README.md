# sizing: inversion-coefficient sizing of sbp_ota by geometric programming

- `gmid_fit.py` sweeps the kit's nfet_01v8, nfet_01v8_lvt and pfet_01v8_lvt at the sizes used
  (plain ngspice in a temporary folder, one thread, tt / ss_cold / ff_hot), writes the sweeps to
  `build/sizing/sweep_<corner>.csv` and fits n and I0 of
  gm/ID = 2/(n phiT (1+sqrt(1+IC))), IC = ID/(I0 W/L), then VT0 of the matching Vgs(IC) law and
  the monomials VA(IC) and Cgg(IC)/(W L). It copies each device's flicker parameters (noia, ef,
  toxe) from its bin in the kit's `models_fet.spice`. Output: `gmid_fit.toml` (generated; do not
  edit). `--from-csv [DIR]` refits existing sweeps. A missing or garbled sweep stops it (exit 2).
- `gp_size.py` writes the OTA's gain, LP-corner band (beta GBW), slew rate, phase margin of the
  channel's loop (second pole, Rz C1 pole, mirror doublet), input noise (integrated and spot
  densities, each device's own noia and ef), headroom at 1.35 V and the bounds on IC, area and
  Cp as monomial/posynomial constraints in log variables (cvxpy, `solve(gp=True)`), and
  minimises the supply current over the swept lengths. Headroom is two groups: `headroom`
  (tail and pair, and the Rz replica stack, at ss_cold), and `headroom_ff`, the pair's
  Vsd - Vdsat1 >= 100 mV at ff_hot and 1.35 V (vref + |Vgs1| - Vgs3, Vdsat as BSIM4 reports it
  with Abulk = 1), written as exp(Vgs3/(n phiT)) <= K exp((|Vgs1| - Vdsat1)/(n phiT)) with each
  side a monomial fitted from above or below. `matching` bounds the output offset after the
  release, NG sqrt(2 Avt_p^2/(W1 L1) + 2 Avt_n^2 (gm3/gm1)^2/(W3 L3)) with NG = (Cin+Cf+Cp)/Cf
  and the kit's Avt (sw_mm_vth0 in `models_global.spice`), at every corner. It rounds the optimum
  to buildable units, reads the OTA as built from `cells/sbp_ota.spice`, evaluates every GP
  constraint at those sizes (worst lhs/rhs of each group), and prints each estimate beside the
  figures of the block bench `ota_ol` (run through `signoff sim` at tt, ss_cold, ff_hot; `--out`
  sets their folder). `--no-sim` skips ngspice; `--spec NAME=VALUE` changes a target; an
  infeasible specification exits 3 and names the constraint sets that cannot be met together.
- Tests: `tests/test_sizing.py` (no ngspice).

Run from the repository root: `python sizing/gmid_fit.py && python sizing/gp_size.py`.

References (cited, not copied): M. Goswami, S. Kundu, "Semi-Empirical Optimization of CMOS
Low-noise Amplifier for Biomedical Data Acquisition", slides "All-Inversion Region MOS Model" and
"Design Formulation"; M. Hershenson, S. Boyd, T. Lee, "Optimal design of a CMOS op-amp via
geometric programming", IEEE Trans. CAD 20(1), 2001, sections III (posynomial op-amp
constraints) and IV (monomial fits).

Known limits of the model: the flicker coefficient is the weak-inversion limit of BSIM4's
unified model (about 10 to 20 % above ngspice for the mirror at IC 1, so noise estimates are
conservative); the OTA's own unity crossing and phase (f_u, pm_ol) are poorly predicted by the
small-signal model above the mirror doublet; only the channel's loop (crossing at f_LP) is sized.
The block bench's bias is ideal (2.5 uA a pair device); in the channel at ff_hot it is about
3.2 uA, which moves |Vgs1| and Vgs3 alike (the pair's Vsd by about 2 mV). The offset counts Vth
mismatch alone, and the Abulk = 1 Vdsat is about 10 mV above ngspice's for the pair.
