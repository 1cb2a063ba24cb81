#!/usr/bin/env python3
"""Tap errors of the drawn gamma string under a linear sheet gradient."""

import argparse
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tools"))
sys.path.insert(0, str(ROOT / "layout"))

import gen_rstring  # noqa: E402
from measure import gamma  # noqa: E402

# PolyRes marks the resistor body
BODY_LAYER = (128, 0)
# Magic writes each instance's name as GDS property 61
NAME_PROPERTY = 61
SEGMENT_NAME = re.compile(r"step(\d+)(?:_(\d+))?$")

GRADIENT_PER_UM = 0.1e-2 / 100.0
MIDDLE = range(28, 38)


class GradientError(Exception):
    pass


def drawn_segments(path):
    """(step, segment) to (length, x, y) of each segment's body in um, from the top cell's instance names."""
    import rules

    try:
        layout = rules.read_layout(path)
    except rules.LayoutError as error:
        raise GradientError(str(error))
    body = layout.find_layer(*BODY_LAYER)
    if body is None:
        raise GradientError(f"{path}: no resistor body layer {BODY_LAYER[0]}/{BODY_LAYER[1]}")

    segments = {}
    for instance in layout.top_cell().each_inst():
        match = SEGMENT_NAME.match(str(instance.property(NAME_PROPERTY) or ""))
        if not match:
            continue
        key = (int(match.group(1)), int(match.group(2) or 0))
        boxes = list(instance.cell.shapes(body).each())
        if len(boxes) != 1:
            raise GradientError(f"{path}: {instance.property(NAME_PROPERTY)} holds {len(boxes)} bodies, not one")
        box = boxes[0].dbbox().transformed(instance.dcplx_trans)
        if box.width() < box.height():
            raise GradientError(f"{path}: {instance.property(NAME_PROPERTY)} does not run along the rows")
        if key in segments:
            raise GradientError(f"{path}: two instances named {instance.property(NAME_PROPERTY)}")
        segments[key] = (box.width(), box.center().x, box.center().y)
    if not segments:
        raise GradientError(f"{path}: no string segments named step<k> or step<k>_<n>")
    return segments


def check_against_table(table, segments):
    for step, (count, _, length, _) in enumerate(table):
        for segment in range(count):
            if (step, segment) not in segments:
                raise GradientError(f"segment {segment} of step {step} is not drawn")
            drawn = segments[(step, segment)][0]
            if abs(drawn - length) > 0.005:
                raise GradientError(f"step {step} is drawn {drawn:.3f} um long, the table asks {length:.3f} um")
    extra = [key for key in segments if key[0] >= len(table) or key[1] >= table[key[0]][0]]
    if extra:
        raise GradientError(f"drawn segments {sorted(extra)} are not in the step table")


def tap_volts(table, segments, gradient_x=0.0, gradient_y=0.0):
    """Tap voltages between ideal references with the sheet scaled by 1 + g (position - centre).

    The heads are contact resistance and do not follow the sheet."""
    positions = np.array([[x, y] for _, x, y in segments.values()])
    centre = (positions.min(axis=0) + positions.max(axis=0)) / 2
    steps = np.zeros(len(table))
    for (step, _), (length, x, y) in segments.items():
        width = table[step][1]
        head = gen_rstring.HEAD_OHM_UM / width
        per_um = gen_rstring.SHEET_OHM / (width + gen_rstring.WIDTH_BIAS_UM)
        scale = 1 + gradient_x * (x - centre[0]) + gradient_y * (y - centre[1])
        steps[step] += head + per_um * length * scale
    below = np.concatenate(([0.0], np.cumsum(steps)))
    return gamma.VREFL + gamma.SPAN * below / below[-1]


def largest(values, codes):
    codes = list(codes)
    index = int(np.argmax(np.abs(values[codes])))
    return codes[index], abs(float(values[codes[index]]))


def figures(table, segments, gradient=GRADIENT_PER_UM):
    flat = tap_volts(table, segments)
    codes = np.arange(gamma.CODES)
    results = {}
    for name, shift in (("across", (0.0, gradient)), ("along", (gradient, 0.0))):
        error = tap_volts(table, segments, *shift) - flat
        in_lsb = error / gamma.local_lsb(codes)
        code, value = largest(error, codes)
        results[f"{name}_worst_mv"] = value * 1e3
        results[f"{name}_worst_code"] = code
        code, value = largest(in_lsb, codes)
        results[f"{name}_worst_lsb"] = value
        results[f"{name}_worst_lsb_code"] = code
        code, value = largest(error, MIDDLE)
        results[f"{name}_middle_mv"] = value * 1e3
        results[f"{name}_middle_code"] = code
        results[f"{name}_code_8_mv"] = abs(float(error[8])) * 1e3
    return results


def model_bench():
    """The model bench, whose kit coefficients and step sigma the mismatch figures take as they are."""
    import importlib.util

    sys.path.insert(0, str(ROOT / "benches"))
    spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def mismatch_sigma(table, coefficients, bench):
    """Each tap's sigma in volts from independent step errors, each step's sigma as the model bench draws it."""
    resistance = np.zeros(len(table))
    relative = np.zeros(len(table))
    for step, (count, width, length, _) in enumerate(table):
        head = gen_rstring.HEAD_OHM_UM / width
        per_um = gen_rstring.SHEET_OHM / (width + gen_rstring.WIDTH_BIAS_UM)
        resistance[step] = count * (head + per_um * length)
        relative[step] = bench.step_relative(coefficients, [{"w": f"{width}u", "l": f"{length}u"}] * count)
    total = resistance.sum()
    below = np.concatenate(([0.0], np.cumsum(resistance)))
    sigma = np.zeros(gamma.CODES)
    for code in range(gamma.CODES):
        inside = (np.arange(len(table)) < code).astype(float)
        slope = gamma.SPAN * (inside / total - below[code] / total ** 2)
        sigma[code] = np.sqrt(np.sum((slope * resistance * relative) ** 2))
    return sigma


def mismatch_figures(table, coefficients, bench):
    sigma = mismatch_sigma(table, coefficients, bench)
    codes = np.arange(gamma.CODES)
    results = {}
    code, value = largest(sigma, codes)
    results["mismatch_sigma_worst_mv"] = value * 1e3
    results["mismatch_sigma_worst_code"] = code
    code, value = largest(sigma / gamma.local_lsb(codes), codes)
    results["mismatch_sigma_worst_lsb"] = value
    results["mismatch_sigma_worst_lsb_code"] = code
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--table", default=str(ROOT / "xschem" / "rstring_steps.txt"))
    parser.add_argument("--layout", default=str(ROOT / "build" / "layout" / "rstring.gds"))
    parser.add_argument("--models", help="the kit's ngspice model folder, for the mismatch sigma beside the gradient")
    args = parser.parse_args(argv)
    try:
        table = gen_rstring.read_table(args.table)
        segments = drawn_segments(args.layout)
        check_against_table(table, segments)
        results = figures(table, segments)
        if args.models:
            bench = model_bench()
            results.update(mismatch_figures(table, bench.kit_coefficients(Path(args.models)), bench))
    except (OSError, ValueError, GradientError) as error:
        print(f"string_gradient: {error}", file=sys.stderr)
        return 1
    print(f"sheet gradient {GRADIENT_PER_UM * 100 * 100:g}% per 100 um")
    for name, value in results.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
