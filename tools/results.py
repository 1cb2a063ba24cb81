import argparse
import csv
import json
import re
import sys
import tomllib
from pathlib import Path

BEGIN = "<!-- results: begin -->"
END = "<!-- results: end -->"
SOURCES = {"schematic": "schematic", "extracted": "extracted layout", "layout": "extracted layout", "model": "model", "": "command"}


class ResultsError(Exception):
    pass


def load_config(path):
    path = Path(path)
    try:
        config = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise ResultsError(f"{path}: {error}") from error
    rows = []
    includes = config.get("include", [])
    for include in [includes] if isinstance(includes, str) else includes:
        rows += load_config(include)["rows"]
    rows += config.get("spec", [])
    return {"name": config.get("name", path.stem), "rows": rows}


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
    lines = ["| row | limit | result | where | from | status |", "|---|---|---|---|---|---|"]
    for path in configs:
        config = load_config(root / path)
        folder = root / "build" / "signoff" / config["name"]
        try:
            report = json.loads((folder / "report.json").read_text())
        except (OSError, json.JSONDecodeError) as error:
            raise ResultsError(f"{folder / 'report.json'}: {error}") from error
        if "spec" not in report.get("checks", {}):
            raise ResultsError(f"{folder / 'report.json'}: no spec check")
        items = {item["name"]: item for item in report["checks"]["spec"].get("items", [])}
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
            source = SOURCES.get(record.get("netlist", ""), record.get("netlist", ""))
            met = ("max" not in row or value <= row["max"]) and ("min" not in row or value >= row["min"])
            if row.get("stretch"):
                status = "met (stretch)" if met else "missed (stretch, gates nothing)"
            elif met:
                status = "met"
            elif key in pending:
                status = f"open: {pending[key]}"
            else:
                status = "missed"
            item = items.get(name)
            if item is not None and item.get("status") not in (None, "pass") and met and not row.get("stretch"):
                status = f"{item['status']}: {item.get('text', '')}"
            lines.append(f"| {name} | {limit_text(row)} | {value:.4g}{unit} | {record['where'].replace('_sample_', ', sample ')} | {source} | {status} |")
    return "\n".join(lines)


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
    except (ResultsError, OSError) as error:
        print(f"results: {error}", file=sys.stderr)
        return 1
    block = f"{BEGIN}\nGenerated by `tools/results.py` from {args.run}.\n\n{body}\n{END}"
    if not args.write:
        print(block)
        return 0
    target = Path(args.write)
    text = target.read_text()
    pattern = re.compile(re.escape(BEGIN) + ".*?" + re.escape(END), re.S)
    if len(pattern.findall(text)) != 1:
        print(f"results: {target} needs exactly one results block", file=sys.stderr)
        return 1
    target.write_text(pattern.sub(lambda match: block, text))
    return 0


if __name__ == "__main__":
    sys.exit(main())
