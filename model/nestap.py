"""Behavioural model of the Nestap channel."""
import math
from dataclasses import dataclass, field

import numpy as np

from measure import gamma

TRIM_BITS = 5
TRIM_MID = 1 << (TRIM_BITS - 1)
TRIM_MAX = (1 << TRIM_BITS) - 1
WEIGHTS = 2.0 ** np.arange(TRIM_BITS)
CAL_CODE = 48
# after calibration the p-pair's trim serves targets below the input pairs' hand-over
P_TRIM_LAST_STRAIGHT = 9
P_TRIM_FIRST_CROSSED = 20
INTEGRATION_TIME = 2e-6
CALIBRATION_TIME = 62e-6
OFFSET_LIMIT = 2e-3
ERROR_LIMIT_LSB = 0.5
BOLTZMANN = 1.380649e-23


def uses_p_trim(code, crossed):
    """Whether the logic gives a code the p-pair's trim, by the pair that its target lies on."""
    code = np.asarray(code)
    return code >= P_TRIM_FIRST_CROSSED if crossed else code <= P_TRIM_LAST_STRAIGHT


def trim_units(code, weights=None):
    """Units steered to one summing node less half of all units, c - 15.5 at nominal weights."""
    if weights is None:
        return code - TRIM_MAX / 2
    weights = np.asarray(weights, dtype=float)
    bits = np.array([(code >> bit) & 1 for bit in range(TRIM_BITS)], dtype=float)
    return float(bits @ weights - weights.sum() / 2)


def trial_volts(offset, step, code, error=0.0, weights=None, half=1.0):
    """What the comparator sees at a trial code, with the half-step cell on."""
    return offset + step * (trim_units(code, weights) - half / 2) + error


def search(trial):
    """Sign-only search from 10000: a trial that sees a positive value clears its bit."""
    code = 0
    for bit in reversed(range(TRIM_BITS)):
        code |= 1 << bit
        if trial(code) > 0:
            code &= ~(1 << bit)
    return code


def trim_search(offset, step, error=0.0, weights=None, half=1.0):
    """The search on one offset; error is one value for every trial or one a trial, in order."""
    errors = iter(np.broadcast_to(np.asarray(error, dtype=float), (TRIM_BITS,)))
    return search(lambda code: trial_volts(offset, step, code, next(errors), weights, half))


def residual(offset, step, code, weights=None):
    """Offset left at a trim code once the half-step cell is off."""
    return offset + step * trim_units(code, weights)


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


def finite(name, value, shape=None):
    value = np.asarray(value, dtype=float)
    if (shape is not None and value.shape != shape) or value.size == 0 or not np.all(np.isfinite(value)):
        raise ValueError(f"{name} needs finite values" + (f" of shape {shape}" if shape else ""))
    return value


@dataclass
class Buffer:
    """Offset and trim step measured at a few input levels, and the DC loop gain."""
    levels: np.ndarray
    offset: np.ndarray
    step: np.ndarray
    loop_gain: float

    def __post_init__(self):
        self.levels = finite("levels", self.levels)
        if self.levels.ndim != 1 or self.levels.size < 2 or np.any(np.diff(self.levels) <= 0):
            raise ValueError("the levels must rise, at least two of them")
        self.offset = finite("offset", self.offset, self.levels.shape)
        self.step = finite("step", self.step, self.levels.shape)
        if np.any(self.step <= 0):
            raise ValueError("the trim step must be positive at every level")
        if not self.loop_gain > 1:
            raise ValueError("the loop gain must exceed one")

    # straight lines between the measured levels, held flat beyond the outer ones
    def offset_at(self, volts):
        return np.interp(volts, self.levels, self.offset)

    def step_at(self, volts):
        return np.interp(volts, self.levels, self.step)


@dataclass
class Channel:
    """One corner: the string's 64 taps with the references straight and crossed, the buffer, and
    its unity-gain frequency."""
    taps: np.ndarray
    buffer: Buffer
    unity_hz: float
    crossed_taps: np.ndarray
    offset: np.ndarray = field(init=False, repr=False)
    step: np.ndarray = field(init=False, repr=False)
    crossed_offset: np.ndarray = field(init=False, repr=False)
    crossed_step: np.ndarray = field(init=False, repr=False)

    def __post_init__(self):
        self.taps = finite("taps", self.taps, (gamma.CODES,))
        self.crossed_taps = finite("crossed taps", self.crossed_taps, (gamma.CODES,))
        if not self.unity_hz > 0:
            raise ValueError("the unity-gain frequency must be positive")
        self.offset = self.buffer.offset_at(self.taps)
        self.step = self.buffer.step_at(self.taps)
        self.crossed_offset = self.buffer.offset_at(self.crossed_taps)
        self.crossed_step = self.buffer.step_at(self.crossed_taps)

    @property
    def loop_gain(self):
        return self.buffer.loop_gain

    def polarity(self, crossed):
        """Taps, offsets and trim steps of one table."""
        if crossed:
            return self.crossed_taps, self.crossed_offset, self.crossed_step
        return self.taps, self.offset, self.step

    def seen(self, offset=None, taps=None, crossed=False):
        """Output less tap at code 48 and mid-scale without the half-step cell, what a search trims."""
        own_taps, own_offset, _ = self.polarity(crossed)
        offset = own_offset if offset is None else offset
        taps = own_taps if taps is None else taps
        return offset[CAL_CODE] - taps[CAL_CODE] / self.loop_gain

    def trim(self, error=0.0, weights=None, half=1.0, crossed=False):
        return trim_search(self.seen(crossed=crossed), self.polarity(crossed)[2][CAL_CODE], error, weights, half)

    def trims(self):
        """The n-pair's trim, found straight, and the p-pair's, found crossed."""
        return self.trim(), self.trim(crossed=True)

    def volts(self, trim, weights=None, offset=None, taps=None, crossed=False):
        """Every code of one table at one trim."""
        own_taps, own_offset, step = self.polarity(crossed)
        offset = own_offset if offset is None else offset
        taps = own_taps if taps is None else taps
        return output(taps, self.loop_gain, offset + step * trim_units(trim, weights))

    def line_volts(self, trims, crossed=False, weights=None, offset=None, taps=None):
        """Every code of one table, each at the trim that the logic chooses for it."""
        codes = np.arange(gamma.CODES)
        return np.where(uses_p_trim(codes, crossed),
                        self.volts(trims[1], weights, offset, taps, crossed),
                        self.volts(trims[0], weights, offset, taps, crossed))


def agreement(channel, transistor, crossed_transistor):
    """The model at its own trims against the transistor outputs of both tables at theirs."""
    transistor = finite("transistor outputs", transistor, (gamma.CODES,))
    crossed_transistor = finite("crossed transistor outputs", crossed_transistor, (gamma.CODES,))
    trims = channel.trims()
    difference = channel.line_volts(trims) - transistor
    crossed_difference = channel.line_volts(trims, crossed=True) - crossed_transistor
    index, worst = largest(np.concatenate((difference, crossed_difference)))
    return {"model_trim": trims[0], "model_trim_p": trims[1], "code": index % gamma.CODES,
            "crossed": index >= gamma.CODES, "worst": worst,
            "difference": difference, "crossed_difference": crossed_difference}


def trim_difference(model_trims, transistor_trims):
    """The model's trim less the transistors' for the pair where they differ most, signed."""
    differences = [model - transistor for model, transistor in zip(model_trims, transistor_trims, strict=True)]
    return differences[largest(differences)[0]]


@dataclass
class Group:
    """Matched devices that set the offset: sigma of one device's threshold and current factor,
    and its g_m and I_D over the input g_m at each code, straight and crossed."""
    name: str
    vt_sigma: float
    beta_sigma: float
    gm_weight: np.ndarray
    id_weight: np.ndarray
    crossed_gm_weight: np.ndarray
    crossed_id_weight: np.ndarray


def group_sigma(groups, code=CAL_CODE, crossed=False):
    def weights(group):
        if crossed:
            return group.crossed_gm_weight[code], group.crossed_id_weight[code]
        return group.gm_weight[code], group.id_weight[code]
    return math.sqrt(sum((g.vt_sigma * weights(g)[0]) ** 2 + (g.beta_sigma * weights(g)[1]) ** 2 for g in groups))


def mos_sigma(coefficient, area_um2):
    """Kit mismatch: a coefficient in units per um over the square root of W L m."""
    if area_um2 <= 0:
        raise ValueError("device area must be positive")
    return coefficient / math.sqrt(area_um2)


def current_sigma(vt_sigma, beta_sigma, gm_over_id):
    """Relative sigma of a drain current from its threshold and current-factor sigmas."""
    if not gm_over_id > 0:
        raise ValueError("g_m over I_D must be positive")
    return math.hypot(gm_over_id * vt_sigma, beta_sigma)


def rppd_sigma(width_um, length_um, rsh_percent_um, width_um15, length_um15):
    """Relative sigma of an rppd body, as the kit's r3_cmc draws sheet, width and length."""
    return math.sqrt((0.01 * rsh_percent_um / math.sqrt(width_um * length_um)) ** 2
                     + (width_um15 / math.sqrt(length_um) / width_um) ** 2
                     + (length_um15 / math.sqrt(width_um) / length_um) ** 2)


def density_squared(frequency, density):
    frequency = finite("frequency", frequency)
    density = finite("density", density, frequency.shape)
    if frequency.size < 2 or np.any(np.diff(frequency) <= 0) or frequency[0] <= 0 or np.any(density < 0):
        raise ValueError("a noise spectrum needs rising positive frequencies and densities of at least zero")
    return frequency, density ** 2


def band_rms(frequency, density, start=None):
    """Root of the density squared integrated from start (or the sweep's first point) to its last."""
    frequency, power = density_squared(frequency, density)
    start = frequency[0] if start is None else start
    if not frequency[0] <= start < frequency[-1]:
        raise ValueError(f"{start:g} Hz lies outside the noise sweep")
    grid = np.concatenate(([start], frequency[frequency > start]))
    values = np.exp(np.interp(np.log(grid), np.log(frequency), np.log(np.maximum(power, 1e-300))))
    return math.sqrt(np.trapezoid(values, grid))


def window_rms(frequency, density, time=INTEGRATION_TIME, start=1 / CALIBRATION_TIME):
    """Input noise averaged over an integration of length time.

    The integrator weights the input by the window's sinc squared, whose noise bandwidth is
    1 / (2 time), 250 kHz at 2 us. Noise slower than a calibration (start) is the same in every
    trial and after it, so the search trims it with the offset.
    """
    frequency, power = density_squared(frequency, density)
    top = 100 / time
    if not frequency[0] <= start < top <= frequency[-1]:
        raise ValueError(f"the noise sweep must hold {start:g} to {top:g} Hz")
    # a linear grid fine enough to follow the window's lobes, 1/(50 time) apart
    grid = np.arange(start, top, 1 / (50 * time))
    values = np.exp(np.interp(np.log(grid), np.log(frequency), np.log(np.maximum(power, 1e-300))))
    return math.sqrt(np.trapezoid(values * np.sinc(grid * time) ** 2, grid))


def thermal_density(ohm, celsius):
    return math.sqrt(4 * BOLTZMANN * (celsius + 273.15) * ohm)


@dataclass
class Spread:
    """What varies between channels and between trials: offset groups (weights over codes), each
    string step's relative sigma and the string current, each comparator's offset and the noise of
    one decision at the buffer input (n-pair search, then p-pair search), and the relative sigma of
    one trim unit's current."""
    groups: list
    string_sigma: np.ndarray
    string_current: float
    comparator_sigma: float
    trial_sigma: float
    unit_sigma: float
    comparator_p_sigma: float
    trial_p_sigma: float


def drawn_weights(rng, unit_sigma, samples):
    """Binary weights and the half-step unit in units; a weight of n units spreads as one unit over sqrt(n)."""
    nominal = np.append(WEIGHTS, 1.0)
    return nominal * (1 + unit_sigma / np.sqrt(nominal) * rng.standard_normal((samples, nominal.size)))


def yield_run(channel, spread, samples=2000, seed=20261224):
    """Mismatch samples of the channel, each trimmed at code 48 in both searches; one row of figures a sample.

    A sample's device mismatch moves both tables, each by its own weights. Its string errors are
    mirrored in the crossed table, whose taps count from the other end.
    """
    rng = np.random.default_rng(seed)
    steps = steps_from_taps(channel.taps, spread.string_current)
    nominal = string_taps(steps)
    step_sigma = np.broadcast_to(np.asarray(spread.string_sigma, dtype=float), steps.shape)

    offset = np.tile(channel.offset, (samples, 1))
    crossed_offset = np.tile(channel.crossed_offset, (samples, 1))
    for group in spread.groups:
        draw = rng.standard_normal(samples)
        offset += np.outer(draw, group.vt_sigma * group.gm_weight)
        crossed_offset += np.outer(draw, group.vt_sigma * group.crossed_gm_weight)
        draw = rng.standard_normal(samples)
        offset += np.outer(draw, group.beta_sigma * group.id_weight)
        crossed_offset += np.outer(draw, group.beta_sigma * group.crossed_id_weight)
    drawn = steps * (1 + step_sigma * rng.standard_normal((samples, steps.size)))
    moved = string_taps(drawn) - nominal
    taps = channel.taps + moved
    crossed_taps = channel.crossed_taps - moved
    comparator = spread.comparator_sigma * rng.standard_normal(samples)
    trials = spread.trial_sigma * rng.standard_normal((samples, TRIM_BITS))
    units = drawn_weights(rng, spread.unit_sigma, samples)
    comparator_p = spread.comparator_p_sigma * rng.standard_normal(samples)
    trials_p = spread.trial_p_sigma * rng.standard_normal((samples, TRIM_BITS))

    codes = np.arange(gamma.CODES)
    lsb = gamma.local_lsb(codes)
    rows = []
    for index in range(samples):
        weights, half = units[index, :TRIM_BITS], units[index, TRIM_BITS]
        before = channel.seen(offset[index], taps[index])
        before_p = channel.seen(crossed_offset[index], crossed_taps[index], crossed=True)
        trims = (trim_search(before, channel.step[CAL_CODE], comparator[index] + trials[index], weights, half),
                 trim_search(before_p, channel.crossed_step[CAL_CODE], comparator_p[index] + trials_p[index],
                             weights, half))
        volts = channel.line_volts(trims, False, weights, offset[index], taps[index])
        crossed_volts = channel.line_volts(trims, True, weights, crossed_offset[index], crossed_taps[index])
        rows.append({
            "offset_before": before,
            "offset_p_before": before_p,
            "trim_code": trims[0],
            "trim_p_code": trims[1],
            "offset": volts[CAL_CODE] - taps[index, CAL_CODE],
            "offset_p": crossed_volts[CAL_CODE] - crossed_taps[index, CAL_CODE],
            "worst_error_lsb": float(np.max(np.abs((volts - gamma.target(codes)) / lsb))),
            "worst_mirrored_error_lsb": float(np.max(np.abs((crossed_volts - gamma.mirrored(codes)) / lsb))),
            "dc_residue": largest(gamma.residue(volts, crossed_volts))[1],
        })
    return rows


def passes(row):
    return (abs(row["offset"]) <= OFFSET_LIMIT and abs(row["offset_p"]) <= OFFSET_LIMIT
            and row["worst_error_lsb"] <= ERROR_LIMIT_LSB and row["worst_mirrored_error_lsb"] <= ERROR_LIMIT_LSB)


def yield_percent(rows):
    if not rows:
        raise ValueError("no samples")
    return 100.0 * sum(passes(row) for row in rows) / len(rows)


def drift(offset, cold, hot):
    """Residual at the hot end of a trim found at the cold end; cold and hot are (offset, step)."""
    trim = trim_search(cold[0] + offset, cold[1])
    return trim, residual(hot[0] + offset, hot[1], trim)


def recalibration_change(step_cold, step_hot, span, limit=OFFSET_LIMIT):
    """Temperature change after which a trim leaves more than limit, the step taken as linear in it.

    The worst offset inside the range is 16 steps (or 15), which the search leaves at a rail code
    with half a step over, and its trim current then moves by 15.5 times the step's change. The
    larger of the two steps gives the larger half step, so it is the worst place to trim.
    """
    if not (step_cold > 0 and step_hot > 0 and span > 0):
        raise ValueError("steps and temperature span must be positive")
    slope = abs(step_hot - step_cold) / span
    left = limit - max(step_cold, step_hot) / 2
    if slope == 0 or left <= 0:
        raise ValueError("the trim step does not drift, or half a step already exceeds the limit")
    return left / (TRIM_MAX / 2 * slope)
