"""Calibrate the channel in a transient, then sweep all 64 codes in DC at the trim it found."""
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure import figures, gamma  # noqa: E402
from measure.wave import DataError, column, print_figure, read  # noqa: E402

LEVELS = ["decoder3to8", "tap_array", "dac", "channel", "logic"]


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise DataError(f"{name} is not set; run through signoff")
    return value


def preamble(title):
    lines = [title, f".include {environment('SIGNOFF_HEADER')}", f".include {environment('SIGNOFF_NETLIST')}"]
    lines += [f".include {ROOT / 'spice' / (level + '.sp')}" for level in LEVELS]
    return lines


def fixture():
    """The channel's stimulus from the calibration bench, without its cell includes."""
    text = (ROOT / "benches" / "common" / "channel_top.sp").read_text()
    return [line for line in text.splitlines() if not line.lower().startswith(".include")]


def run(deck, name, folder, may_fail=False):
    path = folder / f"{name}.sp"
    path.write_text("\n".join(deck) + "\n.end\n")
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    failed = result.returncode != 0 or re.search(r"^Error|simulation interrupted|aborted", result.stdout, re.M | re.I)
    if failed and not may_fail:
        raise DataError(f"ngspice failed on {name}; see {name}.log")
    return not failed


def calibrate(folder):
    image = ROOT / "build" / "rtl" / "nestap_cal.vvp"
    if not image.is_file():
        raise DataError(f"Icarus image {image} is missing; run make rtl")
    deck = preamble("nestap codes: calibration transient")
    deck += [".param ref_start=0 reset_time=10u"] + fixture()
    deck += ["vd0 d0 0 0", "vd1 d1 0 0", "vd2 d2 0 0", "vd3 d3 0 0", "vd4 d4 0 {vddd}", "vd5 d5 0 {vddd}"]
    deck += [
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        f"shell ln -sf {image} nestap_cal.vvp",
        "option method=gear reltol=1e-4 numdgt=7 rshunt=1e12",
        "save v(out) v(xch.vp) v(clk) v(rst_n) v(cal_done) v(avdd) v(dvdd) v(xch.fba)"
        " v(xch.ta0) v(xch.ta1) v(xch.ta2) v(xch.ta3) v(xch.ta4)",
        "tran 10n 76u 0 50n",
        "let vdd = v(avdd)", "let vddd = v(dvdd)", "let out = v(out)", "let vp = v(xch.vp)",
        "let clk = v(clk)", "let rst_n = v(rst_n)", "let cal_done = v(cal_done)", "let fb_open = v(xch.fba)",
    ] + [f"let trim{bit} = v(xch.ta{bit})" for bit in range(5)] + [
        "wrdata calibration.dat out vp clk rst_n cal_done fb_open trim0 trim1 trim2 trim3 trim4 vdd vddd",
        ".endc",
    ]
    run(deck, "calibration", folder)
    return figures.calibration(read(folder / "calibration.dat"))


def dc_channel(trim, index_source):
    """The channel's analog path at a fixed trim, inputs at AVDD levels as the shifters deliver them.

    The level shifters and the latch are left out of the DC runs: their cross-coupled stages have two
    solutions, and a DC sweep that has to jump between them stopped at random codes.
    """
    deck = [
        "vavdd avdd 0 {vdd}",
        "vrefh refh_src 0 2.7",
        "rrefh refh_src vrefh 50",
        "vrefl refl_src 0 0.3",
        "rrefl refl_src vrefl 50",
        index_source,
    ]
    for bit in range(6):
        deck += [f"bcode{bit} code{bit} 0 v={{vdd}} * (floor((v(index) + 0.5) / {2 ** bit})"
                 f" - 2 * floor((v(index) + 0.5) / {2 ** (bit + 1)}))"]
    for bit in range(5):
        high, low = ("{vdd}", "0") if trim >> bit & 1 else ("0", "{vdd}")
        deck += [f"vtrim{bit} trim{bit} 0 {high}", f"vtrimb{bit} trimb{bit} 0 {low}"]
    deck += [
        "xdac code0 code1 code2 code3 code4 code5 vrefh vrefl vp avdd 0 dac",
        "xbias avdd 0 ipre vbp vbn vbpc vbnc vref bias",
        "xtrim trim0 trim1 trim2 trim3 trim4 trimb0 trimb1 trimb2 trimb3 trimb4 0 avdd vbp avdd 0 suma sumb trimdac",
        "xbuf vp vn avdd 0 vbp vbpc vbnc vref out suma sumb buffer",
        "* feedback closed, preamp off, as after calibration",
        "xfb_close out vn avdd 0 avdd 0 tgate",
        "xfb_open vp vn 0 avdd avdd 0 tgate",
        "xpre out vp prep pren 0 avdd ipre avdd 0 preamp",
        "cpanel out 0 30p",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "* 1 TOhm from every node to ground, so that the idle preamp bias input cannot stall the solver",
        "option reltol=1e-6 numdgt=9 rshunt=1e12",
    ]
    return deck


def sweep(folder, trim):
    """One DC sweep over a code index; codes where it stops get an operating point of their own."""
    deck = preamble("nestap codes: dc sweep at the found trim")
    deck += dc_channel(trim, "vindex index 0 0")
    deck += [f"dc vindex 0 {gamma.CODES - 1} 1", "let out = v(out)", "wrdata sweep.dat out", ".endc"]
    volts = {}
    if run(deck, "sweep", folder, may_fail=True) or (folder / "sweep.dat").exists():
        try:
            columns = read(folder / "sweep.dat")
            for index, value in zip(column(columns, "v-sweep"), column(columns, "out")):
                volts[int(round(index))] = float(value)
        except DataError:
            volts = {}

    # a second pass with more solver iterations takes what the first leaves
    for attempt, options in enumerate(["", "option itl1=1000 gminsteps=50 srcsteps=50"]):
        missing = [code for code in range(gamma.CODES) if code not in volts]
        if not missing:
            break
        deck = preamble("nestap codes: operating points where the sweep stopped")
        deck += dc_channel(trim, "vindex index 0 0")
        if options:
            deck += [options]
        for code in missing:
            deck += [f"alter vindex dc = {code}", "op", "let volts = v(out)",
                     f"echo \"code_{code}_volts = $&volts\"", "destroy all"]
        deck += [".endc"]
        name = f"points{attempt}"
        run(deck, name, folder, may_fail=True)
        text = (folder / f"{name}.log").read_text()
        for code in missing:
            match = re.search(rf"^code_{code}_volts = (\S+)$", text, re.M)
            if match:
                try:
                    value = float(match.group(1))
                except ValueError:
                    continue
                if np.isfinite(value):
                    volts[code] = value
    missing = [code for code in range(gamma.CODES) if code not in volts]
    if missing:
        raise DataError(f"no output voltage for codes {missing}; see sweep.log and the points logs")
    return volts


def main():
    try:
        folder = Path(environment("SIGNOFF_DIR"))
        calibration = calibrate(folder)
        volts = sweep(folder, calibration["trim_code"])
        worst = 0.0
        for code, value in sorted(volts.items()):
            error = float(gamma.error_lsb(code, value))
            print_figure(f"code_{code}_error_lsb", error)
            worst = max(worst, abs(error))
        print_figure("trim_code", calibration["trim_code"])
        print_figure("worst_error_lsb", worst)
    except (DataError, OSError) as error:
        print(f"codes: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
