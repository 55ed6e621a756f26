#!/usr/bin/env python3
"""Fits the all-region gm/ID law (n and I0) to ngspice sweeps of the kit's devices.

For each swept device and corner it also fits VT0, the Early voltage, the gate capacitance per
area and the thermal-noise factor as monomials in IC, copies the device's flicker parameters
from the kit, and measures the res_high_po segments. The results go to sizing/gmid_fit.toml for
the sizing program.
"""

import argparse
import csv
import math
import os
import re
import shutil
import subprocess
import sys
import tempfile

import numpy as np
from scipy.optimize import least_squares

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BUILD = os.path.join(ROOT, "build", "sizing")
FIT_FILE = os.path.join(ROOT, "sizing", "gmid_fit.toml")
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
KIT = os.path.join(PDK_ROOT, "sky130A", "libs.tech", "combined")

K_B = 1.380649e-23
Q = 1.602176634e-19
EPS_OX = 3.9 * 8.8541878128e-12

# The corners of signoff/skybiopot.limits.toml: process, vdd, temperature, res, cap. A sweep
# depends on process, temperature and res alone, so ff at 1.35 V and 70 C uses ff_hot's fits.
CORNERS = {
    "tt": ("tt", 1.5, 27.0, "nom", "nom"),
    "ss_cold": ("ss", 1.35, 0.0, "high", "high"),
    "ff_hot": ("ff", 1.8, 70.0, "low", "low"),
    "fs_hot": ("fs", 1.35, 70.0, "low", "low"),
}

# The devices at the finger sizes used in sbp_ota (W total, L in um, nf), each swept alone.
SWEEP = [
    ("pfet_01v8_lvt", 2.0, 6.0, 1),      # PMOS unit: tail, M7, M5r
    ("pfet_01v8_lvt", 39.0, 2.0, 2),     # pair candidates, 19.5 um fingers
    ("pfet_01v8_lvt", 39.0, 4.0, 2),
    ("pfet_01v8_lvt", 39.0, 6.0, 2),
    ("pfet_01v8_lvt", 39.0, 8.0, 2),
    ("nfet_01v8_lvt", 88.0, 8.0, 2),     # mirror, M6, M6r candidates, 44 um fingers
    ("nfet_01v8_lvt", 88.0, 10.0, 2),
    ("nfet_01v8_lvt", 88.0, 12.0, 2),
    ("nfet_01v8_lvt", 88.0, 16.0, 2),
    ("nfet_01v8_lvt", 88.0, 20.0, 2),
    ("nfet_01v8_lvt", 30.0, 4.0, 5),     # Rz and its replica Rd, 6 um fingers
]
# res_high_po segments (w, l in um): the mirror's degeneration unit at two lengths (sheet and
# heads), and the bias loop's Rs segment (its corner factor sets the bias current).
RESISTORS = [
    ("res_high_po", 0.69, 60.0),
    ("res_high_po", 0.69, 30.0),
    ("res_high_po", 0.69, 74.0),
]
VDS = 0.5           # |Vds| of the sweep: the pair and mirror sit near 0.5 V
VGS_MAX = 1.2
VGS_STEP = 0.002
VRES = 0.04         # across each resistor: the mirror's IR drop
NOISE_VGS = [round(0.04 + 0.02 * k, 3) for k in range(59)]   # on the DC grid, 0.04 to 1.2 V
NOISE_F = (10.0, 1e4, 1e5)          # flicker point; two white points
COLUMNS = ["device", "w_um", "l_um", "nf", "vgs", "vds", "id", "gm", "gds", "cgg"]
NOISE_COLUMNS = ["device", "w_um", "l_um", "nf", "vgs", "sid_10hz", "sid_10khz", "sid_100khz"]
RES_COLUMNS = ["device", "w_um", "l_um", "v", "i"]
IC_FIT = (0.01, 30.0)
IC_USE = (0.02, 10.0)               # range of the VA and Cgg monomials
NOISE_IC = (0.01, 3.0)              # range of the noise monomials: pair, mirror, M6
MIN_POINTS = 20
MIN_NOISE_POINTS = 5


class SweepError(Exception):
    """A sweep file is missing, garbled, or does not hold a usable device sweep."""


def phi_t(temp_c):
    return K_B * (temp_c + 273.15) / Q


# gm/ID = 2 / (n phiT (1 + sqrt(1 + IC))) with IC = ID / (I0 W/L), and its inverse
# Vgs = VT0 + n phiT (sqrt(1 + IC) - 2 + ln(sqrt(1 + IC) - 1)), after M. Goswami and S. Kundu,
# "Semi-Empirical Optimization of CMOS Low-noise Amplifier for Biomedical Data Acquisition",
# slides, section All-Inversion Region MOS Model
def gmid_law(ic, n, temp_c):
    """gm/ID of the all-region law (1/V)."""
    return 2.0 / (n * phi_t(temp_c) * (1.0 + np.sqrt(1.0 + np.asarray(ic, dtype=float))))


def vgs_law(ic, n, vt0, temp_c):
    s = np.sqrt(1.0 + np.asarray(ic, dtype=float))
    return vt0 + n * phi_t(temp_c) * (s - 2.0 + np.log(s - 1.0))


def subckt_name(device):
    return "sky130_fd_pr__" + device


def junctions(w, nf):
    """ad, as, pd, ps (um) by the xschem formulas, as in the cells."""
    wf = w / nf
    ad = int((nf + 1) / 2) * wf * 0.29
    as_ = int((nf + 2) / 2) * wf * 0.29
    pd = 2 * int((nf + 1) / 2) * (wf + 0.29)
    ps = 2 * int((nf + 2) / 2) * (wf + 0.29)
    return ad, as_, pd, ps


def model_header(corner):
    proc, _vdd, temp, res, cap = CORNERS[corner]
    k = KIT
    lines = [
        ".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
        ".param process_mc_factor=1", ".param mismatch_factor=1",
        f".include {k}/continuous/parameters_fet_{proc}.spice",
        f".include {k}/continuous/parameters_res_{res}.spice",
        f".include {k}/continuous/parameters_cap_{cap}.spice",
        f".include {k}/continuous/models_global.spice",
        f".include {k}/continuous/models_fet.spice",
        f".include {k}/continuous/models_capacitors.spice",
        f".include {k}/continuous/models_resistors.spice",
        f".include {k}/corners/{proc}.spice",
        f".temp {temp}",
    ]
    return "\n".join(lines)


def sweep_deck(corner, outfile, noisefile):
    """One ngspice deck: every device of SWEEP with its own drain source, one gate sweep, each
    resistor of RESISTORS at VRES; then each device's drain noise current at NOISE_VGS, copied
    by a CCCS into a noiseless 1 ohm (A^2/Hz as V^2/Hz)."""
    out = [f"* gmid_fit sweep at {corner}", model_header(corner),
           "Vg g 0 0 ac 1", "Eneg gneg 0 g 0 -1"]
    saves = []
    for k, (dev, w, l, nf) in enumerate(SWEEP):
        pol = -1 if dev.startswith("pfet") else 1
        ad, as_, pd, ps = junctions(w, nf)
        gate = "g" if pol > 0 else "gneg"
        out.append(f"Xd{k} d{k} {gate} 0 0 {subckt_name(dev)} w={w} l={l} nf={nf} "
                   f"ad={ad:.4g} as={as_:.4g} pd={pd:.4g} ps={ps:.4g}")
        out.append(f"Vd{k} d{k} 0 {pol * VDS}")
        out.append(f"F{k} 0 o{k} Vd{k} 1")
        out.append(f"Ro{k} o{k} 0 1 noisy=0")
        inst = f"@m.xd{k}.m{subckt_name(dev)}"
        saves += [f"i(Vd{k})", f"{inst}[gm]", f"{inst}[gds]", f"{inst}[cgg]"]
    for j, (dev, w, l) in enumerate(RESISTORS):
        out.append(f"Xr{j} r{j} 0 0 {subckt_name(dev)} w={w} l={l}")
        out.append(f"Vr{j} r{j} 0 {VRES}")
        saves.append(f"i(Vr{j})")
    out += [".control", "set wr_singlescale", "set wr_vecnames",
            "save " + " ".join(saves),
            f"dc Vg 0 {VGS_MAX} {VGS_STEP}",
            f"wrdata {outfile} " + " ".join(saves),
            "destroy all", "delete all",
            "unset wr_vecnames", "set appendwrite",
            "foreach v " + " ".join(f"{v:g}" for v in NOISE_VGS),
            "  alter @Vg[dc] = $v",
            "  foreach k " + " ".join(str(k) for k in range(len(SWEEP))),
            f"    noise v(o$k) Vg dec 1 {NOISE_F[0]:g} {NOISE_F[2]:g}",
            "    setplot previous",
            "    let nk = $k",
            "    let nv = $v",
            "    let s0 = onoise_spectrum[0]^2",
            f"    let s1 = onoise_spectrum[{round(math.log10(NOISE_F[1] / NOISE_F[0]))}]^2",
            f"    let s2 = onoise_spectrum[{round(math.log10(NOISE_F[2] / NOISE_F[0]))}]^2",
            f"    wrdata {noisefile} nk nv s0 s1 s2",
            "    destroy all",
            "  end",
            "end",
            ".endc", ".end"]
    return "\n".join(out) + "\n"


def run_sweep(corner):
    """Run ngspice for one corner (one thread, in a temporary folder); write the three CSVs."""
    if not shutil.which("ngspice"):
        raise SweepError("ngspice is not on PATH: cannot make the sweeps")
    os.makedirs(BUILD, exist_ok=True)
    with tempfile.TemporaryDirectory(prefix="gmid_fit_") as tmp:
        with open(os.path.join(tmp, ".spiceinit"), "w") as f:
            f.write("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
        with open(os.path.join(tmp, "sweep.sp"), "w") as f:
            f.write(sweep_deck(corner, "sweep.txt", "noise.txt"))
        r = subprocess.run(["ngspice", "-b", "sweep.sp"], cwd=tmp, capture_output=True,
                           text=True, timeout=1800)
        raw, rawn = os.path.join(tmp, "sweep.txt"), os.path.join(tmp, "noise.txt")
        if r.returncode != 0 or not os.path.exists(raw) or not os.path.exists(rawn):
            tail = "\n".join((r.stdout + r.stderr).splitlines()[-15:])
            raise SweepError(f"ngspice sweep at {corner} failed (exit {r.returncode}):\n{tail}")
        data = np.loadtxt(raw, skiprows=1)
        ndata = np.loadtxt(rawn, ndmin=2)
    vgs = data[:, 0]
    rows = []
    for k, (dev, w, l, nf) in enumerate(SWEEP):
        cols = data[:, 1 + 4 * k: 5 + 4 * k]
        for j in range(len(vgs)):
            idv, gm, gds, cgg = (abs(x) for x in cols[j])
            rows.append([dev, w, l, nf, vgs[j], VDS, idv, gm, gds, cgg])
    write_csv(sweep_path(corner), COLUMNS, rows, 4)
    # noise.txt: frequency, device index, vgs, S(10 Hz), S(10 kHz), S(100 kHz); the scalars
    # come once per point of the noise plot's scale, so keep the first
    nrows = []
    for row in ndata[np.isclose(ndata[:, 0], NOISE_F[0])]:
        dev, w, l, nf = SWEEP[int(round(row[1]))]
        nrows.append([dev, w, l, nf, row[2], row[3], row[4], row[5]])
    write_csv(sweep_path(corner, kind="noise"), NOISE_COLUMNS, nrows, 4)
    rrows = []
    base = 1 + 4 * len(SWEEP)
    for j, (dev, w, l) in enumerate(RESISTORS):
        rrows.append([dev, w, l, VRES, abs(data[0, base + j])])
    write_csv(sweep_path(corner, kind="res"), RES_COLUMNS, rrows, 3)
    return sweep_path(corner)


def write_csv(path, columns, rows, nkey):
    with open(path, "w", newline="") as f:
        wr = csv.writer(f)
        wr.writerow(columns)
        for row in rows:
            wr.writerow(row[:nkey] + [f"{x:.6e}" for x in row[nkey:]])


def sweep_path(corner, folder=None, kind="sweep"):
    """build/sizing/sweep_<corner>.csv; kind "noise" and "res" name the other two files."""
    return os.path.join(folder or BUILD, f"{kind}_{corner}.csv")


def load_sweep(path):
    """Read a sweep CSV into {(device, w, l, nf): dict of arrays}; fail clearly if unusable."""
    groups = {}
    for lineno, row in _read_rows(path, COLUMNS, "sweep"):
        try:
            key = (row[0].strip(), float(row[1]), float(row[2]), int(row[3]))
            vals = [float(x) for x in row[4:]]
        except ValueError:
            raise SweepError(f"sweep file {path} is garbled at line {lineno}: "
                             f"{row!r} is not numeric") from None
        if not all(math.isfinite(v) for v in vals) or key[1] <= 0 or key[2] <= 0:
            raise SweepError(f"sweep file {path} is garbled at line {lineno}: "
                             f"non-finite or non-positive value in {row!r}")
        groups.setdefault(key, []).append(vals)
    out = {}
    for key, vals in groups.items():
        a = np.array(vals)
        if len(a) < MIN_POINTS:
            raise SweepError(f"sweep file {path}: {key} has {len(a)} points, "
                             f"at least {MIN_POINTS} needed")
        order = np.argsort(a[:, 0])
        a = a[order]
        d = dict(zip(COLUMNS[4:], a.T))
        if np.any(np.diff(d["id"]) < 0) or d["id"][-1] <= 100 * max(d["id"][0], 1e-15):
            raise SweepError(f"sweep file {path}: {key} drain current does not rise with "
                             "|Vgs|: not a transistor sweep")
        out[key] = d
    return out


def _read_rows(path, columns, what):
    """Rows of a CSV with this header, as (line number, fields); fail clearly if unusable."""
    if not os.path.isfile(path):
        raise SweepError(f"{what} file {path} is missing: run sizing/gmid_fit.py (without "
                         "--from-csv) to make it")
    with open(path, newline="") as f:
        rd = csv.reader(f)
        try:
            header = next(rd)
        except StopIteration:
            raise SweepError(f"{what} file {path} is empty") from None
        if [h.strip() for h in header] != columns:
            raise SweepError(f"{what} file {path} is garbled: header {header!r}, "
                             f"expected {columns!r}")
        rows = list(enumerate(rd, start=2))
    for lineno, row in rows:
        if len(row) != len(columns):
            raise SweepError(f"{what} file {path} is garbled at line {lineno}: "
                             f"{len(row)} fields, expected {len(columns)}")
    if not rows:
        raise SweepError(f"{what} file {path} holds no data rows")
    return rows


def _numbers(path, lineno, row, what):
    try:
        vals = [float(x) for x in row]
    except ValueError:
        raise SweepError(f"{what} file {path} is garbled at line {lineno}: "
                         f"{row!r} is not numeric") from None
    if not all(math.isfinite(v) and v >= 0 for v in vals):
        raise SweepError(f"{what} file {path} is garbled at line {lineno}: "
                         f"non-finite or negative value in {row!r}")
    return vals


def load_noise(path):
    """Read a noise CSV into {(device, w, l, nf): array of (vgs, S10, S10k, S100k)}."""
    groups = {}
    for lineno, row in _read_rows(path, NOISE_COLUMNS, "noise"):
        vals = _numbers(path, lineno, row[1:], "noise")
        key = (row[0].strip(), vals[0], vals[1], int(vals[2]))
        groups.setdefault(key, []).append(vals[3:])
    out = {}
    for key, v in groups.items():
        a = np.array(v)
        if len(a) < MIN_NOISE_POINTS:
            raise SweepError(f"noise file {path}: {key} has {len(a)} points, at least "
                             f"{MIN_NOISE_POINTS} needed")
        out[key] = a[np.argsort(a[:, 0])]
    return out


def load_res(path):
    """Read a resistor CSV into {(device, w, l): ohms}."""
    out = {}
    for lineno, row in _read_rows(path, RES_COLUMNS, "resistor"):
        w, l, v, i = _numbers(path, lineno, row[1:], "resistor")
        if v <= 0 or i <= 0:
            raise SweepError(f"resistor file {path} is garbled at line {lineno}: "
                             f"no current in {row!r}")
        out[(row[0].strip(), w, l)] = v / i
    return out


def fit_device(d, w, l, temp_c):
    """Fit n, I0 (A per square), VT0 and the VA and Cgg monomials to one device's sweep."""
    vgs, idd, gm = d["vgs"], d["id"], d["gm"]
    ok = idd > 1e-13
    vgs, idd, gm = vgs[ok], idd[ok], gm[ok]
    gds, cgg = d["gds"][ok], d["cgg"][ok]
    gmid = gm / idd
    ut = phi_t(temp_c)
    ipk = int(np.argmax(gmid))
    if gmid[ipk] <= 0:
        raise SweepError("sweep has no positive gm/ID")
    n0 = 1.0 / (ut * gmid[ipk])
    j3 = ipk + int(np.argmin(np.abs(gmid[ipk:] - gmid[ipk] * 2.0 / 3.0)))
    i0 = idd[j3] / 3.0 / (w / l)
    n = n0
    sel = None
    for _ in range(4):
        ic = idd / (i0 * w / l)
        sel = (ic >= IC_FIT[0]) & (ic <= IC_FIT[1])
        if sel.sum() < 5:
            raise SweepError("sweep does not span the fitted inversion range")

        def resid(p):
            nn, ii = math.exp(p[0]), math.exp(p[1])
            return np.log(gmid_law(idd[sel] / (ii * w / l), nn, temp_c)) - np.log(gmid[sel])

        r = least_squares(resid, [math.log(n), math.log(i0)])
        n, i0 = math.exp(r.x[0]), math.exp(r.x[1])
    ic = idd / (i0 * w / l)
    sel = (ic >= IC_FIT[0]) & (ic <= IC_FIT[1])
    model = gmid_law(ic[sel], n, temp_c)
    rms_pct = float(100 * np.sqrt(np.mean((model / gmid[sel] - 1) ** 2)))
    vt0 = float(np.median(vgs[sel] - vgs_law(ic[sel], n, 0.0, temp_c)))
    vres = vgs[sel] - vgs_law(ic[sel], n, vt0, temp_c)
    # monomials in IC over the range that the OTA uses
    m = (ic >= IC_USE[0]) & (ic <= IC_USE[1])
    va = idd[m] / np.maximum(gds[m], 1e-30)
    vb, va_log = np.polyfit(np.log(ic[m]), np.log(va), 1)
    cg = cgg[m] / (w * l * 1e-12)
    cb, cg_log = np.polyfit(np.log(ic[m]), np.log(cg), 1)
    return {
        "n": n, "i0_a": i0, "vt0_v": vt0, "rms_gmid_pct": rms_pct,
        "max_vgs_err_mv": float(1e3 * np.max(np.abs(vres))),
        "va_a": float(math.exp(va_log)), "va_b": float(vb),
        "cgg_a": float(math.exp(cg_log)), "cgg_b": float(cb),
        "gmid_max": float(gmid[ipk]),
    }


def kf_bsim(flick, temp_c):
    """Gate-referred flicker coefficient, Svg = kf/(W L f^ef): the weak-inversion limit of the
    kit's unified BSIM4 model, noia kT q^2/(1e10 Cox^2)."""
    cox = EPS_OX / flick["toxe"]
    return flick["noia"] * K_B * (temp_c + 273.15) * Q * Q / (1e10 * cox * cox)


def fit_noise(d, rows, fit, w, l, temp_c):
    """Thermal-noise factor gamma = Sid/(4kT gm) and the ratio of ngspice's flicker at 10 Hz to
    kf_bsim, each a monomial in IC over NOISE_IC (the OTA's noisy devices). Sid's white part comes
    from the two upper points with the flicker slope ef removed."""
    vg, s10, s1, s2 = rows.T
    idd = np.interp(vg, d["vgs"], d["id"])
    gm = np.interp(vg, d["vgs"], d["gm"])
    ic = idd / (fit["i0_a"] * w / l)
    ef = fit["ef"]
    f0, f1, f2 = NOISE_F
    white = (s2 * f2 ** ef - s1 * f1 ** ef) / (f2 ** ef - f1 ** ef)
    white = np.where(white > 0, white, s2)
    kt4 = 4 * K_B * (temp_c + 273.15)
    sel = (ic >= NOISE_IC[0]) & (ic <= NOISE_IC[1]) & (gm > 0) & (s10 > white)
    if sel.sum() < MIN_NOISE_POINTS:
        raise SweepError(f"noise sweep has {int(sel.sum())} points in IC {NOISE_IC}, at least "
                         f"{MIN_NOISE_POINTS} needed")
    x = ic[sel]
    out = {}
    for name, y in (("gam", white[sel] / (kt4 * gm[sel])),
                    ("fl", (s10[sel] - white[sel]) / (gm[sel] ** 2 * kf_bsim(fit, temp_c)
                                                      / (w * l * 1e-12 * f0 ** ef)))):
        b, a_log = np.polyfit(np.log(x), np.log(y), 1)
        a = math.exp(a_log)
        out.update({f"{name}_a": a, f"{name}_b": float(b),
                    f"{name}_err_pct": float(100 * np.max(np.abs(a * x ** b / y - 1)))})
    return out


def kit_models_text():
    path = os.path.join(KIT, "continuous", "models_fet.spice")
    if not os.path.isfile(path):
        raise SweepError(f"kit model file {path} is missing (PDK_ROOT={PDK_ROOT})")
    with open(path) as f:
        return f.read()


def kit_flicker(text, device, w_finger_um, l_um):
    """noia, ef, toxe of the model bin that a device of this finger width and length uses."""
    m = re.search(r"^\.subckt\s+%s\s.*?^\.ends" % re.escape(subckt_name(device)), text,
                  re.S | re.M | re.I)
    if not m:
        raise SweepError(f"kit model file has no subcircuit {subckt_name(device)}")
    lines = []
    for ln in m.group(0).splitlines():
        if ln.startswith("+") and lines:
            lines[-1] += " " + ln[1:]
        else:
            lines.append(ln)
    w, l = w_finger_um * 1e-6, l_um * 1e-6
    for ln in lines:
        if not ln.lower().startswith(".model"):
            continue
        p = {k.lower(): v for k, v in re.findall(r"(\w+)\s*=\s*([^\s{}]+)", ln)}
        try:
            if not (float(p["lmin"]) <= l < float(p["lmax"]) and
                    float(p["wmin"]) <= w < float(p["wmax"])):
                continue
            return {"noia": float(p["noia"]), "ef": float(p["ef"]),
                    "toxe": float(p["toxe"])}
        except KeyError:
            continue
    raise SweepError(f"no model bin of {device} for W/nf = {w_finger_um} um, L = {l_um} um")


def fit_all(corners, folder=None):
    """Fits of every swept device and the resistors at each corner: (fits, resistors)."""
    text = kit_models_text()
    fits, res = [], []
    for corner in corners:
        path = sweep_path(corner, folder)
        sweeps = load_sweep(path)
        npath = sweep_path(corner, folder, "noise")
        noise = load_noise(npath)
        proc, _vdd, temp, _r, _c = CORNERS[corner]
        for key in sorted(sweeps):
            dev, w, l, nf = key
            if key not in noise:
                raise SweepError(f"{npath}: no noise rows of {key}")
            try:
                f = fit_device(sweeps[key], w, l, temp)
                f.update(kit_flicker(text, dev, w / nf, l))
                f.update(fit_noise(sweeps[key], noise[key], f, w, l, temp))
            except SweepError as e:
                raise SweepError(f"{path}: {key}: {e}") from None
            f.update({"corner": corner, "process": proc, "temp_c": temp, "device": dev,
                      "w_um": w, "l_um": l, "nf": nf})
            fits.append(f)
        for (dev, w, l), r in sorted(load_res(sweep_path(corner, folder, "res")).items()):
            res.append({"corner": corner, "device": dev, "w_um": w, "l_um": l, "r_ohm": r})
    return fits, res


def write_fit_file(fits, res, path=FIT_FILE):
    keys = ["n", "i0_a", "vt0_v", "rms_gmid_pct", "max_vgs_err_mv", "va_a", "va_b",
            "cgg_a", "cgg_b", "gmid_max", "gam_a", "gam_b", "gam_err_pct", "noia", "ef", "toxe",
            "fl_a", "fl_b", "fl_err_pct"]
    with open(path, "w") as f:
        f.write("# Generated by sizing/gmid_fit.py from ngspice sweeps (build/sizing/sweep_"
                "<corner>.csv): do not edit by hand.\n")
        f.write("# gm/ID = 2/(n phiT (1+sqrt(1+IC))), IC = ID/(i0_a W/L); "
                "Vgs = vt0_v + n phiT (sqrt(1+IC)-2+ln(sqrt(1+IC)-1));\n")
        f.write("# VA = ID/gds = va_a IC^va_b (V); Cgg/(W L) = cgg_a IC^cgg_b (F/m2); "
                f"|Vds| = {VDS} V, Vsb = 0.\n")
        f.write("# Sid,white = 4kT gm gam_a IC^gam_b (ngspice, tnoimod 1); noia, ef, toxe: "
                "flicker parameters of the device's bin in the kit's models_fet.spice;\n")
        f.write("# Svg = fl_a IC^fl_b kf/(W L f^ef), kf = noia kT q^2/(1e10 Cox^2) (ngspice at "
                f"10 Hz); [[res]]: res_high_po at {VRES} V.\n")
        for fit in fits:
            f.write("\n[[fit]]\n")
            f.write(f'corner = "{fit["corner"]}"\nprocess = "{fit["process"]}"\n'
                    f'temp_c = {fit["temp_c"]}\ndevice = "{fit["device"]}"\n')
            f.write(f'w_um = {fit["w_um"]}\nl_um = {fit["l_um"]}\nnf = {fit["nf"]}\n')
            for k in keys:
                f.write(f"{k} = {fit[k]:.6g}\n")
        for r in res:
            f.write("\n[[res]]\n")
            f.write(f'corner = "{r["corner"]}"\ndevice = "{r["device"]}"\n'
                    f'w_um = {r["w_um"]}\nl_um = {r["l_um"]}\nr_ohm = {r["r_ohm"]:.6g}\n')


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--from-csv", nargs="?", const=BUILD, default=None, metavar="DIR",
                    help="fit the sweeps already in DIR (default build/sizing/), no ngspice")
    ap.add_argument("--out", default=FIT_FILE, help="the fit file to write")
    ap.add_argument("--corners", default=",".join(CORNERS))
    a = ap.parse_args(argv)
    corners = [c.strip() for c in a.corners.split(",") if c.strip()]
    for c in corners:
        if c not in CORNERS:
            ap.error(f"unknown corner {c!r}; known: {', '.join(CORNERS)}")
    try:
        if a.from_csv is None:
            for c in corners:
                print(f"sweeping at {c}: {run_sweep(c)}")
        fits, res = fit_all(corners, a.from_csv)
    except SweepError as e:
        print(f"gmid_fit: error: {e}", file=sys.stderr)
        return 2
    write_fit_file(fits, res, a.out)
    print(f"{'corner':8s} {'device':14s} {'W':>6s} {'L':>5s} {'nf':>3s} {'n':>6s} "
          f"{'I0 nA/sq':>9s} {'VT0':>6s} {'rms%':>5s} {'VA(IC=1)':>8s} {'gam(1)':>6s} "
          f"{'gam_b':>6s} {'fl(1)':>6s} {'fl_b':>6s}")
    for f in fits:
        print(f"{f['corner']:8s} {f['device']:14s} {f['w_um']:6.1f} {f['l_um']:5.1f} "
              f"{f['nf']:3d} {f['n']:6.3f} {f['i0_a'] * 1e9:9.2f} {f['vt0_v']:6.3f} "
              f"{f['rms_gmid_pct']:5.1f} {f['va_a']:8.1f} {f['gam_a']:6.3f} {f['gam_b']:6.3f} "
              f"{f['fl_a']:6.3f} {f['fl_b']:6.3f}")
    for r in res:
        print(f"{r['corner']:8s} {r['device']:14s} {r['w_um']:6.2f} {r['l_um']:5.1f} "
              f"{r['r_ohm'] / 1e3:9.2f} kohm")
    print(f"wrote {a.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
