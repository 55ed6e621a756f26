"""Tests of doc/plot_curves.py's readers and its refusal of missing or garbled files."""
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "doc"))
import plot_curves  # noqa: E402

# ngspice wrdata of two real vectors: frequency, |out - vref| dB, frequency, phase deg
AC_TEXT = """\
 1.0000000000e+00  3.9000000000e+01  1.0000000000e+00  4.5000000000e+01
 1.0000000000e+01  3.9800000000e+01  1.0000000000e+01  5.0000000000e+00
 1.0000000000e+02  3.9850000000e+01  1.0000000000e+02 -1.0000000000e+00
"""


def write(tmp_path, name, text):
    path = tmp_path / name
    path.write_text(text)
    return str(path)


def test_ac_values(tmp_path):
    f, gain_db, phase_deg = plot_curves.read_ac(write(tmp_path, "ac_response.txt", AC_TEXT))
    assert list(f) == [1.0, 10.0, 100.0]
    assert list(gain_db) == [39.0, 39.8, 39.85]
    assert list(phase_deg) == [45.0, 5.0, -1.0]


def test_noise_values(tmp_path):
    text = " 5.0e-01  6.5e-07\n 1.0e+00  4.9e-07\n 1.0e+03  5.3e-08\n"
    f, density = plot_curves.read_noise(write(tmp_path, "noise_density.txt", text))
    assert list(f) == [0.5, 1.0, 1000.0]
    assert density[2] == pytest.approx(53e-9)


def test_record_values(tmp_path):
    text = "0.0 0.0 0.6 0.6\n0.5e-3 1.0e-3 0.7 0.6\n1.0e-3 -2.0e-4 0.58 0.6\n"
    t, vin, out, vref = plot_curves.read_record(write(tmp_path, "record.txt", text))
    assert list(t) == [0.0, 0.5e-3, 1.0e-3]
    assert vin[1] == pytest.approx(1e-3)
    assert out[2] == pytest.approx(0.58)
    assert list(vref) == [0.6, 0.6, 0.6]


def test_missing_file_fails(tmp_path):
    with pytest.raises(plot_curves.CurveError, match="no such file"):
        plot_curves.read_psrr(str(tmp_path / "psrr_response.txt"))


@pytest.mark.parametrize("text", [
    "",                                                      # empty
    AC_TEXT.replace("3.9800000000e+01", "nan"),              # not finite
    AC_TEXT.replace("3.9800000000e+01", "Error:"),           # a word in a row
    AC_TEXT.replace(" 5.0000000000e+00", ""),                # a short row
    AC_TEXT.replace("1.0000000000e+01  5.0", "2.0000000000e+01  5.0"),  # frequency columns differ
    AC_TEXT.splitlines()[0] + "\n",                          # one row
    "\n".join(reversed(AC_TEXT.splitlines())) + "\n",        # frequency falls
])
def test_garbled_file_fails(tmp_path, text):
    with pytest.raises(plot_curves.CurveError):
        plot_curves.read_ac(write(tmp_path, "ac_response.txt", text))


def test_negative_density_fails(tmp_path):
    text = " 5.0e-01  6.5e-07\n 1.0e+00 -4.9e-07\n"
    with pytest.raises(plot_curves.CurveError, match="not positive"):
        plot_curves.read_noise(write(tmp_path, "noise_density.txt", text))


def test_main_fails_before_drawing(tmp_path, capsys):
    # every corner present but one: exit status 1, a message, and no PNG at all
    spec = tmp_path / "spec"
    for bench, name in [("ac", "ac_response.txt"), ("psrr", "psrr_response.txt")]:
        for corner, _ in plot_curves.CORNERS:
            (spec / bench / corner).mkdir(parents=True)
            (spec / bench / corner / name).write_text(AC_TEXT)
    out = tmp_path / "png"
    status = plot_curves.main(["plot_curves.py", str(spec), "--out", str(out)])
    assert status == 1
    assert "noise_density.txt: no such file" in capsys.readouterr().err
    assert not out.exists() or not list(out.iterdir())


def test_core_netlist(tmp_path):
    write(tmp_path, "cells.spice", "* The cells of bench ac\n* sbp_core, extracted by Magic\n.subckt sbp_core\n")
    assert plot_curves.core_netlist(str(tmp_path)) == "extracted sbp_core"
    write(tmp_path, "cells.spice", "* The cells of bench ac\n* sbp_core\n.subckt sbp_bias\n")
    assert plot_curves.core_netlist(str(tmp_path)) == "schematic sbp_core"
    (tmp_path / "cells.spice").unlink()
    with pytest.raises(plot_curves.CurveError):
        plot_curves.core_netlist(str(tmp_path))


WAVE_TEXT = """\
 1.0e-01  0.0e+00  0.0e+00  1.0e+00
 1.001e-01 -5.0e-01  1.0e-05  1.0e+00
 1.002e-01  0.0e+00  2.0e-05  0.0e+00
 1.003e-01  1.0e-02  3.0e-05  1.0e+00
"""
OVL_TEXT = " 1.0e-01 0.0\n 1.001e-01 1.0\n 1.002e-01 1.0\n 1.003e-01 0.0\n"


def test_restore_values(tmp_path):
    write(tmp_path, "estep_wave.txt", WAVE_TEXT)
    write(tmp_path, "estep_ovl.txt", OVL_TEXT)
    t, x, run, ovl = plot_curves.read_restore(str(tmp_path))
    assert list(x) == [0.0, -0.5, 0.0, 0.01]
    assert list(run) == [1.0, 1.0, 0.0, 1.0]
    assert list(ovl) == [0.0, 1.0, 1.0, 0.0]


@pytest.mark.parametrize("wave, ovl", [
    (WAVE_TEXT, ""),                                               # no ovl record
    (WAVE_TEXT, OVL_TEXT.replace(" 1.003e-01 0.0\n", "")),         # ovl one row short
    (WAVE_TEXT, OVL_TEXT.replace("1.002e-01", "1.0025e-01")),      # ovl on other times
    ("\n".join(line.rsplit(None, 1)[0] for line in WAVE_TEXT.splitlines()) + "\n", OVL_TEXT),  # no run
])
def test_restore_garbled_fails(tmp_path, wave, ovl):
    write(tmp_path, "estep_wave.txt", wave)
    write(tmp_path, "estep_ovl.txt", ovl)
    with pytest.raises(plot_curves.CurveError):
        plot_curves.read_restore(str(tmp_path))
