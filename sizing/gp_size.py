#!/usr/bin/env python3
"""Sizes sbp_ota by inversion coefficient with a geometric program, and checks it in ngspice.

Each device's all-region law (gmid_fit.py) is replaced over its IC range by monomials, so that
every constraint of the OTA is a posynomial and the program minimises the supply current. The
OTA as built is then evaluated with the same model beside the block bench ota_ol.
"""

import argparse
import math
import warnings
import os
import re
import subprocess
import sys
import tomllib

import cvxpy as cp
import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
FIT_FILE = os.path.join(ROOT, "sizing", "gmid_fit.toml")
CELL_FILE = os.path.join(ROOT, "cells", "sbp_ota.spice")

K_B = 1.380649e-23
Q = 1.602176634e-19
EPS_OX = 3.9 * 8.8541878128e-12
UM = 1e-6

# Corners: vdd, temperature, MIM capacitance factor (cap high/low: 2.23/2.0 fF/um2 and 1.78/2.0),
# and the factor on the pair's gm from the bias (1 in the block bench, whose 0.5 uA is ideal).
CORNERS = {
    "tt": dict(vdd=1.5, temp=27.0, kcap=1.0),
    "ss_cold": dict(vdd=1.35, temp=0.0, kcap=1.115),
    "ff_hot": dict(vdd=1.8, temp=70.0, kcap=0.89),
}

# Targets, with margin.
SPEC = dict(
    f_lp_min_tt_hz=2.5e3,      # closed-loop LP corner beta*GBW, typical band
    f_lp_max_tt_hz=5.0e3,
    f_lp_min_ss_hz=1.5e3,      # at ss_cold
    a0_min_db=80.0,            # budget 75 dB, 5 dB margin
    sr_min_vpms=20.0,          # 16 V/ms plus 25 %
    pm_min_deg=75.0,           # loop in the channel, budget 70 deg
    vn_max_uv=2.34,            # OTA input, 0.5 Hz-1 kHz: RSS of 0.9, 0.7, 2.0, 0.3 uV
    ic1_min=0.02, ic1_max=0.3,           # input pair, weak inversion; 0.024 as built (W L at L 2)
    area1_min_um2=1000.0,
    area1_max_um2=6000.0,      # pair W L for the release offset (4992 as built); Cp bounds it too
    ic3_min=0.5, ic3_max=3.0,  # mirror load; 0.75 as built, Vgs3 low for the pair's Vsd at ff
    cp_max_pf=10.0,
    headroom_margin_v=0.05,    # |Vgs1| + Vsd,sat5 <= vdd - vref - this, ss_cold
    stack_margin_v=0.2,        # Rz replica stack top <= vdd - this, ss_cold
    headroom_ff_margin_v=0.1,  # pair Vsd - Vdsat1 >= this, ff_hot at VDD_LOW
    offset_sigma_max_mv=30.0,  # release offset at the output, 1 sigma: 100 mV is 3.3 sigma
    unit_ua=0.25,              # PMOS unit current from vbp
    ic_rd=0.16,                # Rz replica diode (nfet_01v8_lvt) IC at 0.25 uA, W 30 L 4
)
# Noise budget split (uVrms at the OTA input, 0.5 Hz-1 kHz) that sets the spot-density limits.
BUDGET = dict(pair_th=0.9, pair_fl=0.7, mirror_th=0.9, mirror_fl=1.79, second=0.3)
SPOT_HZ = (1.0, 10.0, 100.0, 1000.0)
F_LO, F_HI = 0.5, 1000.0

# The channel around the OTA.
CIN, CF, CL, CWIRE_OUT, CWIRE = 50e-12, 0.5e-12, 1e-12, 20e-15, 5e-15
CJ, CJSW = 1.0e-3, 1.0e-10          # rough junction capacitance per area (F/m2), per edge (F/m)
VREF_FRAC = 0.4
# Cp, the pair's input capacitance seen in the channel's loop: with xp at AC ground the tail moves
# by half of xn, so Cgs + Cgb (bulk on the tail) count half; Cgd to the low-impedance diode node
# is small in saturation.
CP_FRAC = 0.5
L1_CHOICES = (2.0, 4.0, 6.0, 8.0)   # pair lengths swept by gmid_fit.py (um)
L3_CHOICES = (16.0, 18.0, 20.0)     # mirror lengths
UNIT_W, UNIT_L = 2.0, 6.0           # PMOS unit (um)
RD_L = 4.0                          # Rz and its replica diode length (um)
CC_UNIT_UM = 25.0                   # Cc unit: cap_mim_m3_1 W = L = 25 um
VDD_LOW = 1.35                      # supply of the headroom rows, every corner
# Pelgrom Vth coefficients (V m): sw_mm_vth0 of pfet_01v8_lvt and nfet_01v8 in the kit's
# libs.tech/combined/continuous/models_global.spice (1.089e-2 and 3.356e-3 V um); the kit draws
# each device's delvto with sigma sw_mm_vth0/sqrt(W L) (models_fet.spice).
AVT_P = 1.089e-2 * UM
AVT_N = 3.356e-3 * UM


class SizingError(Exception):
    """The fit file is unusable or the specification cannot be met."""


class InfeasibleSpec(SizingError):
    """No sizing meets the specification; the message names the constraint sets."""


# ----------------------------------------------------------------------------- device model
def phi_t(temp_c):
    return K_B * (temp_c + 273.15) / Q


def gmid(ic, n, temp_c):
    return 2.0 / (n * phi_t(temp_c) * (1.0 + math.sqrt(1.0 + ic)))


def vgs(ic, n, vt0, temp_c):
    s = math.sqrt(1.0 + ic)
    return vt0 + n * phi_t(temp_c) * (s - 2.0 + math.log(s - 1.0))


def vdsat(ic, temp_c):
    """Saturation voltage of the unified charge-control model: phiT (sqrt(1+IC) + 3)."""
    return phi_t(temp_c) * (math.sqrt(1.0 + ic) + 3.0)


def vdsat_row(ic, n, temp_c):
    """Vdsat as the kit's BSIM4 reports it (the headroom row's), long channel:
    (Vgsteff + 2 phiT)/Abulk with Vgsteff = n phiT (sqrt(1+IC) - 1) and Abulk = 1, a bound from
    above (ngspice at ff_hot: pair 48 mV against 60, mirror 71 against 76)."""
    return phi_t(temp_c) * (2.0 + n * (math.sqrt(1.0 + ic) - 1.0))


def gamma(ic, n):
    """Thermal-noise factor: n/2 in weak inversion, 2n/3 in strong."""
    return n * (0.5 + ic / (6.0 * (1.0 + ic)))


def kf(fit, temp_c):
    """Flicker coefficient of the gate-referred density Svg = kf/(W L f^ef), from the kit's
    BSIM4 parameters (weak-inversion limit of its unified flicker model): noia kT q^2/(1e10 Cox^2)."""
    cox = EPS_OX / fit["toxe"]
    return fit["noia"] * K_B * (temp_c + 273.15) * Q * Q / (1e10 * cox * cox)


def flicker_integral(ef, f1=F_LO, f2=F_HI):
    return math.log(f2 / f1) if abs(1 - ef) < 1e-9 else (f2 ** (1 - ef) - f1 ** (1 - ef)) / (1 - ef)


def monofit(func, lo, hi, npts=40):
    """Monomial a x^b fitted in log-log to func over [lo, hi]; returns (a, b, max rel. error)."""
    x = np.geomspace(lo, hi, npts)
    y = np.array([func(v) for v in x])
    b, la = np.polyfit(np.log(x), np.log(y), 1)
    a = math.exp(la)
    err = float(np.max(np.abs(a * x ** b / y - 1)))
    return a, float(b), err


def monobound(func, lo, hi, above, npts=80):
    """Monomial a x^b fitted as monofit, then scaled to lie above (or below) func over [lo, hi]."""
    a, b, _ = monofit(func, lo, hi, npts)
    x = np.geomspace(lo, hi, npts)
    r = np.array([func(v) for v in x]) / (a * x ** b)
    return a * float(r.max() if above else r.min()), b


def load_fits(path=FIT_FILE):
    if not os.path.isfile(path):
        raise SizingError(f"fit file {path} is missing: run sizing/gmid_fit.py")
    try:
        with open(path, "rb") as f:
            data = tomllib.load(f)
        fits = {}
        for e in data["fit"]:
            fits[(e["corner"], e["device"], float(e["w_um"]), float(e["l_um"]))] = e
    except (tomllib.TOMLDecodeError, KeyError, TypeError, ValueError) as e:
        raise SizingError(f"fit file {path} is garbled ({e}): rerun sizing/gmid_fit.py") from None
    return fits


def fit_for(fits, corner, device, l_um, w_um=None):
    """The fit of a device at a length; w_um picks among widths (the unit is W = 2 um)."""
    cands = [v for (c, d, w, l), v in fits.items()
             if c == corner and d == device and abs(l - l_um) < 1e-9
             and (w_um is None or abs(w - w_um) < 1e-9)]
    if not cands:
        raise SizingError(f"no fit of {device} L = {l_um} um at {corner} in {FIT_FILE}")
    return max(cands, key=lambda v: v["w_um"])


# ----------------------------------------------------------------------------- the GP
# Posynomial constraints of the two-stage op-amp and monomial device fits: M. Hershenson, S. Boyd,
# T. Lee, "Optimal design of a CMOS op-amp via geometric programming", IEEE Trans. CAD 20(1),
# 2001, sections III and IV.
def headroom_ic1_max(spec, fp_ss, fu_ss):
    """Largest pair IC at ss_cold with |Vgs1| + Vsd,sat5 <= vdd - vref - margin."""
    c = CORNERS["ss_cold"]
    ic5 = spec["unit_ua"] * UM / (fu_ss["i0_a"] * UNIT_W / UNIT_L)
    room = c["vdd"] * (1 - VREF_FRAC) - vdsat(ic5, c["temp"]) - spec["headroom_margin_v"]
    return _ic_for_vgs(room, fp_ss, c["temp"]), vdsat(ic5, c["temp"])


def stack_ic3_max(spec, fn_ss, frd_ss):
    """Largest M3 (= M6) IC at ss_cold that keeps the Rz replica stack top <= vdd - margin."""
    c = CORNERS["ss_cold"]
    top = c["vdd"] - spec["stack_margin_v"]
    room = top - vgs(spec["ic_rd"], frd_ss["n"], frd_ss["vt0_v"], c["temp"])
    return _ic_for_vgs(room, fn_ss, c["temp"])


def headroom_ff_ic3_max(spec, fp_ff, fn_ff, ic1_ff):
    """Largest M3 (= M6) IC at ff_hot and VDD_LOW with Vgs3 + Vdsat1 + margin <= vref + |Vgs1|,
    the pair at IC ic1_ff (its drains sit at Vgs3, its source at vref + |Vgs1|)."""
    temp = CORNERS["ff_hot"]["temp"]
    room = (VREF_FRAC * VDD_LOW + vgs(ic1_ff, fp_ff["n"], fp_ff["vt0_v"], temp)
            - vdsat_row(ic1_ff, fp_ff["n"], temp) - spec["headroom_ff_margin_v"])
    return _ic_for_vgs(room, fn_ff, temp)


def headroom_ff_constraint(spec, fp, fn, I1, W1, W3, L1, L3):
    """Pair Vsd at ff_hot and VDD_LOW as a GP constraint: Vgs3 + Vdsat1 + margin <= vref + |Vgs1|
    in exponential form, exp((Vgs3 - VT03)/s) <= K exp((|Vgs1| - VT01 - Vdsat1)/s), s = n3 phiT,
    the left side a monomial of IC3 from above, the right side one of IC1 from below, each over
    its allowed range at ff (the tt range times the ratio of I0, exact at equal sizes)."""
    fpf, fnf = fp["ff_hot"], fn["ff_hot"]
    temp = CORNERS["ff_hot"]["temp"]
    s = fnf["n"] * phi_t(temp)
    r1 = fp["tt"]["i0_a"] / fpf["i0_a"]
    r3 = fn["tt"]["i0_a"] / fnf["i0_a"]
    a3, b3 = monobound(lambda x: math.exp((vgs(x, fnf["n"], fnf["vt0_v"], temp)
                                           - fnf["vt0_v"]) / s),
                       spec["ic3_min"] * r3, spec["ic3_max"] * r3, above=True)
    a1, b1 = monobound(lambda x: math.exp((vgs(x, fpf["n"], fpf["vt0_v"], temp) - fpf["vt0_v"]
                                           - vdsat_row(x, fpf["n"], temp)) / s),
                       spec["ic1_min"] * r1, spec["ic1_max"] * r1, above=False)
    k = math.exp((VREF_FRAC * VDD_LOW - spec["headroom_ff_margin_v"] + fpf["vt0_v"]
                  - fnf["vt0_v"]) / s)
    ic1 = I1 * L1 / (fpf["i0_a"] * W1)
    ic3 = I1 * L3 / (fnf["i0_a"] * W3)
    return a3 * ic3 ** b3 <= k * a1 * ic1 ** b1


def offset_sigma(area1, area3, gm31, ng):
    """Output offset after the release, 1 sigma (V): the noise gain ng times the input offset
    of the pair's and the mirror's Vth mismatch (areas W L in m2, gm31 = gm3/gm1)."""
    return ng * math.sqrt(2 * AVT_P ** 2 / area1 + 2 * AVT_N ** 2 * gm31 ** 2 / area3)


def _ic_for_vgs(v, fit, temp_c):
    lo, hi = 1e-6, 1e4
    if vgs(lo, fit["n"], fit["vt0_v"], temp_c) > v:
        return 0.0
    for _ in range(200):
        mid = math.sqrt(lo * hi)
        if vgs(mid, fit["n"], fit["vt0_v"], temp_c) > v:
            hi = mid
        else:
            lo = mid
    return lo


def build_gp(spec, fits, l1, l3):
    """The geometric program at pair length l1 and mirror length l3 (um): (problem, vars, groups)."""
    L1, L3 = l1 * UM, l3 * UM
    I1 = cp.Variable(pos=True, name="I1")
    I6 = cp.Variable(pos=True, name="I6")
    W1 = cp.Variable(pos=True, name="W1")
    W3 = cp.Variable(pos=True, name="W3")
    Cc = cp.Variable(pos=True, name="Cc")
    W6 = W3 * I6 / I1                   # same L and IC as M3: Vgs6 = Vgs3, no offset
    g = {k: [] for k in ("bounds", "headroom", "headroom_ff", "lp_band", "gain", "slew", "phase",
                         "noise", "matching")}

    fp = {c: fit_for(fits, c, "pfet_01v8_lvt", l1) for c in CORNERS}
    fn = {c: fit_for(fits, c, "nfet_01v8", l3) for c in CORNERS}
    fu = {c: fit_for(fits, c, "pfet_01v8_lvt", UNIT_L, UNIT_W) for c in CORNERS}
    frd = {c: fit_for(fits, c, "nfet_01v8_lvt", RD_L) for c in CORNERS}

    # bounds at tt
    ic1_tt = I1 * L1 / (fp["tt"]["i0_a"] * W1)
    ic3_tt = I1 * L3 / (fn["tt"]["i0_a"] * W3)
    g["bounds"] += [ic1_tt >= spec["ic1_min"], ic1_tt <= spec["ic1_max"],
                    W1 * L1 >= spec["area1_min_um2"] * 1e-12,
                    W1 * L1 <= spec["area1_max_um2"] * 1e-12,
                    ic3_tt >= spec["ic3_min"], ic3_tt <= spec["ic3_max"]]
    # headroom at ss_cold: pair and tail; Rz replica stack
    ic1max, _ = headroom_ic1_max(spec, fp["ss_cold"], fu["ss_cold"])
    ic3max = stack_ic3_max(spec, fn["ss_cold"], frd["ss_cold"])
    if ic1max <= 0 or ic3max <= 0:
        g["headroom"].append(I1 <= 0.0 * I1 + 1e-30)     # impossible: marks the set
    else:
        g["headroom"] += [I1 * L1 / (fp["ss_cold"]["i0_a"] * W1) <= ic1max,
                          I1 * L3 / (fn["ss_cold"]["i0_a"] * W3) <= ic3max]
    g["headroom_ff"].append(headroom_ff_constraint(spec, fp, fn, I1, W1, W3, L1, L3))

    iscale = lambda c, lo, hi: (lo * fits_ratio(fp, c), hi * fits_ratio(fp, c))
    for c, cc in CORNERS.items():
        T = cc["temp"]
        # the IC ranges at this corner, from the tt ranges and the ratio of I0
        r1 = fp["tt"]["i0_a"] / fp[c]["i0_a"]
        r3 = fn["tt"]["i0_a"] / fn[c]["i0_a"]
        rng1 = (spec["ic1_min"] * r1 / 1.5, spec["ic1_max"] * r1 * 1.5)
        rng3 = (spec["ic3_min"] * r3 / 1.5, spec["ic3_max"] * r3 * 1.5)
        ic1 = I1 * L1 / (fp[c]["i0_a"] * W1)
        ic3 = I1 * L3 / (fn[c]["i0_a"] * W3)
        a, b, _ = monofit(lambda x: gmid(x, fp[c]["n"], T), *rng1)
        g1 = a * ic1 ** b
        a, b, _ = monofit(lambda x: gmid(x, fn[c]["n"], T), *rng3)
        g3 = a * ic3 ** b
        a, b, _ = monofit(lambda x: gamma(x, fp[c]["n"]), *rng1)
        gam1 = a * ic1 ** b
        a, b, _ = monofit(lambda x: gamma(x, fn[c]["n"]), *rng3)
        gam3 = a * ic3 ** b
        va1 = fp[c]["va_a"] * ic1 ** fp[c]["va_b"]
        va3 = fn[c]["va_a"] * ic3 ** fn[c]["va_b"]
        ic7 = spec["unit_ua"] * UM / (fu[c]["i0_a"] * UNIT_W / UNIT_L)
        va7 = fu[c]["va_a"] * ic7 ** fu[c]["va_b"]
        g7 = gmid(ic7, fu[c]["n"], T)
        gm1, gm3, gm6 = g1 * I1, g3 * I1, g3 * I6
        cp1 = CP_FRAC * fp[c]["cgg_a"] * ic1 ** fp[c]["cgg_b"] * W1 * L1
        cgg3 = fn[c]["cgg_a"] * ic3 ** fn[c]["cgg_b"] * W3 * L3
        cgg6 = fn[c]["cgg_a"] * ic3 ** fn[c]["cgg_b"] * W6 * L3
        ccc = Cc * cc["kcap"]
        cin, cf = CIN * cc["kcap"], CF * cc["kcap"]
        # node capacitances: n1 (M1, M4 drains, M6 gate), out, mirror node
        jn = lambda w: CJ * 0.5 * 0.29e-6 * w + CJSW * w     # drain junction, half the fingers
        c1 = cgg6 + jn(W1) + jn(W3) + CWIRE
        c2 = CL * cc["kcap"] + cf + CWIRE_OUT + 0.1 * ccc + jn(W6)
        cm = 2 * cgg3 + CWIRE
        if c == "tt":
            g["bounds"].append(cp1 <= spec["cp_max_pf"] * 1e-12)
            # f_LP = gm1 Cf/(2 pi Cc (Cin + Cf + Cp)) in the typical band
            g["lp_band"].append(2 * math.pi * ccc * (cin + cf + cp1) * spec["f_lp_min_tt_hz"]
                                / (gm1 * cf) <= 1)
            g["lp_band"].append(gm1 * cf / (2 * math.pi * ccc * (cin + cf))
                                <= spec["f_lp_max_tt_hz"])
        if c == "ss_cold":
            g["lp_band"].append(2 * math.pi * ccc * (cin + cf + cp1) * spec["f_lp_min_ss_hz"]
                                / (gm1 * cf) <= 1)
            sr = spec["sr_min_vpms"] * 1e3
            g["slew"] += [sr * ccc / (2 * I1) <= 1, sr * (1.1 * ccc + c2) / I6 <= 1]
        # open-loop gain: gm1/(gds1+gds4) * gm6/(gds6+gds7)
        a0 = 10 ** (spec["a0_min_db"] / 20)
        g["gain"].append(a0 * (1 / va1 + 1 / va3) * (1 / va3 + 1 / va7) / (g1 * g3) <= 1)
        # phase: the loop crosses at f_LP <= gm1 Cf/(2 pi Cc (Cin+Cf)); the lags of the second
        # pole (with Cc), of Rz C1 (Rz = 1/gm6) and of the mirror doublet, each bounded by its
        # argument, sum to at most 90 - PM.
        fc_w = gm1 * cf / (ccc * (cin + cf))                 # 2 pi f_c
        lag = fc_w * (c1 + c2 + c1 * c2 / ccc) / gm6 + fc_w * c1 / gm6 + fc_w * cm / (2 * gm3)
        g["phase"].append(lag <= math.tan(math.radians(90 - spec["pm_min_deg"])))
        # noise at the OTA input: pair (2x), mirror (2x) referred by (gm3/gm1)^2, second stage
        # referred by the first stage's gain
        kT4 = 4 * K_B * (T + 273.15)
        kf1, kf3 = kf(fp[c], T), kf(fn[c], T)
        kf7 = kf(fu[c], T)
        ef1, ef3 = fp[c]["ef"], fn[c]["ef"]
        a1inv2 = (1 / va1 + 1 / va3) ** 2 / g1 ** 2
        th = (2 * kT4 * gam1 / gm1 + 2 * kT4 * gam3 * g3 / (g1 ** 2 * I1)
              + a1inv2 * kT4 * (gam3 / (g3 * I6) + 0.7 * fu[c]["n"] * g7 / (g3 ** 2 * I6)))
        fl1 = 2 * kf1 / (W1 * L1)
        fl3 = 2 * kf3 * g3 ** 2 / (W3 * L3 * g1 ** 2) + a1inv2 * kf3 / (W6 * L3)
        n7 = I6 / (spec["unit_ua"] * UM)
        fl7 = a1inv2 * kf7 * (g7 / g3) ** 2 / (n7 * UNIT_W * UNIT_L * 1e-12)
        total = (th * (F_HI - F_LO) + fl1 * flicker_integral(ef1)
                 + (fl3 + fl7) * flicker_integral(ef3))
        g["noise"].append(total <= (spec["vn_max_uv"] * 1e-6) ** 2)
        for f in SPOT_HZ:
            s = th + fl1 / f ** ef1 + (fl3 + fl7) / f ** ef3
            g["noise"].append(s <= budget_density(f, fp[c]["ef"], fn[c]["ef"]))
        # release offset: NG^2 (2 Avt_p^2/(W1 L1) + 2 Avt_n^2 (gm3/gm1)^2/(W3 L3)),
        # NG = (Cin + Cf + Cp)/Cf
        ng = (cin + cf + cp1) / cf
        var_in = 2 * AVT_P ** 2 / (W1 * L1) + 2 * AVT_N ** 2 * (g3 / g1) ** 2 / (W3 * L3)
        g["matching"].append(ng * ng * var_in <= (spec["offset_sigma_max_mv"] * 1e-3) ** 2)
    constraints = [x for v in g.values() for x in v]
    prob = cp.Problem(cp.Minimize(2 * I1 + I6), constraints)
    return prob, dict(I1=I1, I6=I6, W1=W1, W3=W3, Cc=Cc), g


def fits_ratio(fp, c):
    return fp["tt"]["i0_a"] / fp[c]["i0_a"]


def budget_density(f, ef_p, ef_n):
    """The noise split BUDGET as a spectrum (V^2/Hz at f): white parts over 1 kHz, flicker parts
    with each device type's exponent."""
    bw = F_HI - F_LO
    u = 1e-6
    white = ((BUDGET["pair_th"] * u) ** 2 + (BUDGET["mirror_th"] * u) ** 2
             + (BUDGET["second"] * u) ** 2) / bw
    return (white + (BUDGET["pair_fl"] * u) ** 2 / flicker_integral(ef_p) / f ** ef_p
            + (BUDGET["mirror_fl"] * u) ** 2 / flicker_integral(ef_n) / f ** ef_n)


def _solve(prob):
    try:
        with warnings.catch_warnings():
            warnings.simplefilter("ignore")       # "solution may be inaccurate" is checked below
            prob.solve(gp=True)
    except cp.error.SolverError:
        return False
    return prob.status in ("optimal", "optimal_inaccurate")


def size(spec=None, fits=None, l1_choices=L1_CHOICES, l3_choices=L3_CHOICES):
    """Solve the GP over the length choices; returns the best solution or raises InfeasibleSpec."""
    spec = dict(SPEC, **(spec or {}))
    fits = fits if fits is not None else load_fits()
    best, diag = None, {}
    for l1 in l1_choices:
        for l3 in l3_choices:
            prob, v, groups = build_gp(spec, fits, l1, l3)
            if _solve(prob):
                sol = {k: float(x.value) for k, x in v.items()}
                sol.update(l1=l1, l3=l3, itot=2 * sol["I1"] + sol["I6"])
                if best is None or sol["itot"] < best["itot"] * (1 - 1e-6):
                    best = sol
            else:
                diag[(l1, l3)] = culprits(groups, v)
    if best is None:
        sets = {}
        for c in diag.values():
            for name in c:
                sets[name] = sets.get(name, 0) + 1
        names = sorted(sets, key=lambda k: -sets[k])
        raise InfeasibleSpec(
            "infeasible specification: no sizing meets the constraint set(s) "
            + ", ".join(f"'{n}'" for n in names)
            + f" (tried L1 in {tuple(l1_choices)} um, L3 in {tuple(l3_choices)} um; each set named cannot be "
            "met together with the others)")
    return best


def culprits(groups, v):
    """The constraint sets whose removal makes the GP feasible (or all that take part)."""
    names = [k for k, c in groups.items() if c]
    found = []
    for drop in names:
        rest = [x for k, c in groups.items() if k != drop for x in c]
        p = cp.Problem(cp.Minimize(2 * v["I1"] + v["I6"]), rest)
        if _solve(p):
            found.append(drop)
    return found or names


# ----------------------------------------------------------------------------- as built
def parse_cell(path=CELL_FILE):
    """Sizes of sbp_ota as built: W, L, nf of each MOS by its instance name, and the Cc units."""
    if not os.path.isfile(path):
        raise SizingError(f"{path} is missing")
    dev, ncc, ccunit = {}, 0, None
    with open(path) as f:
        for ln in f:
            s = ln.split("*")[0].split(";")[0].strip()
            if not s.lower().startswith("x"):
                continue
            name = s.split()[0].lower()
            p = {k.lower(): float(v) for k, v in re.findall(r"(\w+)\s*=\s*([-+0-9.eE]+)", s)}
            if "cap_mim_m3_1" in s and name.startswith("xcc"):
                ncc += 1
                ccunit = (p["w"], p["l"])
            elif "fet_01v8" in s:
                dev[name] = dict(w=p["w"], l=p["l"], nf=int(p.get("nf", 1)),
                                 model=re.search(r"sky130_fd_pr__(\w+)", s).group(1))
    need = ["xm1", "xm2", "xm3", "xm4", "xm5", "xm6", "xm7", "xrz", "xrd", "xm6r", "xm5r"]
    miss = [n for n in need if n not in dev]
    if miss or not ncc:
        raise SizingError(f"{path}: instances {miss or ['XCc*']} not found")
    return dev, ncc, ccunit


def mim_cap(w, l, kcap=1.0):
    return 2e-15 * (w + 0.15) * (l + 0.15) * kcap


def estimate(dev, ncc, ccunit, fits, corner, spec=None):
    """Estimates of the bench's figures for the OTA as built, at one corner (exact law)."""
    spec = dict(SPEC, **(spec or {}))
    cc_ = CORNERS[corner]
    T = cc_["temp"]
    unit = spec["unit_ua"] * UM
    n5 = round(dev["xm5"]["w"] / UNIT_W)
    n7 = round(dev["xm7"]["w"] / UNIT_W)
    I1, I6 = n5 * unit / 2, n7 * unit
    out = {}

    def fit(d):
        # the swept entry of this type at this L (the unit W = 2 um entries only for W <= 4 um)
        wsel = UNIT_W if d["w"] / d["nf"] <= 4 and d["model"] == "pfet_01v8_lvt" else None
        if d["model"] == "nfet_01v8_lvt":
            wsel = None
        return fit_for(fits, corner, d["model"], d["l"], wsel)

    def op(d, i):
        f = fit(d)
        ic = i / (f["i0_a"] * d["w"] / d["l"])
        return dict(ic=ic, gmid=gmid(ic, f["n"], T), gm=gmid(ic, f["n"], T) * i,
                    gds=i / (f["va_a"] * ic ** f["va_b"]),
                    cgg=f["cgg_a"] * ic ** f["cgg_b"] * d["w"] * d["l"] * 1e-12,
                    vgs=vgs(ic, f["n"], f["vt0_v"], T), fit=f)
    m1, m3 = op(dev["xm1"], I1), op(dev["xm3"], I1)
    m6, m7 = op(dev["xm6"], I6), op(dev["xm7"], I6)
    m5 = op(dev["xm5"], 2 * I1)
    rd = op(dev["xrd"], unit)
    out["ops"] = dict(M1=m1, M3=m3, M5=m5, M6=m6, M7=m7, Rd=rd)
    cc = ncc * mim_cap(*ccunit, cc_["kcap"])
    cin, cf = CIN * cc_["kcap"], CF * cc_["kcap"]
    # triode Rz: conductance at Vds = 0 is n gm of its matched saturated replica (same Vgs),
    # scaled by the W/L ratio
    grz = rd["fit"]["n"] * rd["gm"] * (dev["xrz"]["w"] / dev["xrz"]["l"]) / (
        dev["xrd"]["w"] / dev["xrd"]["l"])
    rz = 1 / grz
    jw = lambda d: CJ * 0.29 * d["w"] * 1e-12 * 0.5 + CJSW * d["w"] * 1e-6
    c1 = m6["cgg"] + jw(dev["xm1"]) + jw(dev["xm4"]) + CWIRE
    c2 = CL * cc_["kcap"] + cf + CWIRE_OUT + 0.1 * cc + jw(dev["xm6"]) + jw(dev["xm7"])
    cm = 2 * m3["cgg"] + jw(dev["xm2"]) + jw(dev["xm3"]) + CWIRE
    cp1 = CP_FRAC * m1["cgg"]
    g12, g34 = m1["gds"], m3["gds"]

    def a_of(f):
        s = 2j * math.pi * f
        # nodes: nm, n1, nz, out; differential input of 1 V
        Y = np.zeros((4, 4), complex)
        b = np.zeros(4, complex)
        Y[0, 0] = m3["gm"] + g12 + g34 + s * cm
        b[0] = m1["gm"] / 2
        Y[1, 0] = m3["gm"]
        Y[1, 1] = g12 + g34 + s * c1 + 1 / rz
        Y[1, 2] = -1 / rz
        b[1] = -m1["gm"] / 2
        Y[2, 1] = -1 / rz
        Y[2, 2] = 1 / rz + s * cc + s * CWIRE
        Y[2, 3] = -s * cc
        Y[3, 1] = m6["gm"]
        Y[3, 2] = -s * cc
        Y[3, 3] = m6["gds"] + m7["gds"] + s * (c2 + cc)
        return np.linalg.solve(Y, b)[3]
    freqs = np.geomspace(1e-2, 1e8, 2000)
    a = np.array([a_of(f) for f in freqs])
    mag = np.abs(a)
    out["a0_db"] = 20 * math.log10(abs(a_of(1e-3)))
    out["gbw_hz"] = abs(a_of(1e3)) * 1e3            # |A| f in the integrator region
    k = np.where((mag[:-1] >= 1) & (mag[1:] < 1))[0]
    if len(k):
        i = k[0]
        fu = freqs[i] * (freqs[i + 1] / freqs[i]) ** (math.log(mag[i]) / math.log(mag[i] / mag[i + 1]))
        out["f_u_hz"] = fu
        ph = np.unwrap(np.angle(a))
        out["pm_ol_deg"] = 180 + math.degrees(np.interp(math.log(fu), np.log(freqs), ph))
    out["cp_pf"] = cp1 * 1e12
    # the channel's loop: T = A Cf/(Cin+Cf+Cp); phase margin where |T| = 1
    beta = cf / (cin + cf + cp1)
    k = np.where((mag[:-1] * beta >= 1) & (mag[1:] * beta < 1))[0]
    if len(k):
        ph = np.unwrap(np.angle(a))
        out["pm_loop_deg"] = 180 + math.degrees(ph[k[0]])
    out["f_lp_est_hz"] = out["gbw_hz"] * beta
    out["i_ua"] = (2 * I1 + I6 + unit) / UM
    out["out_dc_v"] = VREF_FRAC * cc_["vdd"]
    out["slew_vpms"] = min(2 * I1 / cc, I6 / (cc + c2)) / 1e3
    out["rz_kohm"] = rz / 1e3
    out["gm6_inv_kohm"] = 1 / m6["gm"] / 1e3
    # noise at the OTA input
    kT4 = 4 * K_B * (T + 273.15)
    a1 = m1["gm"] / (g12 + g34)
    th = (2 * kT4 * gamma(m1["ic"], m1["fit"]["n"]) / m1["gm"]
          + 2 * kT4 * gamma(m3["ic"], m3["fit"]["n"]) * m3["gm"] / m1["gm"] ** 2
          + (kT4 * gamma(m6["ic"], m6["fit"]["n"]) / m6["gm"]
             + kT4 * gamma(m7["ic"], m7["fit"]["n"]) * m7["gm"] / m6["gm"] ** 2) / a1 ** 2)
    area = lambda d: d["w"] * d["l"] * 1e-12
    fl1 = 2 * kf(m1["fit"], T) / area(dev["xm1"])
    fl3 = 2 * kf(m3["fit"], T) / area(dev["xm3"]) * (m3["gm"] / m1["gm"]) ** 2
    fl6 = kf(m6["fit"], T) / area(dev["xm6"]) / a1 ** 2
    fl7 = kf(m7["fit"], T) / area(dev["xm7"]) * (m7["gm"] / m6["gm"]) ** 2 / a1 ** 2
    ef1, ef3, ef7 = m1["fit"]["ef"], m3["fit"]["ef"], m7["fit"]["ef"]
    dens = lambda f: th + fl1 / f ** ef1 + (fl3 + fl6) / f ** ef3 + fl7 / f ** ef7
    for f, name in zip(SPOT_HZ, ("vn1hz_nv", "vn10hz_nv", "vn100hz_nv", "vn1khz_nv")):
        out[name] = math.sqrt(dens(f)) * 1e9
    parts = dict(pair_th=2 * kT4 * gamma(m1["ic"], m1["fit"]["n"]) / m1["gm"] * (F_HI - F_LO),
                 pair_fl=fl1 * flicker_integral(ef1),
                 mirror_th=2 * kT4 * gamma(m3["ic"], m3["fit"]["n"]) * m3["gm"]
                 / m1["gm"] ** 2 * (F_HI - F_LO),
                 mirror_fl=fl3 * flicker_integral(ef3))
    tot = th * (F_HI - F_LO) + fl1 * flicker_integral(ef1) + (fl3 + fl6) * flicker_integral(
        ef3) + fl7 * flicker_integral(ef7)
    parts["second"] = tot - sum(parts.values())
    out["noise_parts_uv"] = {k: math.sqrt(max(v, 0)) * 1e6 for k, v in parts.items()}
    out["vn_uvrms"] = math.sqrt(tot) * 1e6
    # headroom at this corner's devices and VDD_LOW: tail and pair; pair Vsd; Rz replica stack
    out["headroom_v"] = VDD_LOW * (1 - VREF_FRAC) - (m1["vgs"] + vdsat(m5["ic"], T))
    out["vsd1_margin_v"] = (VREF_FRAC * VDD_LOW + m1["vgs"] - m3["vgs"]
                            - vdsat_row(m1["ic"], m1["fit"]["n"], T))
    out["stack_top_v"] = m6["vgs"] + rd["vgs"]
    # release offset, 1 sigma at the output
    out["offset_mv"] = 1e3 * offset_sigma(area(dev["xm1"]), area(dev["xm3"]),
                                          m3["gm"] / m1["gm"], (cin + cf + cp1) / cf)
    return out


def check_sizes(dev, ncc, ccunit, fits, spec=None):
    """The GP's constraints at the sizes as built: {group: (worst lhs/rhs, count above 1)}; None if
    L1 or L3 is not a swept length."""
    spec = dict(SPEC, **(spec or {}))
    l1, l3 = dev["xm1"]["l"], dev["xm3"]["l"]
    try:
        _, v, groups = build_gp(spec, fits, l1, l3)
    except SizingError:
        return None
    unit = spec["unit_ua"] * UM
    v["I1"].value = round(dev["xm5"]["w"] / UNIT_W) * unit / 2
    v["I6"].value = round(dev["xm7"]["w"] / UNIT_W) * unit
    v["W1"].value = dev["xm1"]["w"] * UM
    v["W3"].value = dev["xm3"]["w"] * UM
    v["Cc"].value = ncc * mim_cap(*ccunit)
    out = {}
    for k, cons in groups.items():
        r = [float(c.args[0].value / c.args[1].value) for c in cons]
        if r:
            out[k] = (max(r), sum(x > 1 + 1e-9 for x in r))
    return out


# ----------------------------------------------------------------------------- ngspice
FIGS = ["a0_db", "gbw_hz", "f_u_hz", "pm_ol_deg", "pm_loop_deg", "f_lp_est_hz", "cp_pf",
        "i_ua", "out_dc_v",
        "vn1hz_nv", "vn10hz_nv", "vn100hz_nv", "vn1khz_nv", "vn_uvrms", "slew_vpms"]


def run_bench(corner, out_dir="build/signoff"):
    """Run ota_ol through signoff sim at one corner; returns the "name = value" lines that the
    deck printed (its run.log), or raises if the run failed."""
    out = os.path.join(out_dir, f"sizing.ota_ol.{corner}")
    cmd = ["signoff", "sim", "signoff/skybiopot.toml", "ota_ol", "--corner", corner,
           "--samples", "0", "--out", out]
    try:
        r = subprocess.run(cmd, cwd=ROOT, capture_output=True, text=True, timeout=1800)
    except (OSError, subprocess.TimeoutExpired) as e:
        raise SizingError(f"signoff sim ota_ol --corner {corner} could not run: {e}") from None
    log = os.path.join(ROOT, out, "spec", "ota_ol", corner, "run.log")
    vals = parse_figures(open(log).read()) if os.path.isfile(log) else {}
    if r.returncode != 0 or not vals:
        raise SizingError(f"signoff sim ota_ol --corner {corner} failed:\n"
                          + "\n".join((r.stdout + r.stderr).splitlines()[-20:]))
    return vals


def parse_figures(text):
    """The deck's echo lines "name = value" (meas's own padded lines are skipped)."""
    vals = {}
    for ln in text.splitlines():
        m = re.match(r"^([A-Za-z_][A-Za-z0-9_]*) = ([-+0-9.eE]+)$", ln.strip())
        if m:
            vals[m.group(1)] = float(m.group(2))
    return vals


# ----------------------------------------------------------------------------- report
def propose(sol, spec, fits):
    """Round the GP's continuous optimum to buildable devices (units, even fingers, MIM units)."""
    u = spec["unit_ua"]
    n5 = 2 * max(1, round(sol["I1"] / UM / u))            # even tail: I1 a whole number of units
    n7 = math.ceil(sol["I6"] / UM / u - 1e-6)              # slew: round I6 up
    w1 = sol["W1"] / UM
    nf1 = max(4, 4 * round(w1 / 20 / 4))                   # about 20 um fingers, a multiple of 4
    w1 = nf1 * round(w1 / nf1 * 2) / 2                     # (ABBA common centroid)
    i1 = n5 * u / 2
    w3 = sol["W3"] / UM * (i1 / (sol["I1"] / UM))            # keep M3's IC at the rounded current
    wf3 = round(w3 / (n5 // 2) * 2) / 2                    # M3: one finger per 0.25 uA unit
    cc_units = math.ceil(sol["Cc"] / mim_cap(CC_UNIT_UM, CC_UNIT_UM))   # keeps f_LP <= max
    return dict(n5=n5, n7=n7, w1=w1, nf1=nf1, l1=sol["l1"], wf3=wf3, nf3=n5 // 2, l3=sol["l3"],
                nf6=n7, cc_units=cc_units)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--spec", nargs="*", default=[], metavar="NAME=VALUE",
                    help="override a target of SPEC")
    ap.add_argument("--no-sim", action="store_true", help="skip the ngspice check")
    ap.add_argument("--corners", default="tt,ss_cold,ff_hot")
    ap.add_argument("--out", default="build/signoff", metavar="DIR",
                    help="folder for the ota_ol runs (one sub-folder a corner)")
    a = ap.parse_args(argv)
    spec = {}
    for kv in a.spec:
        k, _, v = kv.partition("=")
        if k not in SPEC:
            ap.error(f"unknown spec entry {k!r}; known: {', '.join(SPEC)}")
        spec[k] = float(v)
    try:
        fits = load_fits()
        sol = size(spec, fits)
    except InfeasibleSpec as e:
        print(f"gp_size: error: {e}", file=sys.stderr)
        return 3
    except SizingError as e:
        print(f"gp_size: error: {e}", file=sys.stderr)
        return 2
    sp = dict(SPEC, **spec)
    fp = fit_for(fits, "tt", "pfet_01v8_lvt", sol["l1"])
    fn = fit_for(fits, "tt", "nfet_01v8", sol["l3"])
    ic1 = sol["I1"] * sol["l1"] * UM / (fp["i0_a"] * sol["W1"])
    ic3 = sol["I1"] * sol["l3"] * UM / (fn["i0_a"] * sol["W3"])
    print("GP optimum (continuous, tt):")
    print(f"  I1 = {sol['I1'] / UM:.3f} uA per pair device, I6 = {sol['I6'] / UM:.3f} uA, "
          f"OTA = {(sol['itot'] / UM + sp['unit_ua']):.3f} uA with the Rz replica")
    print(f"  M1,M2 W = {sol['W1'] / UM:.1f} L = {sol['l1']:g} um (IC {ic1:.3f}, "
          f"gm/ID {gmid(ic1, fp['n'], 27):.2f}/V); M3,M4 W = {sol['W3'] / UM:.1f} "
          f"L = {sol['l3']:g} um (IC {ic3:.2f}, gm/ID {gmid(ic3, fn['n'], 27):.2f}/V); "
          f"Cc = {sol['Cc'] * 1e12:.2f} pF")
    fps = fit_for(fits, "ss_cold", "pfet_01v8_lvt", sol["l1"])
    fus = fit_for(fits, "ss_cold", "pfet_01v8_lvt", UNIT_L, UNIT_W)
    ic1max, vds5 = headroom_ic1_max(sp, fps, fus)
    print(f"  headroom at ss_cold: IC1 <= {ic1max:.3f} (Vsd,sat5 = {vds5 * 1e3:.0f} mV)")
    fpf = fit_for(fits, "ff_hot", "pfet_01v8_lvt", sol["l1"])
    fnf = fit_for(fits, "ff_hot", "nfet_01v8", sol["l3"])
    ic1f = ic1 * fp["i0_a"] / fpf["i0_a"]
    print(f"  pair Vsd at ff_hot, {VDD_LOW:g} V: IC3 <= "
          f"{headroom_ff_ic3_max(sp, fpf, fnf, ic1f) * fnf['i0_a'] / fn['i0_a']:.3f} at tt "
          f"(exact law at this IC1)")
    g1, g3 = gmid(ic1, fp["n"], 27), gmid(ic3, fn["n"], 27)
    cp1 = CP_FRAC * fp["cgg_a"] * ic1 ** fp["cgg_b"] * sol["W1"] * sol["l1"] * UM
    off = offset_sigma(sol["W1"] * sol["l1"] * UM, sol["W3"] * sol["l3"] * UM, g3 / g1,
                       (CIN + CF + cp1) / CF)
    print(f"  release offset {off * 1e3:.1f} mV (1 sigma, tt), "
          f"W1 L1 = {sol['W1'] * sol['l1'] * UM / 1e-12:.0f} um2, "
          f"W3 L3 = {sol['W3'] * sol['l3'] * UM / 1e-12:.0f} um2, Cp = {cp1 * 1e12:.2f} pF")
    pr = propose(sol, sp, fits)
    print("Proposed build (rounded): tail {n5} units, M7 {n7} units, M1/M2 W={w1:g} L={l1:g} "
          "nf={nf1}, M3/M4 {nf3} fingers of {wf3:g} um L={l3:g}, M6 {nf6} fingers, "
          "Cc {cc_units} units of {u}x{u} um".format(u=CC_UNIT_UM, **pr))
    try:
        dev, ncc, ccunit = parse_cell()
    except SizingError as e:
        print(f"gp_size: as built: {e}")
        return 0
    corners = [c.strip() for c in a.corners.split(",") if c.strip()]
    est = {c: estimate(dev, ncc, ccunit, fits, c, spec) for c in corners}
    t = est["tt"] if "tt" in est else next(iter(est.values()))
    print("\nAs built (cells/sbp_ota.spice), at tt:")
    print(f"  {'dev':4s} {'type':14s} {'W um':>7s} {'L um':>5s} {'nf':>3s} {'IC':>7s} "
          f"{'gm/ID':>6s} {'Vgs V':>6s}")
    names = dict(M1="xm1", M3="xm3", M5="xm5", M6="xm6", M7="xm7", Rd="xrd")
    for k, o in t["ops"].items():
        d = dev[names[k]]
        print(f"  {k:4s} {d['model']:14s} {d['w']:7.1f} {d['l']:5.1f} {d['nf']:3d} "
              f"{o['ic']:7.3f} {o['gmid']:6.2f} {o['vgs']:6.3f}")
    print(f"  Rz = {t['rz_kohm']:.0f} kohm against 1/gm6 = {t['gm6_inv_kohm']:.0f} kohm; "
          f"Cc = {ncc} units")
    chk = check_sizes(dev, ncc, ccunit, fits, spec)
    if chk is None:
        print("  GP constraints at these sizes: L1 or L3 is not a swept length")
    else:
        bad = [k for k, (_, nb) in chk.items() if nb]
        print("  GP constraints at these sizes (worst lhs/rhs): "
              + ", ".join(f"{k} {r:.3f}" for k, (r, _) in chk.items())
              + ("; all met" if not bad else "; not met: " + ", ".join(
                  f"{k} ({chk[k][1]})" for k in bad)))
    sims = {}
    if not a.no_sim:
        for c in corners:
            try:
                sims[c] = run_bench(c, a.out)
            except SizingError as e:
                print(f"gp_size: error: {e}", file=sys.stderr)
                return 2
    print("\nGP model (as built) against ngspice (ota_ol):")
    hdr = "  {:12s}".format("figure") + "".join(f" {c + ' est':>12s} {c + ' sim':>12s}"
                                                for c in corners)
    print(hdr)
    for fig in FIGS:
        row = f"  {fig:12s}"
        for c in corners:
            e = est[c].get(fig, float("nan"))
            s = sims.get(c, {}).get(fig, float("nan"))
            row += f" {e:12.4g} {s:12.4g}"
        print(row)
    for c in corners:
        e = est[c]
        vn_sim = sims.get(c, {}).get("vn_uvrms", float("nan"))
        print(f"  {c}: noise split (uV) "
              + ", ".join(f"{k} {v:.2f}" for k, v in e["noise_parts_uv"].items())
              + f"; total {e['vn_uvrms']:.2f} est, {vn_sim:.2f} sim")
    for c in corners:
        e = est[c]
        print(f"  {c}, {VDD_LOW:g} V: headroom margin {e['headroom_v'] * 1e3:.0f} mV "
              f"(tail and pair), pair Vsd margin {e['vsd1_margin_v'] * 1e3:.0f} mV; Rz stack top "
              f"{e['stack_top_v']:.3f} V; release offset {e['offset_mv']:.1f} mV (1 sigma)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
