#!/usr/bin/env python3
"""The channel's input-referred noise from 0.5 Hz to 1 kHz, grouped by the role of each device.

The groups' root-sum-square must equal ngspice's inoise_total, and with the 4kTG terms that
ngspice leaves silent the bench's vn_uvrms, both within 0.5%.
"""
import argparse
import math
import pathlib
import re
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
RUNS = ROOT / "build/signoff/skybiopot/spec/noise"
CORNERS = ["tt", "ss_cold", "ff_hot", "fs_hot"]
TOLERANCE = 0.005

# table rows, in order
GROUPS = ["input pair", "load mirror", "second stage", "tail and bias", "electrode resistors",
          "pseudo-resistors", "pseudo-resistors, 4kTG added", "settle switches",
          "settle switches, 4kTG added", "reference", "other"]
# run.log's added terms
ADDED = {"pseudo-resistors, 4kTG added": ["vn_prp_uvrms", "vn_prn_uvrms"],
         "settle switches, 4kTG added": ["vn_s1_uvrms", "vn_s2_uvrms"]}
# cells whose every device has one role
CELL_ROLES = {"sbp_pseudores": "pseudo-resistors", "sbp_settle": "settle switches",
              "sbp_vref": "reference", "sbp_bias": "tail and bias"}
# ngspice's part suffixes (BSIM4 with "."; resistor, diode, bipolar with "_")
PARTS = {".": {"rd", "rs", "rg", "rbps", "rbpd", "rbpb", "rbsb", "rbdb", "id", "1overf", "igs",
               "igd", "igb"},
         "_": {"thermal", "1overf", "id", "rs", "rc", "rb", "re", "ic", "ib"}}
# terminals of a primitive element
TERMINALS = {"m": 4, "q": 3, "e": 4, "g": 4}
# extracted sbp_core: nets private to each instance
OTA_PORTS = {"inp", "inn", "out", "run"}
BIAS_PORTS = {"en"}
RAILS = {"vdd", "vss"}
SHARED = {"vbp"}
LINE = re.compile(r"^\s*(\S+)\s*=\s*(\S+)\s*$")
CONDITIONS = re.compile(r"^\*\s*run at\s+[^,]+,\s*(.+?)\s*$")


class BudgetError(Exception):
    pass


def need(path):
    if not path.is_file():
        raise BudgetError(f"{path}: no such file")
    return path.read_text()


def rss(values):
    return math.sqrt(sum(v * v for v in values))


def differs(a, b):
    return abs(a - b) > TOLERANCE * max(abs(a), abs(b))


def read_contributions(path):
    """ngspice's inoise_total and each device's total, checked against its part lines."""
    lines = {}
    for number, text in enumerate(need(path).splitlines(), 1):
        if not text.strip():
            continue
        match = LINE.match(text)
        try:
            value = float(match.group(2)) if match else math.nan
        except ValueError:
            value = math.nan
        if not math.isfinite(value) or value < 0:
            raise BudgetError(f"{path}:{number}: unreadable line: {text.strip()!r}")
        name = match.group(1).lower()
        if name.startswith("onoise"):
            continue
        if name == "inoise_total":
            key = ("", "")
        elif name.startswith("inoise_total") and name[12:13] in PARTS and len(name) > 13:
            key = (name[12], name[13:])
        else:
            raise BudgetError(f"{path}:{number}: not an integrated input noise: {name}")
        if key in lines:
            raise BudgetError(f"{path}:{number}: {name} appears twice")
        lines[key] = value
    if ("", "") not in lines:
        raise BudgetError(f"{path}: no inoise_total line")
    total = lines.pop(("", ""))
    devices, parts = {}, {}
    for (separator, name), value in lines.items():
        base, _, suffix = name.rpartition(separator)
        if suffix in PARTS[separator] and base:
            if (separator, base) not in lines:
                raise BudgetError(f"{path}: {name}: a part line without its device's total")
            parts.setdefault(base, []).append(value)
        else:
            devices[name] = value
    for name, values in parts.items():
        if differs(rss(values), devices[name]):
            raise BudgetError(f"{path}: {name}: total {devices[name]:.4e} V is not the "
                              f"root-sum-square of its parts {rss(values):.4e} V")
    if not devices:
        raise BudgetError(f"{path}: no device lines")
    return total, devices


def statements(text):
    """Netlist lines with continuations joined, comments and the .control block left out."""
    joined, control = [], False
    for line in text.splitlines():
        line = re.split(r"\s[$;]", line)[0].rstrip()
        word = line.split()[0].lower() if line.split() else ""
        if word == ".control":
            control = True
        elif word == ".endc":
            control = False
        elif control or not word or word.startswith("*"):
            continue
        elif word.startswith("+") and joined:
            joined[-1] += " " + line.lstrip()[1:]
        else:
            joined.append(line)
    return joined


def element(words):
    """(nodes, target) of one element line; target is the subcircuit or model."""
    name = words[0]
    if name[0] == "x":
        cut = next((i for i, w in enumerate(words) if "=" in w), len(words))
        plain = words[1:cut]
        if not plain:
            raise BudgetError(f"{name}: an instance without a subcircuit")
        return plain[:-1], plain[-1]
    count = TERMINALS.get(name[0], 2)
    target = words[count + 1] if len(words) > count + 1 else ""
    return words[1:count + 1], target


def read_netlist(library, deck):
    """Subcircuits as name: (ports, {instance: (nodes, target)}); the deck's top level under ""."""
    cells = {"": ([], {})}
    for top, text in enumerate((library, deck)):
        current = ""
        for line in statements(text):
            words = line.lower().split()
            if words[0] == ".subckt":
                if words[1] in cells:
                    raise BudgetError(f"subcircuit {words[1]} defined twice")
                cells[words[1]] = ([w for w in words[2:] if "=" not in w and w != "params:"], {})
                current = words[1]
            elif words[0] == ".ends":
                current = ""
            elif words[0].startswith("."):
                continue
            elif current or top:
                cells[current][1][words[0]] = element(words)
    return cells


def locate(device, cells):
    """The device's leaf instance: (cells from the top down, its path, its nodes, its target)."""
    letter, dot, rest = device.partition(".")
    path = rest.split(".") if dot and len(letter) == 1 else [device]
    chain = [""]
    for depth, name in enumerate(path):
        instances = cells[chain[-1]][1]
        if name not in instances:
            where = chain[-1] or "the top level"
            raise BudgetError(f"cannot place {device}: no instance {name} in {where}")
        nodes, target = instances[name]
        if name[0] != "x" and depth < len(path) - 1:
            raise BudgetError(f"cannot place {device}: {name} in {chain[-1]} is no subcircuit")
        if name[0] != "x" or target not in cells:
            return chain, ".".join(path[:depth + 1]), nodes, target
        chain.append(target)
    raise BudgetError(f"cannot place {device}: it names the cell {chain[-1]}, not a device")


def ota_role(name, nodes, target, prefix=""):
    """Role of an OTA device from its nets in the OTA's own names."""
    if name[0] != "m" and "fet" not in target:
        # the mirror's degeneration resistors
        if {n.removeprefix(prefix) for n in nodes} & {"s3", "s4"}:
            return "load mirror"
        return "second stage"
    drain, gate, source = (n.removeprefix(prefix) for n in nodes[:3])
    if gate in ("inp", "inn"):
        return "input pair"
    if gate == "nm":
        return "load mirror"
    if "tail" in (drain, source):
        return "tail and bias"
    return "second stage"


def core_blocks(cells):
    """Extracted sbp_core: each device's instance (ota, bias or none) from its nets' prefixes."""
    instances = cells["sbp_core"][1]
    blocks, unnamed = {}, {}
    for name, (nodes, _) in instances.items():
        found = set()
        for net in nodes:
            if net.startswith("xota_") or net in OTA_PORTS:
                found.add("ota")
            elif net.startswith("xbias_") or net in BIAS_PORTS:
                found.add("bias")
            elif net not in RAILS | SHARED:
                unnamed.setdefault(net, set()).add(name)
        blocks[name] = found
    changed = True
    while changed:
        changed = False
        for members in unnamed.values():
            found = set().union(*(blocks[m] for m in members))
            for m in members:
                if not found <= blocks[m]:
                    blocks[m] |= found
                    changed = True
    return blocks


def role(device, cells, blocks):
    """(group, note, leaf instance): the note says why a device went to other."""
    chain, leaf, nodes, target = locate(device, cells)
    group, note = classify(device, chain, leaf.rpartition(".")[2], nodes, target, cells, blocks)
    return group, note, leaf


def classify(device, chain, name, nodes, target, cells, blocks):
    if len(set(nodes)) == 1:
        return "other", "dummies (every terminal on one net)"
    if chain == [""]:
        inputs = set()
        for ends, cell in cells[""][1].values():
            if cell == "sbp_channel":
                inputs |= {n for p, n in zip(cells[cell][0], ends) if p in ("inp", "inn")}
        if name[0] == "r" and inputs & set(nodes):
            return "electrode resistors", ""
        return "other", "bench elements outside the channel"
    if "sbp_channel" not in chain:
        return "other", "bench elements outside the channel"
    for cell in reversed(chain):
        if cell in CELL_ROLES:
            return CELL_ROLES[cell], ""
        if cell == "sbp_ota":
            return ota_role(name, nodes, target), ""
        if cell == "sbp_core":
            found = blocks.get(name, set())
            if len(found) > 1:
                raise BudgetError(f"cannot place {device}: nets of both the OTA and the bias")
            if found == {"ota"}:
                return ota_role(name, nodes, target, "xota_"), ""
            if found == {"bias"} or set(nodes) & SHARED:
                return "tail and bias", ""
            return "other", "sbp_core devices on no net of the OTA or the bias"
    return "other", f"in {chain[-1]}"


def read_log(path):
    """The bench's printed vn_ figures, in uVrms."""
    values = {}
    for text in need(path).splitlines():
        match = LINE.match(text)
        if match and match.group(1).startswith("vn_"):
            try:
                value = float(match.group(2))
            except ValueError:
                value = math.nan
            if not math.isfinite(value) or value < 0:
                raise BudgetError(f"{path}: unreadable line: {text.strip()!r}")
            values[match.group(1)] = value
    for key in [k for keys in ADDED.values() for k in keys] + ["vn_uvrms"]:
        if key not in values:
            raise BudgetError(f"{path}: no {key} (the noise bench did not finish)")
    return values


def budget(folder):
    """Powers (uV^2) by group, the devices of each, and the checks of one corner's run."""
    folder = pathlib.Path(folder)
    total, devices = read_contributions(folder / "noise_contrib.txt")
    deck = need(folder / "run.sp")
    cells = read_netlist(need(folder / "cells.spice"), deck)
    log = read_log(folder / "run.log")
    blocks = core_blocks(cells) if "sbp_core" in cells else {}
    power = dict.fromkeys(GROUPS, 0.0)
    leaves = {g: set() for g in GROUPS}
    others = {}
    for device, value in devices.items():
        group, note, leaf = role(device, cells, blocks)
        power[group] += (value * 1e6) ** 2
        leaves[group].add(leaf)
        if group == "other":
            others.setdefault(note, set()).add(leaf)
    count = {g: len(leaves[g]) for g in GROUPS}
    simulated = math.sqrt(sum(power.values()))
    if differs(simulated, total * 1e6):
        raise BudgetError(f"{folder}: groups' root-sum-square {simulated:.5f} uVrms against "
                          f"inoise_total {total * 1e6:.5f} uVrms: a device counted twice or missed")
    for group, keys in ADDED.items():
        power[group] = sum(log[k] ** 2 for k in keys)
        count[group] = None
    full = math.sqrt(sum(power.values()))
    if differs(full, log["vn_uvrms"]):
        raise BudgetError(f"{folder}: total with the added terms {full:.5f} uVrms against "
                          f"run.log's vn_uvrms {log['vn_uvrms']:.5f} uVrms")
    match = CONDITIONS.match(deck.partition("\n")[0])
    return {"conditions": match.group(1) if match else "", "power": power, "count": count,
            "others": others,
            "simulated": simulated, "inoise_total": total * 1e6, "total": full,
            "vn_uvrms": log["vn_uvrms"]}


def percent(a, b):
    return f"{round(100 * (a / b - 1), 3) + 0.0:+.3f} %"


def largest(result):
    return max(result["power"], key=result["power"].get)


def table(result, corner):
    power, full = result["power"], result["total"]
    share = {g: 100 * p / full ** 2 for g, p in power.items()}
    heading = ", ".join(filter(None, [corner, result["conditions"]]))
    rows = [f"### {heading}", "", "| group | devices | uVrms | share of total power, % |",
            "|---|---:|---:|---:|"]
    for group in GROUPS:
        devices = "-" if result["count"][group] is None else str(result["count"][group])
        rows.append(f"| {group} | {devices} | {math.sqrt(power[group]):.4f} | {share[group]:.2f} |")
    rows.append(f"| total | {sum(c or 0 for c in result['count'].values())} | {full:.4f} | 100.00 |")
    rows.append("")
    top = largest(result)
    rows.append(f"largest: {top}, {share[top]:.1f} % of the power.")
    rows.append(f"simulated part: groups' root-sum-square {result['simulated']:.5f} uVrms, ngspice "
                f"inoise_total {result['inoise_total']:.5f} uVrms "
                f"({percent(result['simulated'], result['inoise_total'])}).")
    rows.append(f"with the added 4kTG terms: {full:.5f} uVrms, run.log vn_uvrms "
                f"{result['vn_uvrms']:.5f} uVrms ({percent(full, result['vn_uvrms'])}).")
    if result["others"]:
        listed = "; ".join(f"{note}: " + ", ".join(sorted(leaves))
                           for note, leaves in sorted(result["others"].items()))
        rows.append(f"other: {listed}.")
    return "\n".join(rows) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("folders", nargs="*", type=pathlib.Path,
                        default=[RUNS / c for c in CORNERS])
    parser.add_argument("--markdown", type=pathlib.Path, metavar="FILE")
    args = parser.parse_args(argv)
    try:
        text = "\n".join(table(budget(f), f.name) for f in args.folders)
    except BudgetError as error:
        print(f"noise_budget: {error}", file=sys.stderr)
        return 1
    print(text, end="")
    if args.markdown:
        args.markdown.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
