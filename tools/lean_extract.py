#!/usr/bin/env python3
"""Lean extraction of a drawn cell: parallel fingers merged, shorted dummies dropped."""

import argparse
import hashlib
import subprocess
import sys
from collections import OrderedDict
from pathlib import Path

MOS_MODELS = ("sg13_hv_nmos", "sg13_hv_pmos")
RESISTOR_MODELS = ("rppd",)
JUNCTION = ("ad", "as", "pd", "ps")

# the trim dac's binary units are compared with each other, so each keeps its own
# width and length draw, which a merged device would share
UNMERGED_CELLS = ("trimdac",)


def digest(path):
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


def number(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
    text = text.lower()
    for suffix in ("meg", "f", "p", "n", "u", "m", "k", "g"):
        if text.endswith(suffix):
            return float(text[: -len(suffix)]) * scale[suffix]
    return float(text)


def parse_instance(tokens):
    nodes, params = [], OrderedDict()
    for token in tokens[1:]:
        if "=" in token:
            key, value = token.split("=", 1)
            params[key.lower()] = value
        else:
            nodes.append(token)
    model = nodes.pop()
    return tokens[0], nodes, model, params


def lean(lines, merge=True):
    """Return the lean netlist lines and a count of what was merged and dropped."""
    out, groups = [], {}
    counts = {"mos_in": 0, "mos_out": 0, "dummies": 0, "resistor_dummies": 0, "capacitance": 0.0}
    for line in lines:
        tokens = line.split()
        if tokens and tokens[0].startswith("+"):
            raise ValueError(f"continuation lines are not read: {line.strip()}")
        if not tokens or tokens[0].startswith(("*", ".")) or tokens[0][0] not in "Xx":
            if tokens and tokens[0][0] in "Cc":
                counts["capacitance"] += number(tokens[3])
            out.append(line.rstrip("\n"))
            continue
        name, nodes, model, params = parse_instance(tokens)

        if model in RESISTOR_MODELS and len(set(nodes)) == 1:
            counts["resistor_dummies"] += 1
            continue
        if model not in MOS_MODELS:
            out.append(line.rstrip("\n"))
            continue

        if len(nodes) != 4:
            raise ValueError(f"a MOS needs four nets: {line.strip()}")
        counts["mos_in"] += 1
        drain, gate, source, bulk = nodes
        if len(set(nodes)) == 1:
            counts["dummies"] += 1
            continue

        multiplier = number(params.pop("m", "1"))
        if multiplier != int(multiplier):
            raise ValueError(f"fractional m: {line.strip()}")
        junction = {key: number(params.pop(key, "0")) for key in JUNCTION}
        key = (model, gate, bulk, tuple(sorted((drain, source))), tuple(params.items()))
        if not merge or key not in groups:
            group = {"name": name, "nodes": [drain, gate, source, bulk], "model": model, "params": params,
                     "m": 0, "area": dict.fromkeys(JUNCTION, 0.0)}
            groups[key if merge else (key, name)] = group
            out.append(group)
        group = groups[key if merge else (key, name)]
        # a finger drawn with drain and source swapped adds its areas to the other side
        if drain != group["nodes"][0]:
            junction = {"ad": junction["as"], "as": junction["ad"], "pd": junction["ps"], "ps": junction["pd"]}
        group["m"] += int(multiplier)
        for item in JUNCTION:
            group["area"][item] += junction[item] * multiplier

    text = []
    for entry in out:
        if isinstance(entry, str):
            text.append(entry)
            continue
        counts["mos_out"] += 1
        m = entry["m"]
        fields = [entry["name"], *entry["nodes"], entry["model"]]
        fields += [f"{key}={value}" for key, value in entry["params"].items()]
        # per-unit junction areas, so that m units hold the fingers' total
        fields += [f"{item}={entry['area'][item] / m:.6g}" for item in JUNCTION]
        if m > 1:
            fields.append(f"m={m}")
        text.append(" ".join(fields))
    return text, counts


def magic_extraction(cell, config):
    """Magic's extraction of the cell, as signoff matches it to the schematic and names its nets."""
    work = Path("build/lean/work") / cell
    named = Path("build/lean/magic") / f"{cell}.spice"
    named.unlink(missing_ok=True)
    result = subprocess.run(["signoff", "extract", config, "-D", "lean=", cell, "--out", str(work),
                             "--to", str(named.parent)], capture_output=True, text=True)
    if result.returncode != 0 or not named.is_file():
        raise RuntimeError(f"signoff extract gave no netlist of {cell}:\n{result.stdout}{result.stderr}")
    return named.read_text().splitlines()


def header_gds(path):
    with open(path) as handle:
        for line in handle:
            if line.startswith("* lean extraction of "):
                fields = line.split()
                return fields[fields.index("from") + 1], fields[fields.index("sha256") + 1]
    return None, None


def check(paths):
    """Fail on a lean netlist whose GDS has changed since it was written."""
    stale = 0
    for path in paths:
        gds, recorded = header_gds(path)
        if gds is None:
            print(f"{path}: no source GDS named")
            stale += 1
        elif not Path(gds).is_file():
            print(f"{path}: source {gds} is missing")
            stale += 1
        elif digest(gds) != recorded:
            print(f"{path}: stale, {gds} has changed since it was extracted")
            stale += 1
    return stale


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("magic", nargs="*", help="Magic's flat extraction of the cell, or none to extract")
    parser.add_argument("--config", default="signoff/core.toml", help="configuration that lists the cell")
    parser.add_argument("--gds", help="the GDS that Magic extracted")
    parser.add_argument("--cell", help="cell name")
    parser.add_argument("-o", "--output")
    parser.add_argument("--check", nargs="+", metavar="LEAN", help="only check lean netlists against their GDS")
    args = parser.parse_args()

    if args.check:
        return 1 if check(args.check) else 0
    if len(args.magic) > 1 or not (args.gds and args.cell and args.output):
        parser.error("give at most one extraction, --gds, --cell and -o")

    if args.magic:
        source = Path(args.magic[0])
        if Path(args.gds).stat().st_mtime > source.stat().st_mtime:
            print(f"error: {source} is older than {args.gds}")
            return 1
        lines = source.read_text().splitlines()
    else:
        lines = magic_extraction(args.cell, args.config)
    if not any(line.lower().startswith(f".subckt {args.cell.lower()} ") for line in lines):
        print(f"error: {source} holds no subcircuit {args.cell}")
        return 1
    text, counts = lean(lines, merge=args.cell not in UNMERGED_CELLS)

    Path(args.output).write_text(
        f"* lean extraction of {args.cell} from {args.gds} sha256 {digest(args.gds)}\n"
        f"* build output of tools/lean_extract.py from Magic's extraction, never edited\n"
        + "\n".join(text) + "\n")
    print(f"{args.cell}: {counts['mos_in']} MOS to {counts['mos_out']}, {counts['dummies']} MOS and "
          f"{counts['resistor_dummies']} rppd dummies dropped, {counts['capacitance'] * 1e15:.1f} fF kept")
    return 0


if __name__ == "__main__":
    sys.exit(main())
