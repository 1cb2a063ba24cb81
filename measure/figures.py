import re
from pathlib import Path

import numpy as np

from . import gamma
from .wave import DataError, column, crossings, value_at

# a code must hold this long to count as a settled window
MIN_WINDOW = 1e-6
# sample this long before the next edge
GUARD = 20e-9


def bits(columns, prefix, count, threshold):
    bits = [column(columns, f"{prefix}{index}") > threshold for index in range(count)]
    return sum(bit.astype(int) << index for index, bit in enumerate(bits))


def _windows(time, code, start):
    """(first, last, code) spans of constant code after start, short glitches left out."""
    keep = time >= start
    time, code = time[keep], code[keep]
    if len(time) < 2:
        raise DataError("no record after the start time")
    edges = np.nonzero(np.diff(code))[0]
    starts = np.concatenate(([0], edges + 1))
    ends = np.concatenate((edges + 1, [len(time) - 1]))
    spans = []
    for first, last in zip(starts, ends):
        if time[last] - time[first] >= MIN_WINDOW:
            spans.append((time[first], time[last], int(code[first])))
    return spans


def _rise(columns, name, threshold, after=None):
    time = column(columns, "time")
    times = crossings(time, column(columns, name), threshold)
    if after is not None:
        times = times[times > after]
    if len(times) == 0:
        raise DataError(f"{name} never rises through {threshold:g} V")
    return float(times[0])


def function(columns):
    """Settled code windows after calibration against the table of their polarity."""
    time = column(columns, "time")
    out = column(columns, "out")
    vdd = column(columns, "vdd")[-1]
    vddd = column(columns, "vddd")[-1]
    done = _rise(columns, "cal_done", vddd / 2)
    code = bits(columns, "code", 6, vdd / 2)
    crossed = column(columns, "cross") > vdd / 2

    figures = {}
    worst = {False: None, True: None}
    for first, last, value in _windows(time, code + gamma.CODES * crossed, done):
        line_code, line_crossed = value % gamma.CODES, value >= gamma.CODES
        sample = last - GUARD if last < time[-1] else last
        error = float(gamma.error_lsb(line_code, value_at(time, out, sample), line_crossed))
        name = f"code_{line_code}{'_mirrored' if line_crossed else ''}_error_lsb"
        if name not in figures or abs(error) > abs(figures[name]):
            figures[name] = error
        if worst[line_crossed] is None or abs(error) > worst[line_crossed]:
            worst[line_crossed] = abs(error)
    if worst[False] is None or worst[True] is None:
        raise DataError("the record needs settled code windows of both polarities after calibration")
    figures["worst_straight_error_lsb"] = worst[False]
    figures["worst_mirrored_error_lsb"] = worst[True]
    figures["worst_error_lsb"] = max(worst.values())
    return figures


def _sequence(columns):
    """Reset release, calibration done, and the clock edges between them."""
    vddd = column(columns, "vddd")[-1]
    release = _rise(columns, "rst_n", vddd / 2)
    done = _rise(columns, "cal_done", vddd / 2, after=release)
    edges = crossings(column(columns, "time"), column(columns, "clk"), vddd / 2)
    return release, done, int(np.count_nonzero((edges > release) & (edges <= done)))


def _search(time, out, vp, trim, opens):
    """Residuals at the end of every track phase of one search, and the trim step fitted to them."""
    if len(opens) < 2:
        raise DataError("fewer than two integrate phases in a search")
    residual, codes = [], []
    for when in opens:
        sample = when - GUARD
        residual.append(value_at(time, out, sample) - value_at(time, vp, sample))
        codes.append(float(np.interp(sample, time, trim)))
    codes = np.round(codes)
    if np.ptp(codes) == 0:
        raise DataError("the trim code never changed during a search")
    return residual[0], np.polyfit(codes, residual, 1)[0]


def calibration(columns):
    """Both searches, then code 48 with the references straight and crossed.

    The n-pair search runs with the references straight and the p-pair search with them crossed.
    After calibration the record holds code 48 at POL low until POL rises, then at POL high, and
    each offset is read at the end of its window.
    """
    time = column(columns, "time")
    out = column(columns, "out")
    vp = column(columns, "vp")
    vdd = column(columns, "vdd")[-1]
    vddd = column(columns, "vddd")[-1]
    release, done, clocks = _sequence(columns)
    trim = bits(columns, "trim", 5, vdd / 2)
    cross = column(columns, "cross")

    opens = crossings(time, column(columns, "fb_open"), vdd / 2)
    opens = opens[(opens > release) & (opens < done)]
    crossed = np.array([value_at(time, cross, when - GUARD) > vdd / 2 for when in opens], dtype=bool)
    before, step = _search(time, out, vp, trim, opens[~crossed])
    before_p, step_p = _search(time, out, vp, trim, opens[crossed])
    if opens[~crossed].max() > opens[crossed].min():
        raise DataError("the p-pair search does not follow the n-pair search")

    flips = crossings(time, column(columns, "pol"), vddd / 2)
    flips = flips[flips > done]
    if not len(flips):
        raise DataError("POL never rises after calibration")
    flip = flips[0]
    if flip - done < MIN_WINDOW or time[-1] - flip < MIN_WINDOW:
        raise DataError("a polarity window after calibration is too short")
    straight = flip - GUARD
    if value_at(time, cross, straight) > vdd / 2 or cross[-1] < vdd / 2:
        raise DataError("the references do not follow POL after calibration")
    final = value_at(time, out, straight) - value_at(time, vp, straight)
    final_p = out[-1] - vp[-1]
    # against the tables, so the residue holds both offsets and the string's own error at code 48
    residue = gamma.residue(value_at(time, out, straight), out[-1])
    return {
        "clocks": clocks,
        "offset_mv": abs(final) * 1e3,
        "offset_signed_mv": final * 1e3,
        "offset_before_mv": abs(before) * 1e3,
        "offset_before_signed_mv": before * 1e3,
        "trim_step_mv": step * 1e3,
        "trim_code": int(round(float(np.interp(straight, time, trim)))),
        "offset_p_mv": abs(final_p) * 1e3,
        "offset_p_signed_mv": final_p * 1e3,
        "offset_p_before_mv": abs(before_p) * 1e3,
        "offset_p_before_signed_mv": before_p * 1e3,
        "trim_p_step_mv": step_p * 1e3,
        "trim_p_code": int(round(float(trim[-1]))),
        "dc_residue_mv": abs(float(residue)) * 1e3,
        "dc_residue_signed_mv": float(residue) * 1e3,
    }


def settling(columns, tolerance=5e-3):
    """Full-scale code steps and polarity flips: time to stay within tolerance of the final value,
    slew, and overshoot past it, for each kind of edge."""
    time = column(columns, "time")
    out = column(columns, "out")
    vdd = column(columns, "vdd")[-1]
    edges = []
    for name, kind in (("step", ""), ("pol", "pol_")):
        signal = column(columns, name)
        edges += [(when, kind) for when in crossings(time, signal, vdd / 2, True)]
        edges += [(when, kind) for when in crossings(time, signal, vdd / 2, False)]
    edges.sort()
    if len(edges) < 2:
        raise DataError("fewer than two steps in the record")
    bounds = [when for when, _ in edges] + [time[-1]]

    figures = {}
    for (start, kind), end in zip(edges, bounds[1:]):
        span = (time >= start) & (time <= end)
        t, v = time[span], out[span]
        final = v[-1]
        initial = value_at(time, out, start)
        tail = t >= t[-1] - MIN_WINDOW
        if t[-1] - t[0] < 2 * MIN_WINDOW or np.ptp(v[tail]) > tolerance / 2:
            raise DataError("output still moving at the end of a step window")
        outside = np.nonzero(np.abs(v - final) > tolerance)[0]
        settle = t[outside[-1] + 1] - start if len(outside) else 0.0
        low = initial + 0.1 * (final - initial)
        high = initial + 0.9 * (final - initial)
        rising = final > initial
        t10 = crossings(t, v, low, rising)
        t90 = crossings(t, v, high, rising)
        if not len(t10) or not len(t90):
            raise DataError("no 10 to 90 percent transition in a step window")
        slew = abs(0.8 * (final - initial)) / (t90[0] - t10[0]) * 1e-6
        direction = kind + ("rise" if rising else "fall")
        overshoot = float(np.max((v - final) if rising else (final - v)))
        key = f"overshoot_{direction}_mv"
        figures[key] = max(figures.get(key, -np.inf), overshoot * 1e3)
        key = f"settle_{direction}_us"
        figures[key] = max(figures.get(key, 0.0), settle * 1e6)
        key = f"slew_{direction}_v_per_us"
        figures[key] = min(figures.get(key, np.inf), slew)
    for kind in ("", "pol_"):
        if f"settle_{kind}rise_us" not in figures or f"settle_{kind}fall_us" not in figures:
            raise DataError(f"the record needs a rising and a falling {'polarity flip' if kind else 'code step'}")
    figures["settle_us"] = max(figures["settle_rise_us"], figures["settle_fall_us"])
    figures["settle_pol_us"] = max(figures["settle_pol_rise_us"], figures["settle_pol_fall_us"])
    return figures


def loop_figures(frequency, loop):
    """Unity-gain frequency, phase margin and DC gain of one loop-gain sweep."""
    magnitude = np.abs(loop)
    if magnitude[0] <= 1:
        raise DataError("loop gain is below unity at the lowest frequency")
    below = np.nonzero(magnitude < 1)[0]
    if not len(below):
        raise DataError("loop gain never falls below unity")
    index = below[0]
    log_f = np.log10(frequency[index - 1:index + 1])
    log_m = np.log10(magnitude[index - 1:index + 1])
    log_ugf = np.interp(0.0, log_m[::-1], log_f[::-1])
    phase = np.degrees(np.unwrap(np.angle(loop)))
    # loop gain of the negative-feedback loop, so it starts near 0 deg and the margin is 180 + phase
    phase -= 360.0 * np.round(phase[0] / 360.0)
    if abs(phase[0]) > 90:
        raise DataError("loop gain does not start near 0 deg; is its sign inverted?")
    phase_at = np.interp(log_ugf, np.log10(frequency), phase)
    return {
        "ugf_mhz": 10 ** log_ugf * 1e-6,
        "phase_margin_deg": 180.0 + phase_at,
        "dc_gain_db": 20 * np.log10(magnitude[0]),
    }


def stability(paths, least_points=13):
    """Worst phase margin over common-mode points, each file named stability_VCM.dat."""
    from .wave import read

    points = []
    for path in paths:
        match = re.search(r"_([-+0-9.eE]+)\.dat$", Path(path).name)
        if not match:
            raise DataError(f"{path}: no common-mode value in the file name")
        columns = read(path, complex_columns=True)
        figures = loop_figures(np.real(column(columns, "frequency")), column(columns, "loop"))
        try:
            vcm = float(match.group(1))
        except ValueError:
            raise DataError(f"{path}: no common-mode value in the file name") from None
        points.append((vcm, figures))
    if len(points) < least_points:
        raise DataError(f"{len(points)} common-mode points, at least {least_points} needed")
    points.sort()
    figures = {}
    for vcm, point in points:
        tag = f"{vcm:.2f}".replace(".", "p")
        figures[f"phase_margin_deg_{tag}"] = point["phase_margin_deg"]
        figures[f"ugf_mhz_{tag}"] = point["ugf_mhz"]
    worst_vcm, worst = min(points, key=lambda item: item[1]["phase_margin_deg"])
    figures.update(worst)
    figures["worst_vcm_v"] = worst_vcm
    return figures


def power(columns, window):
    """Average current delivered by each supply over the last window seconds."""
    time = column(columns, "time")
    if time[-1] - time[0] < window:
        raise DataError("the record is shorter than the averaging window")
    span = time >= time[-1] - window
    figures = {}
    total = 0.0
    for name in ("avdd", "dvdd", "vrefh"):
        current = column(columns, f"i_{name}")
        delivered = -np.trapezoid(current[span], time[span]) / (time[span][-1] - time[span][0])
        figures[f"{name}_ua"] = delivered * 1e6
        total += delivered
    figures["supply_ua"] = total * 1e6
    return figures


def operating_current(path):
    """Bias supply current of the operating point at full supply, from a line 'ibias VALUE'."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise DataError(f"{path}: {error.strerror}") from error
    if len(lines) != 1 or len(lines[0]) != 2 or lines[0][0] != "ibias":
        raise DataError(f"{path}: expected one line 'ibias VALUE'")
    try:
        value = abs(float(lines[0][1]))
    except ValueError as error:
        raise DataError(f"{path}: unparsed current ({error})") from error
    if not np.isfinite(value):
        raise DataError(f"{path}: non-finite current")
    return value


def startup(columns, operating, share=0.95, tolerance=0.10, least_current=1e-6):
    """Signed time from the end of the supply ramp until the bias current stays above share of its final value.

    The time is negative when the current settles during the ramp. A final current more than
    tolerance away from the operating point at full supply (a bias stuck in a low state, or a
    core that never starts) counts as never settled: the whole record after the ramp.
    """
    if operating < least_current:
        raise DataError(f"the operating point carries {operating * 1e6:.3g} uA, no bias current")
    time = column(columns, "time")
    supply = column(columns, "vdd")
    current = np.abs(column(columns, "ibias"))
    ramp_end = time[np.nonzero(supply >= supply.max() * (1 - 1e-6))[0][0]]
    final = current[-1]
    if time[-1] - ramp_end < MIN_WINDOW:
        raise DataError("the record ends too soon after the supply ramp")
    figures = {"final_ua": final * 1e6, "operating_ua": operating * 1e6}
    if abs(final - operating) > tolerance * operating:
        figures["settled_us"] = (time[-1] - ramp_end) * 1e6
        return figures
    low = np.nonzero(current < share * final)[0]
    if not len(low):
        raise DataError("the bias current is settled at the first sample, so the record has no start")
    if low[-1] + 1 >= len(time):
        raise DataError("bias current never settled")
    figures["settled_us"] = (time[low[-1] + 1] - ramp_end) * 1e6
    return figures


def trip_point(difference, decision):
    """Input difference where the decisions change from 0 to 1, from a search's (difference, decision) pairs."""
    difference = np.asarray(difference, dtype=float)
    decision = np.asarray(decision, dtype=float)
    if np.any((decision != 0) & (decision != 1)):
        raise DataError("a decision is neither 0 nor 1")
    ones = difference[decision == 1]
    zeros = difference[decision == 0]
    if not len(ones) or not len(zeros):
        raise DataError("the trip point lies outside the searched range")
    if zeros.max() >= ones.min():
        raise DataError("decisions do not change once with the input difference (hysteresis or noise)")
    return (zeros.max() + ones.min()) / 2


def comparator(columns):
    """Trip points of both comparators with the real source networks and with stiff inputs, their
    differences, and the largest excursion of each VP while the latches decide."""
    figures = {}
    for prefix, suffix in (("", ""), ("p_", "_p")):
        real = trip_point(column(columns, f"diff_{prefix}real"), column(columns, f"decision_{prefix}real"))
        stiff = trip_point(column(columns, f"diff_{prefix}stiff"), column(columns, f"decision_{prefix}stiff"))
        figures[f"trip{suffix}_mv"] = real * 1e3
        figures[f"trip{suffix}_stiff_mv"] = stiff * 1e3
        figures[f"kickback{suffix}_mv"] = (real - stiff) * 1e3
        figures[f"vp{suffix}_dip_mv"] = float(np.max(column(columns, f"dip{suffix}"))) * 1e3
    return figures


def delay(time, source, source_level, target, target_level, rising_source, rising_target):
    """Time from the first source edge to the nearest target edge, negative when the target leads.

    A receiver that switches below the source's mid level flips before the source reaches it, so
    the nearest edge is taken rather than the next one.
    """
    edges = crossings(time, source, source_level, rising_source)
    if not len(edges):
        raise DataError("no source edge")
    targets = crossings(time, target, target_level, rising_target)
    if not len(targets):
        raise DataError("no target edge")
    return float(targets[np.argmin(np.abs(targets - edges[0]))] - edges[0])


# codes whose target lies below the input pairs' hand-over, by polarity
P_PAIR_MAX_STRAIGHT = 9
P_PAIR_MIN_CROSSED = 20


def p_pair_target(pol, code):
    """True where the line's target is served by the buffer's p pair."""
    return code >= P_PAIR_MIN_CROSSED if pol else code <= P_PAIR_MAX_STRAIGHT


def trims_by_pair(columns, after):
    """The trim shown in settled windows of pol and code after a time, as one code for each pair."""
    time = column(columns, "time")
    vdd = column(columns, "vdd")[-1]
    vddd = column(columns, "vddd")[-1]
    pol = (column(columns, "pol") > vddd / 2).astype(int)
    code = bits(columns, "code", 6, vddd / 2)
    trim = bits(columns, "trim", 5, vdd / 2)

    found = {"n": set(), "p": set()}
    for first, last, selection in _windows(time, pol * 64 + code, after):
        sample = last - GUARD if last < time[-1] else last
        shown = int(trim[min(np.searchsorted(time, sample), len(time) - 1)])
        found["p" if p_pair_target(selection >= 64, selection % 64) else "n"].add(shown)
    trims = {}
    for pair, shown in found.items():
        if not shown:
            raise DataError(f"no settled window after calibration selects the {pair} pair's trim")
        if len(shown) > 1:
            raise DataError(f"the {pair} pair's trim differs between windows: {sorted(shown)}")
        trims[pair] = shown.pop()
    return trims


def cosim(columns):
    """Clocks to done, both trims and the level-shifter delays of the co-simulation deck."""
    time = column(columns, "time")
    vdd = column(columns, "vdd")[-1]
    vddd = column(columns, "vddd")[-1]
    _, done, clocks = _sequence(columns)
    trims = trims_by_pair(columns, done)
    strobe = column(columns, "cmp_clk")
    shifted = column(columns, "strobe")
    shifted_bar = column(columns, "strobe_bar")
    latch = column(columns, "latch_qb")
    decision = column(columns, "cmp")
    return {
        "clocks": clocks,
        "trim_code": trims["n"],
        "trim_p_code": trims["p"],
        "level_up_rise_ns": delay(time, strobe, vddd / 2, shifted, vdd / 2, True, True) * 1e9,
        "level_up_fall_ns": delay(time, strobe, vddd / 2, shifted, vdd / 2, False, False) * 1e9,
        "level_up_outb_rise_ns": delay(time, strobe, vddd / 2, shifted_bar, vdd / 2, False, True) * 1e9,
        "level_up_outb_fall_ns": delay(time, strobe, vddd / 2, shifted_bar, vdd / 2, True, False) * 1e9,
        # the down shifter's input is timed where it switches, as in shifters()
        "level_down_rise_ns": delay(time, latch, vddd / 2, decision, vddd / 2, False, True) * 1e9,
        "level_down_fall_ns": delay(time, latch, vddd / 2, decision, vddd / 2, True, False) * 1e9,
    }


# each level_up copy of the shifter bench: its DVDD input, true and complement outputs
SHIFTER_COPIES = (
    ("code", "da", "dab"),
    ("fb", "fba", "fbab"),
    ("strobe", "strobe_h", "strobe_hb"),
    ("decision", "dec_h", "dec_hb"),
)


def shifters(columns):
    """Rising and falling output delays of every level_up copy and of the level_down, worst of each."""
    time = column(columns, "time")
    vdd = column(columns, "vdd")[-1]
    vddd = column(columns, "vddd")[-1]
    results = {}
    rises, falls = [], []
    for source, true, complement in SHIFTER_COPIES:
        drive = column(columns, source)
        rise = max(
            delay(time, drive, vddd / 2, column(columns, true), vdd / 2, True, True),
            delay(time, drive, vddd / 2, column(columns, complement), vdd / 2, False, True),
        )
        fall = max(
            delay(time, drive, vddd / 2, column(columns, true), vdd / 2, False, False),
            delay(time, drive, vddd / 2, column(columns, complement), vdd / 2, True, False),
        )
        results[f"{source}_rise_ns"] = rise * 1e9
        results[f"{source}_fall_ns"] = fall * 1e9
        rises.append(rise)
        falls.append(fall)
    results["level_up_rise_ns"] = max(rises) * 1e9
    results["level_up_fall_ns"] = max(falls) * 1e9

    # the down shifter inverts. Its input is timed at DVDD/2, near where the DVDD inverter
    # switches, because at AVDD/2 a rising input has already flipped the output
    shifted = column(columns, "dec_h")
    decision = column(columns, "cmp")
    results["level_down_rise_ns"] = delay(time, shifted, vddd / 2, decision, vddd / 2, False, True) * 1e9
    results["level_down_fall_ns"] = delay(time, shifted, vddd / 2, decision, vddd / 2, True, False) * 1e9
    return results


# input edges closer than this belong to one code step
STEP_CLUSTER = 10e-9
# a select counts as driven within this share of a rail
RAIL_SHARE = 0.1


def expected_lines(code):
    """Row and column of a code: rows in order, columns reversed on odd rows."""
    row, place = divmod(code, 8)
    return row, 7 - place if row % 2 else place


def code_steps(time, inputs, threshold):
    """Times of the code steps: the first input edge of each cluster."""
    edges = np.sort(np.concatenate([crossings(time, bit, threshold, rising) for bit in inputs for rising in (True, False)]))
    if not len(edges):
        raise DataError("the code inputs never switch")
    steps = [edges[0]]
    for edge in edges[1:]:
        if edge - steps[-1] > STEP_CLUSTER:
            steps.append(edge)
    return np.array(steps)


def decoder(columns, guard=2e-9):
    """Codes whose selects differ from their own row and column, and the worst step's delay.

    Each window runs from one code step to the next. Its code is read from the DVDD inputs at the
    window's end, where every select must lie within RAIL_SHARE of its rail: the true select of the
    code's row and column high and every other low, the complements the other way round. The delay
    of a step is the last crossing of AVDD/2 by any select before the next step.
    """
    time = column(columns, "time")
    vdd = column(columns, "vdd")[-1]
    vddd = column(columns, "vddd")[-1]
    inputs = [column(columns, f"d{bit}") for bit in range(6)]
    lines = {}
    for prefix in ("r", "rb", "cs", "csb"):
        lines[prefix] = [column(columns, f"{prefix}{index}") for index in range(8)]

    steps = code_steps(time, inputs, vddd / 2)
    starts = np.concatenate(([time[0]], steps))
    ends = np.concatenate((steps, [time[-1]]))
    seen = set()
    wrong = set()
    worst = None
    for index, (start, end) in enumerate(zip(starts, ends)):
        sample = end - guard
        if sample <= start:
            raise DataError(f"window at {start:g} s is shorter than the guard")
        code = sum(int(value_at(time, bit, sample) > vddd / 2) << place for place, bit in enumerate(inputs))
        seen.add(code)
        row, place = expected_lines(code)
        for prefix, selected in (("r", row), ("rb", row), ("cs", place), ("csb", place)):
            for line, signal in enumerate(lines[prefix]):
                high = (line == selected) != prefix.endswith("b")
                level = value_at(time, signal, sample)
                if (level < (1 - RAIL_SHARE) * vdd) if high else (level > RAIL_SHARE * vdd):
                    wrong.add(code)
        if index == 0:
            continue

        inside = (time > start) & (time < end)
        last = None
        for signals in lines.values():
            for signal in signals:
                for rising in (True, False):
                    times = crossings(time[inside], signal[inside], vdd / 2, rising)
                    if len(times) and (last is None or times[-1] > last):
                        last = float(times[-1])
        if last is None:
            raise DataError(f"the step to code {code} at {start:g} s moves no select")
        if worst is None or last - start > worst[0]:
            worst = (last - start, code)

    missing = sorted(set(range(64)) - seen)
    if missing:
        raise DataError(f"codes never applied: {missing}")
    if worst is None:
        raise DataError("no code step")
    return {"miscodes": len(wrong), "delay_ns": worst[0] * 1e9, "slowest_code": worst[1]}
