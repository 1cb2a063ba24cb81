"""Summary lines of the Icarus benches of the calibration logic."""
import re

from .wave import DataError

LINE = re.compile(r"^([a-z_]+) = (.*)$")


def summary(text, names):
    """The integer after each 'name = ' line, each name exactly once."""
    found = {}
    for line in text.splitlines():
        match = LINE.match(line.strip())
        if match is None or match.group(1) not in names:
            continue
        name, value = match.groups()
        if name in found:
            raise DataError(f"{name} is printed twice")
        if not re.fullmatch(r"\d+", value.strip()):
            raise DataError(f"{name} = {value!r} is no count")
        found[name] = int(value)
    missing = [name for name in names if name not in found]
    if missing:
        raise DataError(f"no summary line for {', '.join(missing)}")
    return found
