import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
sys.path.insert(0, str(Path(__file__).resolve().parent / "cases"))

import signals  # noqa: E402
from measure import figures, gamma  # noqa: E402
from measure.__main__ import main  # noqa: E402
from measure.wave import DataError, read  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def roundtrip(tmp_path, columns, name="record.dat"):
    return read(signals.write(tmp_path / name, columns))


def test_gamma_ends_and_steps():
    assert gamma.target(0) == pytest.approx(0.3)
    assert gamma.target(63) == pytest.approx(2.7)
    assert gamma.local_lsb(63) == pytest.approx(17.4e-3, abs=0.1e-3)
    assert gamma.local_lsb(0) == pytest.approx(365e-3, abs=1e-3)
    # a middle code takes the smaller neighbouring step, which is the one above
    assert gamma.local_lsb(30) == pytest.approx(gamma.target(31) - gamma.target(30))
    with pytest.raises(ValueError):
        gamma.local_lsb(64)


@pytest.mark.parametrize("errors", [[(0, -0.1), (63, 0.3), (20, 0.05, True)], [(63, 0.3), (0, -0.1), (20, 0.05, True)]])
def test_function_worst_either_order(tmp_path, errors):
    result = figures.function(roundtrip(tmp_path, signals.function_record(errors)))
    assert result["worst_error_lsb"] == pytest.approx(0.3, rel=1e-3)
    assert result["code_0_error_lsb"] == pytest.approx(-0.1, rel=1e-3)


def test_function_sign_of_error(tmp_path):
    result = figures.function(roundtrip(tmp_path, signals.function_record([(62, -0.4), (1, 0.2, True)])))
    assert result["code_62_error_lsb"] == pytest.approx(-0.4, rel=1e-3)
    assert result["code_1_mirrored_error_lsb"] == pytest.approx(0.2, rel=1e-3)
    assert result["worst_error_lsb"] == pytest.approx(0.4, rel=1e-3)


@pytest.mark.parametrize("straight,mirrored", [(0.1, 0.35), (0.35, 0.1)])
def test_function_judges_each_polarity_by_its_table(tmp_path, straight, mirrored):
    record = signals.function_record([(20, straight), (20, -mirrored, True), (63, 0.0, True)])
    result = figures.function(roundtrip(tmp_path, record))
    assert result["worst_straight_error_lsb"] == pytest.approx(straight, rel=1e-3)
    assert result["worst_mirrored_error_lsb"] == pytest.approx(mirrored, rel=1e-3)
    assert result["code_20_mirrored_error_lsb"] == pytest.approx(-mirrored, rel=1e-3)
    assert result["worst_error_lsb"] == pytest.approx(max(straight, mirrored), rel=1e-3)


def test_function_mirrored_line_against_the_straight_table_fails(tmp_path):
    # a crossed line whose output follows the straight table is far off the mirrored one
    record = signals.function_record([(0, 0.0), (63, 0.0, True)])
    record["out"] = np.where(record["cross"] > 1, gamma.target(63), record["out"])
    result = figures.function(roundtrip(tmp_path, record))
    assert result["worst_mirrored_error_lsb"] > 100


def test_function_needs_both_polarities(tmp_path):
    with pytest.raises(DataError):
        figures.function(roundtrip(tmp_path, signals.function_record([(0, 0.1), (63, 0.1)])))


def test_function_needs_calibration_done(tmp_path):
    columns = signals.function_record([(0, 0.1), (0, 0.1, True)])
    columns["cal_done"][:] = 0
    with pytest.raises(DataError):
        figures.function(roundtrip(tmp_path, columns))


@pytest.mark.parametrize("offset,offset_p", [(6.3e-3, -2.1e-3), (-4.2e-3, 3.7e-3)])
def test_calibration_known_search(tmp_path, offset, offset_p):
    columns, code, code_p = signals.calibration_record(offset, 1e-3, offset_p, 0.8e-3)
    result = figures.calibration(roundtrip(tmp_path, columns))
    assert result["clocks"] == 62
    assert result["trim_step_mv"] == pytest.approx(1.0, rel=1e-3)
    assert result["trim_p_step_mv"] == pytest.approx(0.8, rel=1e-3)
    assert result["offset_before_signed_mv"] == pytest.approx(offset * 1e3 - 0.5, abs=1e-3)
    assert result["offset_p_before_signed_mv"] == pytest.approx(offset_p * 1e3 - 0.4, abs=1e-3)
    final = (offset + (code - 16) * 1e-3) * 1e3
    final_p = (offset_p + (code_p - 16) * 0.8e-3) * 1e3
    assert result["offset_signed_mv"] == pytest.approx(final, abs=1e-3)
    assert result["offset_p_signed_mv"] == pytest.approx(final_p, abs=1e-3)
    assert result["offset_mv"] <= 0.5 + 1e-6
    assert result["offset_p_mv"] <= 0.4 + 1e-6
    assert result["trim_code"] == code
    assert result["trim_p_code"] == code_p
    assert result["dc_residue_signed_mv"] == pytest.approx((final + final_p) / 2, abs=1e-3)


def test_calibration_residue_of_equal_offsets_is_that_offset(tmp_path):
    # offsets beyond the trim range stay at the rail code and do not cancel across polarities
    columns, code, code_p = signals.calibration_record(30e-3, 1e-3, 30e-3, 1e-3)
    result = figures.calibration(roundtrip(tmp_path, columns))
    assert code == code_p == 0
    assert result["dc_residue_mv"] == pytest.approx(30 - 16, abs=1e-3)


def test_calibration_step_sign(tmp_path):
    columns, _, _ = signals.calibration_record(3e-3, -0.7e-3)
    result = figures.calibration(roundtrip(tmp_path, columns))
    assert result["trim_step_mv"] == pytest.approx(-0.7, rel=1e-3)


def test_calibration_without_polarity_flip_fails(tmp_path):
    columns, _, _ = signals.calibration_record(3e-3, 1e-3)
    columns["pol"][:] = 0
    with pytest.raises(DataError):
        figures.calibration(roundtrip(tmp_path, columns))


def test_calibration_references_that_ignore_pol_fail(tmp_path):
    columns, _, _ = signals.calibration_record(3e-3, 1e-3)
    columns["cross"][columns["time"] >= 80e-6] = 0
    with pytest.raises(DataError):
        figures.calibration(roundtrip(tmp_path, columns))


def test_settling_known_time(tmp_path):
    result = figures.settling(roundtrip(tmp_path, signals.step_record(1.2e6, 0.1e-6)))
    expected = signals.step_settle(1.2e6, 0.1e-6) * 1e6
    assert result["settle_rise_us"] == pytest.approx(expected, abs=0.01)
    assert result["settle_us"] == pytest.approx(expected, abs=0.01)
    assert result["settle_pol_us"] == pytest.approx(expected, abs=0.01)
    assert result["slew_rise_v_per_us"] == pytest.approx(1.2, rel=0.01)
    assert result["slew_fall_v_per_us"] == pytest.approx(1.2, rel=0.01)
    assert result["slew_pol_rise_v_per_us"] == pytest.approx(1.2, rel=0.01)


@pytest.mark.parametrize("slow_first", [True, False])
def test_settling_picks_slower_edge(tmp_path, slow_first):
    slow = signals.step_record(0.6e6, 0.1e-6)
    fast = signals.step_record(1.2e6, 0.1e-6)
    mixed = dict(fast)
    late = fast["time"] >= 25e-6
    first, second = (slow, fast) if slow_first else (fast, slow)
    mixed["out"] = np.where(late, second["out"], first["out"])
    result = figures.settling(roundtrip(tmp_path, mixed))
    assert result["settle_us"] == pytest.approx(signals.step_settle(0.6e6, 0.1e-6) * 1e6, abs=0.01)
    if slow_first:
        assert result["slew_rise_v_per_us"] == pytest.approx(0.6, rel=0.01)
        assert result["slew_fall_v_per_us"] == pytest.approx(1.2, rel=0.01)
    else:
        assert result["slew_rise_v_per_us"] == pytest.approx(1.2, rel=0.01)
        assert result["slew_fall_v_per_us"] == pytest.approx(0.6, rel=0.01)


@pytest.mark.parametrize("slow_flip_first", [True, False])
def test_settling_keeps_flips_apart_from_code_steps(tmp_path, slow_flip_first):
    slow = signals.step_record(0.6e6, 0.1e-6)
    fast = signals.step_record(1.2e6, 0.1e-6)
    mixed = dict(fast)
    time = fast["time"]
    slow_span = (time >= 45e-6) & (time < 65e-6) if slow_flip_first else time >= 65e-6
    mixed["out"] = np.where(slow_span, slow["out"], fast["out"])
    result = figures.settling(roundtrip(tmp_path, mixed))
    assert result["settle_us"] == pytest.approx(signals.step_settle(1.2e6, 0.1e-6) * 1e6, abs=0.01)
    assert result["settle_pol_us"] == pytest.approx(signals.step_settle(0.6e6, 0.1e-6) * 1e6, abs=0.01)
    slow_key, fast_key = ("slew_pol_rise_v_per_us", "slew_pol_fall_v_per_us")[::1 if slow_flip_first else -1]
    assert result[slow_key] == pytest.approx(0.6, rel=0.01)
    assert result[fast_key] == pytest.approx(1.2, rel=0.01)


@pytest.mark.parametrize("rise_bump,fall_bump", [(0.2, 0.05), (0.05, 0.2)])
def test_settling_overshoot_of_each_edge(tmp_path, rise_bump, fall_bump):
    columns = signals.step_record(1.2e6, 0.1e-6)
    time = columns["time"]
    for start, bump in ((5e-6, rise_bump), (25e-6, -fall_bump), (45e-6, fall_bump), (65e-6, -rise_bump)):
        columns["out"] = columns["out"] + bump * np.exp(-((time - start - 3e-6) / 0.2e-6) ** 2)
    result = figures.settling(roundtrip(tmp_path, columns))
    assert result["overshoot_rise_mv"] == pytest.approx(rise_bump * 1e3, rel=0.01)
    assert result["overshoot_fall_mv"] == pytest.approx(fall_bump * 1e3, rel=0.01)
    assert result["overshoot_pol_rise_mv"] == pytest.approx(fall_bump * 1e3, rel=0.01)
    assert result["overshoot_pol_fall_mv"] == pytest.approx(rise_bump * 1e3, rel=0.01)


def test_settling_without_overshoot_reads_zero(tmp_path):
    result = figures.settling(roundtrip(tmp_path, signals.step_record(1.2e6, 0.1e-6)))
    assert result["overshoot_rise_mv"] == pytest.approx(0.0, abs=1e-6)
    assert result["overshoot_fall_mv"] == pytest.approx(0.0, abs=1e-6)


def test_settling_unsettled_window_fails(tmp_path):
    with pytest.raises(DataError):
        figures.settling(roundtrip(tmp_path, signals.step_record(0.1e6, 0.3e-6)))


def test_settling_without_polarity_flips_fails(tmp_path):
    columns = signals.step_record(1.2e6, 0.1e-6)
    columns["pol"][:] = 0
    columns["out"][columns["time"] >= 45e-6] = 0.3
    with pytest.raises(DataError):
        figures.settling(roundtrip(tmp_path, columns))


def test_loop_known_margin():
    frequency, loop = signals.loop_record(1e4, 100.0, 2e6)
    result = figures.loop_figures(frequency, loop)
    # gain-bandwidth 1 MHz, second pole at 2 MHz: unity gain at 0.910 MHz, 65.5 deg
    assert result["ugf_mhz"] == pytest.approx(0.910, rel=0.01)
    assert result["phase_margin_deg"] == pytest.approx(180 - 90 - math.degrees(math.atan(0.910 / 2)), abs=0.3)
    assert result["dc_gain_db"] == pytest.approx(80, abs=0.01)


def test_loop_inverted_sign_fails():
    frequency, loop = signals.loop_record(1e4, 100.0, 2e6)
    with pytest.raises(DataError):
        figures.loop_figures(frequency, -loop)


@pytest.mark.parametrize("worst_first", [True, False])
def test_stability_worst_point_either_order(tmp_path, worst_first):
    paths = []
    for index in range(13):
        vcm = 0.3 + 0.2 * index
        pole2 = 0.8e6 if index == (0 if worst_first else 12) else 4e6
        frequency, loop = signals.loop_record(1e4, 100.0, pole2)
        paths.append(signals.write_loop(tmp_path / f"stability_{vcm:.3f}.dat", frequency, loop))
    result = figures.stability(paths)
    assert result["worst_vcm_v"] == pytest.approx(0.3 if worst_first else 2.7)
    assert result["phase_margin_deg"] < 50


def test_stability_needs_thirteen_points(tmp_path):
    frequency, loop = signals.loop_record(1e4, 100.0, 4e6)
    paths = [signals.write_loop(tmp_path / f"stability_{v:.1f}.dat", frequency, loop) for v in (0.3, 1.5)]
    with pytest.raises(DataError):
        figures.stability(paths)


def test_power_sum_and_sign(tmp_path):
    time = np.linspace(0, 20e-6, 401)
    columns = {"time": time, "i_avdd": np.full(time.shape, -100e-6), "i_dvdd": np.full(time.shape, -2e-6),
               "i_vrefh": np.full(time.shape, -40e-6)}
    result = figures.power(roundtrip(tmp_path, columns), 5e-6)
    assert result["supply_ua"] == pytest.approx(142.0, rel=1e-6)
    assert result["vrefh_ua"] == pytest.approx(40.0, rel=1e-6)


def test_power_ignores_current_before_the_window(tmp_path):
    time = np.linspace(0, 20e-6, 401)
    avdd = np.where(time < 14e-6, -900e-6, -100e-6)
    columns = {"time": time, "i_avdd": avdd, "i_dvdd": np.full(time.shape, -2e-6),
               "i_vrefh": np.full(time.shape, -40e-6)}
    result = figures.power(roundtrip(tmp_path, columns), 5e-6)
    assert result["avdd_ua"] == pytest.approx(100.0, rel=1e-6)
    assert result["supply_ua"] == pytest.approx(142.0, rel=1e-6)


def test_startup_known_time(tmp_path):
    result = figures.startup(roundtrip(tmp_path, signals.startup_record(10e-6, 1e-6)), 10e-6)
    assert result["settled_us"] == pytest.approx(math.log(20), abs=0.02)
    assert result["final_ua"] == pytest.approx(10.0, rel=1e-3)


def test_startup_during_the_ramp_is_negative(tmp_path):
    columns = signals.startup_record(10e-6, 1e-6, start=2e-6)
    result = figures.startup(roundtrip(tmp_path, columns), 10e-6)
    assert result["settled_us"] == pytest.approx(2 + math.log(20) - 10, abs=0.02)


def test_startup_stuck_low_never_settles(tmp_path):
    columns = signals.startup_record(10e-6, 1e-6, final=1.2e-6)
    result = figures.startup(roundtrip(tmp_path, columns), 10e-6)
    assert result["settled_us"] == pytest.approx(40.0, abs=0.01)
    assert result["final_ua"] == pytest.approx(1.2, rel=1e-3)


def test_startup_within_tolerance_of_the_operating_point(tmp_path):
    columns = signals.startup_record(10e-6, 1e-6, final=9.2e-6)
    result = figures.startup(roundtrip(tmp_path, columns), 10e-6)
    assert result["settled_us"] == pytest.approx(math.log(20), abs=0.02)


def test_startup_dead_core_never_settles(tmp_path):
    columns = signals.startup_record(10e-6, 1e-6, final=20e-9)
    result = figures.startup(roundtrip(tmp_path, columns), 10e-6)
    assert result["settled_us"] == pytest.approx(40.0, abs=0.01)


def test_startup_without_operating_current_fails(tmp_path):
    with pytest.raises(DataError):
        figures.startup(roundtrip(tmp_path, signals.startup_record(10e-6, 1e-6)), 1e-9)


def test_startup_later_of_two(tmp_path, capsys):
    fast = signals.write(tmp_path / "fast.dat", signals.startup_record(10e-6, 0.5e-6, start=3e-6))
    slow = signals.write(tmp_path / "slow.dat", signals.startup_record(10e-6, 1.5e-6))
    operating = signals.write_operating_point(tmp_path / "op.dat", -10e-6)
    for order in ((fast, slow), (slow, fast)):
        assert main(["startup", "--operating-point", str(operating), str(order[0]), str(order[1])]) == 0
        printed = capsys.readouterr().out
        assert f"settled_us = {1.5 * math.log(20):.6g}"[:16] in printed
        assert "operating_ua = 10\n" in printed


@pytest.mark.parametrize("text", [None, "", "ibias\n", "ibias ten\n", "ibias 1e-5\nibias 1e-5\n", "iout 1e-5\n"])
def test_startup_operating_point_missing_or_garbled_fails(tmp_path, capsys, text):
    record = signals.write(tmp_path / "fast.dat", signals.startup_record(10e-6, 1e-6))
    operating = tmp_path / "op.dat"
    if text is not None:
        operating.write_text(text)
    assert main(["startup", "--operating-point", str(operating), str(record)]) == 1
    assert "op.dat" in capsys.readouterr().err


def test_garbled_record_fails():
    with pytest.raises(DataError):
        read(CASES / "garbled.dat")


def test_short_row_fails():
    with pytest.raises(DataError):
        read(CASES / "short_row.dat")


def test_missing_record_fails_on_the_command_line(tmp_path, capsys):
    assert main(["function", str(tmp_path / "absent.dat")]) == 1
    assert "absent.dat" in capsys.readouterr().err


def test_missing_column_fails(tmp_path):
    columns = signals.function_record([(0, 0.1)])
    del columns["code3"]
    with pytest.raises(DataError):
        figures.function(roundtrip(tmp_path, columns))


def test_stability_reads_ngspice_number_names(tmp_path):
    frequency, loop = signals.loop_record(1e4, 100.0, 2e6)
    paths = [signals.write_loop(tmp_path / f"stability_{0.3 + 0.2 * k:e}.dat", frequency, loop) for k in range(13)]
    assert figures.stability(paths)["worst_vcm_v"] == pytest.approx(0.3)


@pytest.mark.parametrize("real,stiff", [(0.49e-3, -0.001e-3), (-2.5e-3, 1.0e-3)])
def test_comparator_known_trip(tmp_path, real, stiff):
    path = signals.write(tmp_path / "comparator.dat", signals.comparator_record(real, stiff))
    result = figures.comparator(read(path, ordered=False))
    resolution = 0.04 / 2 ** 14 * 1e3
    assert result["trip_mv"] == pytest.approx(real * 1e3, abs=resolution)
    assert result["kickback_mv"] == pytest.approx((real - stiff) * 1e3, abs=2 * resolution)
    assert result["vp_dip_mv"] == pytest.approx(17.0)


@pytest.mark.parametrize("real,stiff", [(-3.2e-3, 0.6e-3), (2.1e-3, -0.4e-3)])
def test_comparator_p_known_trip(tmp_path, real, stiff):
    record = signals.comparator_record(0.8e-3, -0.2e-3, real_p=real, stiff_p=stiff)
    result = figures.comparator(read(signals.write(tmp_path / "comparator.dat", record), ordered=False))
    resolution = 0.04 / 2 ** 14 * 1e3
    assert result["trip_p_mv"] == pytest.approx(real * 1e3, abs=resolution)
    assert result["trip_p_stiff_mv"] == pytest.approx(stiff * 1e3, abs=resolution)
    assert result["kickback_p_mv"] == pytest.approx((real - stiff) * 1e3, abs=2 * resolution)
    assert result["vp_p_dip_mv"] == pytest.approx(9.0)
    assert result["trip_mv"] == pytest.approx(0.8, abs=resolution)


@pytest.mark.parametrize("name", ["decision_p_real", "diff_p_stiff", "dip_p"])
def test_comparator_p_column_missing_fails(tmp_path, name):
    record = signals.comparator_record(0.8e-3, -0.2e-3)
    del record[name]
    with pytest.raises(DataError):
        figures.comparator(read(signals.write(tmp_path / "comparator.dat", record), ordered=False))


def test_comparator_hysteresis_fails():
    with pytest.raises(DataError):
        figures.trip_point([0.0, 0.001, -0.001], [1, 0, 0])


def test_comparator_out_of_range_fails():
    with pytest.raises(DataError):
        figures.trip_point([0.0, 0.01, 0.015], [0, 0, 0])


def test_comparator_garbled_decision_fails():
    with pytest.raises(DataError):
        figures.trip_point([0.0, 0.01], [0, 0.5])


@pytest.mark.parametrize("rise,fall", [(0.5e-9, 2.4e-9), (2.4e-9, 0.5e-9)])
def test_cosim_delays_known(tmp_path, rise, fall):
    time, strobe, shifted, shifted_bar, latch_qb, cmp = signals.shifted_edges(rise, fall)
    assert figures.delay(time, strobe, 0.6, shifted, 1.65, True, True) == pytest.approx(rise, abs=0.2e-9)
    assert figures.delay(time, strobe, 0.6, shifted, 1.65, False, False) == pytest.approx(fall, abs=0.2e-9)
    assert figures.delay(time, strobe, 0.6, shifted_bar, 1.65, True, False) == pytest.approx(fall, abs=0.2e-9)
    assert figures.delay(time, latch_qb, 1.65, cmp, 0.6, False, True) == pytest.approx(rise, abs=0.2e-9)


@pytest.mark.parametrize("windows", [[(1, 5, 9), (0, 21, 9), (1, 42, 18)], [(1, 42, 18), (0, 21, 9), (0, 63, 9)]])
def test_cosim_trims_known(tmp_path, windows):
    result = figures.cosim(roundtrip(tmp_path, signals.cosim_record(windows)))
    assert (result["trim_code"], result["trim_p_code"]) == (9, 18)
    assert result["clocks"] == 7
    assert result["level_up_rise_ns"] == pytest.approx(2.0, abs=0.2)
    assert result["level_up_fall_ns"] == pytest.approx(3.0, abs=0.2)
    assert result["level_down_rise_ns"] == pytest.approx(2.0, abs=0.2)
    assert result["level_down_fall_ns"] == pytest.approx(3.0, abs=0.2)


@pytest.mark.parametrize("pol,code,p_pair", [(0, 9, True), (0, 10, False), (0, 63, False), (1, 19, False),
                                             (1, 20, True), (1, 0, False)])
def test_p_pair_target_edges(pol, code, p_pair):
    assert figures.p_pair_target(pol, code) == p_pair


def test_cosim_trim_by_polarity_alone_is_read_as_such(tmp_path):
    # pol high with code 5 lies on the n pair, so a trim picked by pol alone shows as a second n trim
    windows = [(0, 21, 9), (1, 5, 18), (1, 42, 18)]
    with pytest.raises(DataError):
        figures.cosim(roundtrip(tmp_path, signals.cosim_record(windows)))


def test_cosim_without_p_window_fails(tmp_path):
    with pytest.raises(DataError):
        figures.cosim(roundtrip(tmp_path, signals.cosim_record([(0, 21, 9), (1, 12, 9)])))


def test_cosim_without_pol_fails(tmp_path):
    columns = signals.cosim_record([(0, 21, 9), (1, 42, 18)])
    del columns["pol"]
    with pytest.raises(DataError):
        figures.cosim(roundtrip(tmp_path, columns))


@pytest.mark.parametrize("lead,lag,expected", [(0.3e-9, 0.9e-9, -0.3e-9), (0.9e-9, 0.3e-9, 0.3e-9)])
def test_delay_takes_the_nearest_target_edge(lead, lag, expected):
    time = np.arange(0, 2e-6, 0.01e-9)
    source = np.where(time >= 1e-6, 3.3, 0.0)
    # target rising edges lead ahead of the source crossing and lag behind it
    target = np.where((time >= 1e-6 - lead) & (time < 1e-6 - lead / 2) | (time >= 1e-6 + lag), 1.2, 0.0)
    assert figures.delay(time, source, 1.65, target, 0.6, True, True) == pytest.approx(expected, abs=0.02e-9)


def test_delay_without_target_edge_fails():
    time = np.linspace(0, 1e-6, 101)
    with pytest.raises(DataError):
        figures.delay(time, np.where(time > 0.5e-6, 1.2, 0.0), 0.6, np.zeros(101), 1.65, True, True)


SHIFTER_DELAYS = {"code": (3e-9, 6e-9), "fb": (2e-9, 5e-9), "strobe": (4e-9, 4e-9), "decision": (1e-9, 2e-9)}


def test_shifters_known(tmp_path):
    result = figures.shifters(roundtrip(tmp_path, signals.shifter_record(SHIFTER_DELAYS, down_delays=(1.5e-9, 0.4e-9))))
    assert result["code_rise_ns"] == pytest.approx(3.0, abs=0.1)
    assert result["code_fall_ns"] == pytest.approx(6.0, abs=0.1)
    assert result["strobe_rise_ns"] == pytest.approx(4.0, abs=0.1)
    assert result["level_up_rise_ns"] == pytest.approx(4.0, abs=0.1)
    assert result["level_up_fall_ns"] == pytest.approx(6.0, abs=0.1)
    assert result["level_down_rise_ns"] == pytest.approx(1.5, abs=0.1)
    assert result["level_down_fall_ns"] == pytest.approx(0.4, abs=0.1)


@pytest.mark.parametrize("slow", ["code", "decision"])
def test_shifters_worst_either_order(tmp_path, slow):
    delays = {name: (2e-9, 3e-9) for name in SHIFTER_DELAYS}
    delays[slow] = (12e-9, 30e-9)
    result = figures.shifters(roundtrip(tmp_path, signals.shifter_record(delays)))
    assert result["level_up_rise_ns"] == pytest.approx(12.0, abs=0.1)
    assert result["level_up_fall_ns"] == pytest.approx(30.0, abs=0.1)
    assert result[f"{slow}_fall_ns"] == pytest.approx(30.0, abs=0.1)


def test_shifters_slow_complement_counts(tmp_path):
    record = signals.shifter_record({name: (2e-9, 3e-9) for name in SHIFTER_DELAYS})
    time = record["time"]
    # the strobe's complement falls 8 ns and rises 7 ns after the input edges
    record["strobe_hb"] = 3.3 - np.where((time >= 28e-9) & (time < 227e-9), 3.3, 0.0)
    result = figures.shifters(roundtrip(tmp_path, record))
    assert result["level_up_rise_ns"] == pytest.approx(7.0, abs=0.1)
    assert result["level_up_fall_ns"] == pytest.approx(8.0, abs=0.1)


@pytest.mark.parametrize("down", [(3e-9, 2e-9), (2e-9, 3e-9)])
def test_level_down_timed_from_its_switching_level(tmp_path, down):
    # a 10 ns input ramp crosses DVDD/2 at 1.82 ns and AVDD/2 at 5 ns after it starts
    record = signals.shifter_record(SHIFTER_DELAYS)
    time, vdd, vddd = record["time"], 3.3, 1.2
    up = np.clip((time - 20e-9) / 10e-9, 0, 1)
    down_edge = np.clip((time - 220e-9) / 10e-9, 0, 1)
    record["dec_h"] = vdd * (up - down_edge)
    switch_up = 20e-9 + 10e-9 * (vddd / 2) / vdd
    switch_down = 220e-9 + 10e-9 * (1 - (vddd / 2) / vdd)
    rise, fall = down
    record["cmp"] = vddd - np.where((time >= switch_up + fall) & (time < switch_down + rise), vddd, 0.0)
    result = figures.shifters(roundtrip(tmp_path, record))
    assert result["level_down_rise_ns"] == pytest.approx(rise * 1e9, abs=0.1)
    assert result["level_down_fall_ns"] == pytest.approx(fall * 1e9, abs=0.1)


def test_shifters_down_not_inverting_is_caught(tmp_path):
    record = signals.shifter_record(SHIFTER_DELAYS)
    record["cmp"] = record["vddd"] - record["cmp"]
    result = figures.shifters(roundtrip(tmp_path, record))
    assert result["level_down_rise_ns"] < -100
    assert result["level_down_fall_ns"] > 100


def test_shifters_stuck_output_fails(tmp_path):
    record = signals.shifter_record(SHIFTER_DELAYS)
    record["fba"] = np.zeros(record["time"].shape)
    with pytest.raises(DataError):
        figures.shifters(roundtrip(tmp_path, record))


def test_shifters_missing_column_fails(tmp_path):
    record = signals.shifter_record(SHIFTER_DELAYS)
    del record["strobe_hb"]
    with pytest.raises(DataError):
        figures.shifters(roundtrip(tmp_path, record))


def test_decoder_expected_lines():
    assert figures.expected_lines(0) == (0, 0)
    assert figures.expected_lines(7) == (0, 7)
    assert figures.expected_lines(8) == (1, 7)
    assert figures.expected_lines(15) == (1, 0)
    assert figures.expected_lines(48) == (6, 0)
    assert figures.expected_lines(63) == (7, 0)


@pytest.mark.parametrize("slow", [3, 40])
def test_decoder_worst_step_either_order(tmp_path, slow):
    delays = {slow: 30e-9, 20: 12e-9} if slow == 3 else {slow: 30e-9, 5: 12e-9}
    result = figures.decoder(roundtrip(tmp_path, signals.decoder_record(delays)))
    assert result["miscodes"] == 0
    assert result["delay_ns"] == pytest.approx(30.0, abs=0.1)
    assert result["slowest_code"] == slow


def test_decoder_settled_delay_known(tmp_path):
    result = figures.decoder(roundtrip(tmp_path, signals.decoder_record(settle=7e-9)))
    assert result["delay_ns"] == pytest.approx(7.0, abs=0.1)
    assert result["miscodes"] == 0


def test_decoder_stuck_row_counts_its_codes(tmp_path):
    result = figures.decoder(roundtrip(tmp_path, signals.decoder_record(stuck=("r5", 0.0))))
    assert result["miscodes"] == 8


def test_decoder_half_level_select_counts(tmp_path):
    result = figures.decoder(roundtrip(tmp_path, signals.decoder_record(stuck=("csb2", 1.65))))
    # csb2 must be low for column 2 and high for every other, so no code is clean
    assert result["miscodes"] == 64


def test_decoder_without_fold_misses_odd_rows(tmp_path):
    result = figures.decoder(roundtrip(tmp_path, signals.decoder_record(straight_columns=True)))
    assert result["miscodes"] == 32


def test_decoder_step_beyond_window_is_a_miscode(tmp_path):
    result = figures.decoder(roundtrip(tmp_path, signals.decoder_record({30: 150e-9})))
    assert result["miscodes"] >= 1


def test_decoder_short_record_fails(tmp_path):
    record = signals.decoder_record()
    keep = record["time"] < 30 * 100e-9
    with pytest.raises(DataError):
        figures.decoder(roundtrip(tmp_path, {name: values[keep] for name, values in record.items()}))


def test_decoder_missing_select_fails(tmp_path):
    record = signals.decoder_record()
    del record["cs7"]
    with pytest.raises(DataError):
        figures.decoder(roundtrip(tmp_path, record))


def test_decoder_without_steps_fails(tmp_path):
    record = signals.decoder_record()
    for bit in range(6):
        record[f"d{bit}"] = np.zeros(record["time"].shape)
    with pytest.raises(DataError):
        figures.decoder(roundtrip(tmp_path, record))
