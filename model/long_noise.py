#!/usr/bin/env python3
"""A long noise record of the model at one corner, its input-referred density and rms."""
import argparse
import math
import os
import sys

import numpy as np
from scipy import signal

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import model_bench  # noqa: E402
from measure import MeasureError  # noqa: E402


def band_rms(f, density, lo, hi):
    """rms of a one-sided density over [lo, hi] by trapezoids."""
    b = (f >= lo) & (f <= hi)
    if b.sum() < 2:
        raise MeasureError(f"spectrum: fewer than two points in {lo:g} to {hi:g} Hz")
    return math.sqrt(np.trapezoid(density[b] ** 2, f[b]))


def main(argv):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("params", help="sbp_params.svh from a model bench run (its record folder)")
    ap.add_argument("--vdd", type=float, required=True)
    ap.add_argument("--seconds", type=float, default=20.0)
    ap.add_argument("--out", required=True, help="folder for the record")
    args = ap.parse_args(argv)

    try:
        p = model_bench.read_parameters(args.params)
        dt = 20e-6
        p.update({"NOISE": 1, "DT": dt})
        args.out = os.path.abspath(args.out)
        os.makedirs(args.out, exist_ok=True)
        model_bench.write_parameters(p, os.path.join(args.out, "sbp_params.svh"))
        top = [("T_END", args.seconds), ("R_WAVE", 0.0), ("T_STEP", 1e9), ("T_SAMPLE", dt)]
        model_bench.icarus("tb_record", args.out, args.out, args.vdd, ["+rec=noise_record.txt"], top_params=top)
        rec = np.loadtxt(os.path.join(args.out, "noise_record.txt"))
    except (MeasureError, OSError, ValueError) as e:
        print(f"long_noise: {e}")
        return 1

    eq = model_bench.equations(p)
    gain = 10 ** (eq["gain_param_db"] / 20)
    t, out = rec[:, 0], rec[:, 2]
    x = out[t > 0.1]
    f, psd = signal.welch(x - x.mean(), fs=1 / dt, nperseg=int(4.0 / dt))
    density = np.sqrt(psd) / gain
    # the record holds no electrode resistors: their 4kTR is added as the equations add it
    vn = math.sqrt(band_rms(f, density, 0.5, 1000.0) ** 2 + (eq["vn_rs_uvrms"] * 1e-6) ** 2)
    print(f"seconds = {args.seconds:g}")
    for spot in (1.0, 10.0, 100.0, 1000.0):
        k = int(np.argmin(abs(f - spot)))
        print(f"vn{spot:g}hz_nv = {density[k] * 1e9:.4g}")
    print(f"vn_record_uvrms = {vn * 1e6:.4g}")
    print(f"vn_param_uvrms = {eq['vn_param_uvrms']:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
