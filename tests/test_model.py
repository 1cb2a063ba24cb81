import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure import gamma  # noqa: E402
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


def test_search_order_of_trials():
    seen = []

    def trial(code):
        seen.append(code)
        return 1.0 if code > 9 else -1.0

    assert nestap.search(trial) == 9
    assert seen == [16, 8, 12, 10, 9]


def test_integration_gain_and_output():
    assert nestap.integration_gain(1e6) == pytest.approx(1 + 2 * math.pi * 2)
    assert nestap.output(2.0, 1000.0, 1e-3) == pytest.approx(1.999)


def test_offset_and_step_recovered_with_their_signs():
    vp, gain, offset, step = 2.42, 1e4, 2e-3, 1e-3
    base = vp * (1 - 1 / gain)
    low = base + offset - 15.5 * step
    high = base + offset + 15.5 * step
    found_offset, found_step = nestap.offset_and_step(low, high, vp, gain)
    assert found_offset == pytest.approx(offset, abs=1e-12)
    assert found_step == pytest.approx(step, abs=1e-12)
    assert nestap.offset_and_step(high, low, vp, gain)[1] == pytest.approx(-step, abs=1e-12)


def channel(offset=0.0, step=1e-3, gain=1e9, taps=None, offset_p=None, crossed_taps=None):
    """A channel whose buffer holds offset_p (offset unless given) up to code 9's 1.29 V and offset from
    code 10's 1.36 V."""
    taps = gamma.target(np.arange(gamma.CODES)) if taps is None else taps
    crossed_taps = gamma.mirrored(np.arange(gamma.CODES)) if crossed_taps is None else crossed_taps
    offset_p = offset if offset_p is None else offset_p
    buffer = nestap.Buffer([0.3, 1.295, 1.305, 2.7], [offset_p, offset_p, offset, offset], [step] * 4, gain)
    return nestap.Channel(taps, buffer, 1e6, crossed_taps)


def test_channel_volts_at_its_trim():
    ch = channel(offset=3e-3, gain=1000.0)
    tap = gamma.target(48)
    # the search sees the offset less the gain error at code 48, 0.58 mV, and trims it to 15
    assert ch.seen() == pytest.approx(3e-3 - tap / 1000)
    assert ch.trim() == 15
    assert ch.volts(15)[48] == pytest.approx(tap * 0.999 + 3e-3 - 0.5e-3)
    assert ch.volts(15)[48] - tap == pytest.approx(0.08e-3, abs=0.005e-3)


@pytest.mark.parametrize("change", [
    {"taps": np.zeros(63)},
    {"taps": np.full(64, np.nan)},
    {"unity_hz": 0.0},
    {"crossed_taps": np.zeros(63)},
])
def test_channel_refuses_bad_parameters(change):
    values = {"taps": gamma.target(np.arange(64)), "buffer": nestap.Buffer([0.3, 2.7], [0.0, 0.0], [1e-3, 1e-3], 1e4),
              "unity_hz": 1e6, "crossed_taps": gamma.mirrored(np.arange(64))}
    values.update(change)
    with pytest.raises(ValueError):
        nestap.Channel(**values)


@pytest.mark.parametrize("change", [
    {"levels": [2.7, 0.3]},
    {"levels": [1.0]},
    {"offset": [0.0, np.nan]},
    {"offset": [0.0, 0.0, 0.0]},
    {"step": [1e-3, -1e-3]},
    {"loop_gain": 0.5},
])
def test_buffer_refuses_bad_parameters(change):
    values = {"levels": [0.3, 2.7], "offset": [0.0, 0.0], "step": [1e-3, 1e-3], "loop_gain": 1e4}
    values.update(change)
    with pytest.raises(ValueError):
        nestap.Buffer(**values)


def test_buffer_reads_straight_lines_between_levels():
    buffer = nestap.Buffer([0.5, 1.0, 2.0], [-1e-3, 1e-3, 3e-3], [1e-3, 0.5e-3, 1.5e-3], 1e4)
    assert buffer.offset_at(0.75) == pytest.approx(0.0)
    assert buffer.offset_at(1.5) == pytest.approx(2e-3)
    assert buffer.step_at(1.25) == pytest.approx(0.75e-3)
    # held flat beyond the outer levels
    assert buffer.offset_at(0.3) == pytest.approx(-1e-3)
    assert buffer.step_at(2.7) == pytest.approx(1.5e-3)


# the model_agreement row's limit
AGREEMENT_LIMIT = 2e-3


def transistors(loop_gain=1e3, taps=None, offset_p=-2.3e-3):
    """Stand-in transistor outputs of both tables: a known channel at its own trims."""
    true = channel(offset=1.2e-3, gain=loop_gain, taps=taps, offset_p=offset_p)
    trims = true.trims()
    return true.line_volts(trims), true.line_volts(trims, crossed=True)


def test_agreement_of_the_right_model():
    model = channel(offset=1.2e-3, gain=1e3, offset_p=-2.3e-3)
    found = nestap.agreement(model, *transistors())
    assert found["worst"] < 1e-12
    assert (found["model_trim"], found["model_trim_p"]) == model.trims()


def test_channel_gives_each_code_the_trim_of_its_pair():
    ch = channel(offset=1.2e-3, gain=1e9, offset_p=-2.3e-3)
    straight, crossed = ch.line_volts((15, 18)), ch.line_volts((15, 18), crossed=True)
    codes = np.arange(64)
    # trim 15 leaves 1.2 - 0.5 mV, trim 18 leaves -2.3 + 2.5 mV
    assert straight[codes > 9] - gamma.target(codes[codes > 9]) == pytest.approx(0.7e-3, abs=1e-8)
    assert straight[codes <= 9] - gamma.target(codes[codes <= 9]) == pytest.approx(0.2e-3, abs=1e-8)
    assert crossed[codes >= 20] - gamma.mirrored(codes[codes >= 20]) == pytest.approx(0.2e-3, abs=1e-8)
    assert crossed[codes < 20] - gamma.mirrored(codes[codes < 20]) == pytest.approx(0.7e-3, abs=1e-8)


@pytest.mark.parametrize("model_trims,transistor_trims,difference", [
    ((15, 18), (15, 18), 0), ((15, 18), (16, 18), -1), ((15, 18), (15, 16), 2), ((17, 18), (15, 19), 2),
    ((15, 19), (17, 18), -2)])
def test_trim_difference_of_the_pair_farther_apart(model_trims, transistor_trims, difference):
    assert nestap.trim_difference(model_trims, transistor_trims) == difference


def test_agreement_fails_a_crossed_table_moved():
    straight, crossed = transistors()
    moved = crossed.copy()
    moved[40] += 3e-3
    found = nestap.agreement(channel(offset=1.2e-3, gain=1e3, offset_p=-2.3e-3), straight, moved)
    assert found["worst"] == pytest.approx(3e-3, abs=1e-9)
    assert found["code"] == 40 and found["crossed"]


def test_agreement_fails_a_loop_gain_ten_times_low():
    # 1/A_0 of 1e2 against 1e3 moves code 63 by 24 mV and code 0 by 2.7 mV; the model's own trim
    # takes out only the code-48 share
    found = nestap.agreement(channel(offset=1.2e-3, gain=1e2, offset_p=-2.3e-3), *transistors(1e3))
    assert found["worst"] > 3 * AGREEMENT_LIMIT
    assert found["code"] in (0, 63)


@pytest.mark.parametrize("shift", [5e-3, -5e-3])
def test_agreement_fails_one_tap_moved(shift):
    taps = gamma.target(np.arange(64)).copy()
    moved = taps.copy()
    moved[20] += shift
    found = nestap.agreement(channel(offset=1.2e-3, gain=1e3, taps=moved, offset_p=-2.3e-3), *transistors(taps=taps))
    assert found["worst"] > AGREEMENT_LIMIT
    assert found["code"] == 20
    assert found["difference"][20] == pytest.approx(shift * (1 - 1e-3), abs=1e-9)


def test_agreement_shows_a_different_trim_as_one_step():
    # a model offset 0.2 mV off, across the threshold at 1 mV, trims one code away
    true = channel(offset=0.9e-3, gain=1e9)
    model = channel(offset=1.1e-3, gain=1e9)
    assert model.trim() == true.trim() - 1
    found = nestap.agreement(model, true.line_volts(true.trims()), true.line_volts(true.trims(), crossed=True))
    assert found["worst"] == pytest.approx(0.8e-3, abs=1e-6)


@pytest.mark.parametrize("transistor", [np.zeros(63), np.full(64, np.nan), None])
def test_agreement_refuses_short_or_missing_outputs(transistor):
    with pytest.raises((ValueError, TypeError)):
        nestap.agreement(channel(), transistor, gamma.mirrored(np.arange(64)))
    with pytest.raises((ValueError, TypeError)):
        nestap.agreement(channel(), gamma.target(np.arange(64)), transistor)


def test_decision_sigma():
    assert nestap.decision_sigma(1e-3, 10e-3, 5.0, 20.0) == pytest.approx(math.sqrt(5) * 1e-3 / 20)
    with pytest.raises(ValueError):
        nestap.decision_sigma(1e-3, 1e-3, 0.5, 20.0)


def test_string_taps_of_equal_steps():
    taps = nestap.string_taps(np.full(63, 1000.0))
    current = 2.4 / 63100
    assert taps[0] == pytest.approx(0.3 + 50 * current)
    assert taps[-1] == pytest.approx(2.7 - 50 * current)
    assert np.allclose(np.diff(taps), 1000 * current)
    assert np.allclose(nestap.steps_from_taps(taps, current), 1000.0)
    with pytest.raises(ValueError):
        nestap.steps_from_taps(taps[::-1], current)


def test_mismatch_sigmas():
    assert nestap.mos_sigma(0.007, 54.0) == pytest.approx(0.007 / math.sqrt(54))
    assert nestap.rppd_sigma(1.0, 1.0, 1.5, 0.01, 0.01) == pytest.approx(math.sqrt(0.015 ** 2 + 2e-4))
    assert nestap.rppd_sigma(4.0, 100.0, 1.5, 0.0, 0.0) == pytest.approx(0.015 / 20)
    with pytest.raises(ValueError):
        nestap.mos_sigma(0.007, 0.0)


def test_group_sigma_adds_in_quadrature():
    ones = np.ones(64)
    groups = [nestap.Group("a", 3e-3, 0.0, ones, ones, ones, ones),
              nestap.Group("b", 1e-3, 0.01, 2 * ones, 0.2 * ones, 3 * ones, 0.0 * ones)]
    assert nestap.group_sigma(groups) == pytest.approx(math.sqrt(9e-6 + 4e-6 + 4e-6))
    assert nestap.group_sigma(groups, crossed=True) == pytest.approx(math.sqrt(9e-6 + 9e-6))


def test_largest_in_either_order():
    assert nestap.largest([1.0, -3.0]) == (1, 3.0)
    assert nestap.largest([-3.0, 1.0]) == (0, 3.0)
    with pytest.raises(ValueError):
        nestap.largest([])
    with pytest.raises(ValueError):
        nestap.largest([1.0, np.nan])


def spread(groups=(), comparator=0.0, trial=0.0, unit=0.0, comparator_p=0.0, trial_p=0.0):
    return nestap.Spread(list(groups), 0.0, 40e-6, comparator, trial, unit, comparator_p, trial_p)


def test_yield_of_a_perfect_channel_and_one_beyond_the_range():
    rows = nestap.yield_run(channel(), spread(), samples=5)
    assert nestap.yield_percent(rows) == 100.0
    assert rows[0]["trim_code"] == 16 and rows[0]["offset"] == pytest.approx(0.5e-3, abs=1e-8)
    rows = nestap.yield_run(channel(offset=-30e-3), spread(), samples=5)
    assert nestap.yield_percent(rows) == 0.0
    assert rows[0]["trim_code"] == 31 and rows[0]["offset"] == pytest.approx(-14.5e-3)


@pytest.mark.parametrize("offset,offset_p", [(1e-3, -30e-3), (-30e-3, 1e-3)])
def test_yield_needs_both_pairs_trimmed(offset, offset_p):
    rows = nestap.yield_run(channel(offset=offset, offset_p=offset_p), spread(), samples=2)
    assert nestap.yield_percent(rows) == 0.0
    assert max(abs(rows[0]["offset"]), abs(rows[0]["offset_p"])) == pytest.approx(14.5e-3)
    assert rows[0]["dc_residue"] > 7e-3


@pytest.mark.parametrize("sign", [1, -1])
def test_yield_worst_code_error_either_sign(sign):
    taps = gamma.target(np.arange(64)).copy()
    lsb = gamma.local_lsb(np.arange(64))
    taps[10] += sign * 0.3 * lsb[10]
    taps[40] -= sign * 0.4 * lsb[40]
    # a zero offset trims to 16, leaving half a step, so the step is kept tiny
    rows = nestap.yield_run(channel(step=1e-9, taps=taps), spread(), samples=2)
    assert rows[0]["worst_error_lsb"] == pytest.approx(0.4, abs=1e-6)
    assert rows[0]["worst_mirrored_error_lsb"] == pytest.approx(0.0, abs=1e-6)


@pytest.mark.parametrize("sign", [1, -1])
def test_yield_worst_mirrored_error_either_sign(sign):
    crossed = gamma.mirrored(np.arange(64)).copy()
    lsb = gamma.local_lsb(np.arange(64))
    crossed[5] += sign * 0.6 * lsb[5]
    crossed[50] -= sign * 0.2 * lsb[50]
    rows = nestap.yield_run(channel(step=1e-9, crossed_taps=crossed), spread(), samples=2)
    assert rows[0]["worst_mirrored_error_lsb"] == pytest.approx(0.6, abs=1e-6)
    assert nestap.yield_percent(rows) == 0.0


def test_yield_limits_on_both_sides():
    good = {"offset": 2e-3, "offset_p": -2e-3, "worst_error_lsb": 0.5, "worst_mirrored_error_lsb": 0.5}
    assert nestap.passes(good)
    for key, value in (("offset", -2.01e-3), ("offset_p", 2.01e-3), ("worst_error_lsb", 0.51),
                       ("worst_mirrored_error_lsb", 0.51)):
        assert not nestap.passes({**good, key: value})
    with pytest.raises(ValueError):
        nestap.yield_percent([])


def pair(sigma=2e-3):
    return nestap.Group("pair", sigma, 0.0, np.ones(64), np.zeros(64), np.ones(64), np.zeros(64))


def test_yield_is_repeatable_and_spreads_with_sigma():
    first = nestap.yield_run(channel(), spread([pair()]), samples=400)
    again = nestap.yield_run(channel(), spread([pair()]), samples=400)
    assert first == again
    offsets = np.array([row["offset"] for row in first])
    assert np.std([row["offset_before"] for row in first]) == pytest.approx(2e-3, rel=0.15)
    assert np.max(np.abs(offsets)) <= 0.5e-3 + 1e-9


def test_yield_draws_noise_afresh_for_every_trial(monkeypatch):
    seen = []

    def spy(offset, step, error=0.0, weights=None, half=1.0):
        seen.append(np.array(np.broadcast_to(error, (5,))))
        return nestap.search(lambda code: nestap.trial_volts(offset, step, code, 0.0, weights, half))

    monkeypatch.setattr(nestap, "trim_search", spy)
    nestap.yield_run(channel(), spread(comparator=1e-3, trial=0.1e-3, comparator_p=3e-3, trial_p=0.4e-3),
                     samples=200)
    errors = np.array(seen)
    assert errors.shape == (400, 5)
    # a sample's n-pair search comes first; each comparator's offset is common to its search's trials,
    # the noise is not
    for search, comparator, trial in ((errors[0::2], 1e-3, 0.1e-3), (errors[1::2], 3e-3, 0.4e-3)):
        assert np.std(search.mean(axis=1)) == pytest.approx(comparator, rel=0.15)
        assert np.std(search - search.mean(axis=1, keepdims=True)) == pytest.approx(trial * math.sqrt(0.8), rel=0.15)


def test_trial_noise_spreads_the_trimmed_offset():
    quiet = nestap.yield_run(channel(), spread([pair()]), samples=400)
    noisy = nestap.yield_run(channel(), spread([pair()], trial=1e-3), samples=400)
    assert max(abs(row["offset"]) for row in quiet) <= 0.5e-3 + 1e-9
    assert max(abs(row["offset"]) for row in noisy) > 0.8e-3


def test_unit_mismatch_spreads_the_trimmed_offset():
    # a 20 % unit sigma leaves the binary weights with gaps that half a step cannot cover
    matched = nestap.yield_run(channel(), spread([pair(4e-3)]), samples=400)
    drawn = nestap.yield_run(channel(), spread([pair(4e-3)], unit=0.2), samples=400)
    assert max(abs(row["offset"]) for row in matched) <= 0.5e-3 + 1e-9
    assert max(abs(row["offset"]) for row in drawn) > 0.7e-3


def test_drawn_weights_spread_as_one_unit_over_root_n():
    units = nestap.drawn_weights(np.random.default_rng(1), 0.01, 20000)
    assert units.shape == (20000, 6)
    assert np.allclose(units.mean(axis=0), [1, 2, 4, 8, 16, 1], rtol=1e-3)
    relative = units.std(axis=0) / np.array([1, 2, 4, 8, 16, 1])
    assert relative == pytest.approx(0.01 / np.sqrt([1, 2, 4, 8, 16, 1]), rel=0.05)


def test_trim_units_with_nominal_and_drawn_weights():
    assert nestap.trim_units(16) == 0.5
    assert nestap.trim_units(0) == -15.5
    assert nestap.trim_units(31, nestap.WEIGHTS) == pytest.approx(15.5)
    assert nestap.trim_units(16, [1, 2, 4, 8, 17]) == pytest.approx(17 - 16)
    assert nestap.trim_units(15, [1, 2, 4, 8, 17]) == pytest.approx(15 - 16)
    # a half-step unit of 1.2 units moves the trial by 0.6 steps
    assert nestap.trial_volts(0.0, 1e-3, 16, half=1.2) == pytest.approx(-0.1e-3)


@pytest.mark.parametrize("errors, code", [([0, 0, 0, 0, -2e-3], 17), ([-2e-3, 0, 0, 0, 0], 16),
                                          ([1e-3, 0, 0, 0, 0], 15), (0.0, 16)])
def test_search_takes_one_error_a_trial_in_order(errors, code):
    assert nestap.trim_search(0.0, 1e-3, errors) == code


def test_current_sigma():
    assert nestap.current_sigma(1e-3, 0.002, 7.0) == pytest.approx(math.hypot(7e-3, 2e-3))
    assert nestap.current_sigma(1e-3, 0.0, 14.0) == pytest.approx(2 * nestap.current_sigma(1e-3, 0.0, 7.0))
    with pytest.raises(ValueError):
        nestap.current_sigma(1e-3, 0.002, 0.0)


def white(density, start=1.0, stop=1e9, points=20):
    frequency = np.logspace(np.log10(start), np.log10(stop), int(points * np.log10(stop / start)) + 1)
    return frequency, np.full(frequency.size, density)


def test_band_rms_of_white_and_flicker_noise():
    frequency, density = white(10e-9, 10.0, 1e8)
    assert nestap.band_rms(frequency, density) == pytest.approx(10e-9 * math.sqrt(1e8 - 10), rel=1e-3)
    assert nestap.band_rms(frequency, density, start=1e7) == pytest.approx(10e-9 * math.sqrt(9e7), rel=1e-3)
    # K / f integrates to K ln(f2 / f1)
    flicker = np.sqrt(1e-12 / frequency)
    assert nestap.band_rms(frequency, flicker) == pytest.approx(math.sqrt(1e-12 * math.log(1e7)), rel=1e-2)


@pytest.mark.parametrize("frequency, density, start", [
    ([10.0, 1.0, 100.0], [1e-9, 1e-9, 1e-9], None),
    ([10.0, 100.0], [1e-9, -1e-9], None),
    ([10.0, 100.0], [1e-9, np.nan], None),
    ([10.0, 100.0], [1e-9], None),
    ([10.0, 100.0], [1e-9, 1e-9], 1e3),
])
def test_band_rms_refuses_garbled_spectra(frequency, density, start):
    with pytest.raises(ValueError):
        nestap.band_rms(frequency, density, start)


def test_window_rms_has_the_noise_bandwidth_of_its_window():
    frequency, density = white(50e-9)
    # 1 / (2 t) is 100 kHz for 5 us
    assert nestap.window_rms(frequency, density, 5e-6, start=1.0) == pytest.approx(50e-9 * math.sqrt(1e5), rel=0.01)
    assert nestap.window_rms(frequency, density, 20e-6, start=1.0) == pytest.approx(50e-9 * math.sqrt(2.5e4), rel=0.01)
    # noise slower than a calibration is left to the trim: the lobe below 16.1 kHz is nearly flat
    slow = nestap.window_rms(frequency, density)
    assert slow == pytest.approx(50e-9 * math.sqrt(2.5e5 - 1 / 62e-6), rel=0.02)
    with pytest.raises(ValueError):
        nestap.window_rms(*white(50e-9, 1.0, 1e6))


def test_recalibration_change_either_way_round():
    # half of the larger step, 0.6 mV, leaves 1.4 mV for 15.5 steps of drift at 0.2 mV over 110 K
    expected = 1.4e-3 / (15.5 * 0.2e-3 / 110)
    assert nestap.recalibration_change(1.0e-3, 1.2e-3, 110) == pytest.approx(expected)
    assert nestap.recalibration_change(1.2e-3, 1.0e-3, 110) == pytest.approx(expected)
    assert nestap.recalibration_change(1.0e-3, 1.4e-3, 110) < expected / 2
    for steps in ((1e-3, 1e-3, 110), (1e-3, 1.2e-3, 0), (4.2e-3, 4e-3, 110), (-1e-3, 1e-3, 110)):
        with pytest.raises(ValueError):
            nestap.recalibration_change(*steps)


def test_recalibration_change_against_the_search():
    step_hot, slope = 1.2e-3, 0.2e-3 / 110
    change = nestap.recalibration_change(1.0e-3, step_hot, 110)
    for offset in (16 * step_hot - 1e-9, -16 * step_hot):
        trim = nestap.trim_search(offset, step_hot)
        assert trim in (0, 31)
        assert abs(nestap.residual(offset, step_hot - slope * change, trim)) == pytest.approx(2e-3, abs=1e-6)
        assert abs(nestap.residual(offset, step_hot - slope * 0.9 * change, trim)) < 2e-3


def test_drift_of_a_cold_trim_used_hot():
    trim, left = nestap.drift(10e-3, (0.0, 1e-3), (0.0, 2e-3))
    assert trim == 6
    assert left == pytest.approx(-9e-3)
    trim, left = nestap.drift(10e-3, (0.0, 2e-3), (0.0, 1e-3))
    assert trim == 11
    assert left == pytest.approx(10e-3 - 4.5e-3)


def bench():
    import importlib.util

    sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
    path = Path(__file__).resolve().parents[1] / "benches" / "model.py"
    spec = importlib.util.spec_from_file_location("model_bench", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_echoed_values():
    text = "Note: something\ntrial = -1.090300e-05\ntap_0 = 3.0e-01\n"
    assert bench().echoed(text, ["trial", "tap_0"]) == {"trial": -1.0903e-05, "tap_0": 0.3}


@pytest.mark.parametrize("text", ["x = 1\n", "trial = 1\ntrial = 2\n", "trial = 1.2.3\n", "trial = nan\n"])
def test_echoed_refuses_missing_twice_garbled_and_nan(text):
    module = bench()
    with pytest.raises(module.DataError):
        module.echoed(text, ["trial"])


@pytest.mark.parametrize("text, value", [("10u", 10e-6), ("0.68p", 0.68e-12), ("2", 2.0), ("1meg", 1e6),
                                         ("4.5e-6", 4.5e-6), ("158.095u", 158.095e-6), ("1k", 1e3)])
def test_spice_numbers(text, value):
    assert bench().spice_number(text) == pytest.approx(value)


def test_spice_number_refuses_garbage():
    module = bench()
    with pytest.raises(module.DataError):
        module.spice_number("w10u")


NETLIST = """* two cells
.subckt buffer VP VN AVDD VSS VBP VBPC VBNC VREF OUT SUMA SUMB
X0 tn VN SUMA VSS sg13_hv_nmos w=2.25u l=6u pre_layout=0
X1 SUMA VN tn VSS sg13_hv_nmos w=2.25u
+ l=6u
X2 VSS VSS VSS VSS sg13_hv_nmos w=2.25u l=6u
X3 SUMB VP tn VSS sg13_hv_nmos w=9u l=6u m=1
X4 nz x VSS rppd l=38u w=1u
.ends
.subckt other A B
X9 A B VSS rppd w=1u l=2u
.ends
"""


def test_groups_from_an_extracted_netlist():
    module = bench()
    cells = module.subcircuits(NETLIST)
    assert set(cells) == {"buffer", "other"}
    table = {key: module.BUFFER_GROUPS[key] for key in ("n_pair_a", "n_pair_b")}
    devices, area = module.classify(cells["buffer"], table)
    assert [name for name, _, _ in devices["n_pair_a"]] == ["X0", "X1"]
    assert area["n_pair_a"] == pytest.approx(27.0)
    assert area["n_pair_b"] == pytest.approx(54.0)
    resistors = [item for item in module.instances(cells["buffer"]) if item[1] == "rppd"]
    assert resistors[0][2] == ["NZ", "X", "VSS"]
    assert module.probe("xbuf", "X0", "sg13_hv_nmos", "gm") == "@n.xbuf.x0.nsg13_hv_nmos[gm]"


def test_a_missing_group_fails():
    module = bench()
    cells = module.subcircuits(NETLIST)
    with pytest.raises(module.DataError):
        module.classify(cells["buffer"], module.BUFFER_GROUPS)


def test_kit_coefficients(tmp_path):
    module = bench()
    mos = "".join(f".param  sg13g2_hv_{kind}_{item}_mm  = {value}\n"
                  for kind, item, value in [("nmos", "delvto", 0.007), ("nmos", "factuo", 0.005),
                                            ("pmos", "delvto", 0.0045), ("pmos", "factuo", 0.004)])
    (tmp_path / "sg13g2_moshv_mismatch.lib").write_text(mos)
    rppd = ".subckt rppd 1 2 bn\n.model res_rppd r3_cmc\n+smm_rsh=1.5 ; percent\n+smm_w=0.01\n+smm_l=0.02\n.ends rppd\n"
    (tmp_path / "resistors_mod_mismatch.lib").write_text(".subckt rhigh 1 2\n+smm_rsh=9\n.ends rhigh\n" + rppd)
    values = module.kit_coefficients(tmp_path)
    assert values["sg13g2_hv_pmos_delvto_mm"] == pytest.approx(0.0045)
    assert values["rppd_smm_rsh"] == pytest.approx(1.5)
    assert values["rppd_smm_l"] == pytest.approx(0.02)
    (tmp_path / "sg13g2_moshv_mismatch.lib").write_text(mos.replace("pmos_factuo", "pmos_other"))
    with pytest.raises(module.DataError):
        module.kit_coefficients(tmp_path)


def test_levels_cover_both_pairs_and_the_hand_over():
    levels = np.array(bench().LEVELS)
    assert np.sum(levels < 1.2) >= 2 and np.sum(levels > 1.5) >= 2
    assert np.any((levels > 1.2) & (levels < 1.5))
    assert levels[0] <= gamma.target(0) and levels[-1] >= gamma.target(63) - 0.01


TRIMDAC = """* extracted style: one device a unit, dummies tied off, drain and source in either order
.subckt trimdac TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIMB0 TRIMB1 TRIMB2 TRIMB3 TRIMB4 HALF HALFB VBP AVDD VSS SUMA SUMB
X0 AVDD VBP d0 AVDD sg13_hv_pmos w=0.5u l=33u
X1 d1 VBP AVDD AVDD sg13_hv_pmos w=0.5u l=33u m=2
X2 AVDD VBP d2 AVDD sg13_hv_pmos w=0.5u l=33u m=4
X3 AVDD VBP d3 AVDD sg13_hv_pmos w=0.5u l=33u m=8
X4 AVDD VBP d4 AVDD sg13_hv_pmos w=0.5u l=33u m=8
X5 d4 VBP AVDD AVDD sg13_hv_pmos w=0.5u l=33u m=8
X6 AVDD VBP dh AVDD sg13_hv_pmos w=0.5u l=33u
X7 AVDD AVDD AVDD AVDD sg13_hv_pmos w=0.5u l=33u
.ends
"""

COEFFICIENTS = {"sg13g2_hv_pmos_delvto_mm": 0.0045, "sg13g2_hv_pmos_factuo_mm": 0.004}


def unit_columns(units, gm_over_id):
    columns = {}
    for members in units.values():
        for device, _, _ in members:
            columns[f"gm_trim_{device.lower()}"] = np.full(2, 1e-6 * gm_over_id)
            columns[f"ids_trim_{device.lower()}"] = np.full(2, 1e-6)
    return columns


def test_trim_unit_sigma_from_the_netlist():
    module = bench()
    units, area = module.classify(module.subcircuits(TRIMDAC)["trimdac"], module.TRIM_GROUPS)
    assert [name for name, _, _ in units["unit_4"]] == ["X4", "X5"]
    sigma, gm_over_id = module.unit_sigma(unit_columns(units, 7.0), units, area, COEFFICIENTS, [1.0, 2.0], 1.5)
    assert gm_over_id == pytest.approx(7.0)
    assert sigma == pytest.approx(math.hypot(7.0 * 0.0045, 0.004) / math.sqrt(16.5))


@pytest.mark.parametrize("old, new", [("X5 d4 VBP AVDD AVDD sg13_hv_pmos w=0.5u l=33u m=8", ""),
                                      ("dh AVDD sg13_hv_pmos w=0.5u l=33u", "dh AVDD sg13_hv_pmos w=1u l=33u")])
def test_trim_units_of_the_wrong_count_or_size_fail(old, new):
    module = bench()
    units, area = module.classify(module.subcircuits(TRIMDAC.replace(old, new))["trimdac"], module.TRIM_GROUPS)
    with pytest.raises(module.DataError):
        module.unit_sigma(unit_columns(units, 7.0), units, area, COEFFICIENTS, [1.0, 2.0], 1.5)


def test_trim_unit_sigma_needs_every_probe():
    module = bench()
    units, area = module.classify(module.subcircuits(TRIMDAC)["trimdac"], module.TRIM_GROUPS)
    columns = unit_columns(units, 7.0)
    del columns["ids_trim_x6"]
    with pytest.raises(module.DataError):
        module.unit_sigma(columns, units, area, COEFFICIENTS, [1.0, 2.0], 1.5)


def spectrum(names, values, start=10.0, stop=1e9):
    frequency = np.logspace(np.log10(start), np.log10(stop), 20 * int(np.log10(stop / start)) + 1)
    columns = {"frequency": frequency}
    for name, value in zip(names, values):
        columns[name] = np.broadcast_to(value, frequency.shape).astype(float)
    return columns


def test_noise_figures_of_white_spectra():
    module = bench()
    buffer = spectrum(["inoise_spectrum"], [60e-9])
    output = spectrum(["onoise_spectrum"], [10e-9], 10.0, 1e8)
    # a preamp of gain 10 with 1 uV/rtHz at its output over 10 MHz
    preamp = spectrum(["onoise_spectrum", "inoise_spectrum"], [1e-6, 1e-7], 10.0, 1e7)
    found = module.noise_figures(buffer, output, preamp, 40.0)
    assert found["preamp_gain"] == pytest.approx(10.0)
    assert found["buffer_density"] == pytest.approx(60e-9)
    assert found["buffer"] == pytest.approx(nestap.window_rms(buffer["frequency"], buffer["inoise_spectrum"]))
    assert found["buffer"] == pytest.approx(60e-9 * math.sqrt(2.5e5 - 1 / 62e-6), rel=0.02)
    assert found["comparator"] == pytest.approx(1e-7 * math.sqrt(1e7), rel=1e-3)
    assert found["output"] == pytest.approx(10e-9 * math.sqrt(1e8), rel=1e-3)
    assert found["trial"] == pytest.approx(math.hypot(found["buffer"], found["comparator"] / 40.0))


@pytest.mark.parametrize("broken", ["buffer", "preamp", "zero"])
def test_noise_figures_refuse_missing_columns(broken):
    module = bench()
    buffer = spectrum(["inoise_spectrum"], [60e-9])
    output = spectrum(["onoise_spectrum"], [10e-9])
    preamp = spectrum(["onoise_spectrum", "inoise_spectrum"], [1e-6, 1e-7])
    if broken == "buffer":
        buffer = spectrum(["onoise_spectrum"], [60e-9])
    elif broken == "preamp":
        del preamp["inoise_spectrum"]
    else:
        preamp["inoise_spectrum"] = np.zeros_like(preamp["frequency"])
    with pytest.raises(module.DataError):
        module.noise_figures(buffer, output, preamp, 40.0)


def test_rppd_noise_ratio():
    module = bench()
    ohm, celsius = 193e3, -30.0
    density = nestap.thermal_density(ohm, celsius)
    assert density == pytest.approx(math.sqrt(4 * 1.380649e-23 * 243.15 * ohm))
    columns = {"onoise_spectrum": np.array([density, density]), "inoise_spectrum": np.array([density / ohm] * 2)}
    assert module.rppd_noise_ratio(columns, celsius) == pytest.approx(1.0)
    # the same resistance with half its thermal noise density
    quiet = {"onoise_spectrum": np.array([density / 2] * 2), "inoise_spectrum": np.array([density / 2 / ohm] * 2)}
    assert module.rppd_noise_ratio(quiet, celsius) == pytest.approx(0.5)
    with pytest.raises(module.DataError):
        module.rppd_noise_ratio({"onoise_spectrum": np.zeros(2), "inoise_spectrum": np.zeros(2)}, celsius)
    with pytest.raises(module.DataError):
        module.rppd_noise_ratio({"onoise_spectrum": np.ones(2)}, celsius)


@pytest.mark.parametrize("text, value", [("Doing analysis at TEMP = -30.000000 and TNOM = 27.000000\n", -30.0),
                                         ("Doing analysis at TEMP = 80.0 and\nDoing analysis at TEMP = 80.0 and\n", 80.0)])
def test_analysis_temperature(text, value):
    assert bench().analysis_temperature(text) == value


@pytest.mark.parametrize("text", ["", "Doing analysis at TEMP = 27.0 x\nDoing analysis at TEMP = 80.0 x\n",
                                  "Doing analysis at TEMP = warm x\n"])
def test_analysis_temperature_refuses_none_two_or_garbled(text):
    module = bench()
    with pytest.raises((module.DataError, ValueError)):
        module.analysis_temperature(text)


def test_block_weights_follow_the_levels_to_the_taps():
    module = bench()
    devices = {group: [(f"X{index}", module.BUFFER_GROUPS[group][0], {})]
               for index, group in enumerate(module.BUFFER_GROUPS)}
    area = {group: 54.0 for group in devices}
    columns = {}
    for index, group in enumerate(devices):
        # the n-pair's g_m rises from 0 to 2 uS over the levels, the p-pair's falls from 2 to 0
        gm = {"n": [0.0, 2e-6], "p": [2e-6, 0.0]}.get(group[0], [1e-6, 1e-6])
        columns[f"gm_buf_x{index}"] = np.array(gm)
        columns[f"ids_buf_x{index}"] = np.array([1e-7, 1e-7])
    coefficients = {"sg13g2_hv_nmos_delvto_mm": 0.007, "sg13g2_hv_nmos_factuo_mm": 0.005, **COEFFICIENTS}
    taps = np.linspace(0.5, 2.5, 64)
    groups = module.weights(columns, devices, area, coefficients, [1.0, 2.0], taps, 3.0 - taps)
    by_name = {group.name: group for group in groups}
    assert by_name["n_pair_a"].crossed_gm_weight[0] == pytest.approx(1.0)
    assert by_name["p_pair_b"].crossed_gm_weight[-1] == pytest.approx(1.0)
    assert by_name["n_pair_a"].gm_weight[0] == pytest.approx(0.0)
    assert by_name["n_pair_a"].gm_weight[-1] == pytest.approx(1.0)
    assert by_name["p_pair_b"].gm_weight[0] == pytest.approx(1.0)
    assert by_name["mirror_a"].id_weight[10] == pytest.approx(0.1 / 2)
    assert by_name["n_pair_a"].vt_sigma == pytest.approx(0.007 / math.sqrt(54))
    del columns["gm_buf_x0"]
    with pytest.raises(module.DataError):
        module.weights(columns, devices, area, coefficients, [1.0, 2.0], taps, 3.0 - taps)


DRAWN_PREAMP = """.subckt preamp INP INN OUTP OUTN EN ENB IB AVDD VSS
X0 VSS VSS VSS rppd l=47.5u w=0.5u
X1 n2 n1 VSS rppd l=40u w=0.5u
X2 AVDD n1 VSS rppd l=20u w=0.5u
X3 n2 OUTN VSS rppd l=40u w=0.5u
X4 m1 AVDD VSS rppd l=100u w=0.5u
X5 OUTP m1 VSS rppd l=100u w=0.5u
X6 OUTN INP TAIL VSS sg13_hv_nmos w=5u l=2u
X7 OUTP INN TAIL VSS sg13_hv_nmos w=5u l=2u
.ends
"""


def test_preamp_loads_follow_each_chain_from_avdd():
    module = bench()
    loads = module.preamp_loads(module.subcircuits(DRAWN_PREAMP))
    assert [[params["l"] for params in chain] for chain in loads] == [["20u", "40u", "40u"], ["100u", "100u"]]


def test_preamp_load_with_a_branch_fails():
    module = bench()
    branched = DRAWN_PREAMP.replace("X6 OUTN INP TAIL", "X6 n2 INP TAIL")
    with pytest.raises(module.DataError):
        module.preamp_loads(module.subcircuits(branched))
    with pytest.raises(module.DataError):
        module.preamp_loads(module.subcircuits(DRAWN_PREAMP.replace("X5 OUTP m1", "X5 OUTQ m1")))


def test_chain_sigma_of_equal_segments_and_of_one():
    module = bench()
    coefficients = {"rppd_smm_rsh": 1.5, "rppd_smm_w": 0.01, "rppd_smm_l": 0.02}
    one = {"w": "0.5u", "l": "50u"}
    single = module.rppd_relative(coefficients, one)
    assert module.chain_relative(coefficients, [one]) == pytest.approx(single)
    assert module.chain_relative(coefficients, [one] * 4) == pytest.approx(single / 2)
    short = {"w": "0.5u", "l": "10u"}
    mixed = module.chain_relative(coefficients, [one, short])
    expected = math.hypot(single * 50 / 60, module.rppd_relative(coefficients, short) * 10 / 60)
    assert mixed == pytest.approx(expected)


def string_devices():
    return [("XR1_0", "rppd", ["S1_1", "T1", "VSS"], {"w": "4.5u", "l": "10u"}),
            ("XR0", "rppd", ["T1", "T0", "VSS"], {"w": "4.5u", "l": "30u"}),
            ("XDUMMY", "rppd", ["VSS", "VSS", "VSS"], {"w": "4.5u", "l": "10u"}),
            ("XR2", "rppd", ["T3", "T2", "VSS"], {"w": "4.5u", "l": "5u"}),
            ("XR1_1", "rppd", ["T2", "S1_1", "VSS"], {"w": "4.5u", "l": "10u"})]


def test_string_steps_walk_segments_in_order():
    steps = bench().string_steps(string_devices(), 3)
    assert [[params["l"] for params in step] for step in steps] == [["30u"], ["10u", "10u"], ["5u"]]


@pytest.mark.parametrize("change", ["missing", "branch", "order"])
def test_string_steps_refuse_a_broken_string(change):
    module = bench()
    devices = string_devices()
    if change == "missing":
        devices = [device for device in devices if device[0] != "XR1_1"]
    elif change == "branch":
        devices.append(("XR9", "rppd", ["S1_1", "T0", "VSS"], {"w": "4.5u", "l": "1u"}))
    else:
        devices = [device if device[0] != "XR2" else ("XR2", "rppd", ["T3", "T1", "VSS"], device[3])
                   for device in devices]
    with pytest.raises(module.DataError):
        module.string_steps(devices, 3)


def test_step_sigma_of_equal_and_unequal_segments(monkeypatch):
    module = bench()
    monkeypatch.setattr(module, "rppd_relative", lambda coefficients, params: 0.01 if params["l"] == "10u" else 0.02)
    assert module.step_relative({}, [{"l": "10u"}, {"l": "10u"}]) == pytest.approx(0.01 / 2 ** 0.5)
    assert module.step_relative({}, [{"l": "10u"}]) == pytest.approx(0.01)
    # 10u at 1% and 30u at 2%: sqrt(0.1^2 + 0.6^2) / 40
    assert module.step_relative({}, [{"l": "10u"}, {"l": "30u"}]) == pytest.approx((0.1 ** 2 + 0.6 ** 2) ** 0.5 / 40)
