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


def pair_cases(pair):
    """(offset, step, trim) of one input pair in every vector."""
    first = 0 if pair == "n" else 2
    trim = 5 if pair == "n" else 6
    return [(vector[first], vector[first + 1], vector[trim]) for vector in parsed_vectors()]


def test_vectors_have_seven_fields():
    assert all(len(vector) == 7 for vector in parsed_vectors())


@pytest.mark.parametrize("pair", ["n", "p"])
def test_vectors_reach_both_rails_at_every_step(pair):
    cases = pair_cases(pair)
    for step in (650, 1000, 1500):
        trims = {trim for offset, each, trim in cases if each == step}
        assert {0, 31} <= trims
        offsets = [offset for offset, each, trim in cases if each == step]
        assert min(offsets) <= -20000 and max(offsets) >= 20000


@pytest.mark.parametrize("pair", ["n", "p"])
def test_vectors_hold_every_threshold(pair):
    cases = pair_cases(pair)
    for step in logic_bench.STEPS_UV:
        for code in range(1, 32):
            on_threshold = [case for case in cases if case[1] == step and trial_volts(case[0], step, code) == 0]
            assert on_threshold
            # a trial that sees exactly zero keeps its bit, so the search ends on that code
            assert all(trim == code for offset, each, trim in on_threshold)


def test_vectors_give_the_pairs_different_trims():
    vectors = parsed_vectors()
    differ = [vector for vector in vectors if vector[5] != vector[6]]
    assert len(differ) > 0.8 * len(vectors)
    # a trim read from the wrong register shows both ways round
    assert any(vector[5] < vector[6] for vector in differ)
    assert any(vector[5] > vector[6] for vector in differ)


def test_vectors_known_line():
    offset_n, step_n, offset_p, step_p, code, trim_n, trim_p = parsed_vectors()[0]
    # below the n range, and 1 uV above the p pair's last threshold
    assert (offset_n, step_n, code, trim_n) == (-25000, 650, 0, 31)
    assert (offset_p, step_p, trim_p) == (-22499, 1500, 30)


def test_vectors_never_use_the_calibration_code():
    assert all(vector[4] != 48 and 0 <= vector[4] < 64 for vector in parsed_vectors())


def test_bench_without_icarus_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("PATH", str(tmp_path))
    assert logic_bench.main() == 1
