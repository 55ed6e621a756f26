#!/usr/bin/env python3
"""Types out the results table of README.md from a `signoff run` folder.

Reads the run's spec/values.csv (every figure, where it was taken, and from which netlist) and
spec/table.md (signoff's own status of each row), and the rows from
signoff/skybiopot.limits.toml (the specification's) and signoff/skybiopot.toml (the project's
own, marked so), and rewrites the part of README.md between the markers
<!-- results:begin --> and <!-- results:end -->. It judges nothing itself: the status column is
signoff's. Usage: python3 doc/results_table.py [RUN_FOLDER] (default build/signoff/skybiopot).
"""
import csv
import pathlib
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
CORNERS = ["tt", "ss_cold", "ff_hot"]
BEGIN, END = "<!-- results:begin -->", "<!-- results:end -->"
# values.csv's netlist column, in the words of this design (sbp_core is the one drawn block)
NETLIST = {"schematic": "extracted core, other blocks schematic", "configured": "extracted core"}


def fmt(v):
    return f"{v:.4g}"


def table(run):
    limits = tomllib.loads((ROOT / "signoff/skybiopot.limits.toml").read_text())
    own = tomllib.loads((ROOT / "signoff/skybiopot.toml").read_text()).get("spec", [])
    rows = limits["spec"] + [dict(r, own=True) for r in own]
    values = {}
    with open(run / "spec/values.csv") as f:
        for r in csv.DictReader(f):
            corner = r["where"].split()[0]
            values.setdefault((r["row"], corner), []).append((float(r["value"]), r["where"], r["netlist"]))
    status = {}
    for line in (run / "spec/table.md").read_text().splitlines()[2:]:
        cells = [c.strip() for c in line.strip("|").split("|")]
        status[cells[0]] = cells[-1]
    out = ["| Row | Limit | Unit | tt | ss_cold | ff_hot | Netlist | Status (signoff) |",
           "|---|---|---|---|---|---|---|---|"]
    for spec in rows:
        lim = []
        if "min" in spec:
            lim.append(f">= {spec['min']:g}")
        if "max" in spec:
            lim.append(f"<= {spec['max']:g}")
        cols = []
        for c in CORNERS:
            vals = values.get((spec["name"], c), [])
            if not vals:
                cols.append("-")
            else:
                at = sorted({p for _, w, _ in vals for p in w.split()[1:] if "=" in p})
                note = ", ".join(at)
                if len({w for _, w, _ in vals}) > 1:
                    lo, hi = min(v for v, _, _ in vals), max(v for v, _, _ in vals)
                    n = len({w for _, w, _ in vals if "sample" in w})
                    what = ", ".join(([f"{n} samples"] if n else []) + ([note] if note else []))
                    cols.append(f"{fmt(lo)} to {fmt(hi)} ({what})")
                else:
                    cols.append(fmt(vals[0][0]) + (f" ({note})" if note else ""))
        name = spec["name"] + (" (stretch)" if spec.get("stretch") else "") + (" (project's own)" if spec.get("own") else "")
        kinds = {k for key, vals in values.items() if key[0] == spec["name"] for _, _, k in vals}
        netlist = ", ".join(NETLIST.get(k, k) for k in sorted(kinds)) or "-"
        out.append(f"| {name} | {' '.join(lim)} | {spec.get('unit', '')} | "
                   + " | ".join(cols) + f" | {netlist} | {status.get(spec['about'], 'not in the run')} |")
    return "\n".join(out)


def main(argv):
    run = pathlib.Path(argv[1]) if len(argv) > 1 else ROOT / "build/signoff/skybiopot"
    for name in ("spec/values.csv", "spec/table.md"):
        if not (run / name).is_file():
            print(f"results_table.py: {run / name}: no such file", file=sys.stderr)
            return 1
    readme = ROOT / "README.md"
    text = readme.read_text()
    if BEGIN not in text or END not in text:
        print("results_table.py: README.md has no results markers", file=sys.stderr)
        return 1
    head, rest = text.split(BEGIN, 1)
    _, tail = rest.split(END, 1)
    readme.write_text(head + BEGIN + "\n" + table(run) + "\n" + END + tail)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
