import argparse
import csv
import io
import json
import re
import sys
import tomllib
from pathlib import Path

BEGIN = "<!-- results: begin -->"
END = "<!-- results: end -->"
TIMES_BEGIN = "<!-- times: begin -->"
TIMES_END = "<!-- times: end -->"
SHEET_BEGIN = ".. results: begin"
SHEET_END = ".. results: end"
MODEL_BEGIN = ".. model: begin"
MODEL_END = ".. model: end"
LOGIC_BEGIN = ".. logic: begin"
LOGIC_END = ".. logic: end"
BENCH_SOURCES = {"logic": "RTL in Icarus", "flow": "routed netlist, OpenROAD flow at its slow and fast corners"}


class ResultsError(Exception):
    pass


def load_config(path):
    path = Path(path)
    try:
        config = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise ResultsError(f"{path}: {error}") from error
    merged = {"rows": [], "benches": [], "corners": []}
    includes = config.get("include", [])
    for include in [includes] if isinstance(includes, str) else includes:
        inner = load_config(include)
        for key in merged:
            merged[key] = merged[key] + inner[key]
    merged["rows"] += config.get("spec", [])
    merged["corners"] += [corner["name"] for corner in config.get("corner", [])]
    merged["benches"] += config.get("bench", [])
    merged["name"] = config.get("name", path.stem)
    return merged


def run_cells(run):
    """Cells of one run folder's netlist, as its cells.spice headers name them: (extracted, schematic)."""
    path = run / "cells.spice"
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise ResultsError(f"{path}: {error.strerror}") from error
    if not lines or not lines[0].startswith("* The cells of bench "):
        raise ResultsError(f"{path}: no header naming the bench's cells")
    extracted, named = set(), set()
    for line in lines[1:]:
        # signoff heads its own extraction "by Magic" and a project one "by the project", whose
        # own first comment names the cell again
        match = re.match(r"^\* (\w+)(, extracted by (?:Magic|the project))?$", line)
        if match:
            named.add(match.group(1))
            if match.group(2):
                extracted.add(match.group(1))
    if not named:
        raise ResultsError(f"{path}: no cell headers")
    return sorted(extracted), sorted(named - extracted)


def run_folder(folder, bench, where):
    """The folder of the run that values.csv names as, for example, 'ss_hot sample 6' or 'ff_cold temp=80'."""
    name = re.sub(r" (\w+)=(\w+)", r"_\1_\2", where.replace(" sample ", "_sample_"))
    return folder / "spec" / bench / name


def source(bench, run, figure=""):
    """Where a figure came from, read from the netlist of the run that printed it."""
    bench = bench or {"name": figure.split(".")[0]}
    if bench["name"] in BENCH_SOURCES:
        return BENCH_SOURCES[bench["name"]]
    if "command" in bench and "deck" not in bench and "layout/" in bench["command"]:
        return "drawn GDS"
    extracted, schematic = run_cells(run)
    if not extracted:
        circuit = "schematic"
    elif not schematic:
        circuit = "extracted layout"
    else:
        names = extracted[0] if len(extracted) == 1 else f"{', '.join(extracted[:-1])} and {extracted[-1]}"
        circuit = f"extracted {names}, other cells schematic"
    if bench["name"] == "model":
        return f"model against transistors ({circuit})" if "agreement" in figure else f"model, from block runs ({circuit})"
    return circuit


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


def results(configs, root, pending):
    """One entry a configuration: its verdict and, for each row, the worst value and its status."""
    entries = []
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
        rows = []
        for row in config["rows"]:
            name = row["name"]
            key = f"{config['name']}:spec:{name}"
            entry = {"name": name, "limit": limit_text(row), "result": "none", "where": "", "from": "", "about": row.get("about", "")}
            records = values.get(name)
            if not records:
                reason = pending.get(key)
                if reason is None:
                    raise ResultsError(f"row {name} has no value and is not pending")
                rows.append(entry | {"status": f"open: {reason}"})
                continue
            record = worst(row, records)
            value = float(record["value"])
            unit = f" {row['unit']}" if row.get("unit") else ""
            bench = next((b for b in config["benches"] if b["name"] == row["figure"].split(".")[0]), None)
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
            rows.append(entry | {
                "result": f"{value:.4g}{unit}",
                "where": "none" if bench and "no_corners" in bench else record["where"].replace("_sample_", ", sample "),
                "from": source(bench, run_folder(folder, row["figure"].split(".")[0], record["where"]), row["figure"]),
                "status": status,
            })
        entries.append({"path": path, "verdict": report.get("verdict", "without a verdict"), "rows": rows})
    return entries


COLUMNS = ["name", "limit", "result", "where", "from", "status"]


def blocks(configs, root, pending, quote, render):
    """One block a configuration: its verdict line, then its rows as render gives them."""
    lines = []
    for entry in results(configs, root, pending):
        if lines:
            lines.append("")
        lines += [f"{quote}signoff run {entry['path']}{quote} ended SIGNOFF {entry['verdict']}.", ""]
        lines += render(entry["rows"])
    return "\n".join(lines)


def table(configs, root, pending):
    def render(rows):
        return ["| row | limit | result | where | from | status |", "|---|---|---|---|---|---|"] + [
            "| " + " | ".join(row[column] for column in COLUMNS) + " |" for row in rows]
    return blocks(configs, root, pending, "`", render)


def csv_table(header, rows, widths=None):
    """An reStructuredText csv-table."""
    buffer = io.StringIO()
    writer = csv.writer(buffer, lineterminator="\n")
    for row in rows:
        writer.writerow(row)
    lines = [".. csv-table::", "   :header: " + ", ".join(f'"{name}"' for name in header)]
    if widths:
        lines.append("   :widths: " + ", ".join(str(width) for width in widths))
    lines.append("")
    lines += ["   " + line for line in buffer.getvalue().splitlines()]
    return lines


def datasheet_table(configs, root, pending):
    def render(rows):
        cells = [[row["name"], row["about"], row["limit"], row["result"], row["where"], row["from"], row["status"]]
                 for row in rows]
        return csv_table(["row", "condition", "limit", "result", "corner", "from", "status"], cells,
                         [14, 34, 10, 10, 10, 14, 8])
    return blocks(configs, root, pending, "``", render)


def printed_figures(root, config_path, bench, names, sampled=False):
    """Figures a bench printed at each corner of a run, from its command or post log."""
    config = load_config(root / config_path)
    folder = root / "build" / "signoff" / config["name"] / "spec" / bench
    corners = {}
    for run in sorted(path for path in folder.glob("*") if path.is_dir()):
        if sampled and "_sample_" not in run.name:
            continue
        log = next((run / name for name in ("command.log", "post.log") if (run / name).is_file()), None)
        if log is None:
            raise ResultsError(f"{run}: no log of bench {bench}")
        found = {}
        for line in log.read_text().splitlines():
            match = re.match(r"^(\w+) = (\S+)$", line.strip())
            if match and match.group(1) in names:
                try:
                    found[match.group(1)] = float(match.group(2))
                except ValueError as error:
                    raise ResultsError(f"{log}: {line!r} is no figure") from error
        missing = [name for name in names if name not in found]
        if missing:
            raise ResultsError(f"{log}: no {', '.join(missing)}")
        corners[run.name] = found
    if not corners:
        raise ResultsError(f"{folder}: no runs of bench {bench}")
    return corners


def run_seconds(run):
    """Wall time of one run folder, from its command file to its last log."""
    start = next((run / name for name in ("run.log.cmd", "command.log.cmd") if (run / name).is_file()), None)
    ends = [run / name for name in ("post.log", "run.log", "command.log") if (run / name).is_file()]
    if start is None or not ends:
        raise ResultsError(f"{run}: no finished run")
    return max(end.stat().st_mtime for end in ends) - start.stat().st_mtime


def previous_times(text):
    """The rows of an earlier times block: (configuration, bench) to its seconds at one corner and over
    every run (None where the block has no such column), and ("all", "every bench") to the sum."""
    pattern = re.compile(re.escape(TIMES_BEGIN) + "(.*?)" + re.escape(TIMES_END), re.S)
    blocks = pattern.findall(text)
    if len(blocks) != 1:
        raise ResultsError("the earlier record needs exactly one times block")
    rows = [line for line in blocks[0].splitlines() if line.startswith("|")][2:]
    if not rows:
        raise ResultsError("the earlier times block has no rows")
    times = {}
    for line in rows:
        # the sum over every bench, which run_times writes last, has no time at one corner
        match = re.fullmatch(r"\| all \| every bench \| \| (\d+) \|.*", line)
        if match:
            times[("all", "every bench")] = (None, int(match.group(1)))
            continue
        match = re.fullmatch(r"\| (\S+) \| ([^|]+?) \| (\d+) \|(?: (\d+) \|)?.*", line)
        if not match:
            raise ResultsError(f"unreadable row of the earlier times block: {line}")
        total = int(match.group(4)) if match.group(4) is not None else None
        times[(match.group(1), match.group(2))] = (int(match.group(3)), total)
    return times


def run_times(configs, root, corner="tt", before=None, before_name="before"):
    """Each bench's wall time at one corner and summed over all its runs, from the file times of its run
    folders, beside an earlier record's seconds where one is given; a bench of the earlier record that
    this run no longer has is listed with none."""
    header = f"| configuration | bench | seconds at {corner} | seconds, every corner and sample |"
    rule = "|---|---|---|---|"
    if before is not None:
        header += f" seconds at {corner}, {before_name} | seconds, every corner and sample, {before_name} |"
        rule += "---|---|"
    lines = [header, rule]
    everything = 0.0
    seen = set()

    def earlier(key):
        tt, total = before.get(key, ("new", "new"))
        return "".join(" |" if value is None else f" {value} |" for value in (tt, total))

    for path in configs:
        config = load_config(root / path)
        folder = root / "build" / "signoff" / config["name"] / "spec"
        for bench in config["benches"]:
            run = folder / bench["name"] / corner
            label = ""
            if not run.is_dir() and (folder / bench["name"] / f"{corner}_sample_1").is_dir():
                run = folder / bench["name"] / f"{corner}_sample_1"
                label = " (one mismatch sample)"
            if not run.is_dir():
                raise ResultsError(f"{run}: no run of bench {bench['name']} at {corner}")
            seconds = run_seconds(run)
            total = sum(run_seconds(each) for each in sorted((folder / bench["name"]).iterdir()) if each.is_dir())
            everything += total
            line = f"| {path} | {bench['name']}{label} | {seconds:.0f} | {total:.0f} |"
            if before is not None:
                seen.add((path, bench["name"] + label))
                line += earlier((path, bench["name"] + label))
            lines.append(line)
    if before is not None:
        for key in before:
            if key not in seen and key != ("all", "every bench"):
                lines.append(f"| {key[0]} | {key[1]} | none | none |" + earlier(key))
    lines.append(f"| all | every bench | | {everything:.0f} |" + (earlier(("all", "every bench")) if before is not None else ""))
    return "\n".join(lines)


MODEL_FIGURES = [
    ("trim_step_mv", "trim step, n-pair (mV)"),
    ("trim_p_step_mv", "trim step, p-pair (mV)"),
    ("loop_gain_db", "loop gain at 2.42 V (dB)"),
    ("loop_gain_p_db", "loop gain at 0.58 V (dB)"),
    ("integration_gain", "integration gain, n-pair search"),
    ("integration_p_gain", "integration gain, p-pair search"),
    ("offset_sigma_mv", "offset sigma at 2.42 V, model (mV)"),
    ("offset_p_sigma_mv", "offset sigma at 0.58 V, model (mV)"),
    ("yield_percent", "yield (%)"),
    ("yield_worst_offset_mv", "worst offset, n-pair (mV)"),
    ("yield_worst_offset_p_mv", "worst offset, p-pair (mV)"),
    ("yield_worst_error_lsb", "worst code error (LSB)"),
    ("yield_worst_mirrored_error_lsb", "worst code error, mirrored table (LSB)"),
    ("yield_worst_dc_residue_mv", "worst dc residue (mV)"),
    ("agreement_mv", "agreement, both tables (mV)"),
    ("transistor_trim_code", "trim_n, transistors"),
    ("model_trim_code", "trim_n, model"),
    ("transistor_trim_p_code", "trim_p, transistors"),
    ("model_trim_p_code", "trim_p, model"),
    ("buffer_noise_uv", "buffer noise in one decision, .noise estimate (uV rms)"),
    ("comparator_noise_uv", "n comparator noise at its input, .noise estimate (uV rms)"),
    ("comparator_p_noise_uv", "p comparator noise at its input, .noise estimate (uV rms)"),
    ("decision_noise_uv", "noise of one n decision at the buffer input, .noise estimate (uV rms)"),
    ("decision_p_noise_uv", "noise of one p decision at the buffer input, .noise estimate (uV rms)"),
    ("output_noise_uv", "output noise, unity gain into 30 pF, .noise estimate (uV rms)"),
    ("trim_unit_sigma_percent", "trim unit current sigma (%)"),
    ("drift_mv", "drift, 10 mV offset (mV)"),
    ("drift_3sigma_mv", "drift, 3 sigma offset (mV)"),
    ("recal_delta_c", "temperature change that calls for a new calibration (C)"),
]


def sample_sigma(root, config_path, bench, figure):
    """Standard deviation over the mismatch samples of a figure that a bench printed, at each corner."""
    corners = {}
    for run, found in printed_figures(root, config_path, bench, [figure], sampled=True).items():
        corner, _, sample = run.partition("_sample_")
        if sample:
            corners.setdefault(corner, []).append(found[figure])
    sigmas = {}
    for corner, values in corners.items():
        if len(values) < 2:
            raise ResultsError(f"bench {bench} has fewer than two samples at {corner}")
        mean = sum(values) / len(values)
        sigmas[corner] = (sum((value - mean) ** 2 for value in values) / (len(values) - 1)) ** 0.5
    return sigmas


def model_table(root, config_path):
    """Model figures and the transistor samples' offset spread, one column a corner."""
    figures = printed_figures(root, config_path, "model", [name for name, _ in MODEL_FIGURES])
    transistor = sample_sigma(root, config_path, "calibration", "offset_before_signed_mv")
    order = load_config(root / config_path)["corners"]
    corners = [corner for corner in order if corner in figures] + sorted(set(figures) - set(order))
    missing = [corner for corner in corners if corner not in transistor]
    if missing:
        raise ResultsError(f"no calibration samples at {', '.join(missing)}")
    rows = []
    for name, label in MODEL_FIGURES:
        rows.append([label] + [f"{figures[corner][name]:.4g}" for corner in corners])
        if name == "offset_sigma_mv":
            rows.append(["offset sigma, 8 transistor samples of the calibration bench (mV)"]
                        + [f"{transistor[corner]:.3g}" for corner in corners])
    return "\n".join(csv_table(["figure"] + corners, rows, [44] + [14] * len(corners)))


LOGIC_FIGURES = [
    ("logic", "vectors", "offsets and steps checked by the testbench", "{:.0f}"),
    ("logic", "checks", "checks made", "{:.0f}"),
    ("logic", "failures", "failed checks", "{:.0f}"),
    ("logic", "resets", "resets asserted in the reset test", "{:.0f}"),
    ("logic", "reset_unknowns", "unknown output bits after reset", "{:.0f}"),
    ("flow", "cells", "standard cells, without fill", "{:.0f}"),
    ("flow", "die_width_um", "die width (um)", "{:.1f}"),
    ("flow", "die_height_um", "die height (um)", "{:.1f}"),
    ("flow", "setup_slack_ns", "worst setup slack, slow and fast corners (ns)", "{:.3f}"),
    ("flow", "hold_slack_ns", "worst hold slack, slow and fast corners (ns)", "{:.4f}"),
    ("flow", "routing_violations", "detailed-route violations", "{:.0f}"),
    ("flow", "antenna_violations", "antenna violations", "{:.0f}"),
]


def logic_table(root, config_path):
    rows = []
    for bench in ("logic", "flow"):
        names = [name for owner, name, _, _ in LOGIC_FIGURES if owner == bench]
        runs = printed_figures(root, config_path, bench, names)
        if len(runs) != 1:
            raise ResultsError(f"bench {bench} has {len(runs)} runs, not one")
        found = next(iter(runs.values()))
        rows += [[label, style.format(found[name])] for owner, name, label, style in LOGIC_FIGURES if owner == bench]
    return "\n".join(csv_table(["figure", "value"], rows, [70, 30]))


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
    parser.add_argument("--datasheet", help="reStructuredText file whose results and model blocks are replaced")
    parser.add_argument("--pending", default="signoff/pending")
    parser.add_argument("--before", help="an earlier README whose times block is set beside this run's")
    parser.add_argument("--before-name", default="before", help="what the earlier column is called")
    parser.add_argument("configs", nargs="+")
    args = parser.parse_args(argv)
    root = Path.cwd()
    try:
        pending = read_pending(root / args.pending)
        body = table(args.configs, root, pending)
        block = f"{BEGIN}\nGenerated by `tools/results.py` from {args.run}.\n\n{body}\n{END}"
        before = previous_times(Path(args.before).read_text()) if args.before else None
        timing = run_times(args.configs, root, before=before, before_name=args.before_name)
        times = f"{TIMES_BEGIN}\nGenerated by `tools/results.py` from {args.run}.\n\n{timing}\n{TIMES_END}"
        if not args.write and not args.datasheet:
            print(block)
            print(times)
            return 0
        if args.write:
            replace_block(Path(args.write), BEGIN, END, block)
            if TIMES_BEGIN in Path(args.write).read_text():
                replace_block(Path(args.write), TIMES_BEGIN, TIMES_END, times)
        if args.datasheet:
            note = f"Generated by ``tools/results.py`` from {args.run.replace('`', '``')}."
            sheet = datasheet_table(args.configs, root, pending)
            replace_block(Path(args.datasheet), SHEET_BEGIN, SHEET_END, f"{SHEET_BEGIN}\n\n{note}\n\n{sheet}\n\n{SHEET_END}")
            model = model_table(root, args.configs[0])
            replace_block(Path(args.datasheet), MODEL_BEGIN, MODEL_END, f"{MODEL_BEGIN}\n\n{note}\n\n{model}\n\n{MODEL_END}")
            logic = logic_table(root, args.configs[0])
            replace_block(Path(args.datasheet), LOGIC_BEGIN, LOGIC_END, f"{LOGIC_BEGIN}\n\n{note}\n\n{logic}\n\n{LOGIC_END}")
    except (ResultsError, OSError) as error:
        print(f"results: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
