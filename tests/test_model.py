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
    assert nestap.integration_gain(1e6) == pytest.approx(1 + 2 * math.pi * 5)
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


def channel(offset=0.0, step=1e-3, gain=1e9, taps=None):
    taps = gamma.target(np.arange(gamma.CODES)) if taps is None else taps
    return nestap.Channel(taps, np.full(gamma.CODES, offset), np.full(gamma.CODES, step), gain, 1e6)


def test_channel_volts_at_its_trim():
    ch = channel(offset=3e-3, gain=1000.0)
    assert ch.trim() == 13
    volts = ch.volts(13)
    assert volts[48] == pytest.approx(gamma.target(48) * 0.999 + 0.5e-3)


@pytest.mark.parametrize("change", [
    {"taps": np.zeros(63)},
    {"offset": np.full(64, np.nan)},
    {"step": np.full(64, -1e-3)},
    {"loop_gain": 0.5},
])
def test_channel_refuses_bad_parameters(change):
    values = {"taps": gamma.target(np.arange(64)), "offset": np.zeros(64), "step": np.full(64, 1e-3),
              "loop_gain": 1e4, "unity_hz": 1e6}
    values.update(change)
    with pytest.raises(ValueError):
        nestap.Channel(**values)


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
    groups = [nestap.Group("a", 3e-3, 0.0, ones, ones), nestap.Group("b", 1e-3, 0.01, 2 * ones, 0.2 * ones)]
    assert nestap.group_sigma(groups) == pytest.approx(math.sqrt(9e-6 + 4e-6 + 4e-6))


def test_largest_in_either_order():
    assert nestap.largest([1.0, -3.0]) == (1, 3.0)
    assert nestap.largest([-3.0, 1.0]) == (0, 3.0)
    with pytest.raises(ValueError):
        nestap.largest([])
    with pytest.raises(ValueError):
        nestap.largest([1.0, np.nan])


def quiet_groups():
    return [nestap.Group("none", 0.0, 0.0, np.zeros(64), np.zeros(64))]


def test_yield_of_a_perfect_channel_and_one_beyond_the_range():
    steps = nestap.steps_from_taps(gamma.target(np.arange(64)), 40e-6)
    rows = nestap.yield_run(channel(), quiet_groups(), 0.0, 0.0, 40e-6, samples=5)
    assert nestap.yield_percent(rows) == 100.0
    assert rows[0]["trim_code"] == 16 and rows[0]["offset"] == pytest.approx(0.5e-3)
    rows = nestap.yield_run(channel(offset=-30e-3), quiet_groups(), 0.0, 0.0, 40e-6, samples=5)
    assert nestap.yield_percent(rows) == 0.0
    assert rows[0]["trim_code"] == 31 and rows[0]["offset"] == pytest.approx(-14.5e-3)
    assert steps.size == 63


@pytest.mark.parametrize("sign", [1, -1])
def test_yield_worst_code_error_either_sign(sign):
    taps = gamma.target(np.arange(64)).copy()
    lsb = gamma.local_lsb(np.arange(64))
    taps[10] += sign * 0.3 * lsb[10]
    taps[40] -= sign * 0.4 * lsb[40]
    # a zero offset trims to 16, leaving half a step, so the step is kept tiny
    rows = nestap.yield_run(channel(step=1e-9, taps=taps), quiet_groups(), 0.0, 0.0, 40e-6, samples=2)
    assert rows[0]["worst_error_lsb"] == pytest.approx(0.4, abs=1e-6)


def test_yield_limits_on_both_sides():
    assert nestap.passes({"offset": 2e-3, "worst_error_lsb": 0.5})
    assert not nestap.passes({"offset": -2.01e-3, "worst_error_lsb": 0.1})
    assert not nestap.passes({"offset": 0.0, "worst_error_lsb": 0.51})
    with pytest.raises(ValueError):
        nestap.yield_percent([])


def test_yield_is_repeatable_and_spreads_with_sigma():
    groups = [nestap.Group("pair", 2e-3, 0.0, np.ones(64), np.zeros(64))]
    first = nestap.yield_run(channel(), groups, 0.0, 0.0, 40e-6, samples=400)
    again = nestap.yield_run(channel(), groups, 0.0, 0.0, 40e-6, samples=400)
    assert first == again
    spread = np.std([row["offset_before"] for row in first])
    assert spread == pytest.approx(2e-3, rel=0.15)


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
