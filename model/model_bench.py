#!/usr/bin/env python3
"""The model bench: sbp_channel.sv's parameters from block simulations at one corner, then the model.

The transistors' f_LP comes from the ac bench and their recovery from the estep bench, both on the
same netlist, never from the model's inputs.
"""
import argparse
import math
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import measure  # noqa: E402
import settle  # noqa: E402
from measure import MeasureError  # noqa: E402

MODEL = os.path.join(ROOT, "model")
KB = 1.380649e-23
LINEAR_MARGIN = 0.1      # V inside the output's rails: the output devices' saturation voltage
PR_SWEEP_V = 0.3         # V, pr_dc's i_p300_pa and i_n300_pa: the model's exponential ends there
R_SOURCE = 2 * 10e3      # the benches' electrode resistors
NGSPICE_TIMEOUT = 1800   # s; a run that hangs fails the bench
ICARUS_TIMEOUT = 1800

# the estep bench's step, and the options of settle.py in its post script
ESTEP_STEP = -0.3        # V on elec+
ESTEP_END = 0.3          # s
ESTEP_T0 = 0.1           # s, the step
ESTEP_OFFSET_MV = 100.0

UNIT_DECK = """* one unit of the capacitor arrays
Xu a 0 sky130_fd_pr__cap_mim_m3_1 w={w} l={l}
Vu a 0 dc {{0.4*vdd}} ac 1
.control
ac lin 1 1k 1k
let c = -imag(i(Vu))/(2*pi*1k)
let c_unit_ff = c*1e15
echo "c_unit_ff = $&c_unit_ff"
.endc
.end
"""


SWING_DECK = """* the core open loop with 20 mV on its inputs either way: the output's rails
Vdd vdd 0 {vdd}
Vn xn 0 {0.4*vdd}
Vp xp xn 0.02
Xc xp xn out vbp vdd vdd vdd 0 sbp_core
Cl out 0 1p
.control
op
let out_hi_v = v(out)
echo "out_hi_v = $&out_hi_v"
alter Vp dc = -0.02
op
let out_lo_v = v(out)
echo "out_lo_v = $&out_lo_v"
.endc
.end
"""


def env(name):
    value = os.environ.get(name)
    if not value:
        raise MeasureError(f"{name} is not set: run the bench through signoff")
    return value


def deck_body(path, cells):
    """A bench's deck without its title and its .include of the listed cells; other includes
    are made absolute, so the deck runs in the run folder."""
    lines = open(path).read().splitlines()
    body = []
    for line in lines[1:]:
        m = re.match(r"^\.include\s+(\S+)\s*$", line, re.I)
        if m:
            name = os.path.splitext(os.path.basename(m.group(1)))[0]
            if name in cells:
                continue
            line = f".include {os.path.join(ROOT, m.group(1))}"
        body.append(line)
    return "\n".join(body) + "\n"


def set_params(body, values):
    """The deck with each named .param line's value replaced; a name without its line fails."""
    lines = body.splitlines()
    for name, value in values.items():
        pattern = re.compile(rf"^\.param\s+{re.escape(name)}\s*=", re.I)
        found = [k for k, line in enumerate(lines) if pattern.match(line)]
        if len(found) != 1:
            raise MeasureError(f"the deck has {len(found)} .param lines for {name}, not one")
        lines[found[0]] = f".param {name} = {value}"
    return "\n".join(lines) + "\n"


SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def tran_step(body):
    """The print step of the deck's one .tran line, s: the step of its linearized records."""
    found = re.findall(r"^\.tran\s+(\S+)", body, re.I | re.M)
    if len(found) != 1:
        raise MeasureError(f"the deck has {len(found)} .tran lines, not one")
    m = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[tgkmunpf])?[a-z]*", found[0], re.I)
    if not m:
        raise MeasureError(f"the deck's .tran step is not a number: {found[0]}")
    step = float(m.group(1)) * SCALE.get((m.group(2) or "").lower(), 1.0)
    if not step > 0:
        raise MeasureError(f"the deck's .tran step is not positive: {found[0]}")
    return step


def ngspice(name, title, body, run_dir, header, netlist):
    """Write DIR/NAME.sp with the corner's header and netlist, run it, return its figures."""
    deck = os.path.join(run_dir, f"{name}.sp")
    with open(deck, "w") as f:
        f.write(f"{title}\n.include {header}\n.include {netlist}\n{body}")
    log = os.path.join(run_dir, f"{name}.log")
    try:
        done = subprocess.run(["ngspice", "-b", deck], cwd=run_dir, capture_output=True, text=True,
                              timeout=NGSPICE_TIMEOUT)
    except (OSError, subprocess.TimeoutExpired) as e:
        raise MeasureError(f"{name}: ngspice could not run: {e}") from None
    with open(log, "w") as f:
        f.write(done.stdout + done.stderr)
    if done.returncode != 0 or re.search(r"^\s*Error", done.stdout + done.stderr, re.M):
        raise MeasureError(f"{name}: ngspice failed (exit {done.returncode}); see {log}")
    return measure.figures(done.stdout)


def icarus(top, params_dir, run_dir, vdd, plusargs, top_params=()):
    exe = os.path.join(run_dir, f"{top}.vvp")
    sources = [os.path.join(MODEL, "sbp_channel.sv"), os.path.join(MODEL, f"{top}.sv")]
    overrides = [f"-P{top}.VDD={vdd}"] + [f"-P{top}.{k}={v}" for k, v in top_params]
    try:
        build = subprocess.run(["iverilog", "-g2012", "-I", params_dir, "-o", exe, "-s", top]
                               + overrides + sources,
                               capture_output=True, text=True, timeout=ICARUS_TIMEOUT)
        if build.returncode != 0:
            raise MeasureError(f"iverilog {top}: {build.stderr.strip()}")
        run = subprocess.run(["vvp", "-n", exe] + plusargs, cwd=run_dir, capture_output=True, text=True,
                             timeout=ICARUS_TIMEOUT)
    except (OSError, subprocess.TimeoutExpired) as e:
        raise MeasureError(f"{top}: Icarus could not run: {e}") from None
    with open(os.path.join(run_dir, f"{top}.log"), "w") as f:
        f.write(run.stdout + run.stderr)
    if run.returncode != 0 or "$finish called" not in run.stdout + run.stderr:
        raise MeasureError(f"{top}: the model's run failed (exit {run.returncode})")


def read_rows(path, width):
    rows = []
    with open(path) as f:
        for line in f:
            parts = line.split()
            if len(parts) != width:
                raise MeasureError(f"{path}: unreadable line: {line.strip()}")
            rows.append([float(p) for p in parts])
    if not rows:
        raise MeasureError(f"{path}: empty")
    return rows


def block_parameters(run_dir, header, netlist, cells, vdd):
    """The model's parameters at this corner, from core_ol, pr_dc, settle_det, settle_restore, a unit
    and the netlist."""
    channel = open(os.path.join(ROOT, "cells", "sbp_channel.spice")).read()
    units, (w, l) = measure.capacitor_units(channel)

    unit = ngspice("unit", "unit capacitor", UNIT_DECK.format(w=w, l=l), run_dir, header, netlist)
    (c_unit_ff,) = measure.need(unit, ["c_unit_ff"], "unit")

    swing = ngspice("swing", "output rails", SWING_DECK, run_dir, header, netlist)
    out_hi, out_lo = measure.need(swing, ["out_hi_v", "out_lo_v"], "swing")
    if not out_lo < out_hi:
        raise MeasureError(f"swing: the output's rails are {out_lo:g} and {out_hi:g} V")

    core = ngspice("core_ol", "core_ol for the model",
                   deck_body(os.path.join(ROOT, "benches/blocks/core_ol.sp"), cells), run_dir, header, netlist)
    a0_db, gbw_khz, *spots = measure.need(
        core, ["a0_db", "gbw_khz", "vn1hz_nv", "vn10hz_nv", "vn100hz_nv", "vn1khz_nv"], "core_ol")
    e_white, f_corner = measure.noise_fit([1.0, 10.0, 100.0, 1000.0], [s * 1e-9 for s in spots])

    pr = ngspice("pr_dc", "pr_dc for the model",
                 deck_body(os.path.join(ROOT, "benches/blocks/pr_dc.sp"), cells), run_dir, header, netlist)
    r0_tohm, i_p300_pa, i_n300_pa, c_ab_ff = measure.need(
        pr, ["r0_tohm", "i_p300_pa", "i_n300_pa", "c_ab_ff"], "pr_dc")
    g_pr = 1.0 / (r0_tohm * 1e12)

    det = ngspice("settle_det", "settle_det for the model",
                  deck_body(os.path.join(ROOT, "benches/blocks/settle_det.sp"), cells), run_dir, header, netlist)
    hold = ngspice("settle_restore", "settle_restore for the model",
                   deck_body(os.path.join(ROOT, "benches/blocks/settle_restore.sp"), cells), run_dir, header,
                   netlist)

    return dict({
        "C_UNIT": c_unit_ff * 1e-15,
        "N_INP": units["CINP"], "N_INN": units["CINN"], "N_FBP": units["CFP"], "N_FBN": units["CFN"],
        "A0_DB": a0_db, "GBW_HZ": gbw_khz * 1e3,
        "HEAD_HI": vdd - out_hi, "HEAD_LO": out_lo,
        "G_PR": g_pr,
        "V_KP": measure.exponential_slope(g_pr, PR_SWEEP_V, i_p300_pa * 1e-12),
        "V_KN": measure.exponential_slope(g_pr, PR_SWEEP_V, i_n300_pa * 1e-12),
        "V_FIT": PR_SWEEP_V,
        "C_PR": c_ab_ff * 1e-15,
        "EN_WHITE": e_white, "F_CORNER": f_corner,
    }, **input_capacitance(core), **restore_parameters(det, hold))


def input_capacitance(core):
    """C_G and C_D from core_ol's split of the core's input capacitance; neither may be negative."""
    cg_pf, cd_pf = measure.need(core, ["cg_pf", "cd_pf"], "core_ol")
    if not (cg_pf >= 0 and cd_pf >= 0):
        raise MeasureError(f"core_ol: input capacitance {cg_pf:g} pF to ground and {cd_pf:g} pF across")
    return {"C_G": cg_pf * 1e-12, "C_D": cd_pf * 1e-12}


def restore_parameters(det, hold):
    """The restore detector's thresholds and count from settle_det, the hold from settle_restore (a
    restore's own hold: settle_hold's power-up hold runs longer while the supply-rise reset decays).

    One count serves both signs, so T_DET is the mean of the two persistence times."""
    th_pos_mv, th_neg_mv, t_pos_ms, t_neg_ms = measure.need(
        det, ["det_th_pos_mv", "det_th_neg_mv", "t_det_pos_ms", "t_det_neg_ms"], "settle_det")
    (t_hold_ms,) = measure.need(hold, ["t_hold_restore_ms"], "settle_restore")
    if min(th_pos_mv, th_neg_mv, t_pos_ms, t_neg_ms, t_hold_ms) <= 0:
        raise MeasureError("settle_det, settle_restore: a threshold or a time is not positive")
    return {"T_HOLD": t_hold_ms * 1e-3, "V_TH_POS": th_pos_mv * 1e-3, "V_TH_NEG": th_neg_mv * 1e-3,
            "T_DET": 0.5 * (t_pos_ms + t_neg_ms) * 1e-3}


def equations(p):
    """The channel's figures from the model's equations (as sbp_channel.sv computes them)."""
    cin_p, cin_n = p["N_INP"] * p["C_UNIT"], p["N_INN"] * p["C_UNIT"]
    cf_p, cf_n = p["N_FBP"] * p["C_UNIT"] + p["C_PR"], p["N_FBN"] * p["C_UNIT"] + p["C_PR"]
    ct_p = cin_p + cf_p + p["C_G"] + p["C_D"]
    ct_n = cin_n + cf_n + p["C_G"] + p["C_D"]
    a0 = 10 ** (p["A0_DB"] / 20)
    beta = cf_n / ct_n * (1 - p["C_D"] / ct_p)
    # ideal gain for a differential input, half on each side: with xp = xn the bridge is idle
    ratio = 0.5 * (cin_n / cf_n + (ct_n - p["C_D"]) / cf_n * cin_p / (ct_p - p["C_D"]))
    ratio_db = 20 * math.log10(ratio)
    loop_db = -20 * math.log10(1 + 1 / (a0 * beta))
    # input-referred noise, 0.5 Hz to 1 kHz: the OTA's through the noise gain, each
    # pseudo-resistor's 4kTG into Cin, the electrode resistors
    t_k = p["TEMP_C"] + 273.15
    k_ota = cf_n / (beta * cin_n)
    v2_ota = (p["EN_WHITE"] * k_ota) ** 2 * (999.5 + p["F_CORNER"] * math.log(2000.0))
    v2_pr = 2 * 4 * KB * t_k * p["G_PR"] / (2 * math.pi * cin_n) ** 2 * (1 / 0.5 - 1 / 1000.0)
    v2_rs = 4 * KB * t_k * R_SOURCE * 999.5
    return {
        "beta": beta,
        "gain_param_db": ratio_db + loop_db,
        "ratio_db": ratio_db,
        "loop_db": loop_db,
        "f_hp_param_hz": p["G_PR"] / (2 * math.pi * cf_n),
        "f_lp_param_hz": beta * p["GBW_HZ"],
        "vn_param_uvrms": math.sqrt(v2_ota + v2_pr + v2_rs) * 1e6,
        "vn_ota_uvrms": math.sqrt(v2_ota) * 1e6,
        "vn_pr_uvrms": math.sqrt(v2_pr) * 1e6,
        "vn_rs_uvrms": math.sqrt(v2_rs) * 1e6,
    }


def write_parameters(p, path):
    """The override list that the testbenches include in sbp_channel #( ... )."""
    items = []
    for k, v in p.items():
        items.append(f".{k}({v})" if isinstance(v, int) else f".{k}({v:.9e})")
    with open(path, "w") as f:
        f.write("// GENERATED by model/model_bench.py from this corner's block simulations\n")
        f.write("    " + ",\n    ".join(items) + "\n")


def read_parameters(path):
    """The override list that write_parameters wrote, as a dict."""
    p = {}
    for line in open(path):
        line = line.strip().rstrip(",")
        if not line or line.startswith("//"):
            continue
        for item in line.split(","):
            item = item.strip()
            if not (item.startswith(".") and item.endswith(")") and "(" in item):
                raise MeasureError(f"{path}: unreadable parameter: {item}")
            name, value = item[1:-1].split("(", 1)
            p[name] = int(value) if value.lstrip("-").isdigit() else float(value)
    if not p:
        raise MeasureError(f"{path}: no parameters")
    return p


def read_edges(path):
    """(time, level) rows of tb_record's ovl log; an empty log is a record without an edge."""
    rows = []
    with open(path) as f:
        for line in f:
            parts = line.split()
            if len(parts) != 2 or parts[1] not in ("0", "1"):
                raise MeasureError(f"{path}: unreadable line: {line.strip()}")
            rows.append((float(parts[0]), int(parts[1])))
    return rows


def recovery_figures(t_model, t_tr):
    """The estep comparison's figures: each recovery that was judged, in ms, and their difference
    in % of the transistors' when both were."""
    found = []
    if t_model is not None:
        found.append(("t_rec_model_ms", t_model * 1e3))
    if t_tr is not None:
        found.append(("t_rec_tr_ms", t_tr * 1e3))
    if t_model is not None and t_tr is not None and t_tr > 0:
        found.append(("trec_err_pct", 100 * abs(t_model - t_tr) / t_tr))
    return found


def tone_list(f_est, path):
    """20 Hz for the midband, then 40 tones a decade from f_est / 3 to 3 f_est."""
    tau = 1 / (2 * math.pi * f_est)
    freqs = [20.0] + [f_est / 3 * 10 ** (k / 40) for k in range(int(40 * math.log10(9)) + 1)]
    with open(path, "w") as f:
        for fr in freqs:
            settle = max(10 * tau, 2 / fr)
            f.write(f"{fr:.6e} {settle:.6e} {3 / fr:.6e} 96\n")


def main(argv):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--cells", default="sbp_core,sbp_pseudores,sbp_settle,sbp_ovldet,sbp_vref",
                    help="the library cells that the bench's netlist holds")
    ap.add_argument("--record-dt", type=float, default=10e-6, help="the record's time step, s")
    ap.add_argument("--tone-dt", type=float, default=0.5e-6,
                    help="the tones' time step, s: backward Euler reads f_LP 0.4% low at 0.5 us")
    ap.add_argument("--estep-dt", type=float, default=1e-6,
                    help="the electrode step's time step, s: the step's edge is 10 us")
    args = ap.parse_args(argv)
    cells = set(args.cells.split(","))

    try:
        run_dir = env("SIGNOFF_DIR")
        header, netlist = env("SIGNOFF_HEADER"), env("SIGNOFF_NETLIST")
        vdd, temp = float(env("SIGNOFF_VDD")), float(env("SIGNOFF_TEMP"))
        seed = int(os.environ.get("SIGNOFF_SEED") or 1)

        p = block_parameters(run_dir, header, netlist, cells, vdd)
        p.update({"TEMP_C": temp, "SEED": seed})
        eq = equations(p)

        # tones, noise off
        write_parameters(dict(p, NOISE=0, DT=args.tone_dt), os.path.join(run_dir, "sbp_params.svh"))
        tone_list(eq["f_lp_param_hz"], os.path.join(run_dir, "tones_list.txt"))
        icarus("tb_tones", run_dir, run_dir, vdd, ["+tones=tones_list.txt", "+rec=tones.txt"])
        gains = measure.tone_gains(read_rows(os.path.join(run_dir, "tones.txt"), 4))
        f_lp_model = measure.upper_corner(gains)
        gain_db = 20 * math.log10(gains[min(gains)])

        # the transistors' f_LP: the ac bench on the same netlist
        ac = ngspice("ac", "ac for the model", deck_body(os.path.join(ROOT, "benches/ac.sp"), cells),
                     run_dir, header, netlist)
        (f_lp_tr,) = measure.need(ac, ["f_lp_hz"], "ac")

        # the long record, noise on
        record_dir = os.path.join(run_dir, "record")
        os.makedirs(record_dir, exist_ok=True)
        write_parameters(dict(p, NOISE=1, DT=args.record_dt), os.path.join(record_dir, "sbp_params.svh"))
        icarus("tb_record", record_dir, run_dir, vdd, ["+rec=record.txt", "+ovl=record_ovl.txt"])
        rec = read_rows(os.path.join(run_dir, "record.txt"), 4)
        ovl_pulses = measure.pulses(read_edges(os.path.join(run_dir, "record_ovl.txt")))

        # the electrode step, noise off, and the transistors' estep deck on the same netlist
        estep_dir = os.path.join(run_dir, "estep")
        os.makedirs(estep_dir, exist_ok=True)
        # both records on the deck's print step, so that the release is read to the same grid
        body = set_params(deck_body(os.path.join(ROOT, "benches/estep.sp"), cells),
                          {"stepp": ESTEP_STEP, "trec": ESTEP_END})
        write_parameters(dict(p, NOISE=0, DT=args.estep_dt), os.path.join(estep_dir, "sbp_params.svh"))
        icarus("tb_estep", estep_dir, run_dir, vdd, ["+rec=estep_model.txt"],
               top_params=[("V_STEP", ESTEP_STEP), ("T_STEP", ESTEP_T0), ("T_END", ESTEP_END),
                           ("T_SAMPLE", tran_step(body))])
        # the amplitude and the mean, as the restore rows judge them
        t_rec_model = settle.judge(settle.read_record(os.path.join(run_dir, "estep_model.txt")), ESTEP_T0,
                                   offset_mv=ESTEP_OFFSET_MV, phase=False)[0]
        ngspice("estep", "estep for the model", body, run_dir, header, netlist)
        t_rec_tr = settle.judge(settle.read_record(os.path.join(run_dir, "estep_wave.txt")), ESTEP_T0,
                                offset_mv=ESTEP_OFFSET_MV, phase=False)[0]
    except (MeasureError, settle.RecordError, OSError, ValueError) as e:
        print(f"model: {e}")
        return 1

    # the parameters, in the units of the model's comments
    scaled = [("c_unit_ff", "C_UNIT", 1e15), ("n_inp", "N_INP", 1), ("n_inn", "N_INN", 1),
              ("n_fbp", "N_FBP", 1), ("n_fbn", "N_FBN", 1), ("a0_db", "A0_DB", 1), ("gbw_khz", "GBW_HZ", 1e-3),
              ("c_d_pf", "C_D", 1e12), ("c_g_pf", "C_G", 1e12), ("head_hi_mv", "HEAD_HI", 1e3),
              ("head_lo_mv", "HEAD_LO", 1e3), ("g_pr_fs", "G_PR", 1e15),
              ("v_kp_mv", "V_KP", 1e3), ("v_kn_mv", "V_KN", 1e3), ("c_pr_ff", "C_PR", 1e15),
              ("en_white_nv", "EN_WHITE", 1e9), ("f_corner_hz", "F_CORNER", 1),
              ("t_hold_ms", "T_HOLD", 1e3), ("v_th_pos_mv", "V_TH_POS", 1e3), ("v_th_neg_mv", "V_TH_NEG", 1e3),
              ("t_det_us", "T_DET", 1e6)]
    for name, key, k in scaled:
        print(f"param_{name} = {p[key] * k:.6g}")
    for k, v in eq.items():
        print(f"{k} = {v:.6g}")
    print(f"gain_db = {gain_db:.6g}")
    print(f"f_lp_hz = {f_lp_model:.6g}")
    print(f"f_lp_tr_hz = {f_lp_tr:.6g}")
    print(f"flp_dev_pct = {100 * (f_lp_model - f_lp_tr) / f_lp_tr:.4g}")
    print(f"flp_err_pct = {100 * abs(f_lp_model - f_lp_tr) / f_lp_tr:.4g}")

    # recovery from the electrode step, model and transistors
    for name, value in recovery_figures(t_rec_model, t_rec_tr):
        print(f"{name} = {value:.6g}")
    if t_rec_model is None:
        print("estep: the model is not ready at the end of its record")
    if t_rec_tr is None:
        print("estep: the transistors are not ready at the end of their record")

    # recovery after the step at 3 s, the restores in the record, and the gain over the last two seconds
    print(f"ovl_pulses = {ovl_pulses}")
    t = [r[0] for r in rec]
    ecg = [r[1] for r in rec]
    out = [r[2] for r in rec]
    vref = rec[-1][3]
    if abs(vref - 0.4 * vdd) > 1e-6:
        print(f"model: the record ran at vref {vref:g} V, not 0.4 x {vdd:g} V")
        return 1
    lo, hi = p["HEAD_LO"] + LINEAR_MARGIN, vdd - p["HEAD_HI"] - LINEAR_MARGIN
    try:
        t_rec = measure.recovery_time(t, out, lo, hi, 3.0)
        g_before = measure.gain_fit(t, ecg, out, 1.0, 3.0)
        print(f"gain_before_db = {20 * math.log10(abs(g_before)):.6g}")
        if t_rec is None:
            print("record: out is still outside its linear range at 10 s")
            print(f"t_rec_s = {t[-1] - 3.0:.6g}")
        else:
            print(f"t_rec_s = {t_rec:.6g}")
            t_after = max(3.0 + t_rec + 0.5, t[-1] - 2.0)
            if t_after > t[-1] - 1.0:
                print("record: less than 1 s of record after the recovery: no gain after it")
            else:
                g_after = measure.gain_fit(t, ecg, out, t_after, t[-1])
                print(f"gain_after_db = {20 * math.log10(abs(g_after)):.6g}")
    except MeasureError as e:
        print(f"model: {e}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
