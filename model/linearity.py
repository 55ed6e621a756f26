#!/usr/bin/env python3
"""The model's linearity at one corner: gain and THD of a 100 Hz tone from 1 to 20 mVpp."""
import argparse
import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402
import model_bench  # noqa: E402
from measure import MeasureError  # noqa: E402

F_TONE = 100.0
PERIODS = 3
SAMPLES = 96
AMPLITUDES_MVPP = range(1, 21)
THD_LIMIT = 0.01


def main(argv):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("params", help="sbp_params.svh from a model bench run (its record folder)")
    ap.add_argument("--vdd", type=float, required=True)
    ap.add_argument("--out", required=True, help="folder for the runs")
    args = ap.parse_args(argv)

    try:
        p = model_bench.read_parameters(args.params)
        p.update({"NOISE": 0, "DT": 1e-6})
        out = os.path.abspath(args.out)
        os.makedirs(out, exist_ok=True)
        model_bench.write_parameters(p, os.path.join(out, "sbp_params.svh"))
        with open(os.path.join(out, "tone_list.txt"), "w") as f:
            f.write(f"{F_TONE:.6e} {5 / F_TONE:.6e} {PERIODS / F_TONE:.6e} {SAMPLES}\n")
        ratios = {}
        for a in AMPLITUDES_MVPP:
            rec = f"tones_{a}mvpp.txt"
            model_bench.icarus("tb_tones", out, out, args.vdd, ["+tones=tone_list.txt", f"+rec={rec}"],
                               top_params=[("AMPLITUDE", a * 0.5e-3)])
            rows = model_bench.read_rows(os.path.join(out, rec), 4)
            if len(rows) != SAMPLES:
                raise MeasureError(f"{rec}: {len(rows)} samples, not {SAMPLES}")
            ratios[a] = measure.thd([r[3] for r in rows], PERIODS)
            gain = measure.tone_gains(rows)[rows[0][0]]
            print(f"gain_{a}mvpp_db = {20 * math.log10(gain):.4f}")
            print(f"thd_{a}mvpp_pct = {100 * ratios[a]:.4g}")
        largest = measure.largest_within(ratios, THD_LIMIT)
    except (MeasureError, OSError, ValueError) as e:
        print(f"linearity: {e}")
        return 1

    if largest is None:
        print(f"linearity: THD above 1% already at {AMPLITUDES_MVPP[0]} mVpp")
        return 1
    if largest == AMPLITUDES_MVPP[-1]:
        print(f"linearity: THD within 1% up to the sweep's end, {largest} mVpp")
    print(f"vin_thd1_mvpp = {largest}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
