"""Tests of sizing/gmid_fit.py and sizing/gp_size.py, without ngspice."""
import math
import os
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, os.path.join(ROOT, "sizing"))

import gmid_fit  # noqa: E402
import gp_size  # noqa: E402

CASES = os.path.join(HERE, "cases")


@pytest.mark.parametrize("n,temp", [(1.3, 27.0), (1.85, 0.0), (1.5, 70.0)])
def test_gmid_at_ic3_is_two_thirds_of_weak_inversion(n, temp):
    wi = 1.0 / (n * gmid_fit.phi_t(temp))          # the weak-inversion limit 1/(n phiT)
    assert abs(gmid_fit.gmid_law(0.0, n, temp) / wi - 1) < 1e-12
    assert abs(float(gmid_fit.gmid_law(3.0, n, temp)) / wi - 2.0 / 3.0) < 1e-9
    assert abs(gp_size.gmid(3.0, n, temp) / wi - 2.0 / 3.0) < 1e-9


def test_vgs_law_is_the_integral_of_gmid():
    # d Vgs / d ln ID = ID/gm: the two laws belong together
    n, vt0, t = 1.4, 0.5, 27.0
    for ic in (0.05, 1.0, 3.0, 20.0):
        h = 1e-5
        dv = (gp_size.vgs(ic * (1 + h), n, vt0, t) - gp_size.vgs(ic * (1 - h), n, vt0, t)) / (2 * h)
        assert abs(dv * gp_size.gmid(ic, n, t) - 1) < 1e-6
    assert abs(gp_size.vgs(3.0, n, vt0, t) - vt0) < 1e-12


def synthetic_sweep(path, n, i0, w=20.0, l=4.0, temp=27.0, device="nfet_01v8"):
    ic = np.geomspace(1e-3, 300, 200)
    idd = ic * i0 * w / l
    vg = gmid_fit.vgs_law(ic, n, 0.45, temp)
    gm = gmid_fit.gmid_law(ic, n, temp) * idd
    with open(path, "w") as f:
        f.write(",".join(gmid_fit.COLUMNS) + "\n")
        for k in range(len(ic)):
            f.write(f"{device},{w},{l},2,{vg[k]:.9f},0.5,{idd[k]:.9e},{gm[k]:.9e},"
                    f"{idd[k] / (10 * ic[k] ** 0.2):.9e},{3e-3 * w * l * 1e-12:.6e}\n")


@pytest.mark.parametrize("n,i0", [(1.35, 250e-9), (1.85, 70e-9)])
def test_fit_recovers_n_and_i0_from_the_equation(tmp_path, n, i0):
    p = tmp_path / "sweep_tt.csv"
    synthetic_sweep(p, n, i0)
    d = gmid_fit.load_sweep(str(p))
    (key,) = d.keys()
    f = gmid_fit.fit_device(d[key], key[1], key[2], 27.0)
    assert abs(f["n"] / n - 1) < 0.01
    assert abs(f["i0_a"] / i0 - 1) < 0.02
    assert abs(f["vt0_v"] - 0.45) < 1e-3
    assert abs(f["va_a"] - 10) < 0.1 and abs(f["va_b"] - 0.2) < 0.01


def test_fit_tells_two_devices_apart(tmp_path):
    # a factor of 2 in I0 must show: fit two sweeps that differ only in I0
    a, b = tmp_path / "a.csv", tmp_path / "b.csv"
    synthetic_sweep(a, 1.4, 200e-9)
    synthetic_sweep(b, 1.4, 400e-9)
    fa = [gmid_fit.fit_device(v, k[1], k[2], 27.0) for k, v in gmid_fit.load_sweep(str(a)).items()][0]
    fb = [gmid_fit.fit_device(v, k[1], k[2], 27.0) for k, v in gmid_fit.load_sweep(str(b)).items()][0]
    assert abs(fb["i0_a"] / fa["i0_a"] - 2) < 0.04


def test_missing_sweep_fails(tmp_path):
    with pytest.raises(gmid_fit.SweepError, match="missing"):
        gmid_fit.load_sweep(str(tmp_path / "sweep_tt.csv"))
    # and the script exits non-zero with the message
    assert gmid_fit.main(["--from-csv", str(tmp_path), "--corners", "tt",
                          "--out", str(tmp_path / "fit.toml")]) != 0
    assert not (tmp_path / "fit.toml").exists()


def test_garbled_header_fails():
    with pytest.raises(gmid_fit.SweepError, match="garbled"):
        gmid_fit.load_sweep(os.path.join(CASES, "sizing_garbled_header.csv"))


def test_garbled_value_fails():
    with pytest.raises(gmid_fit.SweepError, match="garbled at line 13"):
        gmid_fit.load_sweep(os.path.join(CASES, "sizing_garbled_values.csv"))


def test_non_transistor_sweep_fails(tmp_path):
    p = tmp_path / "flat.csv"
    with open(p, "w") as f:
        f.write(",".join(gmid_fit.COLUMNS) + "\n")
        for k in range(40):
            f.write(f"nfet_01v8,20,4,2,{0.01 * k},0.5,1e-9,2e-8,1e-10,1e-13\n")
    with pytest.raises(gmid_fit.SweepError, match="does not rise"):
        gmid_fit.load_sweep(str(p))


def test_garbled_noise_file_fails():
    with pytest.raises(gmid_fit.SweepError, match="garbled at line 6"):
        gmid_fit.load_noise(os.path.join(CASES, "sizing_garbled_noise.csv"))


def test_noise_fit_recovers_gamma_and_flicker(tmp_path):
    # white 4kT gm 1.3 IC^0.05 and flicker 1.5 times the kit's limit: a factor 2 in 4kT or in
    # kf shows
    n, i0, w, l, t = 1.36, 200e-9, 88.0, 20.0, 27.0
    p = tmp_path / "sweep_tt.csv"
    synthetic_sweep(p, n, i0, w=w, l=l, device="nfet_01v8_lvt")
    (key, d), = gmid_fit.load_sweep(str(p)).items()
    flick = {"noia": 9e41, "ef": 1.2, "toxe": 4.148e-9, "i0_a": i0}
    rows = []
    for vg in d["vgs"][::8]:
        gm = float(np.interp(vg, d["vgs"], d["gm"]))
        ic = float(np.interp(vg, d["vgs"], d["id"])) / (i0 * w / l)
        white = 4 * gmid_fit.K_B * 300.15 * gm * 1.3 * ic ** 0.05
        fl = 1.5 * gmid_fit.kf_bsim(flick, t) * gm ** 2 / (w * l * 1e-12)
        rows.append([vg] + [white + fl / f ** 1.2 for f in gmid_fit.NOISE_F])
    f = gmid_fit.fit_noise(d, np.array(rows), flick, w, l, t)
    assert abs(f["gam_a"] / 1.3 - 1) < 0.02 and abs(f["gam_b"] - 0.05) < 0.01
    assert abs(f["fl_a"] / 1.5 - 1) < 0.02 and abs(f["fl_b"]) < 0.01


def test_garbled_fit_file_fails(tmp_path):
    p = tmp_path / "gmid_fit.toml"
    p.write_text("[[fit]]\ncorner = \"tt\"\nn = \n")
    with pytest.raises(gp_size.SizingError, match="garbled"):
        gp_size.load_fits(str(p))
    with pytest.raises(gp_size.SizingError, match="missing"):
        gp_size.load_fits(str(tmp_path / "none.toml"))
    # a fit without its noise monomial, and a file without the resistors
    text = open(gp_size.FIT_FILE).read()
    p.write_text(text.replace("gam_a = ", "gam_x = ", 1))
    with pytest.raises(gp_size.SizingError, match="garbled"):
        gp_size.load_fits(str(p))
    p.write_text(text.split("[[res]]")[0])
    with pytest.raises(gp_size.SizingError, match="garbled"):
        gp_size.load_fits(str(p))


def test_committed_fit_file_names_its_generator():
    with open(gp_size.FIT_FILE) as f:
        assert "Generated by sizing/gmid_fit.py" in f.readline()


def test_committed_fit_file_has_the_mirror_and_every_corner():
    fits = gp_size.load_fits()
    for c in gp_size.CORNERS:
        f = gp_size.fit_for(fits, c, "nfet_01v8_lvt", 20.0)
        assert f["w_um"] / f["nf"] == 44.0
        assert f["noia"] == 9e41 and f["ef"] == 1.2          # the kit's bin for 44 x 20 um
        assert gp_size.fit_for(fits, c, "pfet_01v8_lvt", 4.0)["w_um"] == 39.0
        assert 22e3 < gp_size.res_ohm(fits, c, 0.69, 60.0) < 36e3


def test_mirror_noise_factor_known_answer():
    # (gam + n d)/(1 + d)^2: gam alone at d = 0, a quarter of gam + n at d = 1
    assert gp_size.mirror_noise_factor(1.4, 1.36, 0.0) == 1.4
    assert abs(gp_size.mirror_noise_factor(1.4, 1.36, 1.0) - (1.4 + 1.36) / 4) < 1e-12
    assert abs(gp_size.mirror_noise_factor(0.5, 1.0, 3.0) - 3.5 / 16) < 1e-12


@pytest.mark.parametrize("name", ["inv", "inv_sq", "d_inv_sq", "d_frac"])
def test_degeneration_tangents_bound_from_above(name):
    f = gp_size.DEGEN[name][0]
    for d0 in (0.3, 1.0, 3.0):
        assert abs(gp_size.tangent(name, d0, d0) / f(d0) - 1) < 1e-12
        for d in np.geomspace(0.01, 30, 50):
            assert gp_size.tangent(name, d0, d) >= f(d) * (1 - 1e-12)


def test_exp_bound_is_above_and_close():
    ymax = gp_size.SPEC["ir_max_phit"]
    y = np.linspace(0, ymax, 200)
    r = np.array([gp_size.exp_bound(v, ymax) for v in y]) / np.exp(y)
    assert np.all(r >= 1 - 1e-12) and r.max() < 1.07 and abs(r[-1] - 1) < 1e-9


def test_pair_margin_falls_by_n_times_the_ir_drop():
    fits = gp_size.load_fits()
    fp = gp_size.fit_for(fits, "fs_hot", "pfet_01v8_lvt", 4.0)
    fn = gp_size.fit_for(fits, "fs_hot", "nfet_01v8_lvt", 20.0)
    m0 = gp_size.pair_margin_exact(gp_size.SPEC, fp, fn, 0.1, 0.3, 0.0, 70.0)
    m1 = gp_size.pair_margin_exact(gp_size.SPEC, fp, fn, 0.1, 0.3, 0.05, 70.0)
    assert abs((m0 - m1) - fn["n"] * 0.05) < 1e-12
    assert 1.25 < fn["n"] < 1.45


def fs_rows(margin, ir_v, l1=4.0, l3=20.0, i1=2e-6):
    """The GP's fs_hot pair-margin row (lhs/rhs) at an IR drop ir_v and W3 set so that the exact
    margin equals the target; and that W3's IC."""
    import cvxpy as cp
    fits = gp_size.load_fits()
    spec = dict(gp_size.SPEC, pair_margin_v=margin)
    fp = {c: gp_size.fit_for(fits, c, "pfet_01v8_lvt", l1) for c in ("tt", "fs_hot")}
    fn = {c: gp_size.fit_for(fits, c, "nfet_01v8_lvt", l3) for c in ("tt", "fs_hot")}
    kb = gp_size.bias_factor(fits, "fs_hot")
    rr = gp_size.res_ratio(fits, "fs_hot")
    I1, W1, W3, R = (cp.Variable(pos=True) for _ in range(4))
    con, _ = gp_size.pair_margin_constraint(spec, fp, fn, "fs_hot", kb, rr, I1, W1, W3, R,
                                            l1 * 1e-6, l3 * 1e-6)
    ic1_tt = 0.09
    I1.value, W1.value = i1, i1 * l1 * 1e-6 / (fp["tt"]["i0_a"] * ic1_tt)
    R.value = ir_v / (kb * i1 * rr)
    ic1 = kb * ic1_tt * fp["tt"]["i0_a"] / fp["fs_hot"]["i0_a"]
    # the mirror IC at which the exact margin is the target
    lo, hi = 1e-4, 1e3
    for _ in range(100):
        ic3 = math.sqrt(lo * hi)
        m = gp_size.pair_margin_exact(spec, fp["fs_hot"], fn["fs_hot"], ic1, ic3, ir_v, 70.0)
        lo, hi = (ic3, hi) if m > margin else (lo, ic3)
    W3.value = kb * i1 * l3 * 1e-6 / (fn["fs_hot"]["i0_a"] * ic3)
    return con.args[0].value / con.args[1].value, ic3


@pytest.mark.parametrize("margin,ir_v", [(0.1, 0.04), (0.1, 0.08), (0.1, 0.12), (0.2, 0.0),
                                          (0.2, 0.04)])
def test_pair_margin_row_is_within_the_exact_law(margin, ir_v):
    # at the exact limit the GP's row is just violated (conservative), by at most 12.5 mV, where
    # the mirror's IC lies in the GP's range at fs_hot
    r, ic3 = fs_rows(margin, ir_v)
    fits = gp_size.load_fits()
    r3 = gp_size.bias_factor(fits, "fs_hot") * (
        gp_size.fit_for(fits, "tt", "nfet_01v8_lvt", 20.0)["i0_a"]
        / gp_size.fit_for(fits, "fs_hot", "nfet_01v8_lvt", 20.0)["i0_a"])
    assert gp_size.SPEC["ic3_min"] * r3 <= ic3 <= gp_size.SPEC["ic3_max"] * r3
    s = gp_size.fit_for(fits, "fs_hot", "nfet_01v8_lvt", 20.0)["n"] * gp_size.phi_t(70.0)
    assert r >= 1.0 and s * math.log(r) < 0.0125


def test_gp_feasible_at_the_targets():
    sol = gp_size.size(l1_choices=(4.0,), l3_choices=(10.0,))
    # the pair sets the current (noise), the second stage far less (slew); the NEF objective
    # lands under the power cap and a degeneration between 1 and 6
    assert 1.0e-6 < sol["I1"] < 3e-6
    assert sol["I6"] < sol["I1"]
    assert sol["itot"] * 1.5 <= gp_size.SPEC["p_max_uw"] * 1e-6 * 1.001
    assert 1.0 < sol["d"]["tt"] < 6.0 and 2.0 < sol["nef"] < 4.5
    fits = gp_size.load_fits()
    fp = gp_size.fit_for(fits, "tt", "pfet_01v8_lvt", 4.0)
    ic1 = sol["I1"] * 4e-6 / (fp["i0_a"] * sol["W1"])
    assert gp_size.SPEC["ic1_min"] * 0.999 <= ic1 <= gp_size.SPEC["ic1_max"] * 1.001
    # the degeneration is held by the pair's room at fs_hot: its exact margin is near the target
    m = gp_size.pair_margin_at(sol, gp_size.SPEC, fits, "fs_hot")
    assert 0.1 <= m < 0.125
    assert all(gp_size.pair_margin_at(sol, gp_size.SPEC, fits, c) > m
               for c in ("tt", "ss_cold", "ff_hot"))


def test_pair_margin_past_the_devices_is_infeasible_at_fs_hot(monkeypatch):
    # fs_hot holds the least room: a margin that tt, ss_cold and ff_hot still allow fails there
    fits = gp_size.load_fits()
    spec = dict(gp_size.SPEC, pair_margin_v=0.28)
    with pytest.raises(gp_size.InfeasibleSpec, match="'pair_margin'"):
        gp_size.size(spec, l1_choices=(4.0,), l3_choices=(10.0,))
    corners = dict(gp_size.CORNERS)
    monkeypatch.setattr(gp_size, "CORNERS", {c: corners[c] for c in ("tt", "ss_cold", "ff_hot")})
    sol = gp_size.size(spec, l1_choices=(4.0,), l3_choices=(10.0,))
    monkeypatch.setattr(gp_size, "CORNERS", corners)
    assert gp_size.pair_margin_at(sol, spec, fits, "ff_hot") >= 0.28
    assert gp_size.pair_margin_at(sol, spec, fits, "fs_hot") < 0.28


@pytest.mark.parametrize("spec,name", [
    ({"vn_max_uv": 0.3}, "noise"),
    ({"f_lp_min_tt_hz": 6000.0}, "lp_band"),
    ({"a0_min_db": 130.0}, "gain"),
    ({"offset_sigma_max_mv": 1.0}, "matching"),
    ({"p_max_uw": 3.0}, "power"),
])
def test_infeasible_spec_fails_naming_the_constraint_set(spec, name):
    with pytest.raises(gp_size.InfeasibleSpec, match=f"'{name}'"):
        gp_size.size(spec, l1_choices=(4.0,), l3_choices=(10.0,))


def test_infeasible_spec_exits_nonzero(capsys, monkeypatch):
    monkeypatch.setattr(gp_size, "L1_CHOICES", (4.0,))
    monkeypatch.setattr(gp_size, "L3_CHOICES", (20.0,))
    rc = gp_size.main(["--spec", "vn_max_uv=0.3", "--no-sim"])
    assert rc == 3
    err = capsys.readouterr().err
    assert "infeasible specification" in err and "'noise'" in err


def test_bench_figures_parser():
    text = ("gbw_hz              =  4.431772e+05\n"   # meas's own line: not a figure
            "a0_db = 83.3962\nvn_uvrms = 2.11301\nError: something\n")
    assert gp_size.parse_figures(text) == {"a0_db": 83.3962, "vn_uvrms": 2.11301}


def test_offset_formula_known_answer():
    # pair alone: 106 sqrt(2) 10.89 mV um / sqrt(4992 um2) = 23.105 mV
    assert abs(gp_size.offset_sigma(4992e-12, 4400e-12, 0.0, 106.0) / 23.1052e-3 - 1) < 1e-4
    # mirror alone: 100 sqrt(2) 0.75 5.456 mV um / sqrt(4400 um2) = 8.7242 mV, halved at d = 1
    assert abs(gp_size.offset_sigma(1.0, 4400e-12, 0.75, 100.0) / 8.72417e-3 - 1) < 1e-4
    assert abs(gp_size.offset_sigma(1.0, 4400e-12, 0.75, 100.0, d=1.0) / 4.36209e-3 - 1) < 1e-4


CELL = os.path.join(CASES, "sizing_ota.spice")       # sbp_ota as redesigned, for the parser


def test_cell_parses_with_its_degeneration():
    dev, ncc, _ = gp_size.parse_cell(CELL)
    fits = gp_size.load_fits()
    r3 = gp_size.chain_ohm(dev, fits, "tt", "xm3")
    # R6 = 4 R3 and R6r = 8 R3 as the cell's chains
    assert abs(gp_size.chain_ohm(dev, fits, "tt", "xm6") / r3 - 4) < 1e-9
    assert abs(gp_size.chain_ohm(dev, fits, "tt", "xm6r") / r3 - 8) < 1e-9
    assert 25e3 < r3 < 32e3 and dev["xm3"]["model"] == "nfet_01v8_lvt" and ncc > 0


def test_cell_without_degeneration_fails(tmp_path):
    text = open(CELL).read()
    p = tmp_path / "ota.spice"
    p.write_text("\n".join(ln for ln in text.splitlines() if not ln.startswith("XR4 ")))
    with pytest.raises(gp_size.SizingError, match="xr4"):
        gp_size.parse_cell(str(p))
