"""Tests of benches/settle.py, the post script of the ready and estep benches."""
import math
import os
import subprocess
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import settle  # noqa: E402

HERE = os.path.dirname(__file__)
SCRIPT = os.path.join(HERE, "..", "benches", "settle.py")


def rows(offset_tau=0.0, offset0=0.0, gain=100.0, t_end=1.0, dt=0.5e-3, t0=0.2):
    """A 1 mV 20 Hz tone; out - vref = gain*vin plus an offset decaying from t0 with tau."""
    out = []
    n = int(round(t_end / dt)) + 1
    for i in range(n):
        t = i * dt
        v = 1e-3 * math.sin(2 * math.pi * 20 * t)
        off = offset0 * math.exp(-(t - t0) / offset_tau) if (offset_tau and t >= t0) else 0.0
        out.append((t, gain * v + off, v))
    return out


def test_exponential_recovery():
    # 0.5 V decaying with 10 ms: |off| <= 50 mV + 5.9 mV (0.5 dB of 100 mV) after
    # 10 ms * ln(0.5 / 0.0559) = 21.9 ms
    r = rows(offset_tau=0.01, offset0=0.5)
    t = settle.ready_time(r, 0.2)
    band = 0.05 + settle.GAIN_TOL * 100 * 1e-3
    expected = 0.01 * math.log(0.5 / band)
    assert t == pytest.approx(expected, abs=1e-3)


def test_negative_offset_same_time():
    r1 = settle.ready_time(rows(offset_tau=0.01, offset0=0.5), 0.2)
    r2 = settle.ready_time(rows(offset_tau=0.01, offset0=-0.5), 0.2)
    assert r1 == pytest.approx(r2, abs=1e-3)


def test_slower_recovery_reads_longer():
    fast = settle.ready_time(rows(offset_tau=0.01, offset0=0.5), 0.2)
    slow = settle.ready_time(rows(offset_tau=0.02, offset0=0.5), 0.2)
    assert slow == pytest.approx(2 * fast, rel=0.05)


def test_clean_record_is_ready_at_once():
    assert settle.ready_time(rows(), 0.2) == 0.0


def test_wrong_gain_never_ready():
    # a gain 1 dB low stays outside the 0.5 dB band: no figure
    assert settle.ready_time(rows(gain=100 * 10 ** (-1 / 20)), 0.2, offset_mv=0.0) is None


def test_inverted_output_never_ready():
    assert settle.ready_time(rows(gain=-100.0), 0.2) is None


def write(tmp_path, r, name="wave.txt"):
    p = tmp_path / name
    p.write_text("".join(f"{a:.9e} {b:.9e} {c:.9e}\n" for a, b, c in r))
    return p


def test_script(tmp_path):
    write(tmp_path, rows(offset_tau=0.01, offset0=0.5))
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    r = subprocess.run([sys.executable, SCRIPT, "wave.txt", "--t0", "0.2", "--name", "t_rec"],
                       capture_output=True, text=True, env=env)
    assert r.returncode == 0, r.stderr
    assert float(r.stdout.split("t_rec_ms = ")[1]) == pytest.approx(21.9, abs=1.0)


def test_script_unsettled_fails(tmp_path):
    p = write(tmp_path, rows(offset_tau=10.0, offset0=0.5))
    r = subprocess.run([sys.executable, SCRIPT, str(p), "--t0", "0.2"], capture_output=True, text=True)
    assert r.returncode != 0 and "_ms" not in r.stdout


def test_missing_and_garbled_fail(tmp_path):
    r = subprocess.run([sys.executable, SCRIPT, str(tmp_path / "none.txt"), "--t0", "0"],
                       capture_output=True, text=True)
    assert r.returncode != 0
    p = tmp_path / "bad.txt"
    p.write_text("0 0.1 0\n1e-3 0.1\n")
    r = subprocess.run([sys.executable, SCRIPT, str(p), "--t0", "0"], capture_output=True, text=True)
    assert r.returncode != 0 and "_ms" not in r.stdout


def test_until_cuts_the_record():
    # A second disturbance after `until` must not count.
    r = rows(offset_tau=0.01, offset0=0.5, t_end=2.0)
    r = [(t, x + (0.5 if t > 1.5 else 0.0), v) for t, x, v in r]
    assert settle.ready_time(r, 0.2) is None
    t = settle.ready_time(r, 0.2, until=1.4)
    assert t == pytest.approx(0.01 * math.log(0.5 / (0.05 + settle.GAIN_TOL * 0.1)), abs=1e-3)


def test_t0_from_file(tmp_path):
    write(tmp_path, rows(offset_tau=0.01, offset0=0.5))
    (tmp_path / "t0.txt").write_text("0.2\n")
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    r = subprocess.run([sys.executable, SCRIPT, "wave.txt", "--t0", "@t0.txt"],
                       capture_output=True, text=True, env=env)
    assert r.returncode == 0, r.stderr
    assert float(r.stdout.split("t_ready_ms = ")[1]) == pytest.approx(21.9, abs=1.0)
    (tmp_path / "t0.txt").write_text("soon\n")
    r = subprocess.run([sys.executable, SCRIPT, "wave.txt", "--t0", "@t0.txt"],
                       capture_output=True, text=True, env=env)
    assert r.returncode != 0 and "_ms" not in r.stdout


def test_vin_ref_takes_the_input_at_release_as_zero():
    # Released at t = 0.2125 s, when the tone is at +1 mV: the output is 100 (vin - vin(trel)).
    trel = 0.2125
    v0 = 1e-3 * math.sin(2 * math.pi * 20 * trel)
    r = [(t, 100 * (v - v0) if t >= trel else 0.0, v) for t, x, v in rows(t_end=1.0)]
    assert settle.ready_time(r, 0.2) is None
    t = settle.ready_time(r, 0.2, vin_ref=trel)
    assert t is not None and t <= trel - 0.2 + 1e-3
    # the reference taken half a period off (the tone at -1 mV) leaves 200 mV: never ready
    assert settle.ready_time(r, 0.2, vin_ref=trel + 0.025) is None


def test_vin_ref_outside_record_fails():
    with pytest.raises(settle.RecordError):
        settle.ready_time(rows(), 0.2, vin_ref=5.0)


def test_vin_ref_keeps_the_tones_own_gain_band():
    # Referred to a release at the tone's negative peak, the shifted input reaches 2 mV; the
    # band's gain term must still be 0.5 dB of the 1 mV tone: an offset of 58 mV (inside a band
    # widened to 2 mV, outside the right one of 55.9 mV) is not ready.
    trel = 0.2375
    v0 = 1e-3 * math.sin(2 * math.pi * 20 * trel)
    r = [(t, 100 * (v - v0) + 0.058, v) for t, x, v in rows(t_end=1.0)]
    assert settle.ready_time(r, 0.2, vin_ref=trel) is None
    r = [(t, 100 * (v - v0) + 0.054, v) for t, x, v in rows(t_end=1.0)]
    assert settle.ready_time(r, 0.2, vin_ref=trel) == 0.0
