"""Synthetic records with known answers, written in the wrdata layout that the benches use."""
from pathlib import Path

import numpy as np

from measure import gamma


def write(path, columns):
    names = list(columns)
    data = np.column_stack([columns[name] for name in names])
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in data:
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")
    return path


def square(time, period, start, level):
    phase = np.clip((time - start) % period / period, 0, 1)
    return np.where((time >= start) & (phase < 0.5), level, 0.0)


def function_record(errors, vdd=3.3, vddd=1.2):
    """Code windows of 10 us after cal_done at 10 us; errors holds (code, error in local LSB) with the
    references straight, or (code, error, True) with them crossed."""
    time = np.arange(0, 10e-6 + 10e-6 * len(errors) + 1e-9, 10e-9)
    code = np.full(time.shape, 48)
    crossed = np.zeros(time.shape, dtype=bool)
    out = np.full(time.shape, float(gamma.target(48)))
    for index, (value, error, *cross) in enumerate(errors):
        span = time >= 10e-6 + index * 10e-6
        code[span] = value
        crossed[span] = bool(cross and cross[0])
        table = gamma.mirrored(value) if cross and cross[0] else gamma.target(value)
        out[span] = table + error * gamma.local_lsb(value)
    columns = {"time": time, "out": out, "vdd": np.full(time.shape, vdd), "vddd": np.full(time.shape, vddd),
               "cal_done": np.where(time > 10e-6 - 5e-9, vddd, 0.0), "cross": np.where(crossed, vdd, 0.0)}
    for bit in range(6):
        columns[f"code{bit}"] = np.where(code >> bit & 1, vdd, 0.0)
    return columns


def calibration_record(offset, step, offset_p=-2.1e-3, step_p=0.8e-3, vdd=3.3, vddd=1.2):
    """Ideal sign searches, the n-pair's and then the p-pair's: the residual while searching is
    offset + (code - 16) step - step/2. After calibration POL is low until 80 us, then high."""
    period = 1e-6
    release = 10e-6
    flip = 80e-6
    time = np.arange(0, 88e-6, 10e-9)
    clk = np.where(((time + period / 2) % period) < period / 2, vddd, 0.0)
    rst_n = np.where(time > release, vddd, 0.0)
    trim = np.full(time.shape, 16)
    fb_open = np.zeros(time.shape)
    cross = np.zeros(time.shape)
    vp = np.full(time.shape, float(gamma.target(48)))
    residual = np.full(time.shape, offset - step / 2)

    codes = []
    for first, search_offset, search_step in ((8, offset, step), (36, offset_p, step_p)):
        if first == 36:
            swap = time >= release + 33 * period
            cross[swap] = vdd
            vp[swap] = gamma.mirrored(48)
            trim[swap] = 16
            residual[swap] = search_offset - search_step / 2
        code = 0
        for bit in range(4, -1, -1):
            trial = code | 1 << bit
            begin = release + (first + 5 * (4 - bit)) * period
            span = time >= begin
            trim[span] = trial
            residual[span] = search_offset + (trial - 16) * search_step - search_step / 2
            fb_open[(time >= begin + 2 * period) & (time < begin + 5 * period)] = vdd
            if search_offset + (trial - 16) * search_step - search_step / 2 <= 0:
                code = trial
        codes.append(code)
    done = release + 61.5 * period
    final = time >= done
    straight = final & (time < flip)
    crossed = time >= flip
    trim[straight] = codes[0]
    residual[straight] = offset + (codes[0] - 16) * step
    cross[straight] = 0.0
    vp[straight] = gamma.target(48)
    trim[crossed] = codes[1]
    residual[crossed] = offset_p + (codes[1] - 16) * step_p
    cross[crossed] = vdd
    vp[crossed] = gamma.mirrored(48)
    columns = {"time": time, "out": vp + residual, "vp": vp, "clk": clk, "rst_n": rst_n,
               "fb_open": fb_open, "cal_done": np.where(final, vddd, 0.0), "cross": cross,
               "pol": np.where(crossed, vddd, 0.0),
               "vdd": np.full(time.shape, vdd), "vddd": np.full(time.shape, vddd)}
    for bit in range(5):
        columns[f"trim{bit}"] = np.where(trim >> bit & 1, vdd, 0.0)
    return columns, codes[0], codes[1]


def step_record(slew, tau, low=0.3, high=2.7, vdd=3.3):
    """Code steps up at 5 us and down at 25 us, then polarity flips up at 45 us and down at 65 us:
    slewing until slew * tau from the end, then exponential."""
    time = np.arange(0, 85e-6, 2e-9)
    step = np.where((time >= 5e-6) & (time < 25e-6), vdd, 0.0)
    pol = np.where((time >= 45e-6) & (time < 65e-6), vdd, 0.0)
    out = np.full(time.shape, low)
    for start, begin, end in ((5e-6, low, high), (25e-6, high, low), (45e-6, low, high), (65e-6, high, low)):
        span = time >= start
        t = time[span] - start
        sign = 1.0 if end > begin else -1.0
        knee = (abs(end - begin) - slew * tau) / slew
        remaining = np.where(t < knee, abs(end - begin) - slew * t, slew * tau * np.exp(-(t - knee) / tau))
        out[span] = end - sign * remaining
    return {"time": time, "out": out, "step": step, "pol": pol, "vdd": np.full(time.shape, vdd)}


def step_settle(slew, tau, swing=2.4, tolerance=5e-3):
    knee = (swing - slew * tau) / slew
    return knee + tau * np.log(slew * tau / tolerance)


def loop_record(dc_gain, pole1, pole2):
    frequency = np.logspace(0, 8, 400)
    s = 1j * frequency
    loop = dc_gain / ((1 + s / pole1) * (1 + s / pole2))
    return frequency, loop


def write_loop(path, frequency, loop):
    with open(path, "w") as handle:
        handle.write("frequency loop loop\n")
        for f, value in zip(frequency, loop):
            handle.write(f"{f:.9e} {value.real:.9e} {value.imag:.9e}\n")
    return path


def startup_record(ramp, tau, final=10e-6, start=None):
    """A bias whose current rises from start (the ramp's end unless given) with time constant tau."""
    start = ramp if start is None else start
    time = np.arange(0, ramp + 40e-6, 5e-9)
    vdd = np.minimum(time / ramp, 1.0) * 3.3
    current = np.where(time < start, 0.0, final * (1 - np.exp(-(time - start) / tau)))
    return {"time": time, "vdd": vdd, "ibias": current}


def write_operating_point(path, current):
    Path(path).write_text(f"ibias {current:.6e}\n")
    return path


def bisection(threshold, steps=14, span=0.02):
    """The (difference, decision) pairs of a bisection on an ideal comparator with this trip point."""
    low, high = -span, span
    pairs = []
    for _ in range(steps):
        middle = (low + high) / 2
        decision = 1 if middle > threshold else 0
        pairs.append((middle, decision))
        if decision:
            high = middle
        else:
            low = middle
    return pairs


def comparator_record(real, stiff, dips=(0.010, 0.017), real_p=-1.5e-3, stiff_p=0.7e-3, dips_p=(0.004, 0.009)):
    columns = {}
    for prefix, suffix, trips, excursions in (("", "", (real, stiff), dips), ("p_", "_p", (real_p, stiff_p), dips_p)):
        for copy, trip in zip(("real", "stiff"), trips):
            pairs = bisection(trip)
            columns[f"diff_{prefix}{copy}"] = np.array([pair[0] for pair in pairs])
            columns[f"decision_{prefix}{copy}"] = np.array([pair[1] for pair in pairs])
        columns[f"dip{suffix}"] = np.resize(np.array(excursions), len(pairs))
    return columns


def shifted_edges(rise_delay, fall_delay, vdd=3.3, vddd=1.2):
    """A DVDD strobe pulse and its AVDD copies after known delays, plus a latch and its level-down copy."""
    time = np.arange(0, 4e-6, 0.1e-9)
    strobe = np.where((time >= 1e-6) & (time < 2e-6), vddd, 0.0)
    shifted = np.where((time >= 1e-6 + rise_delay) & (time < 2e-6 + fall_delay), vdd, 0.0)
    shifted_bar = vdd - np.where((time >= 1e-6 + fall_delay) & (time < 2e-6 + rise_delay), vdd, 0.0)
    latch_qb = np.where(time < 2.5e-6, vdd, 0.0)
    cmp = np.where(time >= 2.5e-6 + rise_delay, vddd, 0.0)
    return time, strobe, shifted, shifted_bar, latch_qb, cmp


def cosim_record(windows, vdd=3.3, vddd=1.2, rise_delay=2e-9, fall_delay=3e-9):
    """Seven clocks to cal_done, one strobe and decision, then (pol, code, trim) windows of 3 us each."""
    time = np.arange(0, 6.52e-6 + 3e-6 * len(windows) + 1e-9, 1e-9)
    columns = {"time": time, "vdd": np.full(time.shape, vdd), "vddd": np.full(time.shape, vddd)}
    columns["clk"] = square(time - 0.5e-6, 1e-6, 0.0, vddd)
    columns["rst_n"] = np.where(time > 0.3e-6, vddd, 0.0)
    columns["cal_done"] = np.where(time > 6.52e-6, vddd, 0.0)
    columns["cmp_clk"] = np.where((time >= 2e-6) & (time < 3e-6), vddd, 0.0)
    columns["strobe"] = np.where((time >= 2e-6 + rise_delay) & (time < 3e-6 + fall_delay), vdd, 0.0)
    columns["strobe_bar"] = vdd - np.where((time >= 2e-6 + fall_delay) & (time < 3e-6 + rise_delay), vdd, 0.0)
    # the latch output moves in 2 ns ramps, and the level-down follows from where they cross DVDD/2
    columns["latch_qb"] = vdd * (1 - np.clip((time - 3.5e-6) / 2e-9, 0, 1) + np.clip((time - 4.5e-6) / 2e-9, 0, 1))
    falls = 3.5e-6 + 2e-9 * (1 - vddd / 2 / vdd)
    rises = 4.5e-6 + 2e-9 * (vddd / 2 / vdd)
    columns["cmp"] = np.where((time >= falls + rise_delay) & (time < rises + fall_delay), vddd, 0.0)

    pol = np.zeros(time.shape, dtype=int)
    code = np.full(time.shape, 5)
    trim = np.full(time.shape, 16)
    for index, (polarity, value, shown) in enumerate(windows):
        span = time >= 6.52e-6 + index * 3e-6
        pol[span] = polarity
        code[span] = value
        # the trim output follows its inputs 40 ns later
        trim[time >= 6.52e-6 + index * 3e-6 + 40e-9] = shown
    columns["pol"] = pol * vddd
    for bit in range(6):
        columns[f"code{bit}"] = np.where(code >> bit & 1, vddd, 0.0)
        if bit < 5:
            columns[f"trim{bit}"] = np.where(trim >> bit & 1, vdd, 0.0)
    return columns


def shifter_record(delays, down_delays=(1.5e-9, 0.1e-9), vdd=3.3, vddd=1.2):
    """The shifter bench's pulse at 20 ns and 220 ns through each level_up copy after its (rise, fall) delays.

    The true output follows the input and the complement mirrors it; the level_down output is the
    inverse of the decision copy's true output after its own (rise, fall) delays.
    """
    time = np.arange(0, 420e-9, 0.05e-9)
    columns = {"time": time, "vdd": np.full(time.shape, vdd), "vddd": np.full(time.shape, vddd)}
    drive = np.where((time >= 20e-9) & (time < 220e-9), vddd, 0.0)
    names = {"code": ("da", "dab"), "fb": ("fba", "fbab"), "strobe": ("strobe_h", "strobe_hb"), "decision": ("dec_h", "dec_hb")}
    for source, (true, complement) in names.items():
        rise, fall = delays[source]
        columns[source] = drive
        columns[true] = np.where((time >= 20e-9 + rise) & (time < 220e-9 + fall), vdd, 0.0)
        columns[complement] = vdd - np.where((time >= 20e-9 + fall) & (time < 220e-9 + rise), vdd, 0.0)
    rise, fall = delays["decision"]
    down_rise, down_fall = down_delays
    columns["cmp"] = vddd - np.where((time >= 20e-9 + rise + down_fall) & (time < 220e-9 + fall + down_rise), vddd, 0.0)
    return columns


def decoder_record(delays=None, period=100e-9, settle=5e-9, stuck=None, straight_columns=False, vdd=3.3, vddd=1.2):
    """Code 63, then codes 0 to 63 one a period, through an ideal decoder whose selects move after a delay.

    delays maps a code to the delay of the step into it (settle otherwise); stuck names a select held
    at a level; straight_columns leaves the odd rows' columns in order, as a decoder without the fold.
    """
    delays = delays or {}
    time = np.arange(0, 65 * period, 0.25e-9)
    columns = {"time": time, "vdd": np.full(time.shape, vdd), "vddd": np.full(time.shape, vddd)}
    starts = np.arange(65) * period
    codes = np.array([63] + list(range(64)))
    window = np.clip(np.searchsorted(starts, time, side="right") - 1, 0, 64)
    for bit in range(6):
        level = np.where(codes[window] >> bit & 1, vddd, 0.0)
        # 1 ns edges centred 0.5 ns after each step
        previous = np.where(codes[np.maximum(window - 1, 0)] >> bit & 1, vddd, 0.0)
        share = np.clip((time - starts[window]) / 1e-9, 0, 1)
        columns[f"d{bit}"] = np.where(window > 0, previous + (level - previous) * share, level)
    for prefix in ("r", "rb", "cs", "csb"):
        for line in range(8):
            targets = []
            for code in codes:
                row, place = divmod(int(code), 8)
                if prefix.startswith("c"):
                    place = place if straight_columns or row % 2 == 0 else 7 - place
                    selected = place == line
                else:
                    selected = row == line
                targets.append(vdd if selected != prefix.endswith("b") else 0.0)
            targets = np.array(targets)
            # the inputs cross half swing 0.5 ns after the step, the selects a delay later
            wait = np.array([0.0] + [delays.get(code, settle) for code in range(64)])
            share = np.clip((time - starts[window] - 0.5e-9 - wait[window]) / 1e-9 + 0.5, 0, 1)
            share[window == 0] = 1.0
            signal = targets[np.maximum(window - 1, 0)] + (targets[window] - targets[np.maximum(window - 1, 0)]) * share
            if stuck and stuck[0] == f"{prefix}{line}":
                signal = np.full(time.shape, stuck[1])
            columns[f"{prefix}{line}"] = signal
    return columns
