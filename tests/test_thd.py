"""Tests of benches/thd.py, the thd bench's post script."""
import math
import os
import subprocess
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import thd  # noqa: E402

HERE = os.path.dirname(__file__)
CASES = os.path.join(HERE, "cases")
SCRIPT = os.path.join(HERE, "..", "benches", "thd.py")


def record(f0=100.0, amps=(0.25,), dc=0.54, dt=10e-6, periods=8, phase=0.3):
    n = int(round(periods / f0 / dt)) + 1
    t = [i * dt for i in range(n)]
    x = [dc + sum(a * math.sin(2 * math.pi * (k + 1) * f0 * s + phase * (k + 1))
                  for k, a in enumerate(amps)) for s in t]
    return t, x


def write(tmp_path, t, x, name="wave.txt"):
    p = tmp_path / name
    p.write_text("".join(f"{a:.9e} {b:.9e}\n" for a, b in zip(t, x)))
    return str(p)


def test_known_harmonics():
    # 1% second and 0.5% third harmonic: THD = sqrt(1 + 0.25) % = 1.1180 %
    t, x = record(amps=(0.25, 0.0025, 0.00125))
    amps = thd.harmonics(t, x, 100.0, 5)
    assert amps[0] == pytest.approx(0.25, rel=1e-6)
    assert thd.thd_pct(amps) == pytest.approx(math.sqrt(1.25), rel=1e-4)


def test_pure_sine_reads_near_zero():
    t, x = record(amps=(0.25,))
    assert thd.thd_pct(thd.harmonics(t, x, 100.0, 5)) < 1e-6


def test_only_last_periods_count():
    # A large distortion in the first three periods must not reach the result.
    t, x = record(amps=(0.25, 0.01))
    x = [v + (0.1 * math.sin(2 * math.pi * 200 * s) if s < 0.03 else 0) for s, v in zip(t, x)]
    assert thd.thd_pct(thd.harmonics(t, x, 100.0, 5)) == pytest.approx(4.0, rel=1e-4)


def test_script_prints_figure(tmp_path):
    t, x = record(amps=(0.25, 0.005))
    p = write(tmp_path, t, x)
    r = subprocess.run([sys.executable, SCRIPT, p], capture_output=True, text=True)
    assert r.returncode == 0, r.stderr
    line = [s for s in r.stdout.splitlines() if s.startswith("thd_pct = ")]
    assert len(line) == 1
    assert float(line[0].split("=")[1]) == pytest.approx(2.0, rel=1e-4)


def test_script_reads_signoff_dir(tmp_path):
    t, x = record(amps=(0.25, 0.0025))
    write(tmp_path, t, x, "thd_wave.txt")
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    r = subprocess.run([sys.executable, SCRIPT], capture_output=True, text=True, env=env)
    assert r.returncode == 0, r.stderr
    assert "thd_pct = 1" in r.stdout


def test_missing_file_fails(tmp_path):
    r = subprocess.run([sys.executable, SCRIPT, str(tmp_path / "none.txt")],
                       capture_output=True, text=True)
    assert r.returncode != 0
    assert "thd_pct" not in r.stdout


def test_garbled_file_fails():
    r = subprocess.run([sys.executable, SCRIPT, os.path.join(CASES, "thd_garbled.txt")],
                       capture_output=True, text=True)
    assert r.returncode != 0
    assert "thd_pct" not in r.stdout


def test_short_record_fails():
    t, x = record(periods=3)
    with pytest.raises(thd.RecordError):
        thd.harmonics(t, x, 100.0, 5)


def test_no_signoff_dir_fails(tmp_path):
    env = {k: v for k, v in os.environ.items() if k != "SIGNOFF_DIR"}
    r = subprocess.run([sys.executable, SCRIPT], capture_output=True, text=True, env=env)
    assert r.returncode != 0
