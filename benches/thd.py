#!/usr/bin/env python3
"""THD of a periodic record, the post script of the thd bench."""
import math
import os
import sys

HARMONICS = 10


class RecordError(Exception):
    pass


def read_record(path):
    """(t, x) lists from whitespace-separated columns; the last column is the value."""
    if not os.path.isfile(path):
        raise RecordError(f"{path}: no such file")
    t, x = [], []
    with open(path) as f:
        for n, line in enumerate(f, 1):
            parts = line.split()
            if not parts:
                continue
            if len(parts) < 2:
                raise RecordError(f"{path}:{n}: expected time and value, got {line.strip()!r}")
            try:
                t.append(float(parts[0]))
                x.append(float(parts[-1]))
            except ValueError:
                raise RecordError(f"{path}:{n}: not a number: {line.strip()!r}")
            if not (math.isfinite(t[-1]) and math.isfinite(x[-1])):
                raise RecordError(f"{path}:{n}: not a finite number: {line.strip()!r}")
    if len(t) < 16:
        raise RecordError(f"{path}: {len(t)} samples, too few")
    for a, b in zip(t, t[1:]):
        if not b > a:
            raise RecordError(f"{path}: time does not increase at t = {a}")
    return t, x


def harmonics(t, x, f0, periods):
    """Amplitudes A_1..A_HARMONICS over the last `periods` periods of f0 (uniform grid)."""
    dt = (t[-1] - t[0]) / (len(t) - 1)
    if any(abs((b - a) - dt) > 1e-3 * dt for a, b in zip(t, t[1:])):
        raise RecordError("the record is not on a uniform time grid")
    span = periods / f0
    if t[-1] - t[0] < span * (1 - 1e-9):
        raise RecordError(f"record of {t[-1] - t[0]:g} s is shorter than {periods} periods")
    n = int(round(span / dt))
    ts, xs = t[-n:], x[-n:]
    mean = sum(xs) / n
    amps = []
    for k in range(1, HARMONICS + 1):
        w = 2 * math.pi * k * f0
        a = sum((v - mean) * math.sin(w * s) for s, v in zip(ts, xs)) * 2 / n
        b = sum((v - mean) * math.cos(w * s) for s, v in zip(ts, xs)) * 2 / n
        amps.append(math.hypot(a, b))
    return amps


def thd_pct(amps):
    if amps[0] <= 0:
        raise RecordError("no fundamental")
    return 100 * math.sqrt(sum(a * a for a in amps[1:])) / amps[0]


# thd_pct = 100 sqrt(sum over k = 2..10 of A_k^2) / A_1, each A_k a discrete Fourier sum over
# the last whole periods of f0
def main(argv):
    args = list(argv[1:])
    f0, periods = 100.0, 5
    path = None
    while args:
        a = args.pop(0)
        if a == "--f0":
            f0 = float(args.pop(0))
        elif a == "--periods":
            periods = int(args.pop(0))
        else:
            path = a
    if path is None:
        d = os.environ.get("SIGNOFF_DIR")
        if not d:
            print("thd.py: no file given and SIGNOFF_DIR is not set", file=sys.stderr)
            return 2
        path = os.path.join(d, "thd_wave.txt")
    try:
        t, x = read_record(path)
        amps = harmonics(t, x, f0, periods)
        thd = thd_pct(amps)
    except RecordError as e:
        print(f"thd.py: {e}", file=sys.stderr)
        return 1
    print(f"thd_pct = {thd:.6g}")
    print(f"fund_mv = {amps[0] * 1e3:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
