"""Measurements on block benches and on the model's records, for model/model_bench.py."""
import math
import re


class MeasureError(Exception):
    pass


FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")


def figures(text):
    """The "name = number" lines of an ngspice log (the last value of each name)."""
    found = {}
    for line in text.splitlines():
        m = FIGURE.match(line)
        if m:
            try:
                found[m.group(1)] = float(m.group(2))
            except ValueError:
                raise MeasureError(f"unreadable figure line: {line.strip()}") from None
    return found


def need(found, names, where):
    missing = [n for n in names if n not in found or not math.isfinite(found[n])]
    if missing:
        raise MeasureError(f"{where}: no figure {', '.join(missing)}")
    return [found[n] for n in names]


# capacitor arrays
UNIT = re.compile(r"^X(CINP|CINN|CFP|CFN)\d+\s+\S+\s+\S+\s+sky130_fd_pr__cap_mim_m3_1\s+w=(\S+)\s+l=(\S+)\s*$")


def capacitor_units(netlist):
    """Units in each of Cin+, Cin-, Cf+ and Cf- of sbp_frontend, and their one geometry."""
    counts = {"CINP": 0, "CINN": 0, "CFP": 0, "CFN": 0}
    sizes = set()
    inside = False
    for line in netlist.splitlines():
        if line.startswith(".subckt sbp_frontend"):
            inside = True
        elif line.startswith(".ends") and inside:
            inside = False
        elif inside and line.startswith("XC"):
            m = UNIT.match(line)
            if not m:
                raise MeasureError(f"not a capacitor unit: {line.strip()}")
            counts[m.group(1)] += 1
            sizes.add((m.group(2), m.group(3)))
    if min(counts.values()) == 0:
        raise MeasureError(f"sbp_frontend: an array is empty or missing: {counts}")
    if len(sizes) != 1:
        raise MeasureError(f"sbp_frontend: units of more than one size: {sorted(sizes)}")
    return counts, sizes.pop()


# pseudo-resistor
def exponential_slope(g0, v, i):
    """V_K of i = g0 V_K (exp(v / V_K) - 1) through the point (v, i), v and i > 0."""
    if not (g0 > 0 and v > 0 and i > g0 * v):
        raise MeasureError(f"no exponential through G0 {g0:g} S and {i:g} A at {v:g} V")

    def f(vk):
        return g0 * vk * math.expm1(v / vk) - i

    lo, hi = v / 80.0, 100.0 * v   # f(lo) > 0 > f(hi) whenever i > g0 v
    if f(lo) <= 0:
        raise MeasureError(f"pseudo-resistor steeper than exp(80): {i:g} A at {v:g} V")
    for _ in range(200):
        mid = math.sqrt(lo * hi)
        if f(mid) > 0:
            lo = mid
        else:
            hi = mid
    return math.sqrt(lo * hi)


# noise
def noise_fit(freqs, densities):
    """White floor e_w (V/rtHz) and 1/f corner f_c (Hz) of e^2 = e_w^2 (1 + f_c / f).

    Least squares on e^2 / S_i - 1, so that each spot counts by its relative error."""
    if len(freqs) != len(densities) or len(freqs) < 2:
        raise MeasureError("noise fit: needs two or more (frequency, density) pairs")
    if any(f <= 0 for f in freqs) or any(not (d > 0) for d in densities):
        raise MeasureError("noise fit: frequencies and densities must be positive")
    # minimise sum ((A + B/f)/S - 1)^2 over A, B
    s11 = s12 = s22 = r1 = r2 = 0.0
    for f, d in zip(freqs, densities):
        s = d * d
        x1, x2 = 1.0 / s, 1.0 / (f * s)
        s11 += x1 * x1
        s12 += x1 * x2
        s22 += x2 * x2
        r1 += x1
        r2 += x2
    det = s11 * s22 - s12 * s12
    if det <= 0:
        raise MeasureError("noise fit: the spots do not fix both terms")
    a = (r1 * s22 - r2 * s12) / det
    b = (s11 * r2 - s12 * r1) / det
    if a <= 0 or b < 0:
        raise MeasureError(f"noise fit: no white floor and 1/f term fit (A {a:g}, B {b:g})")
    return math.sqrt(a), b / a


# tones
def _solve(rows, rhs):
    """Least squares by the normal equations, Gaussian elimination with pivoting."""
    n = len(rows[0])
    m = [[sum(r[i] * r[j] for r in rows) for j in range(n)] + [sum(r[i] * y for r, y in zip(rows, rhs))]
         for i in range(n)]
    for c in range(n):
        p = max(range(c, n), key=lambda k: abs(m[k][c]))
        if abs(m[p][c]) < 1e-300:
            raise MeasureError("tone fit: singular")
        m[c], m[p] = m[p], m[c]
        for k in range(n):
            if k != c:
                q = m[k][c] / m[c][c]
                m[k] = [x - q * y for x, y in zip(m[k], m[c])]
    return [m[i][n] / m[i][i] for i in range(n)]


def tone(t, x, f):
    """Complex amplitude of the f component of x(t), beside an offset and a linear drift."""
    if len(t) != len(x) or len(t) < 8:
        raise MeasureError("tone: needs eight or more samples")
    span = (max(t) - min(t)) * f
    if span < 0.9:
        raise MeasureError(f"tone: {span:.2f} periods of {f:g} Hz, less than one")
    w = 2 * math.pi * f
    t0 = t[0]
    rows = [(math.sin(w * ti), math.cos(w * ti), 1.0, ti - t0) for ti in t]
    s, c, _, _ = _solve(rows, x)
    return complex(s, c)


def thd(x, periods, harmonics=10):
    """THD of x, sampled uniformly over exactly `periods` periods of its fundamental, as a ratio.

    Each harmonic's amplitude is the DFT bin at k periods, so a whole number of periods needs no
    window; the mean falls in bin 0 and is left out.
    """
    n = len(x)
    if periods < 1 or n % periods:
        raise MeasureError(f"thd: {n} samples are not a whole number of samples a period over {periods} periods")
    if n // periods < 2 * harmonics + 2:
        raise MeasureError(f"thd: {n // periods} samples a period, too few for {harmonics} harmonics")
    if not all(math.isfinite(v) for v in x):
        raise MeasureError("thd: a sample is not a finite number")

    def amplitude(k):
        w = 2 * math.pi * k * periods / n
        re_ = sum(v * math.cos(w * j) for j, v in enumerate(x))
        im_ = sum(v * math.sin(w * j) for j, v in enumerate(x))
        return 2 * math.hypot(re_, im_) / n

    fundamental = amplitude(1)
    if fundamental <= 1e-9 * max(abs(v) for v in x):
        raise MeasureError("thd: no fundamental")
    return math.sqrt(sum(amplitude(k) ** 2 for k in range(2, harmonics + 1))) / fundamental


def largest_within(values, limit):
    """The largest key up to which every value, in key order, is within limit; None if the first is not."""
    if not values:
        raise MeasureError("largest within: no values")
    largest = None
    for key in sorted(values):
        if not values[key] <= limit:
            break
        largest = key
    return largest


def tone_gains(records):
    """{f: |out| / |vin|} from (f, t, vin, out) rows, grouped by frequency."""
    groups = {}
    for f, t, vin, out in records:
        groups.setdefault(f, []).append((t, vin, out))
    if not groups:
        raise MeasureError("tones: no samples")
    gains = {}
    for f, rows in groups.items():
        t = [r[0] for r in rows]
        vin = tone(t, [r[1] for r in rows], f)
        out = tone(t, [r[2] for r in rows], f)
        if abs(vin) == 0:
            raise MeasureError(f"tones: no input at {f:g} Hz")
        gains[f] = abs(out) / abs(vin)
    return gains


def upper_corner(gains):
    """The -3 dB point below the peak, on the last falling crossing, log-interpolated."""
    freqs = sorted(gains)
    if len(freqs) < 3:
        raise MeasureError("upper corner: needs three or more tones")
    db = [20 * math.log10(gains[f]) for f in freqs]
    level = max(db) - 10 * math.log10(2)
    found = None
    for k in range(len(freqs) - 1):
        if db[k] >= level > db[k + 1]:
            u = (db[k] - level) / (db[k] - db[k + 1])
            found = math.exp(math.log(freqs[k]) + u * (math.log(freqs[k + 1]) - math.log(freqs[k])))
    if found is None:
        raise MeasureError("upper corner: the response does not fall 3 dB below its peak")
    return found


# electrode-offset record
def recovery_time(t, out, lo, hi, t_step):
    """Time after t_step from which out stays inside [lo, hi] to the end of the record."""
    if len(t) != len(out) or not t:
        raise MeasureError("recovery: empty or uneven record")
    if not (lo < hi):
        raise MeasureError("recovery: empty output range")
    if t[-1] <= t_step:
        raise MeasureError("recovery: the record ends before the step")
    last_out = None
    for ti, v in zip(t, out):
        if ti >= t_step and not (lo <= v <= hi):
            last_out = ti
    if last_out is None:
        return 0.0
    if last_out >= t[-1]:
        return None
    return last_out - t_step


def gain_fit(t, vin, out, t0, t1):
    """Slope of out against vin over [t0, t1], beside an offset and a linear drift."""
    rows, ys = [], []
    for ti, x, y in zip(t, vin, out):
        if t0 <= ti <= t1:
            rows.append((x, 1.0, ti - t0))
            ys.append(y)
    if len(rows) < 8:
        raise MeasureError(f"gain fit: fewer than eight samples in {t0:g} to {t1:g} s")
    mean = sum(r[0] for r in rows) / len(rows)
    if max(abs(r[0] - mean) for r in rows) == 0:
        raise MeasureError("gain fit: the input does not move")
    return _solve(rows, ys)[0]


def pulses(edges):
    """Rising edges in a log of (time, level) changes of a logic signal that starts low."""
    count, level, last = 0, 0, None
    for t, new in edges:
        if new not in (0, 1) or not math.isfinite(t):
            raise MeasureError(f"edges: level {new} at {t:g} s")
        if last is not None and t < last:
            raise MeasureError(f"edges: time runs back at {t:g} s")
        if new == 1 and level == 0:
            count += 1
        level, last = new, t
    return count
