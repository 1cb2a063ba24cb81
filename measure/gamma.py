import numpy as np

CODES = 64
VREFL = 0.3
SPAN = 2.4
GAMMA = 2.2


def target(code):
    return VREFL + SPAN * (np.asarray(code, dtype=float) / (CODES - 1)) ** (1 / GAMMA)


def local_lsb(code):
    """The smaller of the two steps beside a code."""
    code = np.asarray(code)
    if np.any((code < 0) | (code >= CODES)):
        raise ValueError("code out of range")
    below = np.where(code > 0, target(code) - target(np.maximum(code - 1, 0)), np.inf)
    above = np.where(code < CODES - 1, target(np.minimum(code + 1, CODES - 1)) - target(code), np.inf)
    return np.minimum(below, above)


def mirrored(code):
    """The table with the string's ends swapped, VREFH + VREFL - V(k)."""
    return 2 * VREFL + SPAN - target(code)


def error_lsb(code, volts, crossed=False):
    """Error against the table of the polarity; both tables share their local LSB."""
    table = mirrored(code) if crossed else target(code)
    return (np.asarray(volts) - table) / local_lsb(code)


def residue(volts_straight, volts_crossed):
    """Half the sum of the two polarities' errors, the DC that the panel's liquid crystal sees."""
    return (np.asarray(volts_straight) + np.asarray(volts_crossed) - (2 * VREFL + SPAN)) / 2
