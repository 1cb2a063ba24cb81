import os
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tools"))
sys.path.insert(0, str(Path(__file__).resolve().parent / "cases"))

import gen_rstring  # noqa: E402
import signals  # noqa: E402
import string_gradient  # noqa: E402
from measure import gamma, taps  # noqa: E402
from measure.__main__ import main  # noqa: E402
from measure.wave import DataError, read  # noqa: E402

CODES = np.arange(gamma.CODES)
KIT_MODELS = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"


def tap_record(tmp_path, volts):
    return read(signals.write(tmp_path / "string.dat", {"code": CODES.astype(float), "volts": volts}))


def moved(errors):
    """The table with some taps moved by a number of their local LSB."""
    volts = gamma.target(CODES).copy()
    for code, error in errors.items():
        volts[code] += error * gamma.local_lsb(code)
    return volts


# string bench

@pytest.mark.parametrize("top,middle", [(-0.2, 0.1), (0.1, -0.2)])
def test_string_worst_tap_either_order(tmp_path, top, middle):
    result = taps.string(tap_record(tmp_path, moved({63: top, 30: middle})))
    worst = 63 if abs(top) > abs(middle) else 30
    signed = top if worst == 63 else middle
    assert result["worst_error_lsb"] == pytest.approx(0.2, rel=1e-6)
    assert result["worst_tap"] == worst
    assert result["worst_error_mv"] == pytest.approx(signed * gamma.local_lsb(worst) * 1e3, rel=1e-6)


def test_string_end_drops_leave_the_sizing_alone(tmp_path):
    # both ends pulled in by 2 mV, as the 50 Ohm sources do, with the ratios kept
    ratio = (gamma.target(CODES) - gamma.VREFL) / gamma.SPAN
    volts = 0.302 + (gamma.SPAN - 0.004) * ratio
    result = taps.string(tap_record(tmp_path, volts))
    assert result["worst_tap"] == 63
    assert result["worst_error_mv"] == pytest.approx(-2.0, rel=1e-6)
    assert result["sizing_error_mv"] == pytest.approx(0.0, abs=1e-5)


@pytest.mark.parametrize("middle,low", [(3e-3, -1e-3), (-1e-3, 3e-3)])
def test_string_sizing_error_either_order(tmp_path, middle, low):
    volts = gamma.target(CODES).copy()
    volts[32] += middle
    volts[5] += low
    result = taps.string(tap_record(tmp_path, volts))
    assert result["sizing_error_mv"] == pytest.approx(3.0, rel=1e-6)
    assert result["sizing_tap"] == (32 if abs(middle) > abs(low) else 5)
    assert result["sizing_middle_mv"] == pytest.approx(abs(middle) * 1e3, rel=1e-6)


def test_string_missing_tap_fails(tmp_path):
    columns = {"code": CODES[:-1].astype(float), "volts": gamma.target(CODES[:-1])}
    with pytest.raises(DataError):
        taps.string(read(signals.write(tmp_path / "string.dat", columns)))


def test_string_reversed_string_fails(tmp_path):
    with pytest.raises(DataError):
        taps.string(tap_record(tmp_path, gamma.mirrored(CODES)))


def test_string_on_the_command_line(tmp_path, capsys):
    path = signals.write(tmp_path / "string.dat", {"code": CODES.astype(float), "volts": moved({40: 0.15})})
    assert main(["string", str(path)]) == 0
    printed = capsys.readouterr().out
    assert "worst_tap = 40" in printed
    assert "worst_error_lsb = 0.15" in printed
    assert main(["string", str(tmp_path / "absent.dat")]) == 1


# step table

def test_segments_odd_and_short():
    target, counts, length, modeled = gen_rstring.step_sizes()
    assert np.all(counts % 2 == 1)
    assert np.all(length <= gen_rstring.SEGMENT_MAX_UM)
    assert counts[0] == 7 and counts[7] == 1 and counts.sum() == 81
    # every segment's heads are counted, so each step meets its target
    assert np.max(np.abs(modeled - target) / target) < 1e-3


def test_table_round_trip(tmp_path):
    target, counts, length, _ = gen_rstring.step_sizes()
    path = tmp_path / "steps.txt"
    gen_rstring.write_table(path, target, counts, length)
    assert path.read_text().startswith("# written by tools/gen_rstring.py")
    table = gen_rstring.read_table(path)
    assert table[0][0] == counts[0]
    assert table[62][2] == pytest.approx(length[62])


def test_table_missing_step_fails(tmp_path):
    target, counts, length, _ = gen_rstring.step_sizes()
    path = tmp_path / "steps.txt"
    gen_rstring.write_table(path, target, counts, length)
    lines = path.read_text().splitlines()
    path.write_text("\n".join(line for line in lines if not line.startswith("12 ")) + "\n")
    with pytest.raises(ValueError):
        gen_rstring.read_table(path)
    path.write_text("\n".join(lines + ["63 1 4.5"]) + "\n")
    with pytest.raises(ValueError):
        gen_rstring.read_table(path)


def test_schematic_chains_the_segments():
    table = gen_rstring.read_table(gen_rstring.TABLE)
    text = gen_rstring.schematic(table)
    assert "name=R0_6 " in text and "lab=S0_6}" in text
    assert text.count("sg13g2_pr/rppd.sym") == sum(count for count, *_ in table)
    assert gen_rstring.segment_nodes(0, 3) == ["T0", "S0_1", "S0_2", "T1"]


# gradient estimate

def uniform_table(ohms=1000.0):
    """63 one-segment steps of equal resistance, heads counted."""
    width = gen_rstring.WIDTH_UM
    head = gen_rstring.HEAD_OHM_UM / width
    per_um = gen_rstring.SHEET_OHM / (width + gen_rstring.WIDTH_BIAS_UM)
    return [(1, width, (ohms - head) / per_um, ohms)] * 63


def test_gradient_flat_string_divides_evenly():
    table = uniform_table()
    segments = {(step, 0): (table[step][2], 10.0 * step, 0.0) for step in range(63)}
    volts = string_gradient.tap_volts(table, segments, 0.0, 1e-5)
    assert volts == pytest.approx(gamma.VREFL + gamma.SPAN * CODES / 63)


@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_gradient_two_halves_known_answer(sign):
    table = uniform_table()
    # steps 0 to 31 at y = -50 um and the rest at +50 um, 0.1% a 100 um
    segments = {(step, 0): (table[step][2], 0.0, -50.0 if step < 32 else 50.0) for step in range(63)}
    volts = string_gradient.tap_volts(table, segments, 0.0, sign * 1e-5)
    head = gen_rstring.HEAD_OHM_UM / gen_rstring.WIDTH_UM
    body = 1000.0 - head
    low, high = head + body * (1 - sign * 5e-4), head + body * (1 + sign * 5e-4)
    expected = gamma.VREFL + gamma.SPAN * 32 * low / (32 * low + 31 * high)
    assert volts[32] == pytest.approx(expected, rel=1e-12)
    assert np.sign(volts[32] - (gamma.VREFL + gamma.SPAN * 32 / 63)) == -sign


def test_gradient_figures_pick_the_larger_side():
    table = uniform_table()
    low = {(step, 0): (table[step][2], 0.0, 100.0 if step == 3 else 0.0) for step in range(63)}
    high = {(step, 0): (table[step][2], 0.0, 100.0 if step == 59 else 0.0) for step in range(63)}
    # one step off the line moves every tap above it; the worst tap is next to it either way
    assert string_gradient.figures(table, low)["across_worst_code"] == 4
    assert string_gradient.figures(table, high)["across_worst_code"] == 59


def rppd_only(rsh, w=0.0, l=0.0):
    return {"rppd_smm_rsh": rsh, "rppd_smm_w": w, "rppd_smm_l": l}


def test_mismatch_sigma_known_answer():
    bench = string_gradient.model_bench()
    # one 1 um by 4.5 um segment a step at 1% sigma: tap k of n equal steps has s sqrt(k (n - k) / n^3) of the span
    table = [(1, 4.5, 1.0, 0.0)] * 63
    one_percent = rppd_only(100 * 0.01 * np.sqrt(4.5))
    sigma = string_gradient.mismatch_sigma(table, one_percent, bench)
    assert sigma[31] == pytest.approx(gamma.SPAN * 0.01 * np.sqrt(31 * 32 / 63 ** 3), rel=1e-9)
    assert sigma[0] == pytest.approx(0, abs=1e-12) and sigma[63] == pytest.approx(0, abs=1e-12)
    # three segments a step, each at 1%, give the step 1 / sqrt(3) of that
    split = string_gradient.mismatch_sigma([(3, 4.5, 1.0, 0.0)] * 63, one_percent, bench)
    assert split[31] == pytest.approx(sigma[31] / np.sqrt(3), rel=1e-9)


@pytest.mark.parametrize("first,second", [(0.3e-3, 0.2e-3), (0.2e-3, 0.3e-3)])
def test_mismatch_figures_pick_the_worse_tap(monkeypatch, first, second):
    sigma = np.zeros(gamma.CODES)
    sigma[10], sigma[50] = first, second
    monkeypatch.setattr(string_gradient, "mismatch_sigma", lambda table, coefficients, bench: sigma)
    results = string_gradient.mismatch_figures(None, None, None)
    assert results["mismatch_sigma_worst_code"] == (10 if first > second else 50)
    assert results["mismatch_sigma_worst_mv"] == pytest.approx(0.3)


def test_mismatch_missing_or_garbled_kit_fails(tmp_path, monkeypatch, capsys):
    table = uniform_table()
    segments = {(step, 0): (table[step][2], 10.0 * step, 0.0) for step in range(63)}
    monkeypatch.setattr(string_gradient.gen_rstring, "read_table", lambda path: table)
    monkeypatch.setattr(string_gradient, "drawn_segments", lambda path: segments)
    args = ["--models", str(tmp_path)]
    assert string_gradient.main(args) == 1
    (tmp_path / "sg13g2_moshv_mismatch.lib").write_text("* no parameters\n")
    (tmp_path / "resistors_mod_mismatch.lib").write_text(".subckt rppd 1 2\n+ smm_rsh = 1.0\n.ends rppd\n")
    assert string_gradient.main(args) == 1
    assert "string_gradient:" in capsys.readouterr().err
    # the same call reads the kit itself
    assert string_gradient.main(["--models", str(KIT_MODELS)]) == 0


def test_gradient_table_mismatch_fails():
    table = uniform_table()
    segments = {(step, 0): (table[step][2], 0.0, 0.0) for step in range(63)}
    string_gradient.check_against_table(table, segments)
    del segments[(40, 0)]
    with pytest.raises(string_gradient.GradientError):
        string_gradient.check_against_table(table, segments)
    segments[(40, 0)] = (table[40][2] + 0.1, 0.0, 0.0)
    with pytest.raises(string_gradient.GradientError):
        string_gradient.check_against_table(table, segments)


def test_gradient_reads_named_bodies(tmp_path):
    import klayout.db as db

    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("rstring")
    bar = layout.create_cell("rppd_bar")
    bar.shapes(layout.layer(*string_gradient.BODY_LAYER)).insert(db.Box(-5000, -2250, 5000, 2250))
    for name, x in (("step0_1", 20000), ("step5", 60000), ("dummy_8_3", 90000)):
        properties = layout.properties_id([[string_gradient.NAME_PROPERTY, name]])
        top.insert(db.CellInstArray(bar.cell_index(), db.Trans(x, 7000)), properties)
    path = tmp_path / "string.gds"
    layout.write(str(path))
    segments = string_gradient.drawn_segments(path)
    assert segments == {(0, 1): pytest.approx((10.0, 20.0, 7.0)), (5, 0): pytest.approx((10.0, 60.0, 7.0))}


def test_gradient_missing_layout_fails(tmp_path, capsys):
    assert string_gradient.main(["--layout", str(tmp_path / "absent.gds")]) == 1
    assert "absent.gds" in capsys.readouterr().err


def test_committed_table_and_schematic_are_current(tmp_path):
    target, counts, length, _ = gen_rstring.step_sizes()
    fresh = tmp_path / "steps.txt"
    gen_rstring.write_table(fresh, target, counts, length)
    assert fresh.read_text() == Path(gen_rstring.TABLE).read_text()
    schematic = ROOT / "xschem" / "rstring.sch"
    assert gen_rstring.schematic(gen_rstring.read_table(fresh)) == schematic.read_text()
