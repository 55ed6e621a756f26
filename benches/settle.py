#!/usr/bin/env python3
"""Time for the channel to be ready after an event: the post script of the ready and estep benches."""
import math
import os
import sys

GAIN_TOL = 10 ** (0.5 / 20) - 1


class RecordError(Exception):
    pass


def read_record(path):
    if not os.path.isfile(path):
        raise RecordError(f"{path}: no such file")
    rows = []
    with open(path) as f:
        for n, line in enumerate(f, 1):
            parts = line.split()
            if not parts:
                continue
            if len(parts) != 3:
                raise RecordError(f"{path}:{n}: expected time, out - vref, vin; got {line.strip()!r}")
            try:
                row = tuple(float(p) for p in parts)
            except ValueError:
                raise RecordError(f"{path}:{n}: not a number: {line.strip()!r}")
            if not all(math.isfinite(v) for v in row):
                raise RecordError(f"{path}:{n}: not a finite number: {line.strip()!r}")
            rows.append(row)
    if len(rows) < 16:
        raise RecordError(f"{path}: {len(rows)} samples, too few")
    for a, b in zip(rows, rows[1:]):
        if not b[0] > a[0]:
            raise RecordError(f"{path}: time does not increase at t = {a[0]}")
    return rows


def vin_at(rows, t):
    """The tone at time t, interpolated linearly between samples."""
    if not rows[0][0] <= t <= rows[-1][0]:
        raise RecordError(f"vin-ref time {t:g} s is outside the record")
    for a, b in zip(rows, rows[1:]):
        if a[0] <= t <= b[0]:
            w = 0.0 if b[0] == a[0] else (t - a[0]) / (b[0] - a[0])
            return a[2] + w * (b[2] - a[2])
    raise RecordError(f"vin-ref time {t:g} s not found")


# The record holds time, out - vref and the tone alone (vin). After t0 the channel is ready
# once out - vref stays, at every later sample, within
#     |out - vref - G (vin - vin(T))| <= offset_mv + (10^(0.5/20) - 1) G |vin|_peak
# where T is the release (vin_ref) or 0. The figure is the last time outside that band less t0,
# and a record that ends outside the band gives none.
def ready_time(rows, t0, gain=100.0, offset_mv=50.0, window=0.1, until=None, vin_ref=None):
    """Seconds from t0 to the last sample outside the band; None if the record ends outside
    it (the last `window` seconds before `until` must be inside)."""
    if until is not None:
        rows = [r for r in rows if r[0] <= until]
    if not rows or rows[-1][0] - t0 < 2 * window:
        raise RecordError(f"the record ends under two windows after t0 = {t0:g} s")
    peak = max(abs(r[2]) for r in rows if r[0] >= t0)
    if vin_ref is not None:
        v0 = vin_at(rows, vin_ref)
        rows = [(t, x, v - v0) for t, x, v in rows]
    after = [r for r in rows if r[0] >= t0]
    tol = offset_mv * 1e-3 + GAIN_TOL * gain * peak
    last_out = None
    for t, x, v in after:
        if abs(x - gain * v) > tol:
            last_out = t
    if last_out is None:
        return 0.0
    if last_out > rows[-1][0] - window:
        return None
    return last_out - t0


def locate(path):
    if not os.path.isabs(path) and os.environ.get("SIGNOFF_DIR"):
        return os.path.join(os.environ["SIGNOFF_DIR"], path)
    return path


def read_t0(text):
    """A number, or @FILE holding one."""
    if text.startswith("@"):
        path = locate(text[1:])
        if not os.path.isfile(path):
            raise RecordError(f"{path}: no such file")
        with open(path) as f:
            text = f.read().strip()
    try:
        t0 = float(text)
    except ValueError:
        raise RecordError(f"t0 is not a number: {text!r}")
    if not math.isfinite(t0):
        raise RecordError(f"t0 is not finite: {text!r}")
    return t0


def main(argv):
    args = list(argv[1:])
    opts = {"--t0": None, "--until": None, "--vin-ref": None, "--name": "t_ready", "--gain": "100", "--offset-mv": "50", "--window": "0.1"}
    path = None
    while args:
        a = args.pop(0)
        if a in opts:
            if not args:
                print(f"settle.py: {a} needs a value", file=sys.stderr)
                return 2
            opts[a] = args.pop(0)
        else:
            path = a
    if path is None or opts["--t0"] is None:
        print("settle.py: usage: settle.py FILE --t0 SECONDS [--name NAME]", file=sys.stderr)
        return 2
    try:
        path = locate(path)
        t0 = read_t0(opts["--t0"])
        rows = read_record(path)
        t = ready_time(rows, t0, float(opts["--gain"]),
                       float(opts["--offset-mv"]), float(opts["--window"]),
                       None if opts["--until"] is None else float(opts["--until"]),
                       None if opts["--vin-ref"] is None else read_t0(opts["--vin-ref"]))
    except RecordError as e:
        print(f"settle.py: {e}", file=sys.stderr)
        return 1
    if t is None:
        print(f"settle.py: {path}: still outside the band at the end of the record", file=sys.stderr)
        return 1
    print(f"{opts['--name']}_ms = {t * 1e3:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
