"""Calibrate the channel in a transient, then sweep all 64 codes in DC at the trim it found."""
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from channel_dc import environment, preamble, run, sweep  # noqa: E402
from measure import figures, gamma  # noqa: E402
from measure.wave import DataError, print_figure, read  # noqa: E402


def fixture():
    """The channel's stimulus from the calibration bench, without its cell includes."""
    text = (ROOT / "benches" / "common" / "channel_top.sp").read_text()
    return [line for line in text.splitlines() if not line.lower().startswith(".include")]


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
