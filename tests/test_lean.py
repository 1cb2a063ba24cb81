import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import lean_extract  # noqa: E402

CASE = Path(__file__).parent / "cases" / "lean_magic.spice"


def devices(text):
    return {line.split()[0]: line.split() for line in text if line.startswith("X")}


def fields(tokens):
    return dict(token.split("=", 1) for token in tokens if "=" in token)


def test_parallel_fingers_merge_with_their_areas():
    text, counts = lean_extract.lean(CASE.read_text().splitlines())
    merged = devices(text)["X0"]
    assert merged[1:6] == ["OUTP", "INP", "TAIL", "VSS", "sg13_hv_nmos"]
    params = fields(merged)
    assert params["m"] == "2"
    # X1 is drawn with drain and source swapped, so its areas land on the same sides as X0's
    assert float(params["ad"]) == pytest.approx(0.8e-12)
    assert float(params["as"]) == pytest.approx(0.4e-12)
    assert float(params["pd"]) == pytest.approx(5e-6)
    assert "X1" not in devices(text)
    assert counts["mos_in"] == 5 and counts["mos_out"] == 3


def test_other_sizes_stay_apart():
    text, _ = lean_extract.lean(CASE.read_text().splitlines())
    assert "m" not in fields(devices(text)["X2"])
    assert fields(devices(text)["X3"])["l"] == "2u"


def test_dummies_dropped_and_capacitance_kept():
    text, counts = lean_extract.lean(CASE.read_text().splitlines())
    assert "X4" not in devices(text) and "X5" not in devices(text)
    # a resistor shorted on a signal net still loads it, so it stays
    assert "X7" in devices(text) and "X6" in devices(text)
    assert counts["dummies"] == 1 and counts["resistor_dummies"] == 1
    assert counts["capacitance"] == pytest.approx(3.75e-15)
    assert sum(line.startswith("C") for line in text) == 3


def test_unmerged_cell_keeps_every_finger():
    text, counts = lean_extract.lean(CASE.read_text().splitlines(), merge=False)
    assert {"X0", "X1", "X2", "X3"} <= set(devices(text))
    assert counts["dummies"] == 1


def test_continuation_line_is_refused():
    with pytest.raises(ValueError):
        lean_extract.lean(CASE.read_text().splitlines() + ["X9 A B C D sg13_hv_nmos w=1u", "+ l=1u"])


def test_mos_with_three_nets_is_refused():
    with pytest.raises(ValueError):
        lean_extract.lean([".subckt bad A B C", "X0 A B C sg13_hv_nmos w=1u l=1u", ".ends bad"])


def run(*args, cwd):
    return subprocess.run([sys.executable, str(Path(lean_extract.__file__)), *args], cwd=cwd, capture_output=True,
                          text=True)


def test_written_netlist_names_its_gds_and_a_changed_one_is_stale(tmp_path):
    gds = tmp_path / "pair.gds"
    gds.write_bytes(b"first drawing")
    magic = tmp_path / "pair_magic.spice"
    magic.write_text(CASE.read_text())
    lean = tmp_path / "pair.spice"
    result = run(str(magic), "--gds", str(gds), "--cell", "pair", "-o", str(lean), cwd=tmp_path)
    assert result.returncode == 0, result.stdout + result.stderr
    assert lean.read_text().startswith(f"* lean extraction of pair from {gds} sha256 ")
    assert run("--check", str(lean), cwd=tmp_path).returncode == 0
    gds.write_bytes(b"second drawing")
    stale = run("--check", str(lean), cwd=tmp_path)
    assert stale.returncode == 1 and "stale" in stale.stdout
    gds.unlink()
    assert run("--check", str(lean), cwd=tmp_path).returncode == 1


def test_missing_header_or_cell_fails(tmp_path):
    lean = tmp_path / "pair.spice"
    lean.write_text(CASE.read_text())
    assert run("--check", str(lean), cwd=tmp_path).returncode == 1
    gds = tmp_path / "pair.gds"
    gds.write_bytes(b"drawing")
    magic = tmp_path / "magic.spice"
    magic.write_text(CASE.read_text())
    result = run(str(magic), "--gds", str(gds), "--cell", "other", "-o", str(tmp_path / "out.spice"), cwd=tmp_path)
    assert result.returncode == 1
