import json
import os
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))

import results  # noqa: E402

CONFIG = """
kind = "models"
[[spec]]
name = "settling"
figure = "settling.settle_us"
max = 10
unit = "us"
[[spec]]
name = "phase_margin"
figure = "stability.phase_margin_deg"
min = 50
unit = "deg"
[[spec]]
name = "model_agreement"
figure = "model.agreement_mv"
max = 2.0
unit = "mV"
"""


def project(tmp_path, settling, margins, pending="demo:spec:model_agreement  the model is not built\n"):
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff" / "demo.toml").write_text(CONFIG)
    (tmp_path / "signoff" / "pending").write_text(pending)
    folder = tmp_path / "build" / "signoff" / "demo"
    (folder / "spec").mkdir(parents=True)
    report = {"verdict": "OPEN", "checks": {"spec": {"items": [{"name": "settling", "status": "pass"}, {"name": "phase_margin", "status": "pass"}]}}}
    (folder / "report.json").write_text(json.dumps(report))
    rows = ["row,where,value,unit,netlist"]
    rows += [f"settling,{where},{value},us,extracted" for where, value in settling]
    rows += [f"phase_margin,{where},{value},deg,schematic" for where, value in margins]
    (folder / "spec" / "values.csv").write_text("\n".join(rows) + "\n")
    for bench, records, extracted in (("settling", settling, True), ("stability", margins, False)):
        for where, _ in records:
            cells = ["buffer", "tgate"]
            cells_spice(folder / "spec" / bench / where, bench, cells if extracted else [], [] if extracted else cells)
    return tmp_path


def cells_spice(run, bench, extracted, schematic):
    run.mkdir(parents=True, exist_ok=True)
    lines = [f"* The cells of bench {bench}"]
    lines += [f"* {cell}, extracted by Magic\n.subckt {cell} a b\n.ends" for cell in extracted]
    lines += [f"* {cell}\n.subckt {cell} a b\n.ends" for cell in schematic]
    (run / "cells.spice").write_text("\n".join(lines) + "\n")


def lines(tmp_path):
    body = results.table(["signoff/demo.toml"], tmp_path, results.read_pending(tmp_path / "signoff" / "pending"))
    return {line.split(" | ")[0].lstrip("| "): line for line in body.splitlines() if line.startswith("| ") and not line.startswith("| row ")}


@pytest.mark.parametrize("order", [1, -1])
def test_worst_corner_either_order(tmp_path, order):
    settling = [("tt", 2.1), ("ss_cold", 4.2)][::order]
    margins = [("tt", 65.0), ("ff_cold", 55.5)][::order]
    table = lines(project(tmp_path, settling, margins))
    assert "| 4.2 us | ss_cold | extracted layout | met |" in table["settling"]
    assert "| 55.5 deg | ff_cold | schematic | met |" in table["phase_margin"]


def test_missed_and_pending(tmp_path):
    table = lines(project(tmp_path, [("tt", 2.0), ("ss_cold", 11.0)], [("tt", 49.0)]))
    assert "| 11 us | ss_cold |" in table["settling"] and table["settling"].endswith("| missed |")
    assert table["phase_margin"].endswith("| missed |")
    assert "open: the model is not built" in table["model_agreement"]


def test_row_without_value_or_pending_fails(tmp_path):
    with pytest.raises(results.ResultsError):
        lines(project(tmp_path, [("tt", 2.0)], [("tt", 60.0)], pending=""))


def test_missing_and_garbled_report_fail(tmp_path):
    project(tmp_path, [("tt", 2.0)], [("tt", 60.0)])
    report = tmp_path / "build" / "signoff" / "demo" / "report.json"
    report.write_text("{not json")
    with pytest.raises(results.ResultsError):
        lines(tmp_path)
    report.unlink()
    with pytest.raises(results.ResultsError):
        lines(tmp_path)


def test_write_replaces_block(tmp_path, monkeypatch):
    project(tmp_path, [("tt", 2.0)], [("tt", 60.0)])
    readme = tmp_path / "README.md"
    readme.write_text(f"intro\n{results.BEGIN}\nold\n{results.END}\nrest\n")
    monkeypatch.chdir(tmp_path)
    assert results.main(["--run", "a test run", "--write", "README.md", "signoff/demo.toml"]) == 0
    text = readme.read_text()
    assert "old" not in text and "a test run" in text and text.endswith("rest\n")


def test_source_read_from_the_run_netlist(tmp_path):
    project(tmp_path, [("tt", 2.0)], [("tt", 60.0)])
    table = lines(tmp_path)
    assert "| extracted layout | met |" in table["settling"]
    assert "| schematic | met |" in table["phase_margin"]
    run = tmp_path / "build" / "signoff" / "demo" / "spec" / "stability" / "tt"
    cells_spice(run, "stability", ["trimdac", "buffer"], ["tgate"])
    assert "| extracted buffer and trimdac, other cells schematic | met |" in lines(tmp_path)["phase_margin"]
    cells_spice(run, "stability", ["trimdac", "bias", "buffer"], ["tgate"])
    assert "| extracted bias, buffer and trimdac, other cells schematic | met |" in lines(tmp_path)["phase_margin"]
    (run / "cells.spice").write_text("* The cells of bench stability\n* buffer, extracted by Magic\n"
                                     "* tgate, extracted by the project\n* tgate\n* trimdac\n")
    assert "| extracted buffer and tgate, other cells schematic | met |" in lines(tmp_path)["phase_margin"]
    assert "SIGNOFF OPEN" in results.table(["signoff/demo.toml"], tmp_path, {"demo:spec:model_agreement": "x"})


def test_source_of_a_sampled_run(tmp_path):
    project(tmp_path, [("tt", 2.0), ("ss_hot sample 6", 4.0)], [("tt", 60.0)])
    cells_spice(tmp_path / "build" / "signoff" / "demo" / "spec" / "settling" / "ss_hot_sample_6", "settling", ["buffer"], ["tgate"])
    assert "| 4 us | ss_hot sample 6 | extracted buffer, other cells schematic | met |" in lines(tmp_path)["settling"]


@pytest.mark.parametrize("damage", ["missing", "header", "no cells"])
def test_run_netlist_missing_or_garbled_fails(tmp_path, damage):
    project(tmp_path, [("tt", 2.0)], [("tt", 60.0)])
    netlist = tmp_path / "build" / "signoff" / "demo" / "spec" / "settling" / "tt" / "cells.spice"
    if damage == "missing":
        netlist.unlink()
    elif damage == "header":
        netlist.write_text("* buffer, extracted by Magic\n")
    else:
        netlist.write_text("* The cells of bench settling\n.subckt buffer a b\n.ends\n")
    with pytest.raises(results.ResultsError):
        lines(tmp_path)


def timed_run(tmp_path, bench, folder, stamps):
    project(tmp_path, [("tt", 2.0)], [("tt", 60.0)])
    config = tmp_path / "signoff" / "demo.toml"
    config.write_text(CONFIG + f'[[bench]]\nname = "{bench}"\ndeck = "benches/{bench}.sp"\n')
    run = tmp_path / "build" / "signoff" / "demo" / "spec" / bench / folder
    run.mkdir(parents=True, exist_ok=True)
    for name, stamp in stamps:
        (run / name).write_text("")
        os.utime(run / name, (stamp, stamp))
    return run


def test_run_times_from_file_times(tmp_path):
    run = timed_run(tmp_path, "settling", "tt", [("run.log.cmd", 1000.0), ("run.log", 1040.0), ("post.log", 1042.0)])
    assert "| signoff/demo.toml | settling | 42 |" in results.run_times(["signoff/demo.toml"], tmp_path)
    (run / "run.log.cmd").unlink()
    with pytest.raises(results.ResultsError):
        results.run_times(["signoff/demo.toml"], tmp_path)


def test_run_times_of_a_sampled_bench(tmp_path):
    timed_run(tmp_path, "comparator", "tt_sample_1", [("run.log.cmd", 100.0), ("run.log", 117.0)])
    assert "| comparator (one mismatch sample) | 17 |" in results.run_times(["signoff/demo.toml"], tmp_path)


def test_run_times_sum_every_run_and_set_the_earlier_beside(tmp_path):
    run = timed_run(tmp_path, "settling", "tt", [("run.log.cmd", 1000.0), ("run.log", 1040.0)])
    hot = run.parent / "ss_hot"
    hot.mkdir()
    for name, stamp in (("run.log.cmd", 2000.0), ("run.log", 2100.0)):
        (hot / name).write_text("")
        os.utime(hot / name, (stamp, stamp))
    earlier = {("signoff/demo.toml", "settling"): (12, 80), ("signoff/old.toml", "comparator"): (65, 2348),
               ("all", "every bench"): (None, 2428)}
    text = results.run_times(["signoff/demo.toml"], tmp_path, before=earlier, before_name="release x")
    assert "| signoff/demo.toml | settling | 40 | 140 | 12 | 80 |" in text
    assert "| signoff/old.toml | comparator | none | none | 65 | 2348 |" in text
    assert "| all | every bench | | 140 | | 2428 |" in text
    assert "seconds at tt, release x | seconds, every corner and sample, release x" in text
    assert "| settling | 40 | 140 | new | new |" in results.run_times(["signoff/demo.toml"], tmp_path, before={})
    (tmp_path / "build" / "signoff" / "demo" / "spec" / "settling" / "ss_hot" / "run.log").unlink()
    with pytest.raises(results.ResultsError):
        results.run_times(["signoff/demo.toml"], tmp_path)


def test_previous_times_read_an_earlier_block():
    block = (f"{results.TIMES_BEGIN}\nGenerated from a run.\n\n| configuration | bench | seconds at tt |\n|---|---|---|\n"
             f"| signoff/a.toml | codes | 242 |\n| signoff/a.toml | comparator (one mismatch sample) | 19 |\n"
             f"{results.TIMES_END}")
    times = results.previous_times("text before\n" + block)
    assert times == {("signoff/a.toml", "codes"): (242, None),
                     ("signoff/a.toml", "comparator (one mismatch sample)"): (19, None)}
    with pytest.raises(results.ResultsError):
        results.previous_times("no block here")
    with pytest.raises(results.ResultsError):
        results.previous_times(block.replace("| 242 |", "| many |"))
    with pytest.raises(results.ResultsError):
        results.previous_times(block + block)


def test_previous_times_skip_the_sum_row_only():
    block = (f"{results.TIMES_BEGIN}\nGenerated from a run.\n\n| configuration | bench | seconds at tt | seconds, every corner and sample |\n"
             f"|---|---|---|---|\n| signoff/a.toml | codes | 242 | 900 |\n| all | every bench | | 900 |\n{results.TIMES_END}")
    assert results.previous_times(block) == {("signoff/a.toml", "codes"): (242, 900), ("all", "every bench"): (None, 900)}
    with pytest.raises(results.ResultsError):
        results.previous_times(block.replace("| all | every bench | | 900 |", "| all | every bench | | lots |"))


def model_run(tmp_path, logs):
    project(tmp_path, [("tt", 2.0)], [("tt", 60.0)])
    folder = tmp_path / "build" / "signoff" / "demo" / "spec" / "model"
    for corner, text in logs.items():
        (folder / corner).mkdir(parents=True)
        (folder / corner / "command.log").write_text(text)
    return folder


def test_printed_figures_per_corner(tmp_path):
    model_run(tmp_path, {"tt": "agreement_mv = 0.4\ntrim_step_mv = 1.02\n", "ss_cold": "trim_step_mv = 0.71\nagreement_mv = 1.3\n"})
    found = results.printed_figures(tmp_path, "signoff/demo.toml", "model", ["agreement_mv", "trim_step_mv"])
    assert found["tt"] == {"agreement_mv": 0.4, "trim_step_mv": 1.02}
    assert found["ss_cold"]["trim_step_mv"] == 0.71


def test_printed_figures_missing_or_garbled_fail(tmp_path):
    model_run(tmp_path, {"tt": "agreement_mv = 0.4\n"})
    with pytest.raises(results.ResultsError):
        results.printed_figures(tmp_path, "signoff/demo.toml", "model", ["agreement_mv", "trim_step_mv"])
    (tmp_path / "build" / "signoff" / "demo" / "spec" / "model" / "tt" / "command.log").write_text("agreement_mv = nan mV\n")
    with pytest.raises(results.ResultsError):
        results.printed_figures(tmp_path, "signoff/demo.toml", "model", ["agreement_mv"])
    with pytest.raises(results.ResultsError):
        results.printed_figures(tmp_path, "signoff/demo.toml", "stability", ["phase_margin_deg"])


def test_sample_sigma_known_answer(tmp_path):
    project(tmp_path, [("tt", 2.0)], [("tt", 60.0)])
    folder = tmp_path / "build" / "signoff" / "demo" / "spec" / "calibration"
    runs = {"tt": 9.0, "tt_sample_1": 1.0, "tt_sample_2": 3.0, "ss_cold_sample_1": -2.0}
    for run, value in runs.items():
        (folder / run).mkdir(parents=True)
        (folder / run / "post.log").write_text(f"offset_mv = 0.3\noffset_before_signed_mv = {value}\n")
    with pytest.raises(results.ResultsError):
        results.sample_sigma(tmp_path, "signoff/demo.toml", "calibration", "offset_before_signed_mv")
    (folder / "ss_cold_sample_2").mkdir()
    (folder / "ss_cold_sample_2" / "post.log").write_text("offset_before_signed_mv = 2.0\n")
    sigmas = results.sample_sigma(tmp_path, "signoff/demo.toml", "calibration", "offset_before_signed_mv")
    assert sigmas == {"tt": pytest.approx(2 ** 0.5), "ss_cold": pytest.approx(8 ** 0.5)}


def test_datasheet_table_quotes_commas(tmp_path):
    project(tmp_path, [("tt", 2.0), ("ss_cold", 4.5)], [("tt", 60.0)])
    text = results.datasheet_table(["signoff/demo.toml"], tmp_path, results.read_pending(tmp_path / "signoff" / "pending"))
    assert text.splitlines()[2] == ".. csv-table::"
    assert "   settling,,at most 10 us,4.5 us,ss_cold,extracted layout,met" in text.splitlines()
    assert '"open: the model is not built"' not in text and "open: the model is not built" in text


def test_logic_table_needs_one_run_of_each_bench(tmp_path):
    folder = tmp_path / "build" / "signoff" / "demo" / "spec"
    project(tmp_path, [("tt", 2.0)], [("tt", 60.0)])
    logic = "vectors = 770\nchecks = 291060\nfailures = 0\nresets = 44\nreset_unknowns = 0\n"
    flow = ("cells = 196\ndie_width_um = 109.02\ndie_height_um = 109.0\nsetup_slack_ns = 598.776\n"
            "hold_slack_ns = 0.0875\nrouting_violations = 0\nantenna_violations = 0\n")
    for bench, text in (("logic", logic), ("flow", flow)):
        (folder / bench / "tt").mkdir(parents=True)
        (folder / bench / "tt" / "command.log").write_text(text)
    table = results.logic_table(tmp_path, "signoff/demo.toml")
    assert "   \"standard cells, without fill\",196" in table.splitlines()
    assert '   "worst hold slack, slow and fast corners (ns)",0.0875' in table.splitlines()
    (folder / "flow" / "ss_cold").mkdir()
    (folder / "flow" / "ss_cold" / "command.log").write_text(flow)
    with pytest.raises(results.ResultsError):
        results.logic_table(tmp_path, "signoff/demo.toml")


def test_model_table_one_column_a_corner_in_config_order(tmp_path):
    names = [name for name, _ in results.MODEL_FIGURES]
    logs = {corner: "".join(f"{name} = {index + scale}\n" for index, name in enumerate(names))
            for corner, scale in (("tt", 0.5), ("ss_cold", 0.25))}
    folder = model_run(tmp_path, logs).parent / "calibration"
    for run, value in (("tt_sample_1", 1.0), ("tt_sample_2", 3.0), ("ss_cold_sample_1", 0.0), ("ss_cold_sample_2", 4.0)):
        (folder / run).mkdir(parents=True)
        (folder / run / "post.log").write_text(f"offset_before_signed_mv = {value}\n")
    config = tmp_path / "signoff" / "demo.toml"
    config.write_text(config.read_text() + '[[corner]]\nname = "tt"\n[[corner]]\nname = "ss_cold"\n')
    lines = results.model_table(tmp_path, "signoff/demo.toml").splitlines()
    assert lines[1] == '   :header: "figure", "tt", "ss_cold"'
    assert '   "trim step, n-pair (mV)",0.5,0.25' in lines
    assert '   "trim step, p-pair (mV)",1.5,1.25' in lines
    assert '   "offset sigma, 8 transistor samples of the calibration bench (mV)",1.41,2.83' in lines


def test_bench_without_corners_names_none(tmp_path):
    project(tmp_path, [("tt", 2.0)], [("tt", 60.0)])
    config = tmp_path / "signoff" / "demo.toml"
    config.write_text(CONFIG + '[[bench]]\nname = "settling"\ncommand = "true"\nno_corners = "no corner"\n')
    assert "| settling | at most 10 us | 2 us | none |" in lines(tmp_path)["settling"]


def test_run_folder_of_a_sample_and_of_a_set_value(tmp_path):
    assert results.run_folder(tmp_path, "codes", "ss_hot sample 6") == tmp_path / "spec" / "codes" / "ss_hot_sample_6"
    assert results.run_folder(tmp_path, "refswap", "ff_cold temp=80") == tmp_path / "spec" / "refswap" / "ff_cold_temp_80"
    assert results.run_folder(tmp_path, "codes", "tt") == tmp_path / "spec" / "codes" / "tt"
