import math
import os
import struct
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))
sys.path.insert(0, str(Path(__file__).resolve().parent / "cases"))

import rule_layouts as layouts  # noqa: E402
import rules  # noqa: E402
from rule_layouts import Drawing, device, nplus_bar  # noqa: E402

UPPER_LAYERS = ["metal2", "metal3", "metal4", "metal5", "topmetal2"]


def run(script, *arguments):
    command = [sys.executable, str(ROOT / "layout" / script), *map(str, arguments)]
    return subprocess.run(command, capture_output=True, text=True, timeout=300)


def measured(*paths):
    result = run("rules.py", *paths)
    assert result.returncode == 0, result.stderr
    figures = {}
    for line in result.stdout.splitlines():
        name, equals, value = line.partition(" = ")
        if equals:
            figures[name] = float(value)
    return figures, result.stdout


def refused(*paths):
    result = run("rules.py", *paths)
    assert result.returncode != 0
    assert result.stderr.strip()
    assert " = " not in result.stdout
    return result.stderr


# layer table

def test_layers_match_kit():
    properties = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
    kit = {}
    for entry in ElementTree.parse(properties).getroot().iter("properties"):
        kit[entry.findtext("name")] = tuple(int(part) for part in entry.findtext("source").split("@")[0].split("/"))
    names = {"activ": "Activ.drawing", "nwell": "NWell.drawing", "pwell_block": "PWell.block",
             "psd": "pSD.drawing", "nsd_block": "nSD.block", "cont": "Cont.drawing",
             "topmetal2": "TopMetal2.drawing"}
    names.update({f"metal{level}": f"Metal{level}.drawing" for level in range(1, 6)})
    assert set(names) == set(rules.LAYERS)
    for name, kit_name in names.items():
        assert rules.LAYERS[name] == kit[kit_name], name


# lu.b

@pytest.mark.parametrize("far_end", [19.0, 21.0])
def test_tie_distance_far_end(tmp_path, far_end):
    figures, _ = measured(nplus_bar(far_end).write(tmp_path / "bar.gds"))
    assert figures["tie_distance_um"] == pytest.approx(far_end, abs=0.01)


def test_tie_distance_is_euclidean(tmp_path):
    drawing = device().tie(-2, -2, 0, 0)
    drawing.nplus(12, 16, 14, 18)
    figures, _ = measured(drawing.write(tmp_path / "corner.gds"))
    assert figures["tie_distance_um"] == pytest.approx(math.hypot(14, 18), abs=0.01)


@pytest.mark.parametrize("side", [36.0, 40.0])
def test_tie_distance_inside_a_ring(tmp_path, side):
    # the farthest point is the square's centre, which lies on no edge of it
    drawing = device()
    outer = side + 2
    drawing.tie(-2, -2, outer + 2, 0).tie(-2, outer, outer + 2, outer + 2)
    drawing.tie(-2, 0, 0, outer).tie(outer, 0, outer + 2, outer)
    drawing.nplus(1, 1, side + 1, side + 1)
    figures, _ = measured(drawing.write(tmp_path / "ring.gds"))
    assert figures["tie_distance_um"] == pytest.approx(outer / 2, abs=0.01)


@pytest.mark.parametrize("decoy", ["uncontacted", "in_nwell", "nwell_tap"])
def test_tie_distance_ignores_decoys(tmp_path, decoy):
    drawing = nplus_bar(21.0)
    if decoy == "uncontacted":
        drawing.box("activ", 24, 0, 26, 2).box("psd", 23.8, -0.2, 26.2, 2.2)
    elif decoy == "in_nwell":
        drawing.tie(24, 0, 26, 2).box("nwell", 23, -1, 27, 3)
    else:
        drawing.nplus(100, 0, 102, 2).box("nwell", 99, -1, 103, 3)
    figures, _ = measured(drawing.write(tmp_path / "decoy.gds"))
    assert figures["tie_distance_um"] == pytest.approx(21.0, abs=0.01)


@pytest.mark.parametrize("order", [(21.0, 19.0), (19.0, 21.0)])
def test_tie_distance_worst_of_files(tmp_path, order):
    paths = [nplus_bar(far_end).write(tmp_path / f"cell{index}.gds") for index, far_end in enumerate(order)]
    figures, _ = measured(*paths)
    assert figures["tie_distance_um"] == pytest.approx(21.0, abs=0.01)


def test_no_tie_fails(tmp_path):
    drawing = Drawing().nplus(0, 0, 5, 1).lines("metal1", 0.5, 1.0, 5.0)
    assert "tie" in refused(drawing.write(tmp_path / "untied.gds"))


def test_no_nplus_fails(tmp_path):
    drawing = Drawing().tie(0, 0, 2, 2).lines("metal1", 0.5, 1.0, 5.0)
    assert "N+" in refused(drawing.write(tmp_path / "nonplus.gds"))


# wide-line spacing

@pytest.mark.parametrize("space, margin", [(0.25, 0.01), (0.23, -0.01)])
def test_metal2_space(tmp_path, space, margin):
    drawing = device().lines("metal2", 0.5, space, 5.0)
    figures, _ = measured(drawing.write(tmp_path / "metal2.gds"))
    assert figures["wide_lines_metal2"] == 1
    assert figures["wide_margin_metal2_um"] == pytest.approx(margin, abs=1e-4)
    assert figures["wide_margin_um"] == pytest.approx(margin, abs=1e-4)


@pytest.mark.parametrize("width, space, margin", [(0.31, 0.23, 0.01), (0.31, 0.21, -0.01), (0.30, 0.21, 0.78)])
def test_metal1_space(tmp_path, width, space, margin):
    drawing = device().lines("metal1", width, space, 5.0)
    figures, _ = measured(drawing.write(tmp_path / "metal1.gds"))
    assert figures["wide_lines_metal1"] == (2 if width > 0.3 else 1)
    assert figures["wide_margin_metal1_um"] == pytest.approx(margin, abs=1e-4)


def test_metal2_width_threshold(tmp_path):
    drawing = device().lines("metal2", 0.39, 0.23, 5.0)
    figures, output = measured(drawing.write(tmp_path / "narrow.gds"))
    assert figures["wide_lines_metal2"] == 0
    assert "metal2 has no wide lines" in output
    assert "wide_margin_metal2_um" not in figures

    drawing = device().lines("metal2", 0.40, 0.23, 5.0)
    figures, _ = measured(drawing.write(tmp_path / "wide.gds"))
    assert figures["wide_margin_metal2_um"] == pytest.approx(-0.01, abs=1e-4)


@pytest.mark.parametrize("run", [1.0, 1.1])
def test_parallel_run_threshold(tmp_path, run):
    drawing = device().box("metal2", 0, 0, 0.5, 5).box("metal2", 0.73, 2, 0.93, 2 + run)
    figures, output = measured(drawing.write(tmp_path / "run.gds"))
    assert figures["wide_lines_metal2"] == 1
    if run > 1.0:
        assert figures["wide_margin_metal2_um"] == pytest.approx(-0.01, abs=1e-4)
    else:
        assert "wide_margin_metal2_um" not in figures
        assert "metal2 has no metal beside its wide lines" in output


@pytest.mark.parametrize("width, space, run, margin", [
    (12.0, 0.65, 12.0, 0.05),
    (12.0, 0.55, 12.0, -0.05),
    (12.0, 0.55, 9.0, 0.31),
    (10.0, 0.55, 12.0, 0.31),
])
def test_metal3_very_wide_line(tmp_path, width, space, run, margin):
    drawing = device().lines("metal3", width, space, run)
    figures, _ = measured(drawing.write(tmp_path / "very_wide.gds"))
    assert figures["wide_lines_metal3"] == 1
    assert figures["wide_margin_metal3_um"] == pytest.approx(margin, abs=1e-4)


@pytest.mark.parametrize("width, space, run, margin", [
    (6.0, 5.1, 60.0, 0.1),
    (6.0, 4.9, 60.0, -0.1),
    (6.0, 4.9, 50.0, None),
    (5.0, 4.9, 60.0, None),
])
def test_topmetal2_space(tmp_path, width, space, run, margin):
    drawing = device().lines("topmetal2", width, space, run, other_width=2.0)
    figures, output = measured(drawing.write(tmp_path / "topmetal2.gds"))
    if margin is None:
        assert "wide_margin_topmetal2_um" not in figures
        assert figures["wide_lines_topmetal2"] == (1 if width > 5.0 else 0)
    else:
        assert figures["wide_lines_topmetal2"] == 1
        assert figures["wide_margin_topmetal2_um"] == pytest.approx(margin, abs=1e-4)


def test_notch_beside_wide_line(tmp_path):
    drawing = device().box("metal4", 0, 0, 0.5, 5).box("metal4", 0.5, 0, 0.93, 0.5).box("metal4", 0.73, 0, 0.93, 5)
    figures, _ = measured(drawing.write(tmp_path / "notch.gds"))
    assert figures["wide_lines_metal4"] == 1
    assert figures["wide_margin_metal4_um"] == pytest.approx(-0.01, abs=1e-4)


@pytest.mark.parametrize("metal1_space, metal5_space", [(0.25, 0.22), (0.20, 0.27)])
def test_wide_margin_worst_of_layers(tmp_path, metal1_space, metal5_space):
    drawing = device().lines("metal1", 0.31, metal1_space, 5.0).lines("metal5", 0.5, metal5_space, 5.0)
    figures, _ = measured(drawing.write(tmp_path / "layers.gds"))
    assert figures["wide_margin_metal1_um"] == pytest.approx(metal1_space - 0.22, abs=1e-4)
    assert figures["wide_margin_metal5_um"] == pytest.approx(metal5_space - 0.24, abs=1e-4)
    assert figures["wide_margin_um"] == pytest.approx(-0.02, abs=1e-4)


@pytest.mark.parametrize("order", [(0.25, 0.29), (0.29, 0.25)])
def test_wide_margin_worst_of_files(tmp_path, order):
    paths = [device().lines("metal2", 0.5, space, 5.0).write(tmp_path / f"cell{index}.gds")
             for index, space in enumerate(order)]
    figures, _ = measured(*paths)
    assert figures["wide_lines_metal2"] == 2
    assert figures["wide_lines_metal1"] == 2
    assert figures["wide_margin_metal2_um"] == pytest.approx(0.01, abs=1e-4)
    assert figures["wide_margin_um"] == pytest.approx(0.01, abs=1e-4)


def test_layers_without_wide_lines_reported(tmp_path):
    figures, output = measured(device().write(tmp_path / "device.gds"))
    assert figures["wide_lines_metal1"] == 1
    assert figures["wide_margin_um"] == pytest.approx(0.78, abs=1e-4)
    for layer in UPPER_LAYERS:
        assert figures[f"wide_lines_{layer}"] == 0
        assert f"{layer} has no wide lines" in output
        assert f"wide_margin_{layer}_um" not in figures


def test_no_wide_lines_fails(tmp_path):
    drawing = Drawing().tie(0, 0, 2, 2).nplus(3, 0, 5, 2).lines("metal1", 0.3, 0.5, 5.0)
    assert "wide" in refused(drawing.write(tmp_path / "narrow.gds"))


def test_no_neighbour_anywhere_fails(tmp_path):
    drawing = Drawing().tie(0, 0, 2, 2).nplus(3, 0, 5, 2).box("metal2", 0, 5, 0.5, 10)
    assert "beside" in refused(drawing.write(tmp_path / "alone.gds"))


# unreadable input

def test_missing_file_fails(tmp_path):
    good = device().write(tmp_path / "good.gds")
    assert "no such file" in refused(good, tmp_path / "missing.gds")


def test_text_file_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_text("this is not a layout\n")
    refused(device().write(tmp_path / "good.gds"), path)


def test_empty_file_fails(tmp_path):
    path = tmp_path / "empty.gds"
    path.write_bytes(b"")
    assert "empty" in refused(path)


def test_truncated_file_fails(tmp_path):
    good = device().write(tmp_path / "good.gds").read_bytes()
    path = tmp_path / "truncated.gds"
    path.write_bytes(good[:len(good) // 2])
    refused(path)


def test_no_top_cell_fails(tmp_path):
    path = tmp_path / "nocell.gds"
    rules.db.Layout().write(str(path))
    assert "top cell" in refused(path)


def test_two_top_cells_fail(tmp_path):
    layout = rules.db.Layout()
    for name in ("first", "second"):
        layout.create_cell(name).shapes(layout.layer(8, 0)).insert(rules.db.Box(0, 0, 1000, 1000))
    path = tmp_path / "two.gds"
    layout.write(str(path))
    assert "top cells" in refused(path)


# plot

def png_size(path):
    data = path.read_bytes()
    assert data[:8] == b"\x89PNG\r\n\x1a\n"
    return struct.unpack(">II", data[16:24])


def test_plot_side_by_side(tmp_path):
    left = device().write(tmp_path / "left.gds", name="buffer")
    right = Drawing().box("metal2", 0, 0, 30, 10).write(tmp_path / "right.gds", name="trimdac")
    image = tmp_path / "doc" / "core.png"
    result = run("plot.py", left, right, image)
    assert result.returncode == 0, result.stderr
    width, height = png_size(image)
    assert width == 1000
    # device() spans 5.2 x 15.2 um and the second cell 30 x 10 um, so the row is 35.2 um long
    assert width / height == pytest.approx(35.2 / 15.2, rel=0.01)
    assert image.stat().st_size < 300_000


def test_plot_missing_file_fails(tmp_path):
    result = run("plot.py", tmp_path / "missing.gds", tmp_path / "core.png")
    assert result.returncode != 0
    assert "no such file" in result.stderr
    assert not (tmp_path / "core.png").exists()


@pytest.mark.parametrize("order", [(19.0, 21.0), (21.0, 19.0)])
def test_netlist_names_the_cells(tmp_path, order):
    for name, far_end in zip(["buffer", "trimdac"], order):
        nplus_bar(far_end).write(tmp_path / f"{name}.gds", name=name)
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* the cells\n.subckt buffer A B\n.ends\n.SUBCKT trimdac C\n.ends\n")
    figures, _ = measured("--netlist", netlist, "--layout", tmp_path / "{cell}.gds")
    assert figures["tie_distance_um"] == pytest.approx(21.0, abs=0.13)


def test_netlist_cell_without_layout_fails(tmp_path):
    nplus_bar(19.0).write(tmp_path / "buffer.gds", name="buffer")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt buffer A B\n.ends\n.subckt trimdac C\n.ends\n")
    assert "no such file" in refused("--netlist", netlist, "--layout", tmp_path / "{cell}.gds")


def test_netlist_without_subcircuit_fails(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* nothing here\nr1 a b 1k\n")
    assert "no subcircuit" in refused("--netlist", netlist, "--layout", tmp_path / "{cell}.gds")
    assert "No such file" in refused("--netlist", tmp_path / "missing.spice", "--layout", tmp_path / "{cell}.gds")
