#!/usr/bin/env python3
"""Time for the channel to be ready after an event: the post script of the ready and estep benches."""
import cmath
import math
import os
import sys

import numpy as np

GAIN_TOL_DB = 0.5
# Phase tolerance: the rotation whose vector error |e^(j phi) - 1| = 2 sin(phi / 2) equals the
# 0.5 dB amplitude error 10^(0.5/20) - 1, so 3.40 degrees.
PHASE_TOL = 2 * math.asin((10 ** (GAIN_TOL_DB / 20) - 1) / 2)
STEP = 1e-3
MIN_WINDOWS = 5
MIN_SAMPLES = 8
# input tone under this share of the largest window's: no tone
TONE_FLOOR = 0.1
# run (the core's second-stage enable) as a share of vdd: high above this
RUN_HIGH = 0.5

USAGE = ("usage: settle.py FILE --t0 SECONDS|@FILE [--vin-ref SECONDS|@FILE] [--until SECONDS]\n"
         "                 [--gain 100] [--offset-mv 50] [--window 0.05] [--freq 20] [--amplitude]\n"
         "                 [--at-least] [--name t_ready]\n"
         "  --amplitude judges the tone's amplitude alone, not its phase\n"
         "  --at-least prints the record's length after t0 when it ends unready")


class RecordError(Exception):
    pass


class UsageError(Exception):
    pass


def read_record(path):
    """Rows of time, out - vref, vin and, in a fourth column of every row or of none, run as a
    share of vdd; lines starting with '#' are comments."""
    if not os.path.isfile(path):
        raise RecordError(f"{path}: no such file")
    rows = []
    with open(path) as f:
        for n, line in enumerate(f, 1):
            if line.lstrip().startswith("#"):
                continue
            parts = line.split()
            if not parts:
                continue
            if len(parts) not in (3, 4) or (rows and len(parts) != len(rows[0])):
                raise RecordError(f"{path}:{n}: expected time, out - vref, vin and run in every row"
                                  f" or in none; got {line.strip()!r}")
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
    """The input at time t, interpolated linearly between samples."""
    if not rows[0][0] <= t <= rows[-1][0]:
        raise RecordError(f"vin-ref time {t:g} s is outside the record")
    return float(np.interp(t, [r[0] for r in rows], [r[2] for r in rows]))


# In each window the output and the input are fitted by least squares as
#     y = m + a sin(2 pi f t) + b cos(2 pi f t) + s (t - t_c)
# with t_c the window's centre, so m is the mean there
# and the tone taken as the phasor a + j b. A window passes when, with G the gain,
#     |20 log10 |z_out / (G z_in)|| <= 0.5 dB        amplitude
#     |arg(z_out / (G z_in))| <= 3.40 degrees         phase (PHASE_TOL)
#     |m_out - G m_in| <= offset_mv                    mean
# With --amplitude the phase is not judged.
# A window whose input tone is under a tenth of the largest window's (before a tone starts)
# passes on its mean and on |z_out - G z_in| <= (10^(0.5/20) - 1) G times the largest input
# tone: the output follows what little tone there is within 0.5 dB of the full one. The figure is the start of the first window
# of the final run of passing windows, less t0; a record without any tone gives none.
class Window:
    def __init__(self, start, out_mean, out_tone, in_mean, in_tone):
        self.start = start
        self.out_mean = out_mean
        self.out_tone = out_tone
        self.in_mean = in_mean
        self.in_tone = in_tone

    def gain_error_db(self, gain):
        if self.in_tone == 0 or self.out_tone == 0:
            return math.inf
        return 20 * math.log10(abs(self.out_tone) / abs(gain * self.in_tone))

    def phase_error(self, gain):
        if self.in_tone == 0 or self.out_tone == 0:
            return math.pi
        return cmath.phase(self.out_tone / (gain * self.in_tone))

    def mean_error(self, gain):
        return self.out_mean - gain * self.in_mean

    def passes(self, gain, offset_mv, tone_floor, tone_max, phase=True):
        if abs(self.mean_error(gain)) > offset_mv * 1e-3:
            return False
        if abs(self.in_tone) < tone_floor:
            # little tone in: the output follows it within 0.5 dB of the record's full tone
            error = abs(self.out_tone - gain * self.in_tone)
            return error <= (10 ** (GAIN_TOL_DB / 20) - 1) * abs(gain) * tone_max
        return (abs(self.gain_error_db(gain)) <= GAIN_TOL_DB
                and (not phase or abs(self.phase_error(gain)) <= PHASE_TOL))

    def describe(self, gain):
        return (f"window at {self.start:.4g} s: gain {self.gain_error_db(gain):+.2f} dB,"
                f" phase {math.degrees(self.phase_error(gain)):+.1f} deg,"
                f" mean {self.mean_error(gain) * 1e3:+.1f} mV off")


def fit_windows(rows, t0, window=0.05, freq=20.0, until=None, vin_ref=None):
    """The fitted windows after t0, their starts STEP apart."""
    if until is not None:
        rows = [r for r in rows if r[0] <= until]
    if not rows:
        raise RecordError(f"the record holds nothing before until = {until:g} s")
    data = np.array(rows, dtype=float)
    t, out, vin = data[:, 0], data[:, 1], data[:, 2]
    if vin_ref is not None:
        vin = vin - vin_at(rows, vin_ref)
    eps = 1e-6 * window
    count = int(math.floor((t[-1] - window - t0 + eps) / STEP)) + 1 if t[-1] - window - t0 + eps >= 0 else 0
    if count < MIN_WINDOWS:
        raise RecordError(f"{max(count, 0)} windows of {window:g} s fit between t0 = {t0:g} s"
                          f" and the record's end at {t[-1]:g} s, too few")
    w = 2 * math.pi * freq
    windows = []
    for k in range(count):
        start = t0 + k * STEP
        lo = np.searchsorted(t, start - eps)
        hi = np.searchsorted(t, start + window - eps)
        if hi - lo < MIN_SAMPLES:
            raise RecordError(f"the window at {start:g} s holds {hi - lo} samples, too few to fit a tone")
        tw = t[lo:hi]
        # a drifting mean (a slope about the window's centre) is fitted apart, so that it does
        # not leak into the tone's phase and amplitude
        basis = np.column_stack([np.ones_like(tw), np.sin(w * tw), np.cos(w * tw),
                                 tw - (start + window / 2)])
        coef = np.linalg.lstsq(basis, np.column_stack([out[lo:hi], vin[lo:hi]]), rcond=None)[0]
        windows.append(Window(start, coef[0, 0], complex(coef[1, 0], coef[2, 0]),
                              coef[0, 1], complex(coef[1, 1], coef[2, 1])))
    return windows


def last_release(rows, t0, until=None):
    """With a run column: the last time after t0 that run rose through half of vdd (t0 if it never
    did), or None when run is low at the record's end."""
    if until is not None:
        rows = [r for r in rows if r[0] <= until]
    runs = [(r[0], r[3] >= RUN_HIGH) for r in rows if r[0] >= t0]
    if not runs or not runs[-1][1]:
        return None
    t = t0
    for (ta, a), (tb, b) in zip(runs, runs[1:]):
        if b and not a:
            t = tb
    return t


def judge(rows, t0, gain=100.0, offset_mv=50.0, window=0.05, until=None, vin_ref=None, freq=20.0,
          phase=True):
    """The figure in seconds (None if the last window fails, or run is low at the end) and the
    last window. With a run column the figure is at least the time from t0 to the last release:
    a 50 ms window can pass across a restore of a few ms."""
    windows = fit_windows(rows, t0, window, freq, until, vin_ref)
    tone_max = max(abs(x.in_tone) for x in windows)
    if tone_max == 0:
        raise RecordError("no input tone after t0: the gain cannot be judged")
    passing = [x.passes(gain, offset_mv, TONE_FLOOR * tone_max, tone_max, phase) for x in windows]
    if not passing[-1]:
        return None, windows[-1]
    first = len(passing)
    while first > 0 and passing[first - 1]:
        first -= 1
    if len(rows[0]) == 4:
        released = last_release(rows, t0, until)
        if released is None:
            return None, windows[-1]
        return max(first * STEP, released - t0), windows[-1]
    return first * STEP, windows[-1]


def ready_time(rows, t0, gain=100.0, offset_mv=50.0, window=0.05, until=None, vin_ref=None, freq=20.0,
               phase=True):
    """Seconds from t0 to the start of the final run of passing windows; None if the last fails."""
    return judge(rows, t0, gain, offset_mv, window, until, vin_ref, freq, phase)[0]


def locate(path):
    if not os.path.isabs(path) and os.environ.get("SIGNOFF_DIR"):
        return os.path.join(os.environ["SIGNOFF_DIR"], path)
    return path


def read_t0(text, what="--t0"):
    """A number, or @FILE holding one."""
    if text.startswith("@"):
        path = locate(text[1:])
        if not os.path.isfile(path):
            raise RecordError(f"{path}: no such file")
        with open(path) as f:
            return number(f.read().strip(), path, RecordError)
    return number(text, what)


def number(text, what, error=None):
    """A finite float; a bad one raises error (UsageError for an option's value)."""
    error = error or UsageError
    try:
        value = float(text)
    except ValueError:
        raise error(f"{what} is not a number: {text!r}")
    if not math.isfinite(value):
        raise error(f"{what} is not finite: {text!r}")
    return value


def main(argv):
    args = list(argv[1:])
    opts = {"--t0": None, "--until": None, "--vin-ref": None, "--name": "t_ready", "--gain": "100",
            "--offset-mv": "50", "--window": "0.05", "--freq": "20"}
    path = None
    phase = True
    at_least = False
    try:
        while args:
            a = args.pop(0)
            if a in ("-h", "--help"):
                print(USAGE)
                return 0
            if a == "--amplitude":
                phase = False
            elif a == "--at-least":
                at_least = True
            elif a in opts:
                if not args:
                    raise UsageError(f"{a} needs a value")
                opts[a] = args.pop(0)
            elif a.startswith("-") and len(a) > 1:
                raise UsageError(f"unknown option {a}")
            elif path is None:
                path = a
            else:
                raise UsageError(f"one record only, got {path} and {a}")
        if path is None or opts["--t0"] is None:
            raise UsageError("a record and --t0 are needed")
        gain = number(opts["--gain"], "--gain")
        offset_mv = number(opts["--offset-mv"], "--offset-mv")
        window = number(opts["--window"], "--window")
        freq = number(opts["--freq"], "--freq")
        until = None if opts["--until"] is None else number(opts["--until"], "--until")
        if gain == 0 or offset_mv < 0 or window <= 0 or freq <= 0:
            raise UsageError("--gain must be non-zero, --offset-mv not negative, --window and --freq positive")
    except UsageError as e:
        print(f"settle.py: {e}\n{USAGE}", file=sys.stderr)
        return 2
    try:
        path = locate(path)
        t0 = read_t0(opts["--t0"])
        vin_ref = None if opts["--vin-ref"] is None else read_t0(opts["--vin-ref"], "--vin-ref")
        rows = read_record(path)
        t, last = judge(rows, t0, gain, offset_mv, window, until, vin_ref, freq, phase)
    except UsageError as e:
        print(f"settle.py: {e}\n{USAGE}", file=sys.stderr)
        return 2
    except RecordError as e:
        print(f"settle.py: {e}", file=sys.stderr)
        return 1
    if t is None:
        held = len(rows[0]) == 4 and rows[-1][3] < RUN_HIGH
        print(f"settle.py: {path}: not ready at the end of the record; "
              + ("run is low (held)" if held else f"last {last.describe(gain)}"), file=sys.stderr)
        if not at_least:
            return 1
        # a lower bound, so that a row fails on a figure rather than on a missing one
        t = rows[-1][0] - t0
        print(f"settle.py: {opts['--name']}_ms is at least the record's {t * 1e3:.6g} ms after t0",
              file=sys.stderr)
    print(f"{opts['--name']}_ms = {t * 1e3:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
