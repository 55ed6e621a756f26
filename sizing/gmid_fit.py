#!/usr/bin/env python3
"""Fits the all-region gm/ID law (n and I0) to ngspice sweeps of the kit's devices.

For each swept device and corner it also fits VT0, the Early voltage and the gate capacitance
per area as monomials in IC, and copies the device's flicker parameters from the kit. The
results go to sizing/gmid_fit.toml for the sizing program.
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

# The corners of signoff/skybiopot.limits.toml: process, vdd, temperature, res, cap.
CORNERS = {
    "tt": ("tt", 1.5, 27.0, "nom", "nom"),
    "ss_cold": ("ss", 1.35, 0.0, "high", "high"),
    "ff_hot": ("ff", 1.8, 70.0, "low", "low"),
}

# The devices at the sizes used in sbp_ota (W total, L, nf in um), each swept alone.
SWEEP = [
    ("pfet_01v8_lvt", 2.0, 6.0, 1),      # the PMOS current-source unit (tail, load, replica)
    ("pfet_01v8_lvt", 40.0, 2.0, 4),     # input-pair candidates, 10 um fingers
    ("pfet_01v8_lvt", 40.0, 4.0, 4),
    ("pfet_01v8_lvt", 40.0, 6.0, 4),
    ("pfet_01v8_lvt", 40.0, 8.0, 4),
    ("nfet_01v8", 20.0, 8.0, 2),         # mirror and second-stage candidates
    ("nfet_01v8", 20.0, 12.0, 2),
    ("nfet_01v8", 20.0, 16.0, 2),
    ("nfet_01v8", 20.0, 18.0, 2),
    ("nfet_01v8", 20.0, 20.0, 2),
    ("nfet_01v8_lvt", 2.0, 4.0, 1),      # Rz and its replica diode
    ("nfet_01v8_lvt", 2.0, 8.0, 1),
]
VDS = 0.5           # |Vds| of the sweep: the pair and mirror sit near 0.5 V
VGS_MAX = 1.2
VGS_STEP = 0.002
COLUMNS = ["device", "w_um", "l_um", "nf", "vgs", "vds", "id", "gm", "gds", "cgg"]
IC_FIT = (0.01, 30.0)
MIN_POINTS = 20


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
        f".include {k}/corners/{proc}.spice",
        f".temp {temp}",
    ]
    return "\n".join(lines)


def sweep_deck(corner, outfile):
    """One ngspice deck: every device of SWEEP with its own drain source, one gate sweep."""
    out = [f"* gmid_fit sweep at {corner}", model_header(corner),
           "Vg g 0 0", "Eneg gneg 0 g 0 -1"]
    saves, names = [], []
    for k, (dev, w, l, nf) in enumerate(SWEEP):
        pol = -1 if dev.startswith("pfet") else 1
        ad, as_, pd, ps = junctions(w, nf)
        gate = "g" if pol > 0 else "gneg"
        out.append(f"Xd{k} d{k} {gate} 0 0 {subckt_name(dev)} w={w} l={l} nf={nf} "
                   f"ad={ad:.4g} as={as_:.4g} pd={pd:.4g} ps={ps:.4g}")
        out.append(f"Vd{k} d{k} 0 {pol * VDS}")
        inst = f"@m.xd{k}.m{subckt_name(dev)}"
        vecs = [f"i(Vd{k})", f"{inst}[gm]", f"{inst}[gds]", f"{inst}[cgg]"]
        saves += vecs
        names.append(vecs)
    out += [".control", "set wr_singlescale", "set wr_vecnames",
            "save " + " ".join(saves),
            f"dc Vg 0 {VGS_MAX} {VGS_STEP}",
            f"wrdata {outfile} " + " ".join(saves), ".endc", ".end"]
    return "\n".join(out) + "\n", names


def run_sweep(corner):
    """Run ngspice for one corner (one thread, in a temporary folder); write the CSV."""
    if not shutil.which("ngspice"):
        raise SweepError("ngspice is not on PATH: cannot make the sweeps")
    os.makedirs(BUILD, exist_ok=True)
    with tempfile.TemporaryDirectory(prefix="gmid_fit_") as tmp:
        with open(os.path.join(tmp, ".spiceinit"), "w") as f:
            f.write("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
        deck, names = sweep_deck(corner, "sweep.txt")
        with open(os.path.join(tmp, "sweep.sp"), "w") as f:
            f.write(deck)
        r = subprocess.run(["ngspice", "-b", "sweep.sp"], cwd=tmp, capture_output=True,
                           text=True, timeout=600)
        raw = os.path.join(tmp, "sweep.txt")
        if r.returncode != 0 or not os.path.exists(raw):
            tail = "\n".join((r.stdout + r.stderr).splitlines()[-15:])
            raise SweepError(f"ngspice sweep at {corner} failed (exit {r.returncode}):\n{tail}")
        data = np.loadtxt(raw, skiprows=1)
    vgs = data[:, 0]
    rows = []
    for k, (dev, w, l, nf) in enumerate(SWEEP):
        cols = data[:, 1 + 4 * k: 5 + 4 * k]
        for j in range(len(vgs)):
            idv, gm, gds, cgg = (abs(x) for x in cols[j])
            rows.append([dev, w, l, nf, vgs[j], VDS, idv, gm, gds, cgg])
    path = sweep_path(corner)
    with open(path, "w", newline="") as f:
        wr = csv.writer(f)
        wr.writerow(COLUMNS)
        for row in rows:
            wr.writerow(row[:4] + [f"{x:.6e}" for x in row[4:]])
    return path


def sweep_path(corner, folder=None):
    return os.path.join(folder or BUILD, f"sweep_{corner}.csv")


def load_sweep(path):
    """Read a sweep CSV into {(device, w, l, nf): dict of arrays}; fail clearly if unusable."""
    if not os.path.isfile(path):
        raise SweepError(f"sweep file {path} is missing: run sizing/gmid_fit.py (without "
                         "--from-csv) to make it")
    with open(path, newline="") as f:
        rd = csv.reader(f)
        try:
            header = next(rd)
        except StopIteration:
            raise SweepError(f"sweep file {path} is empty") from None
        if [h.strip() for h in header] != COLUMNS:
            raise SweepError(f"sweep file {path} is garbled: header {header!r}, "
                             f"expected {COLUMNS!r}")
        groups = {}
        for lineno, row in enumerate(rd, start=2):
            if len(row) != len(COLUMNS):
                raise SweepError(f"sweep file {path} is garbled at line {lineno}: "
                                 f"{len(row)} fields, expected {len(COLUMNS)}")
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
    if not groups:
        raise SweepError(f"sweep file {path} holds no data rows")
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
    m = (ic >= 0.02) & (ic <= 10.0)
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
    text = kit_models_text()
    fits = []
    for corner in corners:
        path = sweep_path(corner, folder)
        sweeps = load_sweep(path)
        temp = CORNERS[corner][2]
        for key in sorted(sweeps):
            dev, w, l, nf = key
            try:
                f = fit_device(sweeps[key], w, l, temp)
            except SweepError as e:
                raise SweepError(f"{path}: {key}: {e}") from None
            f.update(kit_flicker(text, dev, w / nf, l))
            f.update({"corner": corner, "device": dev, "w_um": w, "l_um": l, "nf": nf})
            fits.append(f)
    return fits


def write_fit_file(fits, path=FIT_FILE):
    keys = ["n", "i0_a", "vt0_v", "rms_gmid_pct", "max_vgs_err_mv", "va_a", "va_b",
            "cgg_a", "cgg_b", "gmid_max", "noia", "ef", "toxe"]
    with open(path, "w") as f:
        f.write("# Generated by sizing/gmid_fit.py from ngspice sweeps (build/sizing/sweep_"
                "<corner>.csv): do not edit by hand.\n")
        f.write("# gm/ID = 2/(n phiT (1+sqrt(1+IC))), IC = ID/(i0_a W/L); "
                "Vgs = vt0_v + n phiT (sqrt(1+IC)-2+ln(sqrt(1+IC)-1));\n")
        f.write("# VA = ID/gds = va_a IC^va_b (V); Cgg/(W L) = cgg_a IC^cgg_b (F/m2); "
                f"|Vds| = {VDS} V, Vsb = 0.\n")
        f.write("# noia, ef, toxe: flicker parameters of the device's bin in the kit's "
                "models_fet.spice.\n")
        for fit in fits:
            f.write("\n[[fit]]\n")
            f.write(f'corner = "{fit["corner"]}"\ndevice = "{fit["device"]}"\n')
            f.write(f'w_um = {fit["w_um"]}\nl_um = {fit["l_um"]}\nnf = {fit["nf"]}\n')
            for k in keys:
                f.write(f"{k} = {fit[k]:.6g}\n")


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--from-csv", nargs="?", const=BUILD, default=None, metavar="DIR",
                    help="fit the sweeps already in DIR (default build/sizing/), no ngspice")
    ap.add_argument("--out", default=FIT_FILE, help="the fit file to write")
    ap.add_argument("--corners", default="tt,ss_cold,ff_hot")
    a = ap.parse_args(argv)
    corners = [c.strip() for c in a.corners.split(",") if c.strip()]
    for c in corners:
        if c not in CORNERS:
            ap.error(f"unknown corner {c!r}; known: {', '.join(CORNERS)}")
    try:
        if a.from_csv is None:
            for c in corners:
                print(f"sweeping at {c}: {run_sweep(c)}")
        fits = fit_all(corners, a.from_csv)
    except SweepError as e:
        print(f"gmid_fit: error: {e}", file=sys.stderr)
        return 2
    write_fit_file(fits, a.out)
    print(f"{'corner':8s} {'device':14s} {'W':>6s} {'L':>5s} {'nf':>3s} {'n':>6s} "
          f"{'I0 nA/sq':>9s} {'VT0':>6s} {'rms%':>5s} {'VA(IC=1)':>8s}")
    for f in fits:
        print(f"{f['corner']:8s} {f['device']:14s} {f['w_um']:6.1f} {f['l_um']:5.1f} "
              f"{f['nf']:3d} {f['n']:6.3f} {f['i0_a'] * 1e9:9.2f} {f['vt0_v']:6.3f} "
              f"{f['rms_gmid_pct']:5.1f} {f['va_a']:8.1f}")
    print(f"wrote {a.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
