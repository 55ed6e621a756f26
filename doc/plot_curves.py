#!/usr/bin/env python3
"""Draws the datasheet's main curves as small PNGs from the benches' run folders.

Every file is read before any curve is drawn, and a missing or garbled one stops the script.
"""
import argparse
import os
import sys
import warnings

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib import ticker  # noqa: E402

CORNERS = [("tt", "tt: 1.5 V, 27 C"), ("ss_cold", "ss_cold: 1.35 V, 0 C"), ("ff_hot", "ff_hot: 1.8 V, 70 C"),
           ("fs_hot", "fs_hot: 1.35 V, 70 C")]
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red", "fs_hot": "tab:orange"}
STEP_TIME = 3.0          # s, tb_record's T_STEP
RESTORE_RUN = "tt_stepp_-0.3_trec_0.3"   # the estep run of the timing diagram: -300 mV on elec+
RESTORE_STEP = 0.1       # s, estep's step
RESTORE_SPAN = (-0.002, 0.008)           # s around the step
STEP_SIZE = 0.3          # V, tb_record's V_STEP
FIGSIZE = (6.4, 4.0)     # in, 640 x 400 px
DPI = 100


class CurveError(Exception):
    """A curve's file is missing, unreadable or not in the expected columns."""


def read_table(path, columns):
    """The rows of a whitespace table of finite numbers in the given columns, at least two rows."""
    if not os.path.isfile(path):
        raise CurveError(f"{path}: no such file")
    try:
        with warnings.catch_warnings():
            warnings.simplefilter("ignore")
            data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as e:
        raise CurveError(f"{path}: unreadable: {e}") from e
    if data.shape[0] < 2 or data.shape[1] != columns:
        raise CurveError(f"{path}: expected {columns} columns and at least 2 rows, "
                         f"found {data.shape[1]} columns and {data.shape[0]} rows")
    if not np.all(np.isfinite(data)):
        raise CurveError(f"{path}: a value is not finite")
    return data


def increasing(path, x, name):
    """x, after checking that it rises strictly."""
    if not np.all(np.diff(x) > 0):
        raise CurveError(f"{path}: the {name} column does not rise strictly")
    return x


def read_wrdata(path, count):
    """The scale and count real vectors of an ngspice wrdata file: scale, value pairs."""
    data = read_table(path, 2 * count)
    f = increasing(path, data[:, 0], "frequency")
    if f[0] <= 0:
        raise CurveError(f"{path}: a frequency is not positive")
    for k in range(1, count):
        if not np.allclose(data[:, 2 * k], f, rtol=1e-9, atol=0):
            raise CurveError(f"{path}: the frequency columns differ")
    return f, [data[:, 2 * k + 1] for k in range(count)]


def read_ac(path):
    """Frequency Hz, gain dB and phase degrees of ac_response.txt."""
    f, (gain_db, phase_deg) = read_wrdata(path, 2)
    return f, gain_db, phase_deg


def read_noise(path):
    """Frequency Hz and input-referred density V/rtHz of noise_density.txt."""
    f, (density,) = read_wrdata(path, 1)
    if not np.all(density > 0):
        raise CurveError(f"{path}: a noise density is not positive")
    return f, density


def read_psrr(path):
    """Frequency Hz and the supply transfers of out - vref and of out, dB, of psrr_response.txt."""
    f, (out_vref_db, out_db) = read_wrdata(path, 2)
    return f, out_vref_db, out_db


def read_record(path):
    """Time s, ECG differential input V, out V and vref V of the model's record.txt."""
    data = read_table(path, 4)
    t = increasing(path, data[:, 0], "time")
    return t, data[:, 1], data[:, 2], data[:, 3]


def read_restore(folder):
    """Time s, out - vref V, run and ovl (shares of vdd) of an estep run folder."""
    wave_path = os.path.join(folder, "estep_wave.txt")
    ovl_path = os.path.join(folder, "estep_ovl.txt")
    wave = read_table(wave_path, 4)
    ovl = read_table(ovl_path, 2)
    t = increasing(wave_path, wave[:, 0], "time")
    if ovl.shape[0] != wave.shape[0] or not np.allclose(ovl[:, 0], t):
        raise CurveError(f"{ovl_path}: its times are not those of {wave_path}")
    return t, wave[:, 1], wave[:, 3], ovl[:, 1]


def core_netlist(folder):
    """Which sbp_core a run used, from the first lines of its cells.spice."""
    path = os.path.join(folder, "cells.spice")
    try:
        with open(path) as f:
            head = [f.readline() for _ in range(3)]
    except OSError as e:
        raise CurveError(f"{path}: unreadable: {e}") from e
    if any(line.startswith("* sbp_core, extracted") for line in head):
        return "extracted sbp_core"
    if any(line.strip() == "* sbp_core" for line in head):
        return "schematic sbp_core"
    raise CurveError(f"{path}: names no sbp_core in its first lines")


def bench_netlist(folder):
    """The core's netlist of a bench's three corners, the same at each."""
    names = {core_netlist(os.path.join(folder, corner)) for corner, _ in CORNERS}
    if len(names) != 1:
        raise CurveError(f"{folder}: the corners ran on different cores: {', '.join(sorted(names))}")
    return names.pop()


def corner_files(folder, name):
    """The path of name in each corner's folder under folder."""
    return {corner: os.path.join(folder, corner, name) for corner, _ in CORNERS}


def read_all(folders):
    """Every curve's data, keyed by bench and corner."""
    data = {"ac": {}, "noise": {}, "psrr": {}, "netlist": {}}
    for corner, path in corner_files(folders["ac"], "ac_response.txt").items():
        data["ac"][corner] = read_ac(path)
    for corner, path in corner_files(folders["noise"], "noise_density.txt").items():
        data["noise"][corner] = read_noise(path)
    for corner, path in corner_files(folders["psrr"], "psrr_response.txt").items():
        data["psrr"][corner] = read_psrr(path)
    data["model"] = read_record(os.path.join(folders["model"], "tt", "record.txt"))
    restore = os.path.join(folders["estep"], RESTORE_RUN)
    data["restore"] = read_restore(restore)
    data["netlist"]["estep"] = core_netlist(restore)
    for bench in ("ac", "noise", "psrr"):
        data["netlist"][bench] = bench_netlist(folders[bench])
    return data


def save(fig, path):
    fig.savefig(path, dpi=DPI)
    plt.close(fig)
    print(f"wrote {path}")


def plot_gain_phase(ac, netlist, path):
    fig, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=FIGSIZE)
    for corner, label in CORNERS:
        f, gain_db, phase_deg = ac[corner]
        top.semilogx(f, gain_db, color=COLOURS[corner], label=label)
        bottom.semilogx(f, phase_deg, color=COLOURS[corner], label=label)
    top.set_title(f"sbp_channel, {netlist}: gain (out - vref) / (inp - inn)\n"
                  "(ac bench: 10 kohm electrode resistors, 300 mV offset, 1 pF load)", fontsize=10)
    top.set_ylabel("gain, dB")
    top.legend(fontsize=8, loc="lower center")
    top.grid(True, which="both", alpha=0.3)
    bottom.set_ylabel("phase, deg")
    bottom.set_xlabel("frequency, Hz")
    bottom.grid(True, which="both", alpha=0.3)
    fig.tight_layout()
    save(fig, path)


def plot_noise(noise, netlist, path):
    fig, ax = plt.subplots(figsize=FIGSIZE)
    for corner, label in CORNERS:
        f, density = noise[corner]
        ax.loglog(f, density * 1e9, color=COLOURS[corner], label=label)
    ax.set_title(f"sbp_channel, {netlist}: input-referred noise (ngspice .noise)\n"
                 "(10 kohm electrode resistors; the junction terms added by hand are not in it)",
                 fontsize=10)
    ax.set_xlabel("frequency, Hz")
    ax.set_ylabel("noise density, nV/rtHz")
    ax.yaxis.set_major_formatter(ticker.FormatStrFormatter("%g"))
    ax.yaxis.set_minor_formatter(ticker.FormatStrFormatter("%g"))
    ax.tick_params(axis="y", which="both", labelsize=8)
    ax.legend(fontsize=8)
    ax.grid(True, which="both", alpha=0.3)
    fig.tight_layout()
    save(fig, path)


def plot_psrr(psrr, netlist, path):
    fig, ax = plt.subplots(figsize=FIGSIZE)
    for corner, label in CORNERS:
        f, out_vref_db, out_db = psrr[corner]
        ax.semilogx(f, out_vref_db, color=COLOURS[corner], label=label)
        ax.semilogx(f, out_db, color=COLOURS[corner], linestyle="--")
    # line styles
    ax.plot([], [], color="black", label="solid: out - vref")
    ax.plot([], [], color="black", linestyle="--", label="dashed: out")
    ax.axvline(100, color="grey", linestyle=":", linewidth=1)
    ax.set_title(f"sbp_channel, {netlist}: supply transfer per volt on vdd\n"
                 "(electrodes quiet through 10 kohm, 1 pF load)", fontsize=10)
    ax.set_xlabel("frequency, Hz")
    ax.set_ylabel("transfer, dB")
    ax.legend(fontsize=8, loc="center left")
    ax.grid(True, which="both", alpha=0.3)
    fig.tight_layout()
    save(fig, path)


def plot_record(record, path):
    t, vin, out, vref = record
    fig, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=FIGSIZE)
    top.plot(t, vin * 1e3, color="tab:blue", linewidth=0.8)
    top.set_title("Real-number model (sbp_channel.sv), tt: 10 s ECG-like record", fontsize=10)
    top.set_ylabel("input, mV")
    bottom.plot(t, out, color="tab:blue", linewidth=0.8, label="out")
    bottom.plot(t, vref, color="grey", linestyle="--", linewidth=0.8, label="vref")
    bottom.set_ylabel("output, V")
    bottom.set_xlabel("time, s")
    bottom.legend(fontsize=8, loc="upper right")
    for ax in (top, bottom):
        ax.axvline(STEP_TIME, color="tab:red", linestyle=":", linewidth=1)
        ax.grid(True, alpha=0.3)
    bottom.annotate(f"+{STEP_SIZE * 1e3:.0f} mV electrode step on inp at {STEP_TIME:g} s\n"
                    "(not in the input trace)",
                    xy=(STEP_TIME, 0.06), xycoords=("data", "axes fraction"), xytext=(4, 0),
                    textcoords="offset points", va="bottom", fontsize=8, color="tab:red")
    fig.tight_layout()
    save(fig, path)


def plot_restore(restore, netlist, path):
    t, x, run, ovl = restore
    keep = (t >= RESTORE_STEP + RESTORE_SPAN[0]) & (t <= RESTORE_STEP + RESTORE_SPAN[1])
    ms = (t[keep] - RESTORE_STEP) * 1e3
    fig, (top, middle, bottom) = plt.subplots(3, 1, sharex=True, figsize=FIGSIZE,
                                              gridspec_kw={"height_ratios": [3, 1, 1]})
    top.plot(ms, x[keep], color="tab:blue", linewidth=1)
    top.set_title(f"Fast restore, tt: -300 mV step on elec+ at 0 ms ({netlist})", fontsize=10)
    top.set_ylabel("out - vref, V")
    middle.step(ms, run[keep], where="post", color="tab:green", linewidth=1)
    middle.set_ylabel("run")
    bottom.step(ms, ovl[keep], where="post", color="tab:red", linewidth=1)
    bottom.set_ylabel("ovl")
    bottom.set_xlabel("time from the step, ms")
    for ax in (middle, bottom):
        ax.set_yticks([0, 1])
        ax.set_ylim(-0.2, 1.2)
    for ax in (top, middle, bottom):
        ax.grid(True, alpha=0.3)
    fig.tight_layout()
    save(fig, path)


def main(argv):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("spec", nargs="?", default="build/signoff/skybiopot/spec",
                    help="folder of BENCH/CORNER run folders (default %(default)s)")
    for bench in ("ac", "noise", "psrr", "model", "estep"):
        ap.add_argument(f"--{bench}", metavar="FOLDER",
                        help=f"folder of the {bench} bench's CORNER folders (default SPEC/{bench})")
    ap.add_argument("--out", default="doc", help="folder for the PNGs (default %(default)s)")
    args = ap.parse_args(argv[1:])
    folders = {bench: getattr(args, bench) or os.path.join(args.spec, bench)
               for bench in ("ac", "noise", "psrr", "model", "estep")}
    try:
        data = read_all(folders)
    except CurveError as e:
        print(f"plot_curves: {e}", file=sys.stderr)
        return 1

    os.makedirs(args.out, exist_ok=True)
    plot_gain_phase(data["ac"], data["netlist"]["ac"], os.path.join(args.out, "gain_phase.png"))
    plot_noise(data["noise"], data["netlist"]["noise"], os.path.join(args.out, "noise_density.png"))
    plot_psrr(data["psrr"], data["netlist"]["psrr"], os.path.join(args.out, "psrr.png"))
    plot_record(data["model"], os.path.join(args.out, "model_record.png"))
    plot_restore(data["restore"], data["netlist"]["estep"], os.path.join(args.out, "restore_timing.png"))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
