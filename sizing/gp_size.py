#!/usr/bin/env python3
"""Sizes sbp_ota by inversion coefficient with a geometric program, and checks it in ngspice.

Each device's all-region law (gmid_fit.py) is replaced over its IC range by monomials, so that
every constraint of the OTA is a posynomial; the program minimises the channel's NEF^2 under a
power cap. The mirror's source degeneration enters through tangent monomials, refined until the
degeneration settles. The OTA as built is then evaluated with the same model beside the block
bench ota_ol, the nef bench and the headroom bench.
"""

import argparse
import concurrent.futures
import math
import os
import re
import subprocess
import sys
import tomllib
import warnings

import cvxpy as cp
import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
FIT_FILE = os.path.join(ROOT, "sizing", "gmid_fit.toml")
CELL_FILE = os.path.join(ROOT, "cells", "sbp_ota.spice")

K_B = 1.380649e-23
Q = 1.602176634e-19
EPS_OX = 3.9 * 8.8541878128e-12
UM = 1e-6

# Corners: vdd, temperature, MIM capacitance factor (cap high/low: 2.23/2.0 fF/um2 and 1.78/2.0).
# The devices of ff at 1.35 V and 70 C are ff_hot's: its pair-margin row runs at VDD_LOW.
CORNERS = {
    "tt": dict(vdd=1.5, temp=27.0, kcap=1.0),
    "ss_cold": dict(vdd=1.35, temp=0.0, kcap=1.115),
    "ff_hot": dict(vdd=1.8, temp=70.0, kcap=0.89),
    "fs_hot": dict(vdd=1.35, temp=70.0, kcap=0.89),
}
BENCH_CORNERS = "tt,ss_cold,ff_hot,fs_hot"
HEADROOM_BENCH_CORNERS = ("fs_hot", "ff_hot")

# Targets, with margin.
SPEC = dict(
    f_lp_min_tt_hz=2.5e3,      # closed-loop LP corner beta*GBW, typical band
    f_lp_max_tt_hz=5.0e3,
    f_lp_min_ss_hz=1.5e3,      # at ss_cold
    a0_min_db=80.0,            # budget 75 dB, 5 dB margin
    sr_min_vpms=20.0,          # 16 V/ms plus 25 %
    pm_min_deg=75.0,           # loop in the channel, budget 70 deg
    vn_max_uv=2.34,            # OTA input, 0.5 Hz-1 kHz: RSS of 0.9, 0.7, 2.0, 0.3 uV
    p_max_uw=8.0,              # whole channel at tt
    ic1_min=0.02, ic1_max=0.3,           # input pair, weak inversion
    area1_min_um2=1000.0,
    area1_max_um2=6000.0,      # pair W L for the release offset; Cp bounds it too
    area3_max_um2=4000.0,      # mirror W L: nm's gate charge must keep up with n1 at the release
    ic3_min=0.1, ic3_max=3.0,  # mirror load
    ir_max_phit=6.0,           # mirror IR drop <= 6 phiT: range of the exp bound (1.7 mV)
    cp_max_pf=10.0,
    headroom_margin_v=0.05,    # |Vgs1| + Vsd,sat5 <= vdd - vref - this, ss_cold
    stack_margin_v=0.2,        # Rz replica stack top <= vdd - this, ss_cold
    pair_margin_v=0.1,         # pair Vsd - Vdsat1 >= this at VDD_LOW, every corner
    offset_sigma_max_mv=30.0,  # release offset at the output, 1 sigma: 100 mV is 3.3 sigma
    unit_ua=0.25,              # PMOS unit current from vbp; one a bias branch
    iref_ua=0.06,              # reference buffer at tt
)
NEF_TARGET = 4.5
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
L3_CHOICES = (8.0, 10.0, 12.0, 16.0, 20.0)   # mirror lengths (nfet_01v8_lvt, 44 um fingers)
PAIR_FINGER_UM = 19.5
UNIT_W, UNIT_L = 2.0, 6.0           # PMOS unit (um)
RD_W, RD_L = 30.0, 4.0              # Rz replica diode (nfet_01v8_lvt)
RES_W = 0.69                        # degeneration segments (res_high_po)
RES_L = (30.0, 60.0)                # their swept lengths (um)
RS_SEG = (0.69, 74.0)               # bias loop Rs segment
CC_UNIT_UM = 25.0                   # Cc unit: cap_mim_m3_1 W = L = 25 um
VDD_LOW = 1.35                      # supply of the headroom rows, every corner
EXP_TERMS = 7                       # degree of the exp(IR/phiT) bound
# Pelgrom Vth coefficients (V m): sw_mm_vth0 of pfet_01v8_lvt and nfet_01v8_lvt in the kit's
# libs.tech/combined/continuous/models_global.spice (1.089e-2 and 5.456e-3 V um); the kit draws
# each device's delvto with sigma sw_mm_vth0/sqrt(W L) (models_fet.spice). res_high_po's sheet
# mismatch sw_mm_sky130_fd_pr__res_high_po is 2.06e-2 um/sqrt(W L).
AVT_P = 1.089e-2 * UM
AVT_N = 5.456e-3 * UM
ARES = 2.06e-2 * UM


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


def gamma(ic, fit):
    """Thermal-noise factor Sid/(4kT gm), fitted to ngspice (tnoimod 1)."""
    return fit["gam_a"] * ic ** fit["gam_b"]


def kf(fit, temp_c, ic=None):
    """Flicker coefficient of the gate-referred density Svg = kf/(W L f^ef): the kit's BSIM4
    parameters in the weak-inversion limit of its unified model, noia kT q^2/(1e10 Cox^2), times
    the fitted ratio of ngspice's density to it at this IC (None: the limit alone)."""
    cox = EPS_OX / fit["toxe"]
    k = fit["noia"] * K_B * (temp_c + 273.15) * Q * Q / (1e10 * cox * cox)
    return k if ic is None else k * fit["fl_a"] * ic ** fit["fl_b"]


def flicker_integral(ef, f1=F_LO, f2=F_HI):
    return math.log(f2 / f1) if abs(1 - ef) < 1e-9 else (f2 ** (1 - ef) - f1 ** (1 - ef)) / (1 - ef)


def mirror_noise_factor(gam, n, d):
    """Drain noise of a degenerated mirror device with its resistor, in units of 4kT gm:
    (gam + n d)/(1 + d)^2 with d = gms R = n gm R. The source sees n gm, not gm (body effect)."""
    return (gam + n * d) / (1.0 + d) ** 2


def exp_bound_coeffs(ymax, terms=EXP_TERMS):
    """Coefficients of a polynomial that bounds exp(y) from above on [0, ymax]: the series to
    y^(terms-1), and the last coefficient raised to meet exp at ymax."""
    c = [1.0 / math.factorial(k) for k in range(terms)]
    c.append((math.exp(ymax) - sum(ck * ymax ** k for k, ck in enumerate(c))) / ymax ** terms)
    return c


def exp_bound(y, ymax):
    """exp_bound_coeffs applied to a number or a cvxpy monomial (a posynomial)."""
    c = exp_bound_coeffs(ymax)
    return c[0] + sum(ck * y ** k for k, ck in enumerate(c) if k)


# Tangents in log-log of the degeneration factors; each is concave there, so its tangent
# monomial bounds it from above at every d.
DEGEN = {
    "inv": (lambda d: 1 / (1 + d), lambda d: -d / (1 + d)),
    "inv_sq": (lambda d: (1 + d) ** -2, lambda d: -2 * d / (1 + d)),
    "d_inv_sq": (lambda d: d / (1 + d) ** 2, lambda d: 1 - 2 * d / (1 + d)),
    "d_frac": (lambda d: d / (1 + d), lambda d: 1 / (1 + d)),
}


def tangent(name, d0, d):
    """Monomial f(d0) (d/d0)^s, s = dlog f/dlog d at d0, for f = DEGEN[name]."""
    f, s = DEGEN[name]
    e = s(d0)
    return f(d0) if abs(e) < 1e-12 else f(d0) * (d / d0) ** e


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


FIT_KEYS = ("n", "i0_a", "vt0_v", "va_a", "va_b", "cgg_a", "cgg_b", "gam_a", "gam_b",
            "noia", "ef", "toxe", "fl_a", "fl_b")


def load_fits(path=FIT_FILE):
    """The fit file as {(corner, device, w, l): fit}, with the resistors under ("res", corner,
    w, l): ohms."""
    if not os.path.isfile(path):
        raise SizingError(f"fit file {path} is missing: run sizing/gmid_fit.py")
    try:
        with open(path, "rb") as f:
            data = tomllib.load(f)
        fits = {}
        for e in data["fit"]:
            for k in FIT_KEYS:
                if not (isinstance(e[k], (int, float)) and math.isfinite(e[k])):
                    raise ValueError(f"{k} = {e[k]!r}")
            fits[(e["corner"], e["device"], float(e["w_um"]), float(e["l_um"]))] = e
        for e in data["res"]:
            if not e["r_ohm"] > 0:
                raise ValueError(f"r_ohm = {e['r_ohm']!r}")
            fits[("res", e["corner"], float(e["w_um"]), float(e["l_um"]))] = float(e["r_ohm"])
    except (tomllib.TOMLDecodeError, KeyError, TypeError, ValueError) as e:
        raise SizingError(f"fit file {path} is garbled ({e}): rerun sizing/gmid_fit.py") from None
    return fits


def fit_for(fits, corner, device, l_um, w_um=None):
    """The fit of a device at a length; w_um picks among widths (the unit is W = 2 um)."""
    cands = [v for k, v in fits.items()
             if k[0] == corner and k[1] == device and abs(k[3] - l_um) < 1e-9
             and (w_um is None or abs(k[2] - w_um) < 1e-9)]
    if not cands:
        raise SizingError(f"no fit of {device} L = {l_um} um at {corner} in {FIT_FILE}")
    return max(cands, key=lambda v: v["w_um"])


def res_ohm(fits, corner, w, l):
    """res_high_po of width w and length l (um) at a corner: straight line through the two swept
    lengths at this width (body plus heads), or the swept segment itself."""
    pts = sorted((k[3], v) for k, v in fits.items()
                 if k[0] == "res" and k[1] == corner and abs(k[2] - w) < 1e-9)
    if not pts:
        raise SizingError(f"no res_high_po of w = {w} um at {corner} in {FIT_FILE}")
    for lk, r in pts:
        if abs(lk - l) < 1e-9:
            return r
    if len(pts) < 2:
        raise SizingError(f"res_high_po w = {w} um at {corner}: one length swept, l = {l} asked")
    (l0, r0), (l1, r1) = pts[0], pts[-1]
    return r0 + (r1 - r0) * (l - l0) / (l1 - l0)


def res_ratio(fits, corner):
    """The degeneration resistor at a corner over its value at tt."""
    return res_ohm(fits, corner, RES_W, RES_L[1]) / res_ohm(fits, "tt", RES_W, RES_L[1])


def bias_factor(fits, corner):
    """The channel's unit current at a corner over tt: the beta multiplier sets I Rs = n phiT
    ln K, so I scales as T / Rs(corner)."""
    t = (CORNERS[corner]["temp"] + 273.15) / (CORNERS["tt"]["temp"] + 273.15)
    return t * res_ohm(fits, "tt", *RS_SEG) / res_ohm(fits, corner, *RS_SEG)


# ----------------------------------------------------------------------------- the GP
# Posynomial constraints of the two-stage op-amp and monomial device fits: M. Hershenson, S. Boyd,
# T. Lee, "Optimal design of a CMOS op-amp via geometric programming", IEEE Trans. CAD 20(1),
# 2001, sections III and IV.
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


def headroom_ic1_max(spec, fp_ss, fu_ss, kb=1.0):
    """Largest pair IC at ss_cold with |Vgs1| + Vsd,sat5 <= vdd - vref - margin (kb: the unit
    current's factor at ss_cold)."""
    c = CORNERS["ss_cold"]
    ic5 = kb * spec["unit_ua"] * UM / (fu_ss["i0_a"] * UNIT_W / UNIT_L)
    room = c["vdd"] * (1 - VREF_FRAC) - vdsat(ic5, c["temp"]) - spec["headroom_margin_v"]
    return _ic_for_vgs(room, fp_ss, c["temp"]), vdsat(ic5, c["temp"])


def pair_margin_exact(spec, fp, fn, ic1, ic3, ir, temp, vdd=VDD_LOW):
    """Pair Vsd - Vdsat1 (V): its source sits at vref + |Vgs1|, its drains at the mirror's gate,
    Vgs3 + n3 I3 R (a source lifted by V lifts the gate by n V)."""
    return (VREF_FRAC * vdd + vgs(ic1, fp["n"], fp["vt0_v"], temp)
            - vgs(ic3, fn["n"], fn["vt0_v"], temp) - fn["n"] * ir
            - vdsat_row(ic1, fp["n"], temp))


def pair_margin_constraint(spec, fp, fn, corner, kb, rr, I1, W1, W3, R, L1, L3):
    """Pair Vsd - Vdsat1 >= margin at a corner and VDD_LOW as GP constraints: Vgs3 + n3 I3 R +
    Vdsat1 + margin <= vref + |Vgs1| in exponential form,
    exp((Vgs3 - VT03)/s) exp(I3 R/phiT) <= K exp((|Vgs1| - VT01 - Vdsat1)/s), s = n3 phiT: the
    first factor a monomial of IC3 from above, the second exp_bound of y = I3 R/phiT, the right
    side a monomial of IC1 from below, each over its allowed range at the corner (the tt range
    times the ratio of I0 and the bias factor kb). Also y <= ir_max_phit, the bound's range."""
    fpc, fnc = fp[corner], fn[corner]
    temp = CORNERS[corner]["temp"]
    s = fnc["n"] * phi_t(temp)
    r1 = kb * fp["tt"]["i0_a"] / fpc["i0_a"]
    r3 = kb * fn["tt"]["i0_a"] / fnc["i0_a"]
    a3, b3 = monobound(lambda x: math.exp((vgs(x, fnc["n"], fnc["vt0_v"], temp)
                                           - fnc["vt0_v"]) / s),
                       spec["ic3_min"] * r3, spec["ic3_max"] * r3, above=True)
    a1, b1 = monobound(lambda x: math.exp((vgs(x, fpc["n"], fpc["vt0_v"], temp) - fpc["vt0_v"]
                                           - vdsat_row(x, fpc["n"], temp)) / s),
                       spec["ic1_min"] * r1, spec["ic1_max"] * r1, above=False)
    k = math.exp((VREF_FRAC * VDD_LOW - spec["pair_margin_v"] + fpc["vt0_v"]
                  - fnc["vt0_v"]) / s)
    ic1 = kb * I1 * L1 / (fpc["i0_a"] * W1)
    ic3 = kb * I1 * L3 / (fnc["i0_a"] * W3)
    y = kb * I1 * R * rr / phi_t(temp)
    return [a3 * ic3 ** b3 * exp_bound(y, spec["ir_max_phit"]) <= k * a1 * ic1 ** b1,
            y <= spec["ir_max_phit"]]


def stack_constraint(spec, fn, frd, kb, rr, I1, W3, R, L3):
    """Rz replica stack at ss_cold, VDD_LOW: Vgs3 + n3 I3 R + Vgs_Rd <= vdd - margin (M6r's gate
    sits at M3's), in the exponential form of pair_margin_constraint."""
    c = CORNERS["ss_cold"]
    fnc, temp = fn["ss_cold"], c["temp"]
    s = fnc["n"] * phi_t(temp)
    r3 = kb * fn["tt"]["i0_a"] / fnc["i0_a"]
    a3, b3 = monobound(lambda x: math.exp((vgs(x, fnc["n"], fnc["vt0_v"], temp)
                                           - fnc["vt0_v"]) / s),
                       spec["ic3_min"] * r3, spec["ic3_max"] * r3, above=True)
    ic_rd = kb * spec["unit_ua"] * UM / (frd["i0_a"] * RD_W / RD_L)
    room = c["vdd"] - spec["stack_margin_v"] - vgs(ic_rd, frd["n"], frd["vt0_v"], temp)
    ic3 = kb * I1 * L3 / (fnc["i0_a"] * W3)
    y = kb * I1 * R * rr / phi_t(temp)
    return a3 * ic3 ** b3 * exp_bound(y, spec["ir_max_phit"]) <= math.exp(
        (room - fnc["vt0_v"]) / s)


def offset_sigma(area1, area3, gm31, ng, d=0.0, area_r=None, id_gm1=0.0):
    """Output offset after the release, 1 sigma (V): the noise gain ng times the input offset of
    the pair's and the mirror's Vth mismatch (areas W L in m2, gm31 = gm3/gm1), the mirror's
    share divided by 1 + d (d = gms3 R), and R3/R4's mismatch (area_r = w l in m2) through
    I3/gm1 times d/(1 + d)."""
    var = 2 * AVT_P ** 2 / area1 + 2 * AVT_N ** 2 * gm31 ** 2 / area3 / (1 + d) ** 2
    if area_r:
        var += 2 * ARES ** 2 / area_r * (id_gm1 * d / (1 + d)) ** 2
    return ng * math.sqrt(var)


def supply_current(I1, I6, spec):
    """The channel's supply current at tt: tail, second stage, Rz replica (1 unit), the bias
    loop's two branches, the reference."""
    u = spec["unit_ua"] * UM
    return 2 * I1 + I6 + u + 2 * u + spec["iref_ua"] * UM


def nef_factor(temp_c=27.0):
    """NEF = Vni sqrt(Itot) times this: sqrt(2/(pi UT 4kT BW))."""
    tk = temp_c + 273.15
    return math.sqrt(2 / (math.pi * phi_t(temp_c) * 4 * K_B * tk * (F_HI - F_LO)))


def build_gp(spec, fits, l1, l3, d0=None):
    """The geometric program at pair length l1 and mirror length l3 (um), with the degeneration
    tangents at d0 ({corner: gms3 R}, 1 by default). Returns (problem, variables, groups, dgen),
    dgen the degeneration d at each corner as an expression."""
    d0 = dict({c: 1.0 for c in CORNERS}, **(d0 or {}))
    L1, L3 = l1 * UM, l3 * UM
    I1 = cp.Variable(pos=True, name="I1")
    I6 = cp.Variable(pos=True, name="I6")
    W1 = cp.Variable(pos=True, name="W1")
    W3 = cp.Variable(pos=True, name="W3")
    Cc = cp.Variable(pos=True, name="Cc")
    R = cp.Variable(pos=True, name="R")          # R3 = R4 at tt; R6 = R I1/I6: same degeneration
    W6 = W3 * I6 / I1                            # same L and IC as M3: Vgs6 + I6 R6 = Vgs3 + I3 R
    g = {k: [] for k in ("bounds", "power", "headroom", "pair_margin", "lp_band", "gain",
                         "slew", "phase", "noise", "matching")}

    fp = {c: fit_for(fits, c, "pfet_01v8_lvt", l1) for c in CORNERS}
    fn = {c: fit_for(fits, c, "nfet_01v8_lvt", l3) for c in CORNERS}
    fu = {c: fit_for(fits, c, "pfet_01v8_lvt", UNIT_L, UNIT_W) for c in CORNERS}
    frd = {c: fit_for(fits, c, "nfet_01v8_lvt", RD_L, RD_W) for c in CORNERS}
    kbias = {c: bias_factor(fits, c) for c in CORNERS}
    rr = {c: res_ratio(fits, c) for c in CORNERS}
    unit = spec["unit_ua"] * UM

    # bounds at tt
    ic1_tt = I1 * L1 / (fp["tt"]["i0_a"] * W1)
    ic3_tt = I1 * L3 / (fn["tt"]["i0_a"] * W3)
    g["bounds"] += [ic1_tt >= spec["ic1_min"], ic1_tt <= spec["ic1_max"],
                    W1 * L1 >= spec["area1_min_um2"] * 1e-12,
                    W1 * L1 <= spec["area1_max_um2"] * 1e-12,
                    W3 * L3 <= spec["area3_max_um2"] * 1e-12,
                    ic3_tt >= spec["ic3_min"], ic3_tt <= spec["ic3_max"]]
    itot = supply_current(I1, I6, spec)
    g["power"].append(CORNERS["tt"]["vdd"] * itot <= spec["p_max_uw"] * 1e-6)
    # headroom at ss_cold: pair and tail; Rz replica stack
    kss = kbias["ss_cold"]
    ic1max, _ = headroom_ic1_max(spec, fp["ss_cold"], fu["ss_cold"], kss)
    if ic1max <= 0:
        g["headroom"].append(I1 <= 0.0 * I1 + 1e-30)     # impossible: marks the set
    else:
        g["headroom"].append(kss * I1 * L1 / (fp["ss_cold"]["i0_a"] * W1) <= ic1max)
    g["headroom"].append(stack_constraint(spec, fn, frd["ss_cold"], kss, rr["ss_cold"], I1, W3,
                                          R, L3))
    for c in CORNERS:
        g["pair_margin"] += pair_margin_constraint(spec, fp, fn, c, kbias[c], rr[c], I1, W1, W3,
                                                   R, L1, L3)

    dgen, objective = {}, None
    for c, cc in CORNERS.items():
        T, kb = cc["temp"], kbias[c]
        # the IC ranges at this corner, from the tt ranges, the ratio of I0 and the bias
        r1 = kb * fp["tt"]["i0_a"] / fp[c]["i0_a"]
        r3 = kb * fn["tt"]["i0_a"] / fn[c]["i0_a"]
        rng1 = (spec["ic1_min"] * r1 / 1.5, spec["ic1_max"] * r1 * 1.5)
        rng3 = (spec["ic3_min"] * r3 / 1.5, spec["ic3_max"] * r3 * 1.5)
        i1, i6 = kb * I1, kb * I6
        ic1 = i1 * L1 / (fp[c]["i0_a"] * W1)
        ic3 = i1 * L3 / (fn[c]["i0_a"] * W3)
        a, b, _ = monofit(lambda x: gmid(x, fp[c]["n"], T), *rng1)
        g1 = a * ic1 ** b
        a, b, _ = monofit(lambda x: gmid(x, fn[c]["n"], T), *rng3)
        g3 = a * ic3 ** b
        n3 = fn[c]["n"]
        gam1 = gamma(ic1, fp[c])
        gam3 = gamma(ic3, fn[c])
        va1 = fp[c]["va_a"] * ic1 ** fp[c]["va_b"]
        va3 = fn[c]["va_a"] * ic3 ** fn[c]["va_b"]
        ic7 = kb * unit / (fu[c]["i0_a"] * UNIT_W / UNIT_L)
        va7 = fu[c]["va_a"] * ic7 ** fu[c]["va_b"]
        g7 = gmid(ic7, fu[c]["n"], T)
        gm1, gm3, gm6 = g1 * i1, g3 * i1, g3 * i6
        d = n3 * gm3 * R * rr[c]                  # gms3 R3 = gms6 R6
        dgen[c] = d
        dp = 1 + d
        t_inv1 = tangent("inv", d0[c], d)
        t_inv = tangent("inv_sq", d0[c], d)
        t_dsq = tangent("d_inv_sq", d0[c], d)
        t_frac = tangent("d_frac", d0[c], d)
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
        # open-loop gain: gm1/(gds2 + gds4/(1 + d)) * gm6/((1 + d) gds7 + gds6): the
        # degeneration raises rds4 and rds6 by 1 + d and cuts gm6 by as much
        a0 = 10 ** (spec["a0_min_db"] / 20)
        a1inv = (1 / va1 + t_inv1 / va3) / g1
        a2inv = (dp / va7 + 1 / va3) / g3
        g["gain"].append(a0 * a1inv * a2inv <= 1)
        # GBW = A0 p1 = gm1/(Cc kgbw): the dominant pole holds R2 (Cc + C2) and R1 C1 beside
        # R1 Cc (1 + a2); with gm6 cut by 1 + d, 1/(Gm6 R1) alone takes some 8 %
        kgbw = (1 + a2inv + (1 + c2 / ccc) * dp * a1inv * gm1 / gm6 + c1 * a2inv / ccc)
        if c == "tt":
            g["bounds"].append(cp1 <= spec["cp_max_pf"] * 1e-12)
            # f_LP = gm1 Cf/(2 pi Cc kgbw (Cin + Cf + Cp)) in the typical band (kgbw >= 1)
            g["lp_band"].append(2 * math.pi * ccc * kgbw * (cin + cf + cp1)
                                * spec["f_lp_min_tt_hz"] / (gm1 * cf) <= 1)
            g["lp_band"].append(gm1 * cf / (2 * math.pi * ccc * (cin + cf))
                                <= spec["f_lp_max_tt_hz"])
        if c == "ss_cold":
            g["lp_band"].append(2 * math.pi * ccc * kgbw * (cin + cf + cp1)
                                * spec["f_lp_min_ss_hz"] / (gm1 * cf) <= 1)
            sr = spec["sr_min_vpms"] * 1e3
            g["slew"] += [sr * ccc / (2 * i1) <= 1, sr * (1.1 * ccc + c2) / i6 <= 1]
        # phase: the loop crosses at f_LP <= gm1 Cf/(2 pi Cc (Cin+Cf)); the lags of the second
        # pole (gm6 cut by 1 + d), of Rz C1 (Rz = 1/gm6), of the right-half-plane zero left by
        # Rz = 1/gm6 < (1 + d)/gm6 and of the mirror doublet (its pole cut by 1 + d), each
        # bounded by its argument, sum to at most 90 - PM.
        fc_w = gm1 * cf / (ccc * (cin + cf))                 # 2 pi f_c
        lag = (fc_w * dp * (c1 + c2 + c1 * c2 / ccc) / gm6 + fc_w * c1 / gm6
               + fc_w * ccc * d / gm6 + fc_w * cm * dp / (2 * gm3))
        g["phase"].append(lag <= math.tan(math.radians(90 - spec["pm_min_deg"])))
        # noise at the OTA input: pair (2x); mirror with R3, R4 (2x), its drain noise and
        # flicker cut by (1 + d)^2; second stage through the first stage's gain: M6 with R6 at
        # its gate, (gam + n d)/gm6, M7 through gm6/(1 + d)
        kT4 = 4 * K_B * (T + 273.15)
        ef1, ef3, ef7 = fp[c]["ef"], fn[c]["ef"], fu[c]["ef"]
        kf1, kf3 = kf(fp[c], T, ic1), kf(fn[c], T, ic3)
        kf7 = kf(fu[c], T, ic7)
        a1inv2 = a1inv ** 2
        th = (2 * kT4 * gam1 / gm1
              + 2 * kT4 * g3 * (gam3 * t_inv + n3 * t_dsq) / (g1 ** 2 * i1)
              + a1inv2 * kT4 * ((gam3 + n3 * d) / (g3 * i6)
                                + gamma(ic7, fu[c]) * g7 * dp ** 2 / (g3 ** 2 * i6)))
        fl1 = 2 * kf1 / (W1 * L1)
        fl3 = 2 * kf3 * g3 ** 2 * t_inv / (W3 * L3 * g1 ** 2) + a1inv2 * kf3 / (W6 * L3)
        n7 = I6 / unit
        fl7 = a1inv2 * kf7 * (g7 / g3) ** 2 * dp ** 2 / (n7 * UNIT_W * UNIT_L * 1e-12)
        total = (th * (F_HI - F_LO) + fl1 * flicker_integral(ef1)
                 + fl3 * flicker_integral(ef3) + fl7 * flicker_integral(ef7))
        g["noise"].append(total <= (spec["vn_max_uv"] * 1e-6) ** 2)
        for f in SPOT_HZ:
            s = th + fl1 / f ** ef1 + fl3 / f ** ef3 + fl7 / f ** ef7
            g["noise"].append(s <= budget_density(f, ef1, ef3))
        # release offset: NG^2 (2 Avt_p^2/(W1 L1) + 2 Avt_n^2 (gm3/gm1)^2/((1 + d)^2 W3 L3)
        # + 2 (Ares^2/(w l)) (d/(1 + d))^2/(gm1/I1)^2), NG = (Cin + Cf + Cp)/Cf
        ng = (cin + cf + cp1) / cf
        a_r = RES_W * 1e-12 * R / res_per_um(fits)       # w l of R3, heads left out
        var_in = (2 * AVT_P ** 2 / (W1 * L1) + 2 * AVT_N ** 2 * (g3 / g1) ** 2 * t_inv / (W3 * L3)
                  + 2 * ARES ** 2 * t_frac ** 2 / (a_r * g1 ** 2))
        g["matching"].append(ng * ng * var_in <= (spec["offset_sigma_max_mv"] * 1e-3) ** 2)
        if c == "tt":
            # NEF^2 of the channel: the OTA's noise referred through (Cin + Cf + Cp)/Cin
            objective = total * ((cin + cf + cp1) / cin) ** 2 * itot * nef_factor(T) ** 2
    constraints = [x for v in g.values() for x in v]
    prob = cp.Problem(cp.Minimize(objective), constraints)
    return prob, dict(I1=I1, I6=I6, W1=W1, W3=W3, Cc=Cc, R=R), g, dgen


def res_per_um(fits):
    """Ohms per um of length of the degeneration segment (w = RES_W) at tt."""
    return ((res_ohm(fits, "tt", RES_W, RES_L[1]) - res_ohm(fits, "tt", RES_W, RES_L[0]))
            / (RES_L[1] - RES_L[0]))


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


def solve_lengths(spec, fits, l1, l3, iters=12):
    """The GP at one pair of lengths, its degeneration tangents moved to the last optimum until d
    settles. Each step's tangents bound the true factors from above and are exact at the last
    optimum, so every step is feasible for the true model and no worse than the one before.
    Returns (solution or None, last groups, variables)."""
    for start in (1.0, 0.3, 3.0):
        d0 = {c: start for c in CORNERS}
        prob, v, groups, dgen = build_gp(spec, fits, l1, l3, d0)
        if _solve(prob):
            break
    else:
        return None, groups, v
    sol = None
    for _ in range(iters):
        sol = {k: float(x.value) for k, x in v.items()}
        sol.update(nef2=float(prob.value), d={c: float(e.value) for c, e in dgen.items()})
        if all(abs(sol["d"][c] / d0[c] - 1) < 1e-3 for c in CORNERS):
            break
        d0 = sol["d"]
        prob, v, groups, dgen = build_gp(spec, fits, l1, l3, d0)
        if not _solve(prob):
            break
    return sol, groups, v


def size(spec=None, fits=None, l1_choices=None, l3_choices=None):
    """Solve the GP over the length choices; returns the least NEF or raises InfeasibleSpec."""
    spec = dict(SPEC, **(spec or {}))
    fits = fits if fits is not None else load_fits()
    l1_choices = l1_choices or L1_CHOICES
    l3_choices = l3_choices or L3_CHOICES
    best, diag = None, {}
    for l1 in l1_choices:
        for l3 in l3_choices:
            sol, groups, v = solve_lengths(spec, fits, l1, l3)
            if sol is not None:
                sol.update(l1=l1, l3=l3, itot=supply_current(sol["I1"], sol["I6"], spec),
                           nef=math.sqrt(sol["nef2"]))
                if best is None or sol["nef"] < best["nef"] * (1 - 1e-6):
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
            + f" (tried L1 in {tuple(l1_choices)} um, L3 in {tuple(l3_choices)} um; each set "
            "named cannot be met together with the others)")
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
    """Sizes of sbp_ota as built: W, L, nf of each MOS and w, l of each res_high_po by instance
    name, with the resistors' nodes, and the Cc units."""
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
                                 model=re.search(r"sky130_fd_pr__(\w+)", s).group(1),
                                 nodes=[x.lower() for x in s.split()[1:5]])
            elif "res_high_po" in s:
                dev[name] = dict(w=p["w"], l=p["l"], model="res_high_po",
                                 nodes=[x.lower() for x in s.split()[1:3]])
    need = ["xm1", "xm2", "xm3", "xm4", "xm5", "xm6", "xm7", "xrz", "xrd", "xm6r", "xm5r",
            "xr3", "xr4"]
    miss = [n for n in need if n not in dev]
    if miss or not ncc:
        raise SizingError(f"{path}: instances {miss or ['XCc*']} not found")
    for m, r in (("xm3", "xr3"), ("xm4", "xr4")):
        if dev[m]["model"] != "nfet_01v8_lvt":
            raise SizingError(f"{path}: {m} is {dev[m]['model']}, the program models "
                              "nfet_01v8_lvt")
    return dev, ncc, ccunit


def chain_ohm(dev, fits, corner, mos):
    """The res_high_po chain from a MOS's source to vss (0 if the source is vss)."""
    node, used, total = dev[mos]["nodes"][2], set(), 0.0
    while node not in ("vss", "0"):
        nxt = [k for k, d in dev.items() if d["model"] == "res_high_po" and k not in used
               and node in d["nodes"]]
        if len(nxt) != 1:
            raise SizingError(f"{CELL_FILE}: {mos}'s source chain breaks at node {node}")
        d = dev[nxt[0]]
        used.add(nxt[0])
        total += res_ohm(fits, corner, d["w"], d["l"])
        node = d["nodes"][1] if d["nodes"][0] == node else d["nodes"][0]
    return total


def mim_cap(w, l, kcap=1.0):
    return 2e-15 * (w + 0.15) * (l + 0.15) * kcap


def estimate(dev, ncc, ccunit, fits, corner, spec=None, bias="bench"):
    """Estimates of the benches' figures for the OTA as built, at one corner (exact law). bias
    "bench": ota_ol's ideal unit current; "channel": the bias cell's, scaled by bias_factor."""
    spec = dict(SPEC, **(spec or {}))
    cc_ = CORNERS[corner]
    T = cc_["temp"]
    kb = 1.0 if bias == "bench" else bias_factor(fits, corner)
    unit = kb * spec["unit_ua"] * UM
    n5 = round(dev["xm5"]["w"] / UNIT_W)
    n7 = round(dev["xm7"]["w"] / UNIT_W)
    I1, I6 = n5 * unit / 2, n7 * unit
    out = {}

    def fit(d):
        # the swept entry of this type at this L (the unit W = 2 um entries only for W <= 4 um)
        wsel = None
        if d["model"] == "pfet_01v8_lvt" and d["w"] / d["nf"] <= 4:
            wsel = UNIT_W
        elif d["model"] == "nfet_01v8_lvt" and d["l"] == RD_L:
            wsel = RD_W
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
    r3 = chain_ohm(dev, fits, corner, "xm3")
    r6 = chain_ohm(dev, fits, corner, "xm6")
    r6r = chain_ohm(dev, fits, corner, "xm6r")
    n3 = m3["fit"]["n"]
    d3 = n3 * m3["gm"] * r3
    d6 = m6["fit"]["n"] * m6["gm"] * r6
    out.update(r3_kohm=r3 / 1e3, r6_kohm=r6 / 1e3, d3=d3, d6=d6, gm3r=m3["gm"] * r3,
               ir3_mv=I1 * r3 * 1e3, ir6r_mv=unit * r6r * 1e3)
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
    # degenerated devices: gm and gds divided by 1 + d
    gm3e, g34 = m3["gm"] / (1 + d3), m3["gds"] / (1 + d3)
    gm6e, g6e = m6["gm"] / (1 + d6), m6["gds"] / (1 + d6)
    g12 = m1["gds"]

    def a_of(f):
        s = 2j * math.pi * f
        # nodes: nm, n1, nz, out; differential input of 1 V
        Y = np.zeros((4, 4), complex)
        b = np.zeros(4, complex)
        Y[0, 0] = gm3e + g12 + g34 + s * cm
        b[0] = m1["gm"] / 2
        Y[1, 0] = gm3e
        Y[1, 1] = g12 + g34 + s * c1 + 1 / rz
        Y[1, 2] = -1 / rz
        b[1] = -m1["gm"] / 2
        Y[2, 1] = -1 / rz
        Y[2, 2] = 1 / rz + s * cc + s * CWIRE
        Y[2, 3] = -s * cc
        Y[3, 1] = gm6e
        Y[3, 2] = -s * cc
        Y[3, 3] = g6e + m7["gds"] + s * (c2 + cc)
        return np.linalg.solve(Y, b)[3]
    freqs = np.geomspace(1e-2, 1e8, 2000)
    a = np.array([a_of(f) for f in freqs])
    mag = np.abs(a)
    ph = np.unwrap(np.angle(a))
    out["a0_db"] = 20 * math.log10(abs(a_of(1e-3)))
    out["gbw_hz"] = abs(a_of(1e3)) * 1e3            # |A| f in the integrator region
    k = np.where((mag[:-1] >= 1) & (mag[1:] < 1))[0]
    if len(k):
        i = k[0]
        fu = freqs[i] * (freqs[i + 1] / freqs[i]) ** (math.log(mag[i])
                                                      / math.log(mag[i] / mag[i + 1]))
        out["f_u_hz"] = fu
        out["pm_ol_deg"] = 180 + math.degrees(np.interp(math.log(fu), np.log(freqs), ph))
    out["cp_pf"] = cp1 * 1e12
    # the channel's loop: T = A Cf/(Cin+Cf+Cp); phase margin where |T| = 1
    beta = cf / (cin + cf + cp1)
    k = np.where((mag[:-1] * beta >= 1) & (mag[1:] * beta < 1))[0]
    if len(k):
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
    gm1 = m1["gm"]
    p_th = 2 * kT4 * gamma(m1["ic"], m1["fit"]) / gm1
    m_th = 2 * kT4 * m3["gm"] * mirror_noise_factor(gamma(m3["ic"], m3["fit"]), n3, d3) / gm1 ** 2
    s_th = (kT4 * (gamma(m6["ic"], m6["fit"]) + m6["fit"]["n"] * d6) / m6["gm"]
            + kT4 * gamma(m7["ic"], m7["fit"]) * m7["gm"] / gm6e ** 2) / a1 ** 2
    th = p_th + m_th + s_th
    area = lambda d: d["w"] * d["l"] * 1e-12
    fl1 = 2 * kf(m1["fit"], T, m1["ic"]) / area(dev["xm1"])
    fl3 = (2 * kf(m3["fit"], T, m3["ic"]) / area(dev["xm3"]) * (m3["gm"] / gm1) ** 2
           / (1 + d3) ** 2)
    fl6 = kf(m6["fit"], T, m6["ic"]) / area(dev["xm6"]) / a1 ** 2
    fl7 = kf(m7["fit"], T, m7["ic"]) / area(dev["xm7"]) * (m7["gm"] / gm6e) ** 2 / a1 ** 2
    ef1, ef3, ef7 = m1["fit"]["ef"], m3["fit"]["ef"], m7["fit"]["ef"]
    dens = lambda f: th + fl1 / f ** ef1 + (fl3 + fl6) / f ** ef3 + fl7 / f ** ef7
    for f, name in zip(SPOT_HZ, ("vn1hz_nv", "vn10hz_nv", "vn100hz_nv", "vn1khz_nv")):
        out[name] = math.sqrt(dens(f)) * 1e9
    bw = F_HI - F_LO
    parts = dict(pair_th=p_th * bw, pair_fl=fl1 * flicker_integral(ef1),
                 mirror_th=m_th * bw, mirror_fl=fl3 * flicker_integral(ef3),
                 second=s_th * bw + fl6 * flicker_integral(ef3) + fl7 * flicker_integral(ef7))
    tot = sum(parts.values())
    out["noise_parts_uv"] = {k: math.sqrt(max(v, 0)) * 1e6 for k, v in parts.items()}
    out["vn_uvrms"] = math.sqrt(tot) * 1e6
    # the channel's NEF: the OTA's noise through (Cin + Cf + Cp)/Cin, the supply current with
    # the bias loop and the reference (scaled by the bias like the rest)
    out["itot_ua"] = out["i_ua"] + kb * (2 * spec["unit_ua"] + spec["iref_ua"])
    out["vni_uvrms"] = out["vn_uvrms"] * (cin + cf + cp1) / cin
    out["nef"] = out["vni_uvrms"] * 1e-6 * math.sqrt(out["itot_ua"] * UM) * nef_factor(T)
    # headroom at this corner's devices and VDD_LOW: tail and pair; pair Vsd; Rz replica stack
    out["headroom_v"] = VDD_LOW * (1 - VREF_FRAC) - (m1["vgs"] + vdsat(m5["ic"], T))
    out["vsd1_margin_v"] = pair_margin_exact(spec, m1["fit"], m3["fit"], m1["ic"], m3["ic"],
                                             I1 * r3, T)
    m6r = op(dev["xm6r"], unit)
    out["stack_top_v"] = m6r["vgs"] + m6r["fit"]["n"] * unit * r6r + rd["vgs"]
    # release offset, 1 sigma at the output
    rseg = dev["xr3"]
    out["offset_mv"] = 1e3 * offset_sigma(area(dev["xm1"]), area(dev["xm3"]), m3["gm"] / gm1,
                                          (cin + cf + cp1) / cf, d3,
                                          rseg["w"] * rseg["l"] * 1e-12, I1 / gm1)
    return out


def check_sizes(dev, ncc, ccunit, fits, spec=None):
    """The GP's constraints at the sizes as built, the tangents at their own degeneration:
    ({group: (worst lhs/rhs, count above 1)}, NEF the GP gives them); None if L1 or L3 is not a
    swept length."""
    spec = dict(SPEC, **(spec or {}))
    l1, l3 = dev["xm1"]["l"], dev["xm3"]["l"]
    unit = spec["unit_ua"] * UM
    vals = dict(I1=round(dev["xm5"]["w"] / UNIT_W) * unit / 2,
                I6=round(dev["xm7"]["w"] / UNIT_W) * unit,
                W1=dev["xm1"]["w"] * UM, W3=dev["xm3"]["w"] * UM,
                Cc=ncc * mim_cap(*ccunit), R=chain_ohm(dev, fits, "tt", "xm3"))
    try:
        _, _, _, dgen = build_gp(spec, fits, l1, l3)
        for e in dgen.values():
            for var in e.variables():
                var.value = vals[var.name()]
        d0 = {c: float(e.value) for c, e in dgen.items()}
        prob, v, groups, _ = build_gp(spec, fits, l1, l3, d0)
    except SizingError:
        return None
    for k, x in v.items():
        x.value = vals[k]
    out = {}
    for k, cons in groups.items():
        r = [float(c.args[0].value / c.args[1].value) for c in cons]
        if r:
            out[k] = (max(r), sum(x > 1 + 1e-9 for x in r))
    return out, math.sqrt(float(prob.objective.value))


# ----------------------------------------------------------------------------- ngspice
FIGS = ["a0_db", "gbw_hz", "f_u_hz", "pm_ol_deg", "pm_loop_deg", "f_lp_est_hz", "cp_pf",
        "i_ua", "out_dc_v",
        "vn1hz_nv", "vn10hz_nv", "vn100hz_nv", "vn1khz_nv", "vn_uvrms", "slew_vpms"]


def run_bench(bench, corner, out_dir="build/signoff", at=None):
    """Run a bench through signoff sim on the schematics at one corner (one ngspice thread);
    returns the "name = value" lines that the deck printed (its run.log), or raises."""
    tag = f"sizing.{bench}.{corner}" + (f".{at.replace('=', '')}" if at else "")
    out = os.path.join(out_dir, tag)
    cmd = ["signoff", "sim", "signoff/skybiopot.toml", bench, "--corner", corner,
           "--samples", "0", "--schematic", "-j", "1", "--out", out]
    if at:
        cmd += ["--at", at]
    try:
        r = subprocess.run(cmd, cwd=ROOT, capture_output=True, text=True, timeout=3600)
    except (OSError, subprocess.TimeoutExpired) as e:
        raise SizingError(f"{' '.join(cmd)} could not run: {e}") from None
    logs = []
    for base, _dirs, files in os.walk(os.path.join(ROOT, out, "spec", bench)):
        logs += [os.path.join(base, f) for f in files if f == "run.log"]
    vals = {}
    for log in logs:
        with open(log) as f:
            vals.update(parse_figures(f.read()))
    if r.returncode != 0 or not vals:
        raise SizingError(f"{' '.join(cmd)} failed:\n"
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
    """Round the GP's optimum to buildable devices: units of current, pair fingers of about
    PAIR_FINGER_UM (a multiple of 4), two mirror fingers a unit of I1 (M6: two a unit of I6;
    M6r: two), degeneration segments of width RES_W, MIM units."""
    u = spec["unit_ua"]
    n5 = 2 * max(1, round(sol["I1"] / UM / u))            # even tail: I1 a whole number of units
    n7 = math.ceil(sol["I6"] / UM / u - 1e-6)              # slew: round I6 up
    i1 = n5 * u / 2
    k = i1 / (sol["I1"] / UM)                               # keep the ICs and the IR drop
    w1 = sol["W1"] / UM * k
    nf1 = max(4, 4 * round(w1 / PAIR_FINGER_UM / 4))
    w1 = nf1 * round(w1 / nf1 * 2) / 2
    nf3 = n5
    wf3 = round(sol["W3"] / UM * k / nf3 * 2) / 2
    r3 = sol["R"] / k
    per_um = res_per_um(fits)
    r0 = res_ohm(fits, "tt", RES_W, RES_L[1]) - RES_L[1] * per_um
    lr = max(1.0, round((r3 - r0) / per_um))
    cc_units = math.ceil(sol["Cc"] / mim_cap(CC_UNIT_UM, CC_UNIT_UM))   # keeps f_LP <= max
    return dict(n5=n5, n7=n7, w1=w1, nf1=nf1, l1=sol["l1"], wf3=wf3, nf3=nf3, l3=sol["l3"],
                nf6=2 * n7, r_l=lr, r6_ratio=(n5 / 2) / n7, r6r_ratio=n5 / 2, cc_units=cc_units)


def proposal_devices(pr):
    """The rounded proposal as parse_cell's devices (Rz, its replica and M5r as designed)."""
    mos = lambda w, l, nf, model, nodes: dict(w=w, l=l, nf=nf, model=model, nodes=nodes)
    res = lambda l, nodes: dict(w=RES_W, l=l, model="res_high_po", nodes=nodes)
    p, n = "pfet_01v8_lvt", "nfet_01v8_lvt"
    w3 = pr["wf3"] * pr["nf3"]
    return {
        "xm1": mos(pr["w1"], pr["l1"], pr["nf1"], p, ["n1", "inp", "tail", "tail"]),
        "xm2": mos(pr["w1"], pr["l1"], pr["nf1"], p, ["nm", "inn", "tail", "tail"]),
        "xm3": mos(w3, pr["l3"], pr["nf3"], n, ["nm", "nm", "s3", "vss"]),
        "xm4": mos(w3, pr["l3"], pr["nf3"], n, ["n1", "nm", "s4", "vss"]),
        "xr3": res(pr["r_l"], ["s3", "vss"]), "xr4": res(pr["r_l"], ["s4", "vss"]),
        "xm5": mos(UNIT_W * pr["n5"], UNIT_L, pr["n5"], p, ["tail", "vbp", "vdd", "vdd"]),
        "xm6": mos(pr["wf3"] * pr["nf6"], pr["l3"], pr["nf6"], n, ["out", "n1", "s6", "vss"]),
        "xr6": res(pr["r_l"] * pr["r6_ratio"], ["s6", "vss"]),
        "xm7": mos(UNIT_W * pr["n7"], UNIT_L, pr["n7"], p, ["out", "vbp", "s7", "vdd"]),
        "xm6r": mos(pr["wf3"] * 2, pr["l3"], 2, n, ["nr", "nr", "s6r", "vss"]),
        "xr6r": res(pr["r_l"] * pr["r6r_ratio"], ["s6r", "vss"]),
        "xm5r": mos(UNIT_W, UNIT_L, 1, p, ["vgr", "vbp", "vdd", "vdd"]),
        "xrd": mos(RD_W, RD_L, 5, n, ["vgr", "vgr", "nr", "vss"]),
        "xrz": mos(1.2 * RD_W, RD_L, 6, n, ["nz", "vgr", "n1", "vss"]),
    }


def _ic(sol, fits, device, l, w):
    f = fit_for(fits, "tt", device, l)
    return sol["I1"] * l * UM / (f["i0_a"] * w), f


def print_optimum(sol, sp, fits):
    ic1, fp = _ic(sol, fits, "pfet_01v8_lvt", sol["l1"], sol["W1"])
    ic3, fn = _ic(sol, fits, "nfet_01v8_lvt", sol["l3"], sol["W3"])
    g1, g3 = gmid(ic1, fp["n"], 27), gmid(ic3, fn["n"], 27)
    gm3 = g3 * sol["I1"]
    unit = sp["unit_ua"] * UM
    print("GP optimum (continuous, tt; the bias as the channel's):")
    print(f"  I1 = {sol['I1'] / UM:.3f} uA per pair device, I6 = {sol['I6'] / UM:.3f} uA; "
          f"OTA {(2 * sol['I1'] + sol['I6'] + unit) / UM:.3f} uA, channel "
          f"{sol['itot'] / UM:.3f} uA = {sol['itot'] * CORNERS['tt']['vdd'] * 1e6:.2f} uW; "
          f"NEF {sol['nef']:.2f}")
    print(f"  M1,M2 W = {sol['W1'] / UM:.1f} L = {sol['l1']:g} um (IC {ic1:.3f}, "
          f"gm/ID {g1:.2f}/V); M3,M4 W = {sol['W3'] / UM:.1f} L = {sol['l3']:g} um (IC "
          f"{ic3:.3f}, gm/ID {g3:.2f}/V); Cc = {sol['Cc'] * 1e12:.2f} pF")
    print(f"  R3,R4 = {sol['R'] / 1e3:.1f} kohm: gm3 R = {gm3 * sol['R']:.2f}, gms3 R = "
          f"{sol['d']['tt']:.2f}, I3 R = {sol['I1'] * sol['R'] * 1e3:.1f} mV; "
          "gms3 R at the corners " + ", ".join(f"{c} {v:.2f}" for c, v in sol["d"].items()))
    kss = bias_factor(fits, "ss_cold")
    fps = fit_for(fits, "ss_cold", "pfet_01v8_lvt", sol["l1"])
    fus = fit_for(fits, "ss_cold", "pfet_01v8_lvt", UNIT_L, UNIT_W)
    ic1max, vds5 = headroom_ic1_max(sp, fps, fus, kss)
    print(f"  headroom at ss_cold: IC1 <= {ic1max:.3f} (Vsd,sat5 = {vds5 * 1e3:.0f} mV); "
          "pair margin at 1.35 V (exact law): " + ", ".join(
              f"{c} {1e3 * pair_margin_at(sol, sp, fits, c):.0f} mV" for c in CORNERS))
    cp1 = CP_FRAC * fp["cgg_a"] * ic1 ** fp["cgg_b"] * sol["W1"] * sol["l1"] * UM
    area_r = RES_W * 1e-12 * sol["R"] / res_per_um(fits)
    off = offset_sigma(sol["W1"] * sol["l1"] * UM, sol["W3"] * sol["l3"] * UM, g3 / g1,
                       (CIN + CF + cp1) / CF, sol["d"]["tt"], area_r, 1 / g1)
    print(f"  release offset {off * 1e3:.1f} mV (1 sigma, tt), "
          f"W1 L1 = {sol['W1'] * sol['l1'] * UM / 1e-12:.0f} um2, "
          f"W3 L3 = {sol['W3'] * sol['l3'] * UM / 1e-12:.0f} um2, Cp = {cp1 * 1e12:.2f} pF")
    pr = propose(sol, sp, fits)
    print("Proposed build (rounded): tail {n5} units, M7 {n7} units, M1/M2 W={w1:g} L={l1:g} "
          "nf={nf1}, M3/M4 {nf3} fingers of {wf3:g} um L={l3:g}, R3/R4 w={rw} l={r_l:g}, "
          "M6 {nf6} fingers with R6 = {r6_ratio:g} R3, M6r 2 fingers with R6r = {r6r_ratio:g} "
          "R3, Cc {cc_units} units of {u}x{u} um".format(u=CC_UNIT_UM, rw=RES_W, **pr))
    pdev, unit_cc = proposal_devices(pr), (CC_UNIT_UM, CC_UNIT_UM)
    chk = check_sizes(pdev, pr["cc_units"], unit_cc, fits, sp)
    e = estimate(pdev, pr["cc_units"], unit_cc, fits, "tt", sp, bias="channel")
    if chk is not None:
        print("  its GP constraints (worst lhs/rhs): " + report_groups(chk[0])
              + f"; NEF {chk[1]:.2f} (GP), {e['nef']:.2f} (exact law), "
              f"{e['itot_ua'] * CORNERS['tt']['vdd']:.2f} uW, OTA noise {e['vn_uvrms']:.2f} uV, "
              f"gms3 R {e['d3']:.2f}")


def report_groups(chk):
    bad = [k for k, (_, nb) in chk.items() if nb]
    return (", ".join(f"{k} {r:.3f}" for k, (r, _) in chk.items())
            + ("; all met" if not bad else "; not met: " + ", ".join(
                f"{k} ({chk[k][1]})" for k in bad)))


def pair_margin_at(sol, sp, fits, corner):
    """Pair Vsd - Vdsat1 of the GP's optimum at a corner and VDD_LOW, exact law."""
    T = CORNERS[corner]["temp"]
    kb = bias_factor(fits, corner)
    fp = fit_for(fits, corner, "pfet_01v8_lvt", sol["l1"])
    fn = fit_for(fits, corner, "nfet_01v8_lvt", sol["l3"])
    i1 = kb * sol["I1"]
    ic1 = i1 * sol["l1"] * UM / (fp["i0_a"] * sol["W1"])
    ic3 = i1 * sol["l3"] * UM / (fn["i0_a"] * sol["W3"])
    return pair_margin_exact(sp, fp, fn, ic1, ic3, i1 * sol["R"] * res_ratio(fits, corner), T)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--spec", nargs="*", default=[], metavar="NAME=VALUE",
                    help="override a target of SPEC")
    ap.add_argument("--no-sim", action="store_true", help="skip the ngspice check")
    ap.add_argument("--corners", default=BENCH_CORNERS)
    ap.add_argument("--out", default="build/signoff", metavar="DIR",
                    help="folder for the bench runs (one sub-folder a run)")
    a = ap.parse_args(argv)
    spec = {}
    for kv in a.spec:
        k, _, v = kv.partition("=")
        if k not in SPEC:
            ap.error(f"unknown spec entry {k!r}; known: {', '.join(SPEC)}")
        spec[k] = float(v)
    corners = [c.strip() for c in a.corners.split(",") if c.strip()]
    for c in corners:
        if c not in CORNERS:
            ap.error(f"unknown corner {c!r}; known: {', '.join(CORNERS)}")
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
    print_optimum(sol, sp, fits)
    try:
        dev, ncc, ccunit = parse_cell()
        est = {c: estimate(dev, ncc, ccunit, fits, c, spec) for c in corners}
        ech = {c: estimate(dev, ncc, ccunit, fits, c, spec, bias="channel") for c in CORNERS}
    except SizingError as e:
        print(f"gp_size: as built: {e}")
        return 0
    t = ech["tt"]
    print("\nAs built (cells/sbp_ota.spice), at tt:")
    print(f"  {'dev':4s} {'type':14s} {'W um':>7s} {'L um':>5s} {'nf':>3s} {'IC':>7s} "
          f"{'gm/ID':>6s} {'Vgs V':>6s}")
    names = dict(M1="xm1", M3="xm3", M5="xm5", M6="xm6", M7="xm7", Rd="xrd")
    for k, o in t["ops"].items():
        d = dev[names[k]]
        print(f"  {k:4s} {d['model']:14s} {d['w']:7.1f} {d['l']:5.1f} {d['nf']:3d} "
              f"{o['ic']:7.3f} {o['gmid']:6.2f} {o['vgs']:6.3f}")
    print(f"  R3 = {t['r3_kohm']:.1f} kohm: gm3 R = {t['gm3r']:.2f}, gms3 R = {t['d3']:.2f}, "
          f"I3 R = {t['ir3_mv']:.0f} mV; R6 = {t['r6_kohm']:.0f} kohm (gms6 R6 = {t['d6']:.2f}); "
          f"Rz = {t['rz_kohm']:.0f} kohm against 1/gm6 = {t['gm6_inv_kohm']:.0f} kohm; "
          f"Cc = {ncc} units")
    chk = check_sizes(dev, ncc, ccunit, fits, spec)
    if chk is None:
        print("  GP constraints at these sizes: L1 or L3 is not a swept length")
    else:
        chk, nef_gp = chk
        print("  GP constraints at these sizes (worst lhs/rhs): " + report_groups(chk))
        print(f"  NEF at these sizes: GP {nef_gp:.2f}, exact law {t['nef']:.2f} "
              f"(target {NEF_TARGET})")
    sims = {}
    if not a.no_sim:
        jobs = [("ota_ol", c, None) for c in corners] + [("nef", "tt", None)] + [
            ("headroom", c, f"vdd={VDD_LOW}") for c in HEADROOM_BENCH_CORNERS]
        with concurrent.futures.ThreadPoolExecutor(max_workers=3) as ex:
            futs = {ex.submit(run_bench, b, c, a.out, at): (b, c) for b, c, at in jobs}
            for fut in concurrent.futures.as_completed(futs):
                try:
                    sims[futs[fut]] = fut.result()
                except SizingError as e:
                    print(f"gp_size: error: {e}", file=sys.stderr)
                    return 2
    print("\nGP model (as built, the bench's ideal bias) against ngspice (ota_ol, schematic):")
    print("  {:12s}".format("figure") + "".join(f" {c + ' est':>12s} {c + ' sim':>12s}"
                                                for c in corners))
    for fig in FIGS:
        row = f"  {fig:12s}"
        for c in corners:
            e = est[c].get(fig, float("nan"))
            s = sims.get(("ota_ol", c), {}).get(fig, float("nan"))
            row += f" {e:12.4g} {s:12.4g}"
        print(row)
    for c in corners:
        e = est[c]
        vn_sim = sims.get(("ota_ol", c), {}).get("vn_uvrms", float("nan"))
        print(f"  {c}: noise split (uV) "
              + ", ".join(f"{k} {v:.2f}" for k, v in e["noise_parts_uv"].items())
              + f"; total {e['vn_uvrms']:.2f} est, {vn_sim:.2f} sim; gms3 R {e['d3']:.2f}")
    s = sims.get(("nef", "tt"), {})
    print("\nChannel at tt (the bias cell's current; nef bench, schematic):")
    for fig, e in (("nef", t["nef"]), ("vni_uvrms", t["vni_uvrms"]), ("itot_ua", t["itot_ua"])):
        print(f"  {fig:12s} est {e:8.3f}  sim {s.get(fig, float('nan')):8.3f}")
    print(f"\nPair margin at {VDD_LOW:g} V (channel bias; headroom bench, schematic, "
          "m_ota_m2_mv and margin_mv):")
    for c in CORNERS:
        e = ech[c]
        h = sims.get(("headroom", c), {})
        print(f"  {c:8s} est {e['vsd1_margin_v'] * 1e3:6.0f} mV  sim m2 "
              f"{h.get('m_ota_m2_mv', float('nan')):6.0f} mV, m1 "
              f"{h.get('m_ota_m1_mv', float('nan')):6.0f} mV, least device "
              f"{h.get('margin_mv', float('nan')):6.0f} mV; tail and pair "
              f"{e['headroom_v'] * 1e3:.0f} mV, Rz stack top {e['stack_top_v']:.3f} V, "
              f"release offset {e['offset_mv']:.1f} mV (1 sigma)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
