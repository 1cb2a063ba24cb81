"""DC decks of the channel's analog path, shared by the codes and model benches."""
import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from measure import gamma  # noqa: E402
from model import nestap  # noqa: E402
from measure.wave import DataError, column, read  # noqa: E402

LEVELS = ["decoder3to8", "tap_array", "dac", "channel", "logic"]
SWEEP_CODES = 16
SWEEP_WORKERS = 4


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise DataError(f"{name} is not set; run through signoff")
    return value


def preamble(title, levels=LEVELS):
    lines = [title, f".include {environment('SIGNOFF_HEADER')}", f".include {environment('SIGNOFF_NETLIST')}"]
    lines += [f".include {ROOT / 'spice' / (level + '.sp')}" for level in levels]
    return lines


def run(deck, name, folder, may_fail=False):
    path = folder / f"{name}.sp"
    path.write_text("\n".join(deck) + "\n.end\n")
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    failed = result.returncode != 0 or re.search(r"^Error|simulation interrupted|aborted", result.stdout, re.M | re.I)
    if failed and not may_fail:
        raise DataError(f"ngspice failed on {name}; see {name}.log")
    return not failed


def echoed(text, names):
    """Values printed as 'name = number' by echo lines; every name must be there once, finite."""
    values = {}
    for name in names:
        found = re.findall(rf"^{re.escape(name)} = (\S+)\s*$", text, re.M)
        if len(found) != 1:
            raise DataError(f"{name} printed {len(found)} times, once expected")
        try:
            value = float(found[0])
        except ValueError:
            raise DataError(f"{name} = {found[0]} is no number") from None
        if not math.isfinite(value):
            raise DataError(f"{name} is not finite")
        values[name] = value
    return values


def trim_sources(trim, half=False, prefix=""):
    """Trim and half-step inputs at AVDD levels, on nets PREFIXtrimN, PREFIXtrimbN, PREFIXhalf(b)."""
    lines = []
    for bit in range(5):
        high, low = ("{vdd}", "0") if trim >> bit & 1 else ("0", "{vdd}")
        lines += [f"v{prefix}trim{bit} {prefix}trim{bit} 0 {high}", f"v{prefix}trimb{bit} {prefix}trimb{bit} 0 {low}"]
    high, low = ("{vdd}", "0") if half else ("0", "{vdd}")
    lines += [f"v{prefix}half {prefix}half 0 {high}", f"v{prefix}halfb {prefix}halfb 0 {low}"]
    return lines


def crossbar_nodeset(instance, crossed):
    on, off = ("0", "{vdd}") if crossed else ("{vdd}", "0")
    return (f".nodeset v({instance}.gn0)={on} v({instance}.gp0)={on} v({instance}.gn63)={off}"
            f" v({instance}.gp63)={off}")


def dc_channel(trim, index_source, half=False, crossed=False):
    """The channel's analog path at a fixed trim, inputs at AVDD levels as the shifters deliver them.

    The level shifters and the latches are left out of the DC runs: their cross-coupled stages have
    two solutions, and a DC sweep that has to jump between them stopped at random codes.
    """
    high, low = ("{vdd}", "0") if crossed else ("0", "{vdd}")
    deck = [
        "vavdd avdd 0 {vdd}",
        "vrefh refh_src 0 2.7",
        "rrefh refh_src vrefh 50",
        "vrefl refl_src 0 0.3",
        "rrefl refl_src vrefl 50",
        f"vcross cross 0 {high}",
        f"vcrossb crossb 0 {low}",
        index_source,
    ]
    for bit in range(6):
        deck += [f"bcode{bit} code{bit} 0 v={{vdd}} * (floor((v(index) + 0.5) / {2 ** bit})"
                 f" - 2 * floor((v(index) + 0.5) / {2 ** (bit + 1)}))"]
    deck += trim_sources(trim, half)
    deck += [
        "xswap vrefh vrefl str0 str63 cross crossb avdd 0 refswap",
        "* the crossbar's interlock loop leaves Newton at NaN unless its gates start where the selects put them",
        crossbar_nodeset("xswap", crossed),
        "xdac code0 code1 code2 code3 code4 code5 str63 str0 vp avdd 0 dac",
        "xbias avdd 0 ipre vbp vbn vbpc vbnc vref bias",
        "xtrim trim0 trim1 trim2 trim3 trim4 trimb0 trimb1 trimb2 trimb3 trimb4 half halfb vbp avdd 0"
        " suma sumb trimdac",
        "xbuf vp vn avdd 0 vbp vbpc vbnc vref out suma sumb buffer",
        "* feedback closed, preamps off, as after calibration",
        "xfb_close out vn avdd 0 avdd 0 tgate",
        "xfb_open vp vn 0 avdd avdd 0 tgate",
        "xpre out vp prep pren 0 avdd ipre avdd 0 preamp",
        "xpre_p out vp ppp ppn 0 avdd ipre avdd 0 preamp_p",
        "cpanel out 0 30p",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "* 1 TOhm from every node to ground, so that the idle preamp bias input cannot stall the solver",
        "option reltol=1e-6 numdgt=9 rshunt=1e12",
    ]
    return deck


def sweep(folder, trim, name="sweep", levels=LEVELS, crossed=False, codes=range(gamma.CODES)):
    """One DC sweep over a run of codes; codes where it stops get an operating point of their own."""
    codes = list(codes)
    if not codes or codes != list(range(codes[0], codes[-1] + 1)):
        raise DataError("a sweep takes a run of consecutive codes")
    deck = preamble("nestap codes: dc sweep at a fixed trim", levels)
    deck += dc_channel(trim, "vindex index 0 0", crossed=crossed)
    deck += [f"dc vindex {codes[0]} {codes[-1]} 1", "let out = v(out)", f"wrdata {name}.dat out", ".endc"]
    volts = {}
    if run(deck, name, folder, may_fail=True) or (folder / f"{name}.dat").exists():
        try:
            columns = read(folder / f"{name}.dat")
            for index, value in zip(column(columns, "v-sweep"), column(columns, "out")):
                if int(round(index)) in codes:
                    volts[int(round(index))] = float(value)
        except DataError:
            volts = {}

    # a second pass with more solver iterations takes what the first leaves
    for attempt, options in enumerate(["", "option itl1=1000 gminsteps=50 srcsteps=50"]):
        missing = [code for code in codes if code not in volts]
        if not missing:
            break
        deck = preamble("nestap codes: operating points where the sweep stopped", levels)
        deck += dc_channel(trim, "vindex index 0 0", crossed=crossed)
        if options:
            deck += [options]
        for code in missing:
            deck += [f"alter vindex dc = {code}", "op", "let volts = v(out)",
                     f"echo \"code_{code}_volts = $&volts\"", "destroy all"]
        deck += [".endc"]
        points = f"{name}_points{attempt}"
        run(deck, points, folder, may_fail=True)
        text = (folder / f"{points}.log").read_text()
        for code in missing:
            match = re.search(rf"^code_{code}_volts = (\S+)$", text, re.M)
            if match:
                try:
                    value = float(match.group(1))
                except ValueError:
                    continue
                if np.isfinite(value):
                    volts[code] = value
    missing = [code for code in codes if code not in volts]
    if missing:
        raise DataError(f"no output voltage for codes {missing}; see {name}.log and the points logs")
    return volts


def table_runs(trim_n, trim_p, crossed):
    """The sweeps of one polarity: each trim's run of codes, cut into pieces of at most SWEEP_CODES."""
    on_p = nestap.uses_p_trim(np.arange(gamma.CODES), crossed)
    runs = []
    for pair, trim, chosen in (("n", trim_n, ~on_p), ("p", trim_p, on_p)):
        codes = np.nonzero(chosen)[0]
        if len(codes):
            span = list(range(int(codes[0]), int(codes[-1]) + 1))
            for start in range(0, len(span), SWEEP_CODES):
                runs.append((pair, trim, span[start:start + SWEEP_CODES], {int(code) for code in codes}))
    return runs


def tables(folder, trim_n, trim_p, names, levels=LEVELS):
    """All 64 codes of both polarities, each at the trim that the logic gives it after calibration.

    Every code in DC costs a gmin stepping, because the sweep cannot follow the mux from one tap
    to the next, so the sweeps are cut short and run side by side, each in one ngspice thread.
    """
    jobs = [(crossed, pair, trim, codes, chosen)
            for crossed in (False, True) for pair, trim, codes, chosen in table_runs(trim_n, trim_p, crossed)]
    with ThreadPoolExecutor(max_workers=SWEEP_WORKERS) as pool:
        futures = [pool.submit(sweep, folder, trim, f"{names[crossed]}_{pair}_{codes[0]}", levels, crossed, codes)
                   for crossed, pair, trim, codes, _ in jobs]
        found = [future.result() for future in futures]
    volts = {False: {}, True: {}}
    for (crossed, _, _, codes, chosen), result in zip(jobs, found):
        volts[crossed].update({code: result[code] for code in codes if code in chosen})
    return [np.array([volts[crossed][code] for code in range(gamma.CODES)]) for crossed in (False, True)]
