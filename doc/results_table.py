#!/usr/bin/env python3
"""Types out the README's results table and the datasheet's characteristics from one `signoff run`."""
import csv
import pathlib
import statistics
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
CORNERS = ["tt", "ss_cold", "ff_hot", "fs_hot"]
MARKERS = {"results": ("<!-- results:begin -->", "<!-- results:end -->"),
           "characteristics": ("<!-- characteristics:begin -->", "<!-- characteristics:end -->")}
# values.csv's netlist column in this design's words (sbp_core is the one drawn block)
NETLIST = {"schematic": "extracted core, other blocks schematic", "configured": "extracted core"}
MODEL_ROWS = {"model_flp", "model_gain", "model_trec"}
MODEL_NETLIST = "model, parameters from the extracted core's block runs"


def fmt(v):
    return f"{v:.4g}"


def load(run):
    limits = tomllib.loads((ROOT / "signoff/skybiopot.limits.toml").read_text())
    own = tomllib.loads((ROOT / "signoff/skybiopot.toml").read_text()).get("spec", [])
    rows = limits["spec"] + [dict(r, own=True) for r in own]
    values = {}
    with open(run / "spec/values.csv") as f:
        for r in csv.DictReader(f):
            try:
                value = float(r["value"])
            except (TypeError, ValueError):
                raise SystemExit(f"results_table.py: unreadable value in values.csv: {r}") from None
            corner = r["where"].split()[0]
            values.setdefault((r["row"], corner), []).append((value, r["where"], r["netlist"]))
    status = {}
    for line in (run / "spec/table.md").read_text().splitlines()[2:]:
        cells = [c.strip() for c in line.strip("|").split("|")]
        status[cells[0]] = cells[-1]
    return rows, values, status


def limit(spec):
    lim = []
    if "min" in spec:
        lim.append(f">= {spec['min']:g}")
    if "max" in spec:
        lim.append(f"<= {spec['max']:g}")
    return " ".join(lim)


def netlist(spec, values):
    if spec["name"] in MODEL_ROWS:
        return MODEL_NETLIST
    kinds = {k for key, vals in values.items() if key[0] == spec["name"] for _, _, k in vals}
    return ", ".join(NETLIST.get(k, k) for k in sorted(kinds)) or "-"


def name(spec):
    return spec["name"] + (" (stretch)" if spec.get("stretch") else "") + (" (project's own)" if spec.get("own") else "")


def results(rows, values, status):
    out = ["| Row | Limit | Unit | " + " | ".join(CORNERS) + " | Netlist | Status (signoff) |",
           "|---|---|---|" + "---|" * len(CORNERS) + "---|---|"]
    for spec in rows:
        cols = []
        for c in CORNERS:
            vals = values.get((spec["name"], c), [])
            if not vals:
                cols.append("-")
                continue
            at = sorted({p for _, w, _ in vals for p in w.split()[1:] if "=" in p})
            note = ", ".join(at)
            if len({w for _, w, _ in vals}) > 1:
                lo, hi = min(v for v, _, _ in vals), max(v for v, _, _ in vals)
                n = len({w for _, w, _ in vals if "sample" in w})
                what = ", ".join(([f"{n} samples"] if n else []) + ([note] if note else []))
                cols.append(f"{fmt(lo)} to {fmt(hi)} ({what})")
            else:
                cols.append(fmt(vals[0][0]) + (f" ({note})" if note else ""))
        out.append(f"| {name(spec)} | {limit(spec)} | {spec.get('unit', '')} | " + " | ".join(cols)
                   + f" | {netlist(spec, values)} | {status.get(spec['about'], 'not in the run')} |")
    return "\n".join(out)


def characteristics(rows, values, status):
    """Min, typ and max of each row over its corners and samples; typ is tt's (its median with samples)."""
    out = ["| Parameter | Conditions | Min | Typ | Max | Unit | Limit | Netlist |",
           "|---|---|---|---|---|---|---|---|"]
    for spec in rows:
        vals = [v for key, vs in values.items() if key[0] == spec["name"] for v in vs]
        if not vals:
            out.append(f"| {spec['about']} | - | - | - | - | {spec.get('unit', '')} | {limit(spec)} | not in the run |")
            continue
        corners = sorted({w.split()[0] for _, w, _ in vals}, key=lambda c: CORNERS.index(c) if c in CORNERS else 9)
        at = sorted({p for _, w, _ in vals for p in w.split()[1:] if "=" in p})
        n = len({w.split("sample")[1] for _, w, _ in vals if "sample" in w})
        cond = ", ".join(corners + at + ([f"{n} mismatch samples at each"] if n else []))
        typ = [v for v, w, _ in vals if w.split()[0] == "tt"]
        lo, hi = min(v for v, _, _ in vals), max(v for v, _, _ in vals)
        typ_s = fmt(statistics.median(typ)) if typ else "-"
        out.append(f"| {spec['about']}{' (stretch)' if spec.get('stretch') else ''} | {cond} | {fmt(lo)} | {typ_s} | "
                   f"{fmt(hi)} | {spec.get('unit', '')} | {limit(spec)} | {netlist(spec, values)} |")
    return "\n".join(out)


def replace(path, key, table):
    begin, end = MARKERS[key]
    text = path.read_text()
    if begin not in text or end not in text:
        raise SystemExit(f"results_table.py: {path.name} has no {key} markers")
    head, rest = text.split(begin, 1)
    _, tail = rest.split(end, 1)
    path.write_text(head + begin + "\n" + table + "\n" + end + tail)


def main(argv):
    run = pathlib.Path(argv[1]) if len(argv) > 1 else ROOT / "build/signoff/skybiopot"
    for name_ in ("spec/values.csv", "spec/table.md"):
        if not (run / name_).is_file():
            print(f"results_table.py: {run / name_}: no such file", file=sys.stderr)
            return 1
    rows, values, status = load(run)
    replace(ROOT / "README.md", "results", results(rows, values, status))
    replace(ROOT / "doc/datasheet.md", "characteristics", characteristics(rows, values, status))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
