"""Tests of doc/noise_budget.py on small noise runs written into tmp_path."""
import math
import os
import subprocess
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "doc"))
import noise_budget  # noqa: E402

SCRIPT = os.path.join(os.path.dirname(__file__), "..", "doc", "noise_budget.py")

# extracted core: pair, mirror, M6, tail, bias diode, bias resistors on an unnamed net, a dummy,
# a mirror degeneration resistor and one of M6's
EXTRACTED = """\
* The cells of bench noise
.subckt sbp_core inp inn out vbp en run vdd vss
X0 xota_tail inp xota_n1 xota_tail sky130_fd_pr__pfet_01v8_lvt w=19.5 l=2
X1 xota_nm inn xota_tail xota_tail sky130_fd_pr__pfet_01v8_lvt w=19.5 l=2
X2 xota_nm xota_nm vss vss sky130_fd_pr__nfet_01v8 w=22 l=20
X3 vss xota_nm xota_n1 vss sky130_fd_pr__nfet_01v8 w=22 l=20
X4 out xota_n1 vss vss sky130_fd_pr__nfet_01v8 w=22 l=20
X5 vdd vbp xota_tail vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=6
X6 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=6
X7 xbias_nr net_a vss sky130_fd_pr__res_high_po_0p69 l=74
X8 net_a vss vss sky130_fd_pr__res_high_po_0p69 l=74
X9 vss vss vss vss sky130_fd_pr__nfet_01v8 w=22 l=20
X10 xota_nz out sky130_fd_pr__cap_mim_m3_1 l=25 w=25
X11 xota_nm xota_enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1
X12 xota_s3 vss vss sky130_fd_pr__res_high_po_1p41 l=90
X13 xota_s6 xota_r6a vss sky130_fd_pr__res_high_po_1p41 l=90
.ends sbp_core
"""

# schematic core: the same roles through sbp_ota and sbp_bias
SCHEMATIC = """\
* The cells of bench noise
.subckt sbp_core inp inn out vbp en run vdd vss
Xbias vbp en vdd vss sbp_bias
Xota  inp inn out vbp run vdd vss sbp_ota
.ends sbp_core
.subckt sbp_ota inp inn out vbp en vdd vss
XM5 tail vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=6 nf=20
XM1 n1 inp tail tail sky130_fd_pr__pfet_01v8_lvt w=2496 l=2 nf=128
XM2 nm inn tail tail sky130_fd_pr__pfet_01v8_lvt w=2496 l=2 nf=128
XM3 nm nm vss vss sky130_fd_pr__nfet_01v8 w=220 l=20 nf=10
XM4 n1 nm vss vss sky130_fd_pr__nfet_01v8 w=220 l=20 nf=10
XM6 out n1 vss vss sky130_fd_pr__nfet_01v8 w=44 l=20 nf=2
XRz nz vgr n1 vss sky130_fd_pr__nfet_01v8_lvt w=36 l=4 nf=6
.ends sbp_ota
.subckt sbp_bias vbp en vdd vss
XM3 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt L=6 W=4 nf=2
XR1 nr vss vss sky130_fd_pr__res_high_po w=0.69 l=74
.ends sbp_bias
"""

OTHERS = """\
* sbp_pseudores
.subckt sbp_pseudores a b vss
XM1 a a b b sky130_fd_pr__pfet_01v8 w=0.84 l=1.2 nf=2
Xdw vss b sky130_fd_pr__model__parasitic__diode_pd2nw area=8 perim=12
.ends sbp_pseudores
.subckt sbp_settle xp xn out vref en enc vdd vss
XS1 xp hold vref vref sky130_fd_pr__nfet_01v8 l=4 w=0.84 nf=2
.ends sbp_settle
.subckt sbp_vref vref vdd vss
XR1 vref vss vss sky130_fd_pr__res_xhigh_po w=0.35 l=678
.ends sbp_vref
"""

DECK = """\
* run at tt, 1.5 V, 27 C
.include cells.spice
.subckt sbp_channel inp inn out vref en vdd vss
Xcore xp xn out vbp en enc vdd vss sbp_core
Xfe inp inn xp xn out vref enc en vdd vss sbp_frontend
CWVBP vbp vss 5f
.ends sbp_channel
.subckt sbp_frontend inp inn xp xn out vref enc en vdd vss
XPRP xp vref vss sbp_pseudores
Xsettle xp xn out vref en enc vdd vss sbp_settle
Xvref vref vdd vss sbp_vref
.ends sbp_frontend
Vsig elecp elecn dc 0.3 ac 1
Rsp elecp inp 10k
Rsn elecn inn 10k
Xch inp inn out vref en vdd 0 sbp_channel
Xcprp cpa 0 cpv sbp_pseudores
.control
noise v(out, vref) Vsig dec 40 0.5 1k 1000
print all > noise_contrib.txt
.endc
.end
"""

PAIR_P = "m.xch.xcore.x0.msky130_fd_pr__pfet_01v8_lvt"
PAIR_N = "m.xch.xcore.x1.msky130_fd_pr__pfet_01v8_lvt"
MIRROR = "m.xch.xcore.x3.msky130_fd_pr__nfet_01v8"
ADDED = {"vn_prp_uvrms": 0.03, "vn_prn_uvrms": 0.04, "vn_s1_uvrms": 0.05, "vn_s2_uvrms": 0.12}


def write_run(folder, devices, parts=None, total=None, log=None, library=EXTRACTED):
    """A run folder: device totals in volts, parts as {device: {suffix: volts}}."""
    folder.mkdir(parents=True, exist_ok=True)
    parts = parts or {}
    simulated = math.sqrt(sum(v * v for v in devices.values()))
    lines = [f"inoise_total = {simulated if total is None else total:.10e}"]
    for device, value in devices.items():
        separator = "." if device.startswith("m.") else "_"
        lines.append(f"inoise_total{separator}{device} = {value:.10e}")
        for suffix, part in parts.get(device, {}).items():
            lines.append(f"inoise_total{separator}{device}{suffix} = {part:.10e}")
    lines.append(f"onoise_total = {100 * simulated:.10e}")
    (folder / "noise_contrib.txt").write_text("\n".join(lines) + "\n")
    (folder / "cells.spice").write_text(library + OTHERS)
    (folder / "run.sp").write_text(DECK)
    if log is None:
        full = math.sqrt((simulated * 1e6) ** 2 + sum(v * v for v in ADDED.values()))
        log = dict(ADDED, vn_sim_uvrms=simulated * 1e6, vn_uvrms=full)
    text = "No. of Data Rows : 133\n" + "".join(f"{k} = {v}\n" for k, v in log.items())
    (folder / "run.log").write_text(text)
    return folder


def uv(result, group):
    return math.sqrt(result["power"][group])


def test_pair_devices_add_in_power(tmp_path):
    run = write_run(tmp_path / "tt", {PAIR_P: 3e-9, PAIR_N: 4e-9})
    result = noise_budget.budget(run)
    assert uv(result, "input pair") == pytest.approx(0.005, rel=1e-9)
    assert result["count"]["input pair"] == 2


def test_part_lines_not_counted_again(tmp_path):
    # parts 3 and 4 nV of a 5 nV device: counted twice, the pair would read 5 sqrt 2
    parts = {PAIR_P: {".1overf": 3e-9, ".id": 4e-9, ".rd": 0.0}}
    run = write_run(tmp_path / "tt", {PAIR_P: 5e-9}, parts=parts)
    result = noise_budget.budget(run)
    assert uv(result, "input pair") == pytest.approx(0.005, rel=1e-9)
    assert result["simulated"] == pytest.approx(result["inoise_total"], rel=1e-9)


def test_resistor_parts_not_counted_again(tmp_path):
    parts = {"rsp": {"_thermal": 6e-9, "_1overf": 0.0}}
    run = write_run(tmp_path / "tt", {"rsp": 6e-9, "rsn": 8e-9}, parts=parts)
    assert uv(noise_budget.budget(run), "electrode resistors") == pytest.approx(0.010, rel=1e-9)


@pytest.mark.parametrize("order", [1, -1])
def test_largest_group_in_any_order(tmp_path, order):
    devices = list({PAIR_P: 1e-6, MIRROR: 2e-6, "rsp": 0.5e-6, "rsn": 0.5e-6}.items())[::order]
    result = noise_budget.budget(write_run(tmp_path / "tt", dict(devices)))
    assert noise_budget.largest(result) == "load mirror"


def test_roles_of_extracted_core(tmp_path):
    run = write_run(tmp_path / "tt", {PAIR_P: 1e-9})
    cells = noise_budget.read_netlist((run / "cells.spice").read_text(), DECK)
    blocks = noise_budget.core_blocks(cells)
    expected = {
        PAIR_P: "input pair",
        PAIR_N: "input pair",
        "m.xch.xcore.x2.msky130_fd_pr__nfet_01v8": "load mirror",
        MIRROR: "load mirror",
        "m.xch.xcore.x4.msky130_fd_pr__nfet_01v8": "second stage",
        "m.xch.xcore.x11.msky130_fd_pr__nfet_01v8": "second stage",
        "m.xch.xcore.x5.msky130_fd_pr__pfet_01v8_lvt": "tail and bias",
        "m.xch.xcore.x6.msky130_fd_pr__pfet_01v8_lvt": "tail and bias",
        "r.xch.xcore.x7.x0.rbody": "tail and bias",
        "r.xch.xcore.x8.x0.rhead": "tail and bias",
        "r.xch.xcore.x12.x0.rbody": "load mirror",
        "r.xch.xcore.x13.x0.rbody": "second stage",
        "rsp": "electrode resistors",
        "rsn": "electrode resistors",
        "m.xch.xfe.xprp.xm1.msky130_fd_pr__pfet_01v8": "pseudo-resistors",
        "d.xch.xfe.xprp.xdw.dsky130_fd_pr__model__parasitic__diode_pd2nw": "pseudo-resistors",
        "m.xch.xfe.xsettle.xs1.msky130_fd_pr__nfet_01v8": "settle switches",
        "r.xch.xfe.xvref.xr1.rend1": "reference",
        "m.xch.xcore.x9.msky130_fd_pr__nfet_01v8": "other",
        "m.xcprp.xm1.msky130_fd_pr__pfet_01v8": "other",
    }
    for device, group in expected.items():
        assert noise_budget.role(device, cells, blocks)[0] == group, device


def test_roles_of_schematic_core(tmp_path):
    devices = {"m.xch.xcore.xota.xm1.msky130_fd_pr__pfet_01v8_lvt": 3e-9,
               "m.xch.xcore.xota.xm2.msky130_fd_pr__pfet_01v8_lvt": 4e-9,
               "m.xch.xcore.xota.xm4.msky130_fd_pr__nfet_01v8": 2e-9,
               "m.xch.xcore.xota.xrz.msky130_fd_pr__nfet_01v8_lvt": 1e-9,
               "m.xch.xcore.xota.xm5.msky130_fd_pr__pfet_01v8_lvt": 1e-9,
               "r.xch.xcore.xbias.xr1.rbody": 1e-9}
    result = noise_budget.budget(write_run(tmp_path / "tt", devices, library=SCHEMATIC))
    assert uv(result, "input pair") == pytest.approx(0.005, rel=1e-9)
    assert uv(result, "load mirror") == pytest.approx(0.002, rel=1e-9)
    assert uv(result, "second stage") == pytest.approx(0.001, rel=1e-9)
    assert uv(result, "tail and bias") == pytest.approx(0.001 * math.sqrt(2), rel=1e-9)


def test_added_terms_and_total(tmp_path):
    run = write_run(tmp_path / "tt", {PAIR_P: 2e-6, "rsp": 1e-6})
    result = noise_budget.budget(run)
    assert uv(result, "pseudo-resistors, 4kTG added") == pytest.approx(0.05, rel=1e-9)
    assert uv(result, "settle switches, 4kTG added") == pytest.approx(0.13, rel=1e-9)
    assert result["total"] == pytest.approx(math.sqrt(5 + 0.05 ** 2 + 0.13 ** 2), rel=1e-6)
    shares = noise_budget.table(result, "tt")
    assert "| input pair | 1 | 2.0000 |" in shares and "### tt, 1.5 V, 27 C" in shares


def test_other_is_listed(tmp_path):
    devices = {PAIR_P: 1e-6, "m.xch.xcore.x9.msky130_fd_pr__nfet_01v8": 1e-12,
               "m.xcprp.xm1.msky130_fd_pr__pfet_01v8": 0.0}
    result = noise_budget.budget(write_run(tmp_path / "tt", devices))
    text = noise_budget.table(result, "tt")
    assert "| other | 2 |" in text
    assert "dummies (every terminal on one net): xch.xcore.x9" in text
    assert "outside the channel: xcprp.xm1" in text


@pytest.mark.parametrize("name", ["noise_contrib.txt", "cells.spice", "run.sp", "run.log"])
def test_missing_file_fails(tmp_path, name):
    run = write_run(tmp_path / "tt", {PAIR_P: 1e-9})
    (run / name).unlink()
    with pytest.raises(noise_budget.BudgetError, match="no such file"):
        noise_budget.budget(run)


@pytest.mark.parametrize("line", [f"inoise_total.{PAIR_N} = 3.1e-0x", "inoise_total.m.x1 3e-9",
                                  f"inoise_total.{PAIR_N} = nan"])
def test_garbled_line_fails(tmp_path, line):
    run = write_run(tmp_path / "tt", {PAIR_P: 1e-9})
    with open(run / "noise_contrib.txt", "a") as f:
        f.write(line + "\n")
    with pytest.raises(noise_budget.BudgetError, match="unreadable line"):
        noise_budget.budget(run)


def test_garbled_log_fails(tmp_path):
    log = dict(ADDED, vn_uvrms="2.2x")
    run = write_run(tmp_path / "tt", {PAIR_P: 1e-9}, log=log)
    with pytest.raises(noise_budget.BudgetError, match="unreadable line"):
        noise_budget.budget(run)


def test_unfinished_log_fails(tmp_path):
    run = write_run(tmp_path / "tt", {PAIR_P: 1e-9}, log=ADDED)
    with pytest.raises(noise_budget.BudgetError, match="no vn_uvrms"):
        noise_budget.budget(run)


def test_device_not_in_netlist_fails(tmp_path):
    stray = "m.xch.xcore.x99.msky130_fd_pr__nfet_01v8"
    run = write_run(tmp_path / "tt", {PAIR_P: 1e-9, stray: 1e-9})
    with pytest.raises(noise_budget.BudgetError, match="cannot place .*x99"):
        noise_budget.budget(run)


def test_device_on_both_blocks_fails(tmp_path):
    device = "X12 xota_n1 xbias_nx vss vss sky130_fd_pr__nfet_01v8\n"
    library = EXTRACTED.replace(".ends sbp_core", device + ".ends sbp_core")
    devices = {"m.xch.xcore.x12.msky130_fd_pr__nfet_01v8": 1e-9}
    run = write_run(tmp_path / "tt", devices, library=library)
    with pytest.raises(noise_budget.BudgetError, match="both the OTA and the bias"):
        noise_budget.budget(run)


def test_missed_device_fails(tmp_path):
    # inoise_total holds a device that the lines do not
    run = write_run(tmp_path / "tt", {PAIR_P: 3e-9}, total=5e-9)
    with pytest.raises(noise_budget.BudgetError, match="counted twice or missed"):
        noise_budget.budget(run)


def test_part_without_total_fails(tmp_path):
    run = write_run(tmp_path / "tt", {PAIR_P: 3e-9})
    with open(run / "noise_contrib.txt", "a") as f:
        f.write(f"inoise_total.{PAIR_N}.1overf = 1e-9\n")
    with pytest.raises(noise_budget.BudgetError, match="without its device's total"):
        noise_budget.budget(run)


def test_total_against_log_fails(tmp_path):
    log = dict(ADDED, vn_uvrms=1.0)
    run = write_run(tmp_path / "tt", {PAIR_P: 0.9e-6}, log=log)
    with pytest.raises(noise_budget.BudgetError, match="vn_uvrms"):
        noise_budget.budget(run)


def test_markdown_file(tmp_path):
    a = write_run(tmp_path / "tt", {PAIR_P: 1e-6})
    b = write_run(tmp_path / "ff_hot", {MIRROR: 2e-6})
    out = tmp_path / "budget.md"
    assert noise_budget.main([str(a), str(b), "--markdown", str(out)]) == 0
    text = out.read_text()
    assert "### tt," in text and "### ff_hot," in text and "largest: load mirror" in text


def test_command_fails_with_message(tmp_path):
    run = write_run(tmp_path / "tt", {PAIR_P: 3e-9}, total=5e-9)
    done = subprocess.run([sys.executable, SCRIPT, str(run)], capture_output=True, text=True)
    assert done.returncode != 0
    assert "counted twice or missed" in done.stderr
