import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import logic as logic_bench  # noqa: E402
from measure.logic import summary  # noqa: E402
from measure.wave import DataError  # noqa: E402
from model.nestap import trial_volts  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
NAMES = ["vectors", "checks", "failures"]


def test_summary_known_answer():
    text = (CASES / "logic_summary.log").read_text()
    assert summary(text, NAMES) == {"vectors": 770, "checks": 291060, "failures": 1}


@pytest.mark.parametrize("name", ["logic_garbled.log", "logic_twice.log"])
def test_bad_summary_fails(name):
    with pytest.raises(DataError):
        summary((CASES / name).read_text(), NAMES)


def test_missing_summary_fails():
    with pytest.raises(DataError):
        summary("vectors = 770\nchecks = 291060\n", NAMES)
    with pytest.raises(DataError):
        summary("", NAMES)


def parsed_vectors():
    return [tuple(int(field) for field in line.split()) for line in logic_bench.vectors()]


def test_vectors_reach_both_rails_at_every_step():
    vectors = parsed_vectors()
    for step in (650, 1000, 1500):
        trims = {trim for offset, each, code, trim in vectors if each == step}
        assert {0, 31} <= trims
        offsets = [offset for offset, each, code, trim in vectors if each == step]
        assert min(offsets) <= -20000 and max(offsets) >= 20000


def test_vectors_hold_every_threshold():
    vectors = parsed_vectors()
    for step in logic_bench.STEPS_UV:
        for code in range(1, 32):
            on_threshold = [v for v in vectors if v[1] == step and trial_volts(v[0], step, code) == 0]
            assert on_threshold
            # a trial that sees exactly zero keeps its bit, so the search ends on that code
            assert all(trim == code for offset, each, display, trim in on_threshold)


def test_vectors_never_use_the_calibration_code():
    assert all(code != 48 and 0 <= code < 64 for offset, step, code, trim in parsed_vectors())


def test_bench_without_icarus_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("PATH", str(tmp_path))
    assert logic_bench.main() == 1
