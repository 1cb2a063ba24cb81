import numpy as np

from . import gamma
from .wave import DataError, column

MIDDLE = slice(28, 38)


def string(columns):
    """Every tap of the string against the gamma table, and its sizing alone with the ends as measured."""
    code = column(columns, "code")
    volts = column(columns, "volts")
    codes = np.arange(gamma.CODES)
    if len(code) != gamma.CODES or np.any(code != codes):
        raise DataError(f"the record must hold codes 0 to {gamma.CODES - 1} once each, in order")

    error = gamma.error_lsb(codes, volts)
    worst = int(np.argmax(np.abs(error)))

    # the reference sources' drops leave the ratio alone, so only sizing and heads remain
    span = volts[-1] - volts[0]
    if span <= 0:
        raise DataError("the top tap is not above the bottom one")
    ratio = (volts - volts[0]) / span
    sizing = (ratio - (gamma.target(codes) - gamma.VREFL) / gamma.SPAN) * gamma.SPAN
    worst_sizing = int(np.argmax(np.abs(sizing)))

    return {
        "worst_error_lsb": abs(float(error[worst])),
        "worst_tap": worst,
        "worst_error_mv": (volts[worst] - float(gamma.target(worst))) * 1e3,
        "sizing_error_mv": abs(float(sizing[worst_sizing])) * 1e3,
        "sizing_tap": worst_sizing,
        "sizing_middle_mv": float(np.max(np.abs(sizing[MIDDLE]))) * 1e3,
    }
