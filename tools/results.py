import argparse
import csv
import json
import re
import sys
import tomllib
from pathlib import Path

BEGIN = "<!-- results: begin -->"
END = "<!-- results: end -->"
TIMES_BEGIN = "<!-- times: begin -->"
TIMES_END = "<!-- times: end -->"
SOURCES = {"schematic": "schematic", "extracted": "extracted layout", "layout": "extracted layout", "model": "model", "": "command"}


class ResultsError(Exception):
    pass


def load_config(path):
    path = Path(path)
    try:
        config = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise ResultsError(f"{path}: {error}") from error
    merged = {"rows": [], "benches": [], "drawn": set()}
    includes = config.get("include", [])
    for include in [includes] if isinstance(includes, str) else includes:
        inner = load_config(include)
        for key in merged:
            merged[key] = merged[key] | inner[key] if key == "drawn" else merged[key] + inner[key]
    merged["rows"] += config.get("spec", [])
    merged["benches"] += config.get("bench", [])
    library = config.get("library", {})
    if library.get("layout"):
        merged["drawn"] |= set(library.get("cells", []))
    for cell in config.get("cell", []):
        if cell.get("layout"):
            merged["drawn"].add(cell["name"])
        elif "layout" in cell:
            merged["drawn"].discard(cell["name"])
    merged["name"] = config.get("name", path.stem)
    return merged


def deck_cells(path, seen=None):
    """Leaf cells that a deck reaches through its includes."""
    seen = set() if seen is None else seen
    path = path.resolve()
    if path in seen:
        return set()
    seen.add(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise ResultsError(f"{path}: {error.strerror}") from error
    cells = set()
    for match in re.finditer(r"^\s*\.include\s+(\S+)", text, re.M | re.I):
        target = path.parent / match.group(1)
        netlist = re.search(r"build/netlist/(\w+)\.spice$", match.group(1))
        if netlist:
            cells.add(netlist.group(1))
        elif target.suffix in (".sp", ".spice"):
            cells |= deck_cells(target, seen)
    return cells


def source(config, bench, netlist, root):
    if bench is None:
        return SOURCES.get(netlist, netlist)
    if "command" in bench and "deck" not in bench and netlist == "layout" and "layout/" in bench["command"]:
        return "drawn GDS"
    cells = set(bench.get("cell", [])) if "command" in bench else deck_cells(root / bench["deck"])
    drawn = sorted(cells & config["drawn"])
    if drawn and netlist == "schematic":
        return f"extracted {' and '.join(drawn)}, other cells schematic"
    return SOURCES.get(netlist, netlist)


def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    if "min" in row and "max" in row:
        if row["min"] == row["max"]:
            return f"exactly {row['min']:g}{unit}"
        return f"{row['min']:g} to {row['max']:g}{unit}"
    if "max" in row:
        return f"at most {row['max']:g}{unit}"
    if "min" in row:
        return f"at least {row['min']:g}{unit}"
    raise ResultsError(f"row {row.get('name')} has no limit")


def read_values(folder):
    path = folder / "spec" / "values.csv"
    values = {}
    try:
        with path.open(newline="") as handle:
            for record in csv.DictReader(handle):
                values.setdefault(record["row"], []).append(record)
    except (OSError, KeyError) as error:
        raise ResultsError(f"{path}: {error}") from error
    return values


def read_pending(path):
    pending = {}
    for line in Path(path).read_text().splitlines():
        line = line.strip()
        if line and not line.startswith("#"):
            key, _, reason = line.partition(" ")
            pending[key] = reason.strip()
    return pending


def worst(row, records):
    """The record that lies farthest on the wrong side of the row's limit."""
    def badness(record):
        value = float(record["value"])
        over = value - row["max"] if "max" in row else float("-inf")
        under = row["min"] - value if "min" in row else float("-inf")
        return max(over, under)
    return max(records, key=badness)


def table(configs, root, pending):
    lines = []
    for path in configs:
        config = load_config(root / path)
        if lines:
            lines.append("")
        folder = root / "build" / "signoff" / config["name"]
        try:
            report = json.loads((folder / "report.json").read_text())
        except (OSError, json.JSONDecodeError) as error:
            raise ResultsError(f"{folder / 'report.json'}: {error}") from error
        if "spec" not in report.get("checks", {}):
            raise ResultsError(f"{folder / 'report.json'}: no spec check")
        items = {item["name"]: item for item in report["checks"]["spec"].get("items", [])}
        lines += [f"`signoff run {path}` ended SIGNOFF {report.get('verdict', 'without a verdict')}.", ""]
        lines += ["| row | limit | result | where | from | status |", "|---|---|---|---|---|---|"]
        values = read_values(folder)
        for row in config["rows"]:
            name = row["name"]
            key = f"{config['name']}:spec:{name}"
            records = values.get(name)
            if not records:
                reason = pending.get(key)
                if reason is None:
                    raise ResultsError(f"row {name} has no value and is not pending")
                lines.append(f"| {name} | {limit_text(row)} | none | | | open: {reason} |")
                continue
            record = worst(row, records)
            value = float(record["value"])
            unit = f" {row['unit']}" if row.get("unit") else ""
            bench = next((b for b in config["benches"] if b["name"] == row["figure"].split(".")[0]), None)
            source_text = source(config, bench, record.get("netlist", ""), root)
            met = ("max" not in row or value <= row["max"]) and ("min" not in row or value >= row["min"])
            item = items.get(name)
            failed = not met or (item is not None and item.get("status") not in (None, "pass"))
            if row.get("stretch"):
                status = "met (stretch)" if met else "missed (stretch, gates nothing)"
            elif not failed:
                status = "met"
            elif key in pending:
                status = f"open: {pending[key].split(';')[0]}"
            elif met:
                status = f"{item['status']}: {item.get('text', '')}"
            else:
                status = "missed"
            lines.append(f"| {name} | {limit_text(row)} | {value:.4g}{unit} | {record['where'].replace('_sample_', ', sample ')} | {source_text} | {status} |")
    return "\n".join(lines)


def run_times(configs, root, corner="tt"):
    """Wall time of each bench's run at one corner, from the file times of its run folder."""
    lines = ["| configuration | bench | seconds at " + corner + " |", "|---|---|---|"]
    for path in configs:
        config = load_config(root / path)
        folder = root / "build" / "signoff" / config["name"] / "spec"
        for bench in config["benches"]:
            run = folder / bench["name"] / corner
            label = ""
            if not run.is_dir() and (folder / bench["name"] / f"{corner}_sample_1").is_dir():
                run = folder / bench["name"] / f"{corner}_sample_1"
                label = " (one mismatch sample)"
            start = next((run / name for name in ("run.log.cmd", "command.log.cmd") if (run / name).is_file()), None)
            ends = [run / name for name in ("post.log", "run.log", "command.log") if (run / name).is_file()]
            if start is None or not ends:
                raise ResultsError(f"{run}: no run of bench {bench['name']} at {corner}")
            seconds = max(end.stat().st_mtime for end in ends) - start.stat().st_mtime
            lines.append(f"| {path} | {bench['name']}{label} | {seconds:.0f} |")
    return "\n".join(lines)


def replace_block(target, begin, end, block):
    text = target.read_text()
    pattern = re.compile(re.escape(begin) + ".*?" + re.escape(end), re.S)
    if len(pattern.findall(text)) != 1:
        raise ResultsError(f"{target} needs exactly one {begin} block")
    target.write_text(pattern.sub(lambda match: block, text))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 tools/results.py")
    parser.add_argument("--run", required=True, help="the run that made the figures")
    parser.add_argument("--write", help="file whose results block is replaced")
    parser.add_argument("--pending", default="signoff/pending")
    parser.add_argument("configs", nargs="+")
    args = parser.parse_args(argv)
    root = Path.cwd()
    try:
        body = table(args.configs, root, read_pending(root / args.pending))
        block = f"{BEGIN}\nGenerated by `tools/results.py` from {args.run}.\n\n{body}\n{END}"
        times = f"{TIMES_BEGIN}\nGenerated by `tools/results.py` from {args.run}.\n\n{run_times(args.configs, root)}\n{TIMES_END}"
        if not args.write:
            print(block)
            print(times)
            return 0
        replace_block(Path(args.write), BEGIN, END, block)
        if TIMES_BEGIN in Path(args.write).read_text():
            replace_block(Path(args.write), TIMES_BEGIN, TIMES_END, times)
    except (ResultsError, OSError) as error:
        print(f"results: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
