import importlib.util
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tests" / "cases"))

import signals  # noqa: E402
import yield_case  # noqa: E402
from measure import figures, gamma  # noqa: E402
from measure.wave import DataError  # noqa: E402

spec = importlib.util.spec_from_file_location("plots", ROOT / "doc" / "plots.py")
plots = importlib.util.module_from_spec(spec)
spec.loader.exec_module(plots)

PNGS = ["transfer.png", "settling.png", "loop.png", "calibration.png", "inversion.png", "yield.png"]


def write_values(path, settling):
    lines = ["row,where,value,unit,netlist"]
    lines += [f"phase_margin,{corner},60,deg,schematic" for corner in settling]
    lines += [f"settling,{corner},{value},us,schematic" for corner, value in settling.items()]
    path.write_text("\n".join(lines) + "\n")
    return path


def write_codes(folder, codes=range(gamma.CODES), error=0.1, crossed_error=-0.2):
    folder.mkdir(parents=True, exist_ok=True)
    codes = np.array(list(codes))
    straight = gamma.target(codes) + error * gamma.local_lsb(codes)
    crossed = gamma.mirrored(codes) + crossed_error * gamma.local_lsb(codes)
    lines = ["code,straight_v,crossed_v"] + [f"{code},{a:.9g},{b:.9g}" for code, a, b in zip(codes, straight, crossed)]
    path = folder / "codes.csv"
    path.write_text("\n".join(lines) + "\n")
    return path


def write_stability(folder, second_poles):
    """One file a common-mode point; a lower second pole gives a smaller margin."""
    folder.mkdir(parents=True, exist_ok=True)
    for vcm, pole2 in second_poles.items():
        frequency, loop = signals.loop_record(1e4, 100.0, pole2)
        signals.write_loop(folder / f"stability_{vcm}.dat", frequency, loop)


def write_run(root):
    """A whole run of two corners in the sign-off folder layout."""
    spec = root / "spec"
    corners = ["tt", "ss_cold"]
    spec.mkdir(parents=True)
    write_values(spec / "values.csv", {"tt": 2.1, "ss_cold": 2.7})
    for index, corner in enumerate(corners):
        write_codes(spec / "codes" / corner, error=0.1 * (index + 1))
        write_stability(spec / "stability" / corner, {"0.3": 4e6, "1.5": 3e6 + index * 1e6})
        (spec / "settling" / corner).mkdir(parents=True)
        signals.write(spec / "settling" / corner / "settling.dat", signals.step_record(1.5e6, 0.2e-6))
        (spec / "calibration" / f"{corner}_sample_2").mkdir(parents=True)
        columns, _, _ = signals.calibration_record(4.2e-3, 1e-3)
        signals.write(spec / "calibration" / f"{corner}_sample_2" / "calibration.dat", columns)
        (spec / "model" / corner).mkdir(parents=True)
        yield_case.write(spec / "model" / corner / "yield.csv", seed=index)
    (spec / "function" / "tt").mkdir(parents=True)
    lines = [(0, 0.1), (63, -0.2, True), (48, 0.05), (1, 0.1, True)]
    signals.write(spec / "function" / "tt" / "function.dat", signals.function_record(lines))
    return root


@pytest.mark.parametrize("order", [["tt", "ss_cold", "ff_cold"], ["ss_cold", "ff_cold", "tt"]])
def test_worst_settling_either_order(tmp_path, order):
    settle = {"tt": 2.1, "ss_cold": 2.7, "ff_cold": 1.8}
    values = plots.read_values(write_values(tmp_path / "values.csv", {corner: settle[corner] for corner in order}))
    assert plots.worst_settling(values) == ("ss_cold", pytest.approx(2.7))


@pytest.mark.parametrize("worst_first", [True, False])
def test_worst_stability_either_order(tmp_path, worst_first):
    low, high = {"0.3": 4e6, "1.5": 1.5e6}, {"0.3": 5e6, "1.5": 3e6}
    write_stability(tmp_path / "stability" / "aa", low if worst_first else high)
    write_stability(tmp_path / "stability" / "zz", high if worst_first else low)
    corner, vcm, path, point = plots.worst_stability(tmp_path)
    assert corner == ("aa" if worst_first else "zz")
    assert vcm == pytest.approx(1.5)
    assert path.name == "stability_1.5.dat"
    expected = figures.loop_figures(*signals.loop_record(1e4, 100.0, 1.5e6))["phase_margin_deg"]
    assert point["phase_margin_deg"] == pytest.approx(expected, rel=1e-6)


def test_worst_stability_point_order_in_one_corner(tmp_path):
    write_stability(tmp_path / "stability" / "tt", {"0.3": 1.5e6, "1.5": 3e6, "2.7": 2e6})
    assert plots.worst_stability(tmp_path)[1] == pytest.approx(0.3)


def test_stability_file_without_common_mode_fails(tmp_path):
    write_stability(tmp_path / "stability" / "tt", {"mid": 3e6})
    with pytest.raises(DataError, match="common-mode"):
        plots.worst_stability(tmp_path)


def test_tables_read_all_codes(tmp_path):
    straight, crossed = plots.table_volts(write_codes(tmp_path).parent)
    codes = np.arange(gamma.CODES)
    assert gamma.error_lsb(codes, straight) == pytest.approx(np.full(gamma.CODES, 0.1), abs=1e-5)
    assert gamma.error_lsb(codes, crossed, crossed=True) == pytest.approx(np.full(gamma.CODES, -0.2), abs=1e-5)


def test_tables_with_missing_code_fail(tmp_path):
    write_codes(tmp_path, codes=range(40))
    with pytest.raises(DataError, match="codes"):
        plots.table_volts(tmp_path)


def test_garbled_tables_fail(tmp_path):
    path = write_codes(tmp_path)
    path.write_text(path.read_text().replace("\n5,", "\nfive,", 1))
    with pytest.raises(DataError, match="unparsed"):
        plots.table_volts(tmp_path)


def test_garbled_values_fail(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\nsettling,tt,fast,us,schematic\n")
    with pytest.raises(DataError, match="unparsed"):
        plots.read_values(path)


def test_yield_case_reads(tmp_path):
    data = plots.read_yield(yield_case.write(tmp_path / "yield.csv"))
    assert len(data["offset_mv"]) == plots.YIELD_SAMPLES
    assert np.max(np.abs(data["offset_mv"][np.abs(data["offset_before_mv"]) < 15])) <= 0.5


@pytest.mark.parametrize("damage", ["header", "short", "garbled"])
def test_damaged_yield_fails(tmp_path, damage):
    path = yield_case.write(tmp_path / "yield.csv")
    lines = path.read_text().splitlines()
    if damage == "header":
        lines[0] = lines[0].replace("offset_mv", "offset")
    elif damage == "short":
        lines = lines[:-1]
    else:
        lines[5] = "4,1.2,0.3,x,16,0.3,0.1,0.1,0.1,0.2"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(DataError):
        plots.read_yield(path)


def test_whole_run_writes_every_plot(tmp_path):
    run = write_run(tmp_path / "run")
    assert plots.main([str(run), str(tmp_path / "out"), "--run", "test run"]) == 0
    for name in PNGS:
        size = (tmp_path / "out" / name).stat().st_size
        assert 0 < size < plots.LIMIT_BYTES


@pytest.mark.parametrize("missing", ["spec/model/ss_cold/yield.csv", "spec/settling/ss_cold/settling.dat",
                                     "spec/values.csv", "spec/calibration/tt_sample_2/calibration.dat",
                                     "spec/function/tt/function.dat", "spec/codes/tt/codes.csv"])
def test_missing_input_fails_without_plots(tmp_path, capsys, missing):
    run = write_run(tmp_path / "run")
    (run / missing).unlink()
    assert plots.main([str(run), str(tmp_path / "out"), "--run", "test run"]) == 1
    assert Path(missing).name in capsys.readouterr().err
    assert not (tmp_path / "out").exists()


def test_missing_model_folder_fails(tmp_path, capsys):
    run = write_run(tmp_path / "run")
    for path in sorted((run / "spec" / "model").rglob("*"), reverse=True):
        path.rmdir() if path.is_dir() else path.unlink()
    (run / "spec" / "model").rmdir()
    assert plots.main([str(run), str(tmp_path / "out"), "--run", "test run"]) == 1
    assert "yield run is missing" in capsys.readouterr().err
