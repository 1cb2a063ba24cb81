import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from model import nestap  # noqa: E402


@pytest.mark.parametrize("offset, code", [(3e-3, 13), (-3e-3, 19), (0.0, 16), (0.5e-3, 15)])
def test_search_lands_within_half_a_step(offset, code):
    assert nestap.trim_search(offset, 1e-3) == code
    assert abs(nestap.residual(offset, 1e-3, code)) <= 0.5e-3 + 1e-12


def test_search_saturates_beyond_the_range():
    assert nestap.trim_search(20e-3, 1e-3) == 0
    assert nestap.trim_search(-20e-3, 1e-3) == nestap.TRIM_MAX
    assert nestap.residual(20e-3, 1e-3, 0) == pytest.approx(4.5e-3)


def test_trial_on_its_threshold_keeps_the_bit():
    # the first trial at 10000 sees exactly zero, so bit 4 stays set
    assert nestap.trim_search(0.0, 2e-3) >= nestap.TRIM_MID
    assert nestap.trim_search(1e-9, 2e-3) < nestap.TRIM_MID
