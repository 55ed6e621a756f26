"""Tests of model/measure.py, the measurements of the model bench."""
import math
import os
import subprocess
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "model"))
import measure  # noqa: E402
from measure import MeasureError  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")


def unit(name, top, bottom, w="15.66"):
    return f"X{name} {top} {bottom} sky130_fd_pr__cap_mim_m3_1 w={w} l={w}"


def frontend(n_in=3, n_fb=1, extra=()):
    lines = [".subckt sbp_channel inp inn out vref en vdd vss", "XCFN9 a b other_cell", ".ends sbp_channel",
             ".subckt sbp_frontend inp inn xp xn out vref enc en vdd vss"]
    lines += [unit(f"CINP{i}", "xp", "inp") for i in range(n_in)]
    lines += [unit(f"CINN{i}", "xn", "inn") for i in range(n_in)]
    lines += [unit(f"CFP{i}", "xp", "vref") for i in range(n_fb)]
    lines += [unit(f"CFN{i}", "xn", "out") for i in range(n_fb)]
    lines += list(extra) + ["CBINP inp vss 1p", ".ends sbp_frontend"]
    return "\n".join(lines)


# figures
def test_figures_reads_the_last_value():
    text = "a1k                 =  4.398e+02\ngbw_khz = 439.9\nnoise: text = words\ngbw_khz = 440.1\n"
    found = measure.figures(text)
    assert found["gbw_khz"] == 440.1
    assert found["a1k"] == 439.8
    assert "noise" not in found


def test_need_fails_on_a_missing_figure():
    with pytest.raises(MeasureError, match="cp_pf"):
        measure.need({"a0_db": 83.0}, ["a0_db", "cp_pf"], "core_ol")


def test_need_fails_on_nan():
    with pytest.raises(MeasureError):
        measure.need({"cp_pf": float("nan")}, ["cp_pf"], "core_ol")


# capacitor arrays
def test_units_counted_per_array_in_the_frontend_only():
    counts, size = measure.capacitor_units(frontend(n_in=3, n_fb=1, extra=[unit("CFN1", "xn", "out")]))
    assert counts == {"CINP": 3, "CINN": 3, "CFP": 1, "CFN": 2}
    assert size == ("15.66", "15.66")


def test_units_garbled_line_fails():
    with pytest.raises(MeasureError, match="not a capacitor unit"):
        measure.capacitor_units(frontend(extra=["XCFN5 xn out sky130_fd_pr__cap_mim_m3_1 w=15.66"]))


def test_units_missing_array_fails():
    with pytest.raises(MeasureError, match="empty or missing"):
        measure.capacitor_units(frontend(n_fb=0))


def test_units_of_two_sizes_fail():
    with pytest.raises(MeasureError, match="more than one size"):
        measure.capacitor_units(frontend(extra=[unit("CFN1", "xn", "out", w="16")]))


# pseudo-resistor
@pytest.mark.parametrize("vk", [0.026, 0.04, 0.08])
def test_exponential_slope_known_answer(vk):
    g0, v = 1e-14, 0.3
    i = g0 * vk * math.expm1(v / vk)
    assert measure.exponential_slope(g0, v, i) == pytest.approx(vk, rel=1e-6)


def test_exponential_slope_a_factor_two_in_current_moves_it():
    g0, v, vk = 1e-14, 0.3, 0.04
    i = g0 * vk * math.expm1(v / vk)
    assert measure.exponential_slope(g0, v, 2 * i) < 0.95 * vk


def test_exponential_slope_below_the_linear_current_fails():
    with pytest.raises(MeasureError):
        measure.exponential_slope(1e-14, 0.3, 0.5e-14 * 0.3)


# noise
def spots(e_w, f_c, freqs):
    return [e_w * math.sqrt(1 + f_c / f) for f in freqs]


def test_noise_fit_known_answer():
    freqs = [1.0, 10.0, 100.0, 1000.0]
    e_w, f_c = measure.noise_fit(freqs, spots(40e-9, 110.0, freqs))
    assert e_w == pytest.approx(40e-9, rel=1e-6)
    assert f_c == pytest.approx(110.0, rel=1e-6)


def test_noise_fit_in_either_order():
    freqs = [1000.0, 100.0, 10.0, 1.0]
    e_w, f_c = measure.noise_fit(freqs, spots(20e-9, 50.0, freqs))
    assert e_w == pytest.approx(20e-9, rel=1e-6)
    assert f_c == pytest.approx(50.0, rel=1e-6)


def test_noise_fit_garbled_input_fails():
    with pytest.raises(MeasureError):
        measure.noise_fit([1.0, 10.0], [40e-9, -1.0])
    with pytest.raises(MeasureError):
        measure.noise_fit([1.0], [40e-9])


# tones
def sampled(f, amplitude, phase, n=96, periods=3.0, offset=0.0, drift=0.0, t0=0.123):
    t = [t0 + k * periods / f / n for k in range(n)]
    x = [amplitude * math.sin(2 * math.pi * f * s + phase) + offset + drift * (s - t0) for s in t]
    return t, x


def test_tone_known_amplitude_beside_offset_and_drift():
    t, x = sampled(1000.0, 2.5, 0.7, offset=0.6, drift=3.0)
    assert abs(measure.tone(t, x, 1000.0)) == pytest.approx(2.5, rel=1e-6)


def test_tone_sign():
    t, x = sampled(50.0, 1.0, 0.0)
    _, y = sampled(50.0, -1.0, 0.0)
    assert measure.tone(t, x, 50.0).real == pytest.approx(1.0, rel=1e-6)
    assert measure.tone(t, y, 50.0).real == pytest.approx(-1.0, rel=1e-6)


def test_tone_short_record_fails():
    t, x = sampled(50.0, 1.0, 0.0, periods=0.5)
    with pytest.raises(MeasureError):
        measure.tone(t, x, 50.0)


def first_order(fc, gain, freqs):
    rows = []
    for f in freqs:
        h = gain / complex(1, f / fc)
        t, vin = sampled(f, 1e-3, 0.0)
        _, out = sampled(f, 1e-3 * abs(h), math.atan2(h.imag, h.real))
        rows += [(f, a, b, c) for a, b, c in zip(t, vin, out)]
    return rows


def test_upper_corner_of_a_first_order_response():
    freqs = [20.0] + [300 * 10 ** (k / 40) for k in range(60)]
    gains = measure.tone_gains(first_order(3500.0, 100.0, freqs))
    assert gains[20.0] == pytest.approx(100.0 / abs(complex(1, 20 / 3500)), rel=1e-6)
    assert measure.upper_corner(gains) == pytest.approx(3500.0, rel=0.005)


def test_upper_corner_takes_the_peak_in_either_order():
    # a peak of 2 at 1 kHz: the corner is 3 dB below it, not below the first tone
    freqs = [100.0, 1000.0, 2000.0, 4000.0, 8000.0]
    values = [1.0, 2.0, 1.6, 1.2, 0.5]
    forward = dict(zip(freqs, values))
    backward = dict(zip(reversed(freqs), reversed(values)))
    f1 = measure.upper_corner(forward)
    assert f1 == measure.upper_corner(backward)
    assert 2000.0 < f1 < 4000.0


def test_upper_corner_of_a_flat_response_fails():
    with pytest.raises(MeasureError):
        measure.upper_corner({100.0: 1.0, 1000.0: 1.0, 10000.0: 0.9})


# record
def test_recovery_time_known_answer():
    t = [k * 0.01 for k in range(1001)]
    out = [1.45 if 3.0 <= s < 3.4 else 0.6 for s in t]
    assert measure.recovery_time(t, out, 0.2, 1.3, 3.0) == pytest.approx(0.39, abs=1e-9)


def test_recovery_time_low_rail_counts_too():
    t = [k * 0.01 for k in range(1001)]
    out = [0.15 if 3.0 <= s < 5.0 else 0.6 for s in t]
    assert measure.recovery_time(t, out, 0.2, 1.3, 3.0) == pytest.approx(1.99, abs=1e-9)


def test_recovery_time_none_when_never_back():
    t = [k * 0.01 for k in range(1001)]
    out = [1.45 if s >= 3.0 else 0.6 for s in t]
    assert measure.recovery_time(t, out, 0.2, 1.3, 3.0) is None


def test_recovery_time_bad_inputs_fail():
    with pytest.raises(MeasureError):
        measure.recovery_time([0.0, 1.0], [0.6, 0.6], 1.3, 0.2, 0.5)
    with pytest.raises(MeasureError):
        measure.recovery_time([0.0, 1.0], [0.6, 0.6], 0.2, 1.3, 2.0)
    with pytest.raises(MeasureError):
        measure.recovery_time([], [], 0.2, 1.3, 0.0)


def test_gain_fit_known_answer_and_sign():
    t = [k * 1e-3 for k in range(2000)]
    vin = [1e-3 * math.sin(2 * math.pi * 1.3 * s) for s in t]
    out = [0.6 + 100 * v + 0.01 * s for v, s in zip(vin, t)]
    inverted = [0.6 - 100 * v for v in vin]
    assert measure.gain_fit(t, vin, out, 0.0, 2.0) == pytest.approx(100.0, rel=1e-6)
    assert measure.gain_fit(t, vin, inverted, 0.0, 2.0) == pytest.approx(-100.0, rel=1e-6)


def test_gain_fit_empty_window_fails():
    t = [k * 1e-3 for k in range(100)]
    with pytest.raises(MeasureError):
        measure.gain_fit(t, t, t, 5.0, 6.0)


def test_garbled_record_fails():
    sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "model"))
    import model_bench
    with pytest.raises(MeasureError, match="unreadable"):
        model_bench.read_rows(os.path.join(CASES, "model_record_garbled.txt"), 4)


def test_thd_known_answer():
    n, periods = 96, 3
    x = [0.6 + 0.25 * math.sin(2 * math.pi * periods * j / n) + 0.0025 * math.sin(6 * math.pi * periods * j / n)
         for j in range(n)]
    assert measure.thd(x, periods) == pytest.approx(0.01, rel=1e-6)
    # a second and a third harmonic add in power, whatever their order
    y = [math.sin(2 * math.pi * periods * j / n) + 0.02 * math.cos(4 * math.pi * periods * j / n)
         + 0.01 * math.sin(6 * math.pi * periods * j / n) for j in range(n)]
    assert measure.thd(y, periods) == pytest.approx(math.sqrt(5) * 0.01, rel=1e-6)


def test_thd_whole_periods_and_enough_samples_needed():
    with pytest.raises(MeasureError):
        measure.thd([math.sin(2 * math.pi * 3 * j / 95) for j in range(95)], 3)
    with pytest.raises(MeasureError):
        measure.thd([math.sin(2 * math.pi * 3 * j / 30) for j in range(30)], 3)
    with pytest.raises(MeasureError):
        measure.thd([0.5] * 96, 3)
    with pytest.raises(MeasureError):
        measure.thd([float("nan")] + [0.0] * 95, 3)


def test_largest_within_stops_at_the_first_miss_in_either_order():
    values = {1: 0.001, 2: 0.005, 3: 0.015, 4: 0.008}
    assert measure.largest_within(values, 0.01) == 2
    assert measure.largest_within(dict(reversed(list(values.items()))), 0.01) == 2
    assert measure.largest_within({1: 0.02, 2: 0.001}, 0.01) is None
    assert measure.largest_within({1: 0.001, 2: float("nan")}, 0.01) == 1
    with pytest.raises(MeasureError):
        measure.largest_within({}, 0.01)


def test_parameters_read_back_as_written(tmp_path):
    sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "model"))
    import model_bench
    p = {"N_INP": 100, "C_UNIT": 4.999e-13, "C_G": -1.59e-12, "SEED": 3}
    model_bench.write_parameters(p, tmp_path / "p.svh")
    back = model_bench.read_parameters(tmp_path / "p.svh")
    assert back == pytest.approx(p, rel=1e-9)
    assert isinstance(back["N_INP"], int) and isinstance(back["C_G"], float)


def test_garbled_parameters_fail(tmp_path):
    sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "model"))
    import model_bench
    (tmp_path / "bad.svh").write_text("    .N_INP(100),\n    C_UNIT 5e-13\n")
    with pytest.raises(MeasureError):
        model_bench.read_parameters(tmp_path / "bad.svh")
    (tmp_path / "empty.svh").write_text("// nothing\n")
    with pytest.raises(MeasureError):
        model_bench.read_parameters(tmp_path / "empty.svh")


# restore
def test_pulses_counts_rising_edges():
    edges = [(0.0, 0), (1.0, 1), (1.002, 0), (2.5, 1), (2.502, 0), (4.0, 1)]
    assert measure.pulses(edges) == 3
    assert measure.pulses([]) == 0


def test_pulses_garbled_log_fails():
    with pytest.raises(MeasureError):
        measure.pulses([(1.0, 1), (0.5, 0)])
    with pytest.raises(MeasureError):
        measure.pulses([(1.0, 2)])


def test_edges_read_and_garbled_fail(tmp_path):
    import model_bench
    (tmp_path / "ovl.txt").write_text("0.000000000e+00 0\n3.000100000e+00 1\n3.002100000e+00 0\n")
    assert model_bench.read_edges(tmp_path / "ovl.txt") == [(0.0, 0), (3.0001, 1), (3.0021, 0)]
    (tmp_path / "bad.txt").write_text("3.0001 1\n3.0021 x\n")
    with pytest.raises(MeasureError, match="unreadable"):
        model_bench.read_edges(tmp_path / "bad.txt")


DET = {"det_th_pos_mv": 46.1, "det_th_neg_mv": 44.0, "t_det_pos_ms": 0.060, "t_det_neg_ms": 0.070}


def test_restore_parameters_known_answer():
    import model_bench
    p = model_bench.restore_parameters(DET, {"t_hold_restore_ms": 2.2})
    assert p["V_TH_POS"] == pytest.approx(0.0461, rel=1e-9)
    assert p["V_TH_NEG"] == pytest.approx(0.0440, rel=1e-9)
    assert p["T_DET"] == pytest.approx(65e-6, rel=1e-9)
    assert p["T_HOLD"] == pytest.approx(2.2e-3, rel=1e-9)


@pytest.mark.parametrize("name", sorted(DET))
def test_restore_parameters_missing_figure_fails(name):
    import model_bench
    det = {k: v for k, v in DET.items() if k != name}
    with pytest.raises(MeasureError, match=name):
        model_bench.restore_parameters(det, {"t_hold_restore_ms": 2.2})


def test_restore_parameters_missing_or_negative_hold_fails():
    import model_bench
    with pytest.raises(MeasureError, match="t_hold_restore_ms"):
        model_bench.restore_parameters(DET, {})
    with pytest.raises(MeasureError):
        model_bench.restore_parameters(DET, {"t_hold_restore_ms": -2.2})
    with pytest.raises(MeasureError):
        model_bench.restore_parameters(dict(DET, det_th_neg_mv=-44.0), {"t_hold_restore_ms": 2.2})


def test_input_capacitance_known_answer_and_failures():
    import model_bench
    p = model_bench.input_capacitance({"cg_pf": 0.30, "cd_pf": 5.90, "cp_pf": 5.2, "cpd_pf": 6.9})
    assert p == pytest.approx({"C_G": 0.30e-12, "C_D": 5.90e-12}, rel=1e-9)
    with pytest.raises(MeasureError, match="cd_pf"):
        model_bench.input_capacitance({"cg_pf": 0.30})
    with pytest.raises(MeasureError):
        model_bench.input_capacitance({"cg_pf": -1.5, "cd_pf": 6.9})


def test_set_params_replaces_one_line_each():
    import model_bench
    body = "* deck\n.param stepp = 0\n.param stepn = 0\n.PARAM trec=30\nVdd vdd 0 1.5\n"
    out = model_bench.set_params(body, {"stepp": -0.3, "trec": 0.3})
    assert out.splitlines() == ["* deck", ".param stepp = -0.3", ".param stepn = 0", ".param trec = 0.3",
                                "Vdd vdd 0 1.5"]


def test_set_params_missing_or_doubled_line_fails():
    import model_bench
    with pytest.raises(MeasureError, match="trec"):
        model_bench.set_params(".param stepp = 0\n", {"trec": 0.3})
    with pytest.raises(MeasureError, match="stepp"):
        model_bench.set_params(".param stepp = 0\n.param stepp = 1\n", {"stepp": 0.3})


@pytest.mark.parametrize("line, step", [(".tran 0.1m {trec} 0 20u", 1e-4), (".TRAN 20u 14m", 20e-6),
                                        (".tran 5e-4 0.3", 5e-4), (".tran 2us 1", 2e-6), (".tran 1meg 2", 1e6)])
def test_tran_step_known_answer(line, step):
    import model_bench
    assert model_bench.tran_step(f"* deck\n{line}\n.control\nrun\n.endc\n") == pytest.approx(step, rel=1e-12)


def test_tran_step_missing_or_garbled_fails():
    import model_bench
    with pytest.raises(MeasureError, match="0 .tran"):
        model_bench.tran_step("* deck\n.op\n")
    with pytest.raises(MeasureError, match="not a number"):
        model_bench.tran_step(".tran {tstep} 0.3\n")
    with pytest.raises(MeasureError, match="2 .tran"):
        model_bench.tran_step(".tran 1m 1\n.tran 2m 1\n")


def test_recovery_figures_known_answer_either_way():
    import model_bench
    assert dict(model_bench.recovery_figures(2.5e-3, 2.0e-3)) == pytest.approx(
        {"t_rec_model_ms": 2.5, "t_rec_tr_ms": 2.0, "trec_err_pct": 25.0}, rel=1e-9)
    assert dict(model_bench.recovery_figures(1.5e-3, 2.0e-3))["trec_err_pct"] == pytest.approx(25.0, rel=1e-9)
    assert dict(model_bench.recovery_figures(4.0e-3, 2.0e-3))["trec_err_pct"] == pytest.approx(100.0, rel=1e-9)


def test_recovery_figures_without_a_judge_print_no_error():
    import model_bench
    assert model_bench.recovery_figures(None, 2.0e-3) == [("t_rec_tr_ms", 2.0)]
    assert model_bench.recovery_figures(2.5e-3, None) == [("t_rec_model_ms", 2.5)]
    assert model_bench.recovery_figures(None, None) == []
    assert "trec_err_pct" not in dict(model_bench.recovery_figures(2.5e-3, 0.0))


# core_ol's input capacitance split, on a stand-in core with a known split
STAND_IN_CORE = """.subckt sbp_core inp inn out vbp en run vdd vss
Cgp inp vss 0.3p
Cgn inn vss 0.3p
Cd inp inn 5.9p
Gm o vss inp inn 1u
Ro o vss 1g
Co o vss 0.16p
Vmid mid vss 0.6
Eo out mid o vss -1
.ends sbp_core
"""


def test_core_ol_splits_a_known_input_capacitance(tmp_path):
    import model_bench
    body = model_bench.deck_body(os.path.join(os.path.dirname(__file__), "..", "benches", "blocks", "core_ol.sp"),
                                 {"sbp_core"})
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    (tmp_path / "core_ol.sp").write_text("core_ol on a stand-in core\n.param vdd=1.5\n" + STAND_IN_CORE + body)
    done = subprocess.run(["ngspice", "-b", "core_ol.sp"], cwd=tmp_path, capture_output=True, text=True)
    found = measure.figures(done.stdout)
    assert found["cg_pf"] == pytest.approx(0.3, rel=1e-3)
    assert found["cd_pf"] == pytest.approx(5.9, rel=1e-3)
    assert found["cpd_pf"] == pytest.approx(5.9, rel=1e-2)
