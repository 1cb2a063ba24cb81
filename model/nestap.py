"""Behavioural model of the Nestap channel."""
import math
from dataclasses import dataclass

import numpy as np

from measure import gamma

TRIM_BITS = 5
TRIM_MID = 1 << (TRIM_BITS - 1)
TRIM_MAX = (1 << TRIM_BITS) - 1
CAL_CODE = 48
INTEGRATION_TIME = 5e-6
OFFSET_LIMIT = 2e-3
ERROR_LIMIT_LSB = 0.5


def trial_volts(offset, step, code, error=0.0):
    """What the comparator sees at a trial code, with the half-step cell on."""
    return offset + step * (code - TRIM_MID) + error


def search(trial):
    """Sign-only search from 10000: a trial that sees a positive value clears its bit."""
    code = 0
    for bit in reversed(range(TRIM_BITS)):
        code |= 1 << bit
        if trial(code) > 0:
            code &= ~(1 << bit)
    return code


def trim_search(offset, step, error=0.0):
    return search(lambda code: trial_volts(offset, step, code, error))


def residual(offset, step, code):
    """Offset left at a trim code once the half-step cell is off."""
    return offset + step * (code - (TRIM_MAX / 2))


def largest(values):
    """Index and magnitude of the value farthest from zero."""
    values = np.abs(np.asarray(values, dtype=float))
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise ValueError("no finite values to choose from")
    index = int(np.argmax(values))
    return index, float(values[index])


def integration_gain(unity_hz, time=INTEGRATION_TIME):
    return 1 + 2 * math.pi * unity_hz * time


def output(tap, loop_gain, offset):
    return np.asarray(tap) * (1 - 1 / loop_gain) + offset


def offset_and_step(out_low, out_high, vp, loop_gain):
    """Systematic offset and trim step from unity-gain outputs at trim 0 and at trim 31."""
    out_low, out_high, vp = (np.asarray(value, dtype=float) for value in (out_low, out_high, vp))
    step = (out_high - out_low) / TRIM_MAX
    offset = (out_low + out_high) / 2 - vp * (1 - 1 / loop_gain)
    return offset, step


def decision_sigma(preamp_sigma, latch_sigma, preamp_gain, gain):
    """Comparator offset at its inputs over the integration gain."""
    if preamp_gain <= 1 or gain < 1:
        raise ValueError("preamp gain and integration gain must exceed one")
    return math.hypot(preamp_sigma, latch_sigma / preamp_gain) / gain


def string_taps(steps, span=gamma.SPAN, vrefl=gamma.VREFL, source_ohm=50.0):
    """Tap voltages of a string of step resistances between two sources of source_ohm."""
    steps = np.asarray(steps, dtype=float)
    current = span / (2 * source_ohm + steps.sum(axis=-1, keepdims=True))
    below = np.concatenate((np.zeros(steps.shape[:-1] + (1,)), np.cumsum(steps, axis=-1)), axis=-1)
    return vrefl + current * (source_ohm + below)


def steps_from_taps(taps, current):
    taps = np.asarray(taps, dtype=float)
    if current <= 0 or np.any(np.diff(taps) <= 0):
        raise ValueError("the string's taps must rise with code under a positive current")
    return np.diff(taps) / current


@dataclass
class Channel:
    """One corner's parameters, every array over the 64 codes."""
    taps: np.ndarray
    offset: np.ndarray
    step: np.ndarray
    loop_gain: float
    unity_hz: float

    def __post_init__(self):
        for name in ("taps", "offset", "step"):
            value = np.asarray(getattr(self, name), dtype=float)
            if value.shape != (gamma.CODES,) or not np.all(np.isfinite(value)):
                raise ValueError(f"{name} needs {gamma.CODES} finite values")
            setattr(self, name, value)
        if np.any(self.step <= 0):
            raise ValueError("the trim step must be positive at every code")
        if not self.loop_gain > 1 or not self.unity_hz > 0:
            raise ValueError("loop gain and unity-gain frequency must be positive")

    def trim(self, error=0.0):
        return trim_search(self.offset[CAL_CODE], self.step[CAL_CODE], error)

    def volts(self, trim):
        return output(self.taps, self.loop_gain, residual(self.offset, self.step, trim))


@dataclass
class Group:
    """Matched devices that set the offset: sigma of one device's threshold and current factor,
    and its g_m and I_D over the input g_m at each code."""
    name: str
    vt_sigma: float
    beta_sigma: float
    gm_weight: np.ndarray
    id_weight: np.ndarray


def group_sigma(groups, code=CAL_CODE):
    return math.sqrt(sum((g.vt_sigma * g.gm_weight[code]) ** 2 + (g.beta_sigma * g.id_weight[code]) ** 2
                         for g in groups))


def mos_sigma(coefficient, area_um2):
    """Kit mismatch: a coefficient in units per um over the square root of W L m."""
    if area_um2 <= 0:
        raise ValueError("device area must be positive")
    return coefficient / math.sqrt(area_um2)


def rppd_sigma(width_um, length_um, rsh_percent_um, width_um15, length_um15):
    """Relative sigma of an rppd body, as the kit's r3_cmc draws sheet, width and length."""
    return math.sqrt((0.01 * rsh_percent_um / math.sqrt(width_um * length_um)) ** 2
                     + (width_um15 / math.sqrt(length_um) / width_um) ** 2
                     + (length_um15 / math.sqrt(width_um) / length_um) ** 2)


def yield_run(channel, groups, step_sigma, error_sigma, current, samples=2000, seed=20261224):
    """Mismatch samples of the channel, each trimmed at code 48; one row of figures a sample."""
    rng = np.random.default_rng(seed)
    steps = steps_from_taps(channel.taps, current)
    nominal = string_taps(steps)
    step_sigma = np.broadcast_to(np.asarray(step_sigma, dtype=float), steps.shape)

    offset = np.tile(channel.offset, (samples, 1))
    for group in groups:
        offset += np.outer(rng.standard_normal(samples), group.vt_sigma * group.gm_weight)
        offset += np.outer(rng.standard_normal(samples), group.beta_sigma * group.id_weight)
    drawn = steps * (1 + step_sigma * rng.standard_normal((samples, steps.size)))
    taps = channel.taps + string_taps(drawn) - nominal
    errors = error_sigma * rng.standard_normal(samples)

    codes = np.arange(gamma.CODES)
    target = gamma.target(codes)
    lsb = gamma.local_lsb(codes)
    rows = []
    for index in range(samples):
        trim = trim_search(offset[index, CAL_CODE], channel.step[CAL_CODE], errors[index])
        left = residual(offset[index], channel.step, trim)
        volts = output(taps[index], channel.loop_gain, left)
        rows.append({
            "offset_before": offset[index, CAL_CODE],
            "trim_code": trim,
            "offset": left[CAL_CODE],
            "worst_error_lsb": float(np.max(np.abs((volts - target) / lsb))),
        })
    return rows


def passes(row):
    return abs(row["offset"]) <= OFFSET_LIMIT and row["worst_error_lsb"] <= ERROR_LIMIT_LSB


def yield_percent(rows):
    if not rows:
        raise ValueError("no samples")
    return 100.0 * sum(passes(row) for row in rows) / len(rows)


def drift(offset, cold, hot):
    """Residual at the hot end of a trim found at the cold end; cold and hot are (offset, step)."""
    trim = trim_search(cold[0] + offset, cold[1])
    return trim, residual(hot[0] + offset, hot[1], trim)
