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
    """Code windows of 10 us after cal_done at 10 us; errors maps code to its error in local LSB."""
    time = np.arange(0, 10e-6 + 10e-6 * len(errors) + 1e-9, 10e-9)
    code = np.full(time.shape, 48)
    out = np.full(time.shape, float(gamma.target(48)))
    for index, (value, error) in enumerate(errors):
        span = time >= 10e-6 + index * 10e-6
        code[span] = value
        out[span] = gamma.target(value) + error * gamma.local_lsb(value)
    columns = {"time": time, "out": out, "vdd": np.full(time.shape, vdd), "vddd": np.full(time.shape, vddd),
               "cal_done": np.where(time > 10e-6 - 5e-9, vddd, 0.0)}
    for bit in range(6):
        columns[f"code{bit}"] = np.where(code >> bit & 1, vdd, 0.0)
    return columns


def calibration_record(offset, step, vdd=3.3, vddd=1.2):
    """An ideal sign search: residual = offset + (code - 16) step - step/2 while searching."""
    period = 1e-6
    release = 10e-6
    time = np.arange(0, release + 70e-6, 10e-9)
    clk = np.where(((time + period / 2) % period) < period / 2, vddd, 0.0)
    rst_n = np.where(time > release, vddd, 0.0)
    trim = np.full(time.shape, 16)
    fb_open = np.zeros(time.shape)
    residual = np.full(time.shape, offset - step / 2)

    code = 0
    for bit in range(4, -1, -1):
        trial = code | 1 << bit
        begin = release + (10 + 9 * (4 - bit)) * period
        span = time >= begin
        trim[span] = trial
        residual[span] = offset + (trial - 16) * step - step / 2
        fb_open[(time >= begin + 3 * period) & (time < begin + 9 * period)] = vdd
        if offset + (trial - 16) * step - step / 2 <= 0:
            code = trial
    done = release + 55.5 * period
    final = time >= done
    trim[final] = code
    residual[final] = offset + (code - 16) * step
    vp = np.full(time.shape, float(gamma.target(48)))
    columns = {"time": time, "out": vp + residual, "vp": vp, "clk": clk, "rst_n": rst_n,
               "fb_open": fb_open, "cal_done": np.where(final, vddd, 0.0),
               "vdd": np.full(time.shape, vdd), "vddd": np.full(time.shape, vddd)}
    for bit in range(5):
        columns[f"trim{bit}"] = np.where(trim >> bit & 1, vdd, 0.0)
    return columns, code


def step_record(slew, tau, low=0.3, high=2.7, vdd=3.3):
    """Steps up at 5 us and down at 25 us: slewing until slew * tau from the end, then exponential."""
    time = np.arange(0, 45e-6, 2e-9)
    step = np.where((time >= 5e-6) & (time < 25e-6), vdd, 0.0)
    out = np.full(time.shape, low)
    for start, begin, end in ((5e-6, low, high), (25e-6, high, low)):
        span = time >= start
        t = time[span] - start
        sign = 1.0 if end > begin else -1.0
        knee = (abs(end - begin) - slew * tau) / slew
        remaining = np.where(t < knee, abs(end - begin) - slew * t, slew * tau * np.exp(-(t - knee) / tau))
        out[span] = end - sign * remaining
    return {"time": time, "out": out, "step": step, "vdd": np.full(time.shape, vdd)}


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
