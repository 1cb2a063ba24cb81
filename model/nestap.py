"""Behavioural model of the Nestap channel."""

TRIM_BITS = 5
TRIM_MID = 1 << (TRIM_BITS - 1)
TRIM_MAX = (1 << TRIM_BITS) - 1


def trial_volts(offset, step, code, error=0.0):
    """What the comparator sees at a trial code, with the half-step cell on."""
    return offset + step * (code - TRIM_MID) + error


def trim_search(offset, step, error=0.0):
    """Sign-only search from 10000: a trial that sees a positive value clears its bit."""
    code = 0
    for bit in reversed(range(TRIM_BITS)):
        code |= 1 << bit
        if trial_volts(offset, step, code, error) > 0:
            code &= ~(1 << bit)
    return code


def residual(offset, step, code):
    """Offset left at a trim code once the half-step cell is off."""
    return offset + step * (code - (TRIM_MAX / 2))
