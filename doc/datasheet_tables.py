#!/usr/bin/env python3
"""Types out the datasheet's tables from the last `signoff run` and the recorded runs.

A missing run or figure stops it, so no table is left half typed.
"""
import csv
import json
import math
import pathlib
import re
import sys
import tomllib

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import noise_budget  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
CORNERS = ["tt", "ss_cold", "ff_hot", "fs_hot"]


def header(first, align="---:"):
    """A table's first two lines, one column a corner."""
    return [f"| {first} | " + " | ".join(CORNERS) + " |", "|---|" + f"{align}|" * len(CORNERS)]


FIGURE = re.compile(r"^([a-z_][a-z0-9_]*) = (\S+)$")


class TableError(Exception):
    pass


def figures(path, names):
    """name = value lines of a log; every name asked for must be there, once, as a finite number."""
    if not path.is_file():
        raise TableError(f"{path}: no such file")
    found = {}
    for line in path.read_text().splitlines():
        m = FIGURE.match(line.strip())
        if not m or m.group(1) not in names:
            continue
        if m.group(1) in found:
            raise TableError(f"{path}: {m.group(1)} printed twice")
        try:
            value = float(m.group(2))
        except ValueError:
            raise TableError(f"{path}: unreadable {line.strip()!r}") from None
        if not math.isfinite(value):
            raise TableError(f"{path}: {line.strip()!r} is not finite")
        found[m.group(1)] = value
    missing = [n for n in names if n not in found]
    if missing:
        raise TableError(f"{path}: no {', '.join(missing)}")
    return found


def row_values(run, row):
    """The row's single value at each corner from the run's values.csv."""
    path = run / "spec/values.csv"
    if not path.is_file():
        raise TableError(f"{path}: no such file")
    values = {}
    with open(path) as f:
        for r in csv.DictReader(f):
            if r["row"] == row:
                values.setdefault(r["where"].split()[0], []).append(float(r["value"]))
    for c in CORNERS:
        if len(values.get(c, [])) != 1:
            raise TableError(f"{path}: row {row} has {len(values.get(c, []))} values at {c}, not one")
    return {c: values[c][0] for c in CORNERS}


def noise_table(run, psrr, vref):
    """Groups of the noise row's runs, the reference's 4kTR through the channel, their sum, the row."""
    row = row_values(run, "noise")
    budgets = {c: noise_budget.budget(run / "spec/noise" / c) for c in CORNERS}
    ref = {}
    for c in CORNERS:
        rejection = figures(psrr[c], ["ref_in_pct"])["ref_in_pct"] / 100
        ref[c] = figures(vref[c], ["vn_4ktr_uvrms"])["vn_4ktr_uvrms"] * rejection
    out = ["| Source | " + " | ".join(f"{c} uVrms | {c} %" for c in CORNERS) + " |",
           "|---|" + "---:|---:|" * len(CORNERS)]
    total = {c: math.sqrt(budgets[c]["total"] ** 2 + ref[c] ** 2) for c in CORNERS}
    groups = [g for g in noise_budget.GROUPS if any(budgets[c]["power"][g] > 0 for c in CORNERS)]
    for g in groups + ["reference, 4kTR through the channel"]:
        cells = []
        for c in CORNERS:
            power = ref[c] ** 2 if g.startswith("reference, 4kTR") else budgets[c]["power"][g]
            cells += [f"{math.sqrt(power):.4f}", f"{100 * power / total[c] ** 2:.2f}"]
        out.append(f"| {g} | " + " | ".join(cells) + " |")
    out.append("| sum (root-sum-square) | " + " | ".join(f"{total[c]:.4f} | 100.00" for c in CORNERS) + " |")
    out.append("| noise row | " + " | ".join(f"{row[c]:.4f} | " for c in CORNERS) + " |")
    return "\n".join(out)


def gain_table(run):
    """The gain row against the model's two terms, the ratio's parts named."""
    row = row_values(run, "gain")
    names = ["param_n_inn", "param_n_fbn", "param_c_unit_ff", "param_c_pr_ff", "param_a0_db", "beta",
             "ratio_db", "loop_db", "gain_param_db"]
    m = {c: figures(run / "spec/model" / c / "command.log", names) for c in CORNERS}
    lines = [
        ("Cin/Cf from the unit counts, dB", lambda f: 20 * math.log10(f["param_n_inn"] / f["param_n_fbn"])),
        ("the pseudo-resistor's a-b capacitance across Cf, dB",
         lambda f: -20 * math.log10(1 + f["param_c_pr_ff"] / (f["param_n_fbn"] * f["param_c_unit_ff"]))),
        ("Cp and the bridge through the pair's gate capacitance, dB",
         lambda f: f["ratio_db"] - 20 * math.log10(f["param_n_inn"] / (f["param_n_fbn"] + f["param_c_pr_ff"] / f["param_c_unit_ff"]))),
        ("capacitor ratio, dB", lambda f: f["ratio_db"]),
        ("finite loop gain -20 log10(1 + 1/(A0 beta)), dB", lambda f: f["loop_db"]),
        ("sum of the two terms, dB", lambda f: f["gain_param_db"]),
    ]
    out = header("Term")
    out.append("| A0, dB (core_ol) | " + " | ".join(f"{m[c]['param_a0_db']:.2f}" for c in CORNERS) + " |")
    out.append("| beta | " + " | ".join(f"{m[c]['beta']:.6f}" for c in CORNERS) + " |")
    for label, value in lines:
        out.append(f"| {label} | " + " | ".join(f"{round(value(m[c]), 4) + 0.0:+.4f}" for c in CORNERS) + " |")
    out.append("| gain row (ac, 20 Hz), dB | " + " | ".join(f"{row[c]:.4f}" for c in CORNERS) + " |")
    out.append("| row less the sum, dB | " + " | ".join(f"{row[c] - m[c]['gain_param_db']:+.4f}" for c in CORNERS) + " |")
    return "\n".join(out)


def psrr_table(psrr):
    names = ["gain_db", "psrr_in_db", "psrr_out_in_db", "a_out_vref_db", "a_out_db", "a_vref_db"]
    f = {c: figures(psrr[c], names) for c in CORNERS}
    rows = [("out - vref per volt on vdd, dB", "a_out_vref_db"), ("out per volt on vdd, dB", "a_out_db"),
            ("vref per volt on vdd, dB", "a_vref_db"), ("differential gain at 20 Hz, dB", "gain_db"),
            ("PSRR of out - vref, input-referred, dB", "psrr_in_db"),
            ("PSRR of out alone, input-referred, dB", "psrr_out_in_db")]
    out = header("At 100 Hz")
    for label, key in rows:
        out.append(f"| {label} | " + " | ".join(f"{f[c][key]:.1f}" for c in CORNERS) + " |")
    return "\n".join(out)


def unsigned_zero(value, spec):
    """value in the format spec, a value that rounds to zero without its sign (no -0)."""
    rounded = float(format(value, spec))
    return format(abs(rounded) if rounded == 0 else value, spec)


def model_table(run, long_noise, linearity):
    params = [("C unit, fF", "param_c_unit_ff", ".1f"), ("A0, dB", "param_a0_db", ".2f"),
              ("GBW, kHz", "param_gbw_khz", ".1f"), ("C_D (bridge), pF", "param_c_d_pf", ".2f"),
              ("C_G, pF", "param_c_g_pf", ".2f"), ("G_PR at 0 V, fS", "param_g_pr_fs", ".4g"),
              ("V_KP, V_KN, mV", ("param_v_kp_mv", "param_v_kn_mv"), ".1f"),
              ("C_PR, fF", "param_c_pr_ff", ".2f"), ("white floor, nV/rtHz", "param_en_white_nv", ".1f"),
              ("1/f corner, Hz", "param_f_corner_hz", ".0f"),
              ("rails: headroom to vdd, to vss, mV", ("param_head_hi_mv", "param_head_lo_mv"), ".0f")]
    results = [("midband gain (tones), dB", "gain_db", ".3f"), ("f_LP of the model (tones), Hz", "f_lp_hz", ".0f"),
               ("f_LP of the transistors (ac), Hz", "f_lp_tr_hz", ".0f"), ("flp_err_pct", "flp_err_pct", ".2f"),
               ("f_HP from the equations, Hz", "f_hp_param_hz", ".3g"),
               ("noise from the equations, uVrms", "vn_param_uvrms", ".3f"),
               ("record: gain before the step, dB", "gain_before_db", ".2f"),
               ("record: recovery to the linear range, s", "t_rec_s", ".3g"),
               ("record: gain over its last 2 s, dB", "gain_after_db", ".2f")]
    names = []
    for _, key, _ in params + results:
        names += list(key) if isinstance(key, tuple) else [key]
    f = {c: figures(run / "spec/model" / c / "command.log", names) for c in CORNERS}
    lf = {c: figures(long_noise[c], ["vn_record_uvrms", "seconds"]) for c in CORNERS}
    out = header("Parameter or figure")
    for label, key, spec in params + results:
        keys = key if isinstance(key, tuple) else (key,)
        out.append(f"| {label} | " + " | ".join(", ".join(unsigned_zero(f[c][k], spec) for k in keys)
                                                for c in CORNERS) + " |")
    out.append("| noise of a 20 s record (`make model-noise`), uVrms | "
               + " | ".join(f"{lf[c]['vn_record_uvrms']:.3f}" for c in CORNERS) + " |")
    lin = {c: figures(linearity[c], ["vin_thd1_mvpp", "thd_5mvpp_pct"]) for c in CORNERS}
    out.append("| THD of a 5 mVpp 100 Hz input (`make model-linearity`), % | "
               + " | ".join(f"{lin[c]['thd_5mvpp_pct']:.3f}" for c in CORNERS) + " |")
    out.append("| largest 100 Hz input within 1% THD, 1 mVpp steps, mVpp | "
               + " | ".join(f"{lin[c]['vin_thd1_mvpp']:.0f}" for c in CORNERS) + " |")
    return "\n".join(out)


# block runs of `make blocks` and `make psrr`: label, bench, figure, format, scale, the run
# folder's supply
BLOCK_ROWS = [
    ("ota_ol (schematic OTA, ideal bias): A0, dB", "ota_ol", "a0_db", ".1f"),
    ("ota_ol: GBW at 1 kHz, kHz", "ota_ol", "gbw_hz", ".0f", 1e-3),
    ("ota_ol: input capacitance Cp, pF", "ota_ol", "cp_pf", ".2f"),
    ("ota_ol: slew rate, V/ms", "ota_ol", "slew_vpms", ".1f"),
    ("core_ol (extracted core): A0, dB", "core_ol", "a0_db", ".2f"),
    ("core_ol: GBW at 1 kHz, kHz", "core_ol", "gbw_khz", ".1f"),
    ("core_ol: Cp, pF", "core_ol", "cp_pf", ".2f"),
    ("core_ol: Cp's bridge from xn to xp, pF", "core_ol", "cpd_pf", ".2f"),
    ("bias_op: bias current, uA", "bias_op", "i_bias_ua", ".3f"),
    ("bias_op: n phiT ln 8 / Rs, uA", "bias_op", "i_exp_ua", ".3f"),
    ("bias_start: bias on after en rises, us", "bias_start", "t_on_en_ms", ".2f", 1e3),
    ("pr_dc: R0 at 0 V, Tohm", "pr_dc", "r0_tohm", ".4g"),
    ("pr_dc: f_HP with Cf 0.5 pF, Hz", "pr_dc", "f_hp_hz", ".2g"),
    ("pr_dc: I(+0.3 V) / I(+0.03 V)", "pr_dc", "ratio_pos", ".0f"),
    ("pr_dc: I(-0.3 V) / I(-0.03 V)", "pr_dc", "ratio_neg", ".0f"),
    ("pr_dc: a-b capacitance, fF", "pr_dc", "c_ab_ff", ".2f"),
    ("vref_op: vref / vdd", "vref_op", "vref_ratio", ".4f"),
    ("vref_op: divider current as simulated, nA", "vref_op", "i_ua", ".0f", 1e3),
    ("vref_op: the same with the kit's temperature coefficient by hand, nA", "vref_op", "i_tc_ua", ".0f", 1e3),
    ("vref_op: Thevenin resistance at vref, Mohm", "vref_op", "rth_mohm", ".2f"),
    ("vref_op: 4kTR at vref by hand, 0.5 Hz to 1 kHz, uVrms", "vref_op", "vn_4ktr_uvrms", ".2f"),
    ("vref_op: vref settled after the supply edge, held nodes on it, ms", "vref_op", "t_settle_hold_ms", ".2f"),
    ("psrr: a noise current into vref that reaches the input, %", "psrr", "ref_in_pct", ".3f"),
    ("settle_hold: t_hold at 1.35 V, ms", "settle_hold", "t_hold_ms", ".2f", 1.0, "_vdd_1.35"),
    ("settle_hold: t_hold at 1.8 V, ms", "settle_hold", "t_hold_ms", ".2f", 1.0, "_vdd_1.8"),
    ("settle_det: restore threshold, xp above xn, mV", "settle_det", "det_th_pos_mv", ".1f"),
    ("settle_det: restore threshold, xn above xp, mV", "settle_det", "det_th_neg_mv", ".1f"),
    ("settle_det: persistence t_det, 260 mV error, us", "settle_det", "t_det_neg_ms", ".0f", 1e3),
    ("settle_det: detector current while running, nA", "settle_det", "i_det_na", ".1f"),
    ("settle_det: detector current while held, nA", "settle_det", "i_det_off_na", ".3f"),
    ("settle_det: detector capacitance on xp, fF", "settle_det", "cin_det_ff", ".1f"),
    ("settle_sw: switch on-resistance, kohm", "settle_sw", "ron_on_kohm", ".0f"),
    ("settle_sw: static current after the hold, nA", "settle_sw", "i_static_na", ".2g"),
    ("vref_xhigh: res_xhigh_po noise as % of 4kTR", "vref_xhigh", "xh_noise_pct", ".3f"),
    ("vref_xhigh: res_xhigh_po temperature coefficient, ppm/K", "vref_xhigh", "xh_tc_ppmk", ".2f"),
]


def block_log(sim, bench, corner, at=""):
    return sim / f"{bench}.{corner}/spec/{bench}/{corner}{at}/run.log"


def block_table(sim):
    out = header("Run and figure")
    for label, bench, key, spec, *more in BLOCK_ROWS:
        k = more[0] if more else 1.0
        at = more[1] if len(more) > 1 else ""
        cells = []
        for c in CORNERS:
            f = figures(block_log(sim, bench, c, at), [key])
            cells.append(format(f[key] * k, spec))
        out.append(f"| {label} | " + " | ".join(cells) + " |")
    return "\n".join(out)


def run_logs(folder, name):
    """The one run folder under a `signoff sim --out` folder, and its log of that name."""
    logs = sorted(folder.glob(f"spec/*/*/{name}"))
    if len(logs) != 1:
        raise TableError(f"{folder}: {len(logs)} {name} files, not one")
    return logs[0]


def ms(value):
    return f"{value:.4g}"


def ready_figures(path):
    """t_ready_up_ms and t_ready_en_ms of a ready run's post.log; None for a copy not ready."""
    text = path.read_text() if path.is_file() else ""
    out = {}
    for name, record in (("t_ready_up_ms", "ready_up.txt"), ("t_ready_en_ms", "ready_en.txt")):
        out[name] = None if f"{record}: not ready" in text else figures(path, [name])[name]
    return out


def ready_ms(value):
    return "none in 0.45 s" if value is None else ms(value)


def records_table(sim):
    """ready and estep: the recorded long runs on the schematic core."""
    out = header("Run and figure", "---")
    ramps = {c: [ready_figures(run_logs(sim / f"ready.{c}.{r}", "post.log")) for r in ("10u", "10m", "50m")]
             for c in CORNERS}
    out.append("| ready: after a 10 us / 10 ms / 50 ms supply ramp, ms | "
               + " | ".join(" / ".join(ready_ms(f["t_ready_up_ms"]) for f in ramps[c]) for c in CORNERS) + " |")
    out.append("| ready: after en rises, ms | "
               + " | ".join(" / ".join(ready_ms(f["t_ready_en_ms"]) for f in ramps[c]) for c in CORNERS) + " |")
    samples = sorted((sim / "ready.tt_mismatch").glob("spec/ready/*/post.log"))
    if len(samples) != 5:
        raise TableError(f"{sim / 'ready.tt_mismatch'}: {len(samples)} samples, not 5")
    worst = [list(ready_figures(x).values()) for x in samples]
    done = [max(w) for w in worst if None not in w]
    missed = len(worst) - len(done)
    text = f"{ms(min(done))} to {ms(max(done))}" if done else "-"
    if missed:
        text += f"; {missed} of 5 not ready in 0.45 s"
    out.append(f"| ready: worst of both over 5 mismatch samples, 10 us ramp, ms | {text} |"
               + " - |" * (len(CORNERS) - 1))
    steps = ["stepp=0.3", "stepp=-0.3", "stepn=0.3", "stepn=-0.3"]

    def recovery(folder):
        # t_rec_ms, or none where it is only the record's length (settle.py --at-least)
        post = run_logs(folder, "post.log")
        text = post.read_text()
        if "t_rec_ms is at least" in text:
            return "none in 1 s"
        return ms(figures(post, ["t_rec_ms"])["t_rec_ms"])

    thd = {c: figures(run_logs(sim / f"thd.{c}", "post.log"), ["thd_pct"])["thd_pct"] for c in ("tt", "ff_hot", "fs_hot")}
    with open(sim / "skybiopot/spec/values.csv") as f:
        row = [float(r["value"]) for r in csv.DictReader(f) if r["row"] == "thd"]
    if not row:
        raise TableError("values.csv: no thd row")
    out.append(f"| thd (`make thd-corners`, extracted core): 5 mVpp at 100 Hz, % | {thd['tt']:.3f} "
               f"| {min(row):.3f} to {max(row):.3f} (the thd row, 20 samples) | {thd['ff_hot']:.3f} "
               f"| {thd['fs_hot']:.3f} |")
    label = "estep (1 s record): recovery after +0.3 / -0.3 V on elec+, then on elec-, ms"
    out.append(f"| {label} | " + " | ".join(" / ".join(recovery(sim / f"estep.{c}.{st}") for st in steps)
                                           for c in CORNERS) + " |")
    out.append("| estep: the same at 1.35 V, ms | - | - | "
               + " / ".join(recovery(sim / f"estep.ff_hot:vdd=1.35.{st}") for st in steps)
               + " | (fs_hot is at 1.35 V) |")
    return "\n".join(out)


def crossings_table(sim):
    """The short benches at the crossing corners of benches/crossings.toml."""
    corners = tomllib.loads((ROOT / "benches/crossings.toml").read_text())["corner"]
    base = sim / "crossings"

    def one(bench, corner, names, log="run.log"):
        return figures(run_logs(base / f"{bench}.{corner}", log), names)

    def at(bench, corner, folder, names):
        return figures(base / f"{bench}.{corner}/spec/{bench}/{corner}{folder}/run.log", names)

    rows = ["| Corner | gain, dB | f_HP, Hz | f_LP, Hz | noise, uVrms | phase margin, deg | t_on, us "
            "| tran gain, dB | headroom, mV | hold release at 1.35 / 1.8 V, mV | ready after ramp / en, ms |",
            "|---|---:|---:|---:|---:|---:|---:|---:|---:|---|---|"]
    blocks = ["| Corner | ota_ol A0, dB | bias against n phiT ln 8 / Rs, % | pseudo-resistor ratios "
              "+ / - | vref / vdd | t_hold at 1.35 / 1.8 V, ms |", "|---|---:|---:|---|---:|---|"]
    for corner in corners:
        c = corner["name"]
        passives = f", res {corner['res']}, cap {corner['cap']}" if "res" in corner else ""
        where = f"{c} ({corner['process']}, {corner['vdd']:g} V, {corner['temp']:g} C{passives})"
        ac = one("ac", c, ["gain_db", "f_hp_hz", "f_lp_hz"])
        hold = [at("settle_hold", c, f"_vdd_{v}", ["vout_rel_mv", "t_hold_ms"]) for v in ("1.35", "1.8")]
        ready = one("ready", c, ["t_ready_up_ms", "t_ready_en_ms"], "post.log")
        rows.append(
            f"| {where} | {ac['gain_db']:.2f} | {ac['f_hp_hz']:.2g} | {ac['f_lp_hz']:.0f} "
            f"| {one('noise', c, ['vn_uvrms'])['vn_uvrms']:.2f} | {one('stab', c, ['pm_deg'])['pm_deg']:.1f} "
            f"| {1e3 * one('startup', c, ['t_on_ms'])['t_on_ms']:.1f} | {one('tran', c, ['gain_db'])['gain_db']:.2f} "
            f"| {at('headroom', c, '_vdd_1.35', ['margin_mv'])['margin_mv']:.0f} "
            f"| {hold[0]['vout_rel_mv']:.1f} / {hold[1]['vout_rel_mv']:.1f} "
            f"| {ms(ready['t_ready_up_ms'])} / {ms(ready['t_ready_en_ms'])} |")
        bias = one("bias_op", c, ["i_bias_ua", "i_exp_ua"])
        pr = one("pr_dc", c, ["ratio_pos", "ratio_neg"])
        blocks.append(
            f"| {c} | {one('ota_ol', c, ['a0_db'])['a0_db']:.1f} "
            f"| {round(100 * (bias['i_bias_ua'] / bias['i_exp_ua'] - 1), 1) + 0.0:+.1f} "
            f"| {pr['ratio_pos']:.0f} / {pr['ratio_neg']:.0f} "
            f"| {one('vref_op', c, ['vref_ratio'])['vref_ratio']:.4f} "
            f"| {hold[0]['t_hold_ms']:.2f} / {hold[1]['t_hold_ms']:.2f} |")
    return "\n".join(rows) + "\n\n" + "\n".join(blocks)


def core_table(report_path):
    """Area, extracted wiring, DRC and LVS of each drawn cell from the core's signoff report."""
    if not report_path.is_file():
        raise TableError(f"{report_path}: no such file")
    report = json.loads(report_path.read_text())
    if report.get("verdict") != "PASS":
        raise TableError(f"{report_path}: the core's verdict is {report.get('verdict')!r}, not PASS")
    items = {(check, item["name"]): item for check in ("drc", "lvs")
             for item in report["checks"][check]["items"]}
    out = ["| Cell | Area, um2 | Extracted wiring, fF | DRC | LVS |", "|---|---:|---:|---|---|"]
    for cell in ("sbp_core", "sbp_ota", "sbp_bias"):
        try:
            area = report["figures"][f"{cell}.area_um2"]
            wiring = report["figures"][f"{cell}.wiring_fF"]
            drc, lvs = items[("drc", cell)], items[("lvs", cell)]
        except KeyError as e:
            raise TableError(f"{report_path}: no {e} for {cell}") from None
        out.append(f"| {cell} | {area:,.0f} | {wiring:,.0f} | {drc['text']} | {lvs['text']} |")
    return "\n".join(out)


def replace(text, key, table):
    begin, end = f"<!-- {key}:begin -->", f"<!-- {key}:end -->"
    if text.count(begin) != 1 or text.count(end) != 1:
        raise TableError(f"datasheet.md: no single pair of {key} markers")
    head, rest = text.split(begin, 1)
    _, tail = rest.split(end, 1)
    return head + begin + "\n" + table + "\n" + end + tail


def main(argv):
    run = pathlib.Path(argv[1]) if len(argv) > 1 else ROOT / "build/signoff/skybiopot"
    sim = run.parent
    psrr = {c: sim / f"psrr.{c}/spec/psrr/{c}/run.log" for c in CORNERS}
    vref = {c: sim / f"vref_op.{c}/spec/vref_op/{c}/run.log" for c in CORNERS}
    long_noise = {c: sim / f"model_noise.{c}.log" for c in CORNERS}
    linearity = {c: sim / f"model_linearity.{c}.log" for c in CORNERS}
    sheet = ROOT / "doc/datasheet.md"
    try:
        text = sheet.read_text()
        text = replace(text, "noise-budget", noise_table(run, psrr, vref))
        text = replace(text, "gain-error", gain_table(run))
        text = replace(text, "psrr", psrr_table(psrr))
        text = replace(text, "model", model_table(run, long_noise, linearity))
        text = replace(text, "blocks", block_table(sim))
        text = replace(text, "core", core_table(sim / "sbp_core/report.json"))
        text = replace(text, "records", records_table(sim))
        text = replace(text, "crossings", crossings_table(sim))
    except (TableError, noise_budget.BudgetError, OSError, ValueError) as e:
        print(f"datasheet_tables: {e}", file=sys.stderr)
        return 1
    sheet.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
