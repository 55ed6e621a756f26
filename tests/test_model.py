"""Tests of the real-number model, model/sbp_channel.sv, run in Icarus."""
import math
import os
import subprocess
import sys

import numpy as np
import pytest
from scipy import signal

HERE = os.path.dirname(__file__)
MODEL = os.path.join(HERE, "..", "model")
sys.path.insert(0, MODEL)
import measure  # noqa: E402
import model_bench  # noqa: E402

# a typical corner's parameters (model bench at tt, rounded)
TT = {
    "C_UNIT": 0.5e-12, "N_INP": 100, "N_INN": 100, "N_FBP": 1, "N_FBN": 1,
    "A0_DB": 83.2, "GBW_HZ": 440e3, "C_D": 6.8e-12, "C_G": -1.6e-12, "HEAD_HI": 0.02, "HEAD_LO": 0.01,
    "G_PR": 1e-14, "V_KP": 0.036, "V_KN": 0.051, "C_PR": 3e-15,
    "EN_WHITE": 40e-9, "F_CORNER": 110.0, "TEMP_C": 27.0, "SEED": 1,
}


def run(tmp_path, top, params, plusargs=(), top_params=()):
    model_bench.write_parameters(params, str(tmp_path / "sbp_params.svh"))
    exe = str(tmp_path / f"{top}.vvp")
    cmd = ["iverilog", "-g2012", "-I", str(tmp_path), "-o", exe, "-s", top]
    cmd += [f"-P{top}.{k}={v}" for k, v in top_params]
    cmd += [os.path.join(MODEL, "sbp_channel.sv"), os.path.join(MODEL, f"{top}.sv")]
    subprocess.run(cmd, check=True, capture_output=True, text=True)
    done = subprocess.run(["vvp", "-n", exe] + list(plusargs), cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    return done


def tones(tmp_path, params, freqs):
    with open(tmp_path / "tone_list.txt", "w") as f:
        for fr in freqs:
            f.write(f"{fr:.6e} {max(2e-3, 2 / fr):.6e} {3 / fr:.6e} 96\n")
    run(tmp_path, "tb_tones", dict(params, NOISE=0, DT=1e-6), ["+tones=tone_list.txt", "+rec=tones.txt"])
    return measure.tone_gains(model_bench.read_rows(str(tmp_path / "tones.txt"), 4))


def test_gain_and_upper_corner_follow_the_equations(tmp_path):
    eq = model_bench.equations(TT)
    f_eq = eq["f_lp_param_hz"]
    gains = tones(tmp_path, TT, [20.0] + [f_eq / 3 * 10 ** (k / 40) for k in range(39)])
    assert 20 * math.log10(gains[20.0]) == pytest.approx(eq["gain_param_db"], abs=0.02)
    assert measure.upper_corner(gains) == pytest.approx(f_eq, rel=0.04)


def test_one_feedback_unit_too_many_costs_6_db(tmp_path):
    gains = tones(tmp_path, dict(TT, N_FBN=2), [20.0, 100.0])
    assert 20 * math.log10(gains[20.0]) == pytest.approx(model_bench.equations(dict(TT, N_FBN=2))["gain_param_db"],
                                                         abs=0.02)
    assert 20 * math.log10(gains[20.0]) < 40.0 - 5.5


def test_no_bridge_raises_the_corner(tmp_path):
    # without the pair's bridging capacitance the feedback factor is Cf/(Cin + Cf + Cp) alone
    gains = tones(tmp_path, dict(TT, C_D=0.0, C_G=5.2e-12), [20.0, 500.0, 1000.0, 2000.0, 3000.0, 4000.0,
                                                                 5000.0, 6000.0])
    assert measure.upper_corner(gains) > 1.08 * model_bench.equations(TT)["f_lp_param_hz"]


def record(tmp_path, params, dt=10e-6, **top):
    run(tmp_path, "tb_record", dict(params, DT=dt), ["+rec=rec.txt"], top_params=top.items())
    return np.array(model_bench.read_rows(str(tmp_path / "rec.txt"), 4))


def test_en_low_and_the_hold_keep_out_at_vref(tmp_path):
    rec = record(tmp_path, dict(TT, NOISE=0, T_HOLD=2e-3), T_END=0.5, T_EN=0.1, T_STEP=10.0)
    t, out, vref = rec[:, 0], rec[:, 2], rec[:, 3]
    held = t < 0.1 + 2e-3 - 1e-4
    assert np.all(out[held & (t > 1e-3)] == vref[held & (t > 1e-3)])
    assert np.max(np.abs(out[t > 0.2] - vref[t > 0.2])) > 0.05


def test_positive_step_drives_out_to_the_upper_rail_then_recovers(tmp_path):
    rec = record(tmp_path, dict(TT, NOISE=0), T_END=3.0, T_STEP=0.5)
    t, out = rec[:, 0], rec[:, 2]
    assert np.max(out[(t > 0.5) & (t < 0.6)]) == pytest.approx(1.5 - 0.02, abs=1e-9)
    assert np.min(out[(t > 0.5) & (t < 0.6)]) > 0.6
    t_rec = measure.recovery_time(list(t), list(out), 0.2, 1.3, 0.5)
    assert t_rec is not None and 0.0 < t_rec < 2.0


def density_ratio(tmp_path, params, t_end, bands):
    """Measured over expected input-referred noise power, averaged in each band."""
    dt = 20e-6
    rec = record(tmp_path, params, dt=dt, T_END=t_end, R_WAVE=0.0, T_STEP=100.0, T_SAMPLE=dt)
    t, out = rec[:, 0], rec[:, 2]
    x = out[t > 0.05]
    f, p = signal.welch(x - x.mean(), fs=1 / dt, nperseg=2 ** 13)
    eq = model_bench.equations(params)
    gain = 10 ** (eq["gain_param_db"] / 20)
    k_ota = (params["N_FBN"] * params["C_UNIT"] + params["C_PR"]) / (eq["beta"] * params["N_INN"] * params["C_UNIT"])
    ratios = []
    for lo, hi in bands:
        b = (f >= lo) & (f < hi)
        expected = (params["EN_WHITE"] * k_ota) ** 2 * (1 + params["F_CORNER"] / f[b])
        ratios.append(np.mean(p[b] / gain ** 2) / np.mean(expected))
    return ratios


def test_white_noise_density(tmp_path):
    (white,) = density_ratio(tmp_path, dict(TT, F_CORNER=0.0, NOISE=1), 1.0, [(50, 500)])
    assert white == pytest.approx(1.0, rel=0.08)


def test_flicker_corner(tmp_path):
    # 1/f power at 6 to 20 Hz is 5 to 17 times the floor with a 100 Hz corner: a corner half or
    # twice as high reads 0.5 to 0.6 or 1.7 to 1.9 here
    low, high = density_ratio(tmp_path, dict(TT, F_CORNER=100.0, NOISE=1), 2.0, [(5, 20), (100, 500)])
    assert low == pytest.approx(1.0, rel=0.3)
    assert high == pytest.approx(1.0, rel=0.15)


def test_seed_repeats_and_differs(tmp_path):
    a = record(tmp_path, dict(TT, NOISE=1, SEED=3), T_END=0.05, R_WAVE=0.0, T_STEP=100.0)
    b = record(tmp_path, dict(TT, NOISE=1, SEED=3), T_END=0.05, R_WAVE=0.0, T_STEP=100.0)
    c = record(tmp_path, dict(TT, NOISE=1, SEED=4), T_END=0.05, R_WAVE=0.0, T_STEP=100.0)
    assert np.array_equal(a, b)
    assert not np.array_equal(a[:, 2], c[:, 2])


def test_bench_outside_signoff_fails():
    env = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")}
    done = subprocess.run([sys.executable, os.path.join(MODEL, "model_bench.py")], env=env,
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert "SIGNOFF_DIR is not set" in done.stdout
