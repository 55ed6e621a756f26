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
sys.path.insert(0, os.path.join(HERE, "..", "benches"))
import measure  # noqa: E402
import model_bench  # noqa: E402
import settle  # noqa: E402

# a typical corner's parameters (model bench at tt, rounded)
TT = {
    "C_UNIT": 0.5e-12, "N_INP": 100, "N_INN": 100, "N_FBP": 1, "N_FBN": 1,
    "A0_DB": 83.2, "GBW_HZ": 440e3, "C_D": 5.9e-12, "C_G": 0.3e-12, "HEAD_HI": 0.02, "HEAD_LO": 0.01,
    "G_PR": 1e-14, "V_KP": 0.036, "V_KN": 0.051, "C_PR": 3e-15,
    "EN_WHITE": 40e-9, "F_CORNER": 110.0, "TEMP_C": 27.0, "SEED": 1,
    "T_HOLD": 2e-3, "V_TH_POS": 0.046, "V_TH_NEG": 0.046, "T_DET": 64e-6,
}


def run(tmp_path, top, params, plusargs=(), top_params=(), source=None):
    model_bench.write_parameters(params, str(tmp_path / "sbp_params.svh"))
    exe = str(tmp_path / f"{top}.vvp")
    cmd = ["iverilog", "-g2012", "-I", str(tmp_path), "-o", exe, "-s", top]
    cmd += [f"-P{top}.{k}={v}" for k, v in top_params]
    cmd += [os.path.join(MODEL, "sbp_channel.sv"), source or os.path.join(MODEL, f"{top}.sv")]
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
    gains = tones(tmp_path, dict(TT, C_D=0.0, C_G=6.2e-12), [20.0, 500.0, 1000.0, 2000.0, 3000.0, 4000.0,
                                                                 5000.0, 6000.0])
    assert measure.upper_corner(gains) > 1.08 * model_bench.equations(TT)["f_lp_param_hz"]


def record(tmp_path, params, dt=10e-6, **top):
    run(tmp_path, "tb_record", dict(params, DT=dt), ["+rec=rec.txt", "+ovl=ovl.txt"], top_params=top.items())
    return np.array(model_bench.read_rows(str(tmp_path / "rec.txt"), 4))


def test_en_low_and_the_hold_keep_out_at_vref(tmp_path):
    rec = record(tmp_path, dict(TT, NOISE=0, T_HOLD=2e-3), T_END=0.5, T_EN=0.1, T_STEP=10.0)
    t, out, vref = rec[:, 0], rec[:, 2], rec[:, 3]
    held = t < 0.1 + 2e-3 - 1e-4
    assert np.all(out[held & (t > 1e-3)] == vref[held & (t > 1e-3)])
    assert np.max(np.abs(out[t > 0.2] - vref[t > 0.2])) > 0.05


def test_positive_step_without_restore_drives_out_to_the_upper_rail_and_stays(tmp_path):
    # no restore (T_DET far off): only the pseudo-resistors' forward current, straight beyond the
    # sweep's 0.3 V, recharges the input, so out stays on the rail for seconds at tt
    rec = record(tmp_path, dict(TT, NOISE=0, T_DET=100.0), T_END=3.0, T_STEP=0.5)
    t, out = rec[:, 0], rec[:, 2]
    assert np.max(out[(t > 0.5) & (t < 0.6)]) == pytest.approx(1.5 - 0.02, abs=1e-9)
    assert np.min(out[(t > 0.5) & (t < 0.6)]) > 0.6
    t_rec = measure.recovery_time(list(t), list(out), 0.2, 1.3, 0.5)
    assert t_rec is None or t_rec > 0.1
    assert measure.pulses(model_bench.read_edges(str(tmp_path / "ovl.txt"))) == 0


def test_positive_step_rails_out_until_the_restore(tmp_path):
    # out sits on the rail from early in the 1 ms ramp until the trip, at vref through the hold, and
    # back in range once the ramp is over
    rec = record(tmp_path, dict(TT, NOISE=0), T_END=1.0, T_STEP=0.5, T_SAMPLE=10e-6)
    t, out, vref = rec[:, 0], rec[:, 2], rec[:, 3]
    assert np.max(out[(t > 0.5) & (t < 0.501)]) == pytest.approx(1.5 - 0.02, abs=1e-9)
    edges = model_bench.read_edges(str(tmp_path / "ovl.txt"))
    assert measure.pulses(edges) == 1
    rise = [e[0] for e in edges if e[1] == 1][0]
    fall = [e[0] for e in edges if e[1] == 0 and e[0] > rise][0]
    assert 0.5 + TT["T_DET"] < rise < 0.5 + 1e-3
    assert fall - rise == pytest.approx(TT["T_HOLD"], abs=2e-6)
    held = (t > rise + 2e-5) & (t < fall - 2e-5)
    assert np.all(out[held] == vref[held])
    assert measure.recovery_time(list(t), list(out), 0.2, 1.3, 0.5) < rise - 0.5 + 1e-5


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


# restore detector
PULSES = """// tb_pulses: sbp_channel with a differential square wave from T_ON, for the restore detector
`timescale 1ns / 1fs

module tb_pulses;
  parameter real VDD = 1.5;
  parameter real T_END = 0.01;
  parameter real T_ON = 5.0e-3;
  parameter real PERIOD = 40.0e-6;
  parameter real DUTY = 1.0;
  parameter real V_HIGH = 0.2;        // inp - inn in the first DUTY of each period
  parameter real V_LOW = 0.0;         // and in the rest
  parameter real T_EN_LOW = 1.0e9;    // en falls

  real inp, inn, out, vref, vdd, vss, t, ph, v;
  logic en, ovl;
  integer edges = 0;

  sbp_channel #(
`include "sbp_params.svh"
  ) dut (.inp(inp), .inn(inn), .en(en), .vdd(vdd), .vss(vss), .out(out), .vref(vref), .ovl(ovl));

  always @(ovl) if (edges != 0) $fdisplay(edges, "%.9e ovl %0d", $realtime * 1.0e-9, ovl);
  always @(dut.run) if (edges != 0) $fdisplay(edges, "%.9e run %0d", $realtime * 1.0e-9, dut.run);

  initial begin
    edges = $fopen("edges.txt", "w");
    vdd = VDD;
    vss = 0.0;
    en = 1'b0;
    #(dut.DT * 0.5e9);
    while ($realtime * 1.0e-9 < T_END) begin
      t = $realtime * 1.0e-9;
      ph = (t - T_ON) / PERIOD - $floor((t - T_ON) / PERIOD);
      v = t < T_ON ? 0.0 : (ph < DUTY ? V_HIGH : V_LOW);
      inp = 0.4 * VDD + v / 2.0;
      inn = 0.4 * VDD - v / 2.0;
      en = t < T_EN_LOW;
      #(dut.DT * 1.0e9);
    end
    $fclose(edges);
    $finish;
  end
endmodule
"""


def pulses(tmp_path, params, **top):
    """(time, level) edges of ovl and of run under tb_pulses. The pseudo-resistors are 10^4 times
    weaker than the channel's, so that PR- cannot bring xn after xp while out is on a rail."""
    source = tmp_path / "tb_pulses.sv"
    source.write_text(PULSES)
    run(tmp_path, "tb_pulses", dict(TT, NOISE=0, DT=1e-6, G_PR=1e-18, **params), top_params=top.items(),
        source=str(source))
    found = {"ovl": [], "run": []}
    for line in (tmp_path / "edges.txt").read_text().splitlines():
        t, name, level = line.split()
        found[name].append((float(t), int(level)))
    return found


def rises(edges):
    return [t for t, level in edges if level == 1]


def falls(edges):
    return [t for t, level in edges if level == 0]


def test_steady_error_trips_after_t_det_and_holds_for_t_hold(tmp_path):
    e = pulses(tmp_path, {"T_DET": 100e-6, "T_HOLD": 1e-3})
    (trip,) = rises(e["ovl"])
    assert trip == pytest.approx(5e-3 + 100e-6, abs=3e-6)
    assert falls(e["ovl"])[-1] == pytest.approx(trip + 1e-3, abs=2e-6)
    # run: high after the power-up hold, low from the trip to the release
    assert rises(e["run"]) == pytest.approx([1e-3, trip + 1e-3], abs=2e-6)
    assert falls(e["run"])[-1] == pytest.approx(trip, abs=2e-6)


def test_thresholds_are_per_sign(tmp_path):
    # a 0.2 V input step puts about 0.18 V between xp and xn once out is on its rail
    cases = [(0.045, 0.5, 0.2, 1), (0.045, 0.5, -0.2, 0), (0.5, 0.045, -0.2, 1), (0.5, 0.045, 0.2, 0),
             (0.25, 0.045, 0.2, 0), (0.12, 0.045, 0.2, 1)]
    for th_pos, th_neg, v, trips in cases:
        e = pulses(tmp_path, {"V_TH_POS": th_pos, "V_TH_NEG": th_neg}, V_HIGH=v)
        assert len(rises(e["ovl"])) == trips, (th_pos, th_neg, v)


def test_error_that_changes_sign_counts_on_one_count(tmp_path):
    e = pulses(tmp_path, {"T_DET": 200e-6}, V_HIGH=0.2, V_LOW=-0.2, DUTY=0.5, PERIOD=40e-6)
    assert rises(e["ovl"])[0] - 5e-3 == pytest.approx(200e-6, abs=20e-6)


def test_count_falls_at_half_its_rate(tmp_path):
    # over for a share d of each period, the count gains d - (1 - d) / 2 of it: nothing at 1/4,
    # 1/4 of the time at 1/2, so 200 us of count take 0.8 ms
    e = pulses(tmp_path, {"T_DET": 200e-6}, DUTY=0.5, PERIOD=40e-6)
    assert rises(e["ovl"])[0] - 5e-3 == pytest.approx(0.8e-3, abs=0.1e-3)
    e = pulses(tmp_path, {"T_DET": 200e-6}, DUTY=0.25, PERIOD=40e-6)
    assert rises(e["ovl"]) == []


def test_ovl_falls_with_en(tmp_path):
    e = pulses(tmp_path, {"T_DET": 100e-6, "T_HOLD": 2e-3}, T_EN_LOW=5.6e-3)
    assert rises(e["ovl"]) == pytest.approx([5.1e-3], abs=3e-6)
    assert falls(e["ovl"])[-1] == pytest.approx(5.6e-3, abs=2e-6)


def estep(tmp_path, params, **top):
    run(tmp_path, "tb_estep", dict(TT, NOISE=0, DT=1e-6, **params), ["+rec=estep.txt"], top_params=top.items())
    return settle.read_record(str(tmp_path / "estep.txt"))


def test_estep_recovers_at_the_restore_release(tmp_path):
    rows = estep(tmp_path, {}, T_SAMPLE=10e-6)
    t_rec = settle.judge(rows, 0.1, offset_mv=100)[0]
    assert t_rec == pytest.approx(TT["T_DET"] + TT["T_HOLD"], abs=20e-6)
    held = [r for r in rows if r[3] < 0.5 and r[0] > 0.05]
    assert held[0][0] == pytest.approx(0.1 + TT["T_DET"], abs=15e-6)


def test_estep_without_restore_is_not_ready(tmp_path):
    rows = estep(tmp_path, {"T_DET": 100.0})
    t_rec = settle.judge(rows, 0.1, offset_mv=100)[0]
    assert t_rec is None or t_rec > 0.05
