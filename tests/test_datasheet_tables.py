"""Tests of doc/datasheet_tables.py: log figures, row values and the gain-error split."""
import math
import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "doc"))
import datasheet_tables as dt  # noqa: E402

CORNERS = dt.CORNERS


def write_model_logs(run, ratio_db, loop_db):
    for c in CORNERS:
        d = run / "spec/model" / c
        d.mkdir(parents=True)
        d.joinpath("command.log").write_text(
            "param_n_inn = 100\nparam_n_fbn = 1\nparam_c_unit_ff = 500\nparam_c_pr_ff = 5\n"
            f"param_a0_db = 80\nbeta = 0.0098\nratio_db = {ratio_db}\nloop_db = {loop_db}\n"
            f"gain_param_db = {ratio_db + loop_db}\n")


def write_values(run, row, values):
    run.joinpath("spec").mkdir(parents=True, exist_ok=True)
    lines = ["row,where,value,netlist"] + [f"{row},{c},{v},schematic" for c, v in zip(CORNERS, values)]
    run.joinpath("spec/values.csv").write_text("\n".join(lines) + "\n")


def cell(table, label, corner):
    for line in table.splitlines():
        cells = [x.strip() for x in line.strip("|").split("|")]
        if cells[0] == label:
            return float(cells[1 + CORNERS.index(corner)])
    raise AssertionError(f"no row {label}")


def test_figures_reads_known_values(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("Warning: something\npsrr_in_db = 78.9\nref_in_pct = 0.157\n")
    assert dt.figures(log, ["psrr_in_db", "ref_in_pct"]) == {"psrr_in_db": 78.9, "ref_in_pct": 0.157}


@pytest.mark.parametrize("text", ["psrr_in_db = 78.9\n", "psrr_in_db = 78.9\nref_in_pct = abc\n",
                                  "psrr_in_db = 1\nref_in_pct = 1\nref_in_pct = 2\n",
                                  "psrr_in_db = nan\nref_in_pct = 1\n"])
def test_figures_missing_garbled_twice_or_nan_fails(tmp_path, text):
    log = tmp_path / "run.log"
    log.write_text(text)
    with pytest.raises(dt.TableError):
        dt.figures(log, ["psrr_in_db", "ref_in_pct"])


def test_figures_missing_file_fails(tmp_path):
    with pytest.raises(dt.TableError):
        dt.figures(tmp_path / "none.log", ["x"])


def test_row_values_needs_one_value_a_corner(tmp_path):
    write_values(tmp_path, "gain", [39.9, 39.8, 39.7, 39.6])
    assert dt.row_values(tmp_path, "gain") == {"tt": 39.9, "ss_cold": 39.8, "ff_hot": 39.7, "fs_hot": 39.6}
    with pytest.raises(dt.TableError):
        dt.row_values(tmp_path, "noise")


def test_gain_split_parts_add_up(tmp_path):
    write_values(tmp_path, "gain", [39.85, 39.85, 39.85, 39.85])
    write_model_logs(tmp_path, ratio_db=39.93, loop_db=-0.07)
    table = dt.gain_table(tmp_path)
    counts = cell(table, "Cin/Cf from the unit counts, dB", "tt")
    pr = cell(table, "the pseudo-resistor's a-b capacitance across Cf, dB", "tt")
    cp = cell(table, "Cp and the bridge through the pair's gate capacitance, dB", "tt")
    assert counts == pytest.approx(40.0, abs=1e-4)
    assert pr == pytest.approx(-20 * math.log10(1.01), abs=1e-4)
    assert counts + pr + cp == pytest.approx(39.93, abs=3e-4)
    assert cell(table, "sum of the two terms, dB", "ss_cold") == pytest.approx(39.86, abs=1e-4)
    # the row sits below the sum: the residual is negative
    assert cell(table, "row less the sum, dB", "ff_hot") == pytest.approx(-0.01, abs=1e-4)


def test_ready_figures_reads_a_copy_not_ready(tmp_path):
    log = tmp_path / "post.log"
    log.write_text("t_ready_up_ms = 1.5\nt_ready_en_ms = 289\n")
    assert dt.ready_figures(log) == {"t_ready_up_ms": 1.5, "t_ready_en_ms": 289.0}
    log.write_text("settle.py: /x/ready_up.txt: not ready at the end of the record; last window\n"
                   "t_ready_en_ms = 0\n")
    assert dt.ready_figures(log) == {"t_ready_up_ms": None, "t_ready_en_ms": 0.0}
    assert dt.ready_ms(None) == "none in 0.45 s"
    # a copy neither ready nor reported as not ready fails
    log.write_text("t_ready_en_ms = 0\n")
    with pytest.raises(dt.TableError):
        dt.ready_figures(log)


def test_unsigned_zero_only_drops_the_sign_of_zero():
    assert dt.unsigned_zero(-0.2, ".0f") == "0"
    assert dt.unsigned_zero(-0.6, ".0f") == "-1"
    assert dt.unsigned_zero(-0.05, ".2f") == "-0.05"
    assert dt.unsigned_zero(58.4, ".0f") == "58"
