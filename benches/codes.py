"""Calibrate the channel in a transient, then sweep all 64 codes of both tables in DC at the trims it found."""
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from channel_dc import environment, preamble, run, tables  # noqa: E402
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
    deck += [".param ref_start=0 reset_time=10u pol_time=78u"] + fixture()
    deck += ["vd0 d0 0 0", "vd1 d1 0 0", "vd2 d2 0 0", "vd3 d3 0 0", "vd4 d4 0 {vddd}", "vd5 d5 0 {vddd}",
             "vpol pol_src 0 pwl(0 0 {pol_time} 0 {pol_time + 5n} {vddd})", "rpol pol_src pol 1k"]
    deck += [
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        f"shell ln -sf {image} nestap_cal.vvp",
        "option klu method=gear reltol=1e-4 numdgt=7 rshunt=1e12",
        "save v(out) v(xch.vp) v(clk) v(rst_n) v(cal_done) v(avdd) v(dvdd) v(xch.fba) v(xch.crossa) v(pol)"
        " v(xch.ta0) v(xch.ta1) v(xch.ta2) v(xch.ta3) v(xch.ta4)",
        # xtrtol and the 20 ns step limit as in the calibration deck, whose comment gives the reason
        "set xtrtol=7",
        'echo "truncation: xtrtol $xtrtol from 0 s, step limit 20 ns"',
        "tran 10n 86u 0 20n",
        "let vdd = v(avdd)", "let vddd = v(dvdd)", "let out = v(out)", "let vp = v(xch.vp)",
        "let clk = v(clk)", "let rst_n = v(rst_n)", "let cal_done = v(cal_done)", "let fb_open = v(xch.fba)",
        "let cross = v(xch.crossa)", "let pol = v(pol)",
    ] + [f"let trim{bit} = v(xch.ta{bit})" for bit in range(5)] + [
        "wrdata calibration.dat out vp clk rst_n cal_done fb_open cross pol trim0 trim1 trim2 trim3 trim4 vdd vddd",
        ".endc",
    ]
    run(deck, "calibration", folder)
    return figures.calibration(read(folder / "calibration.dat"))


def main():
    try:
        folder = Path(environment("SIGNOFF_DIR"))
        calibration = calibrate(folder)
        trims = calibration["trim_code"], calibration["trim_p_code"]
        straight, crossed = tables(folder, *trims, {False: "straight", True: "crossed"})
        codes = np.arange(gamma.CODES)
        errors = gamma.error_lsb(codes, straight)
        mirrored = gamma.error_lsb(codes, crossed, crossed=True)
        residue = gamma.residue(straight, crossed)
        with open(folder / "codes.csv", "w") as handle:
            handle.write("code,straight_v,crossed_v\n")
            for code in codes:
                handle.write(f"{code},{straight[code]:.9g},{crossed[code]:.9g}\n")
        for code in codes:
            print_figure(f"code_{code}_error_lsb", float(errors[code]))
            print_figure(f"code_{code}_mirrored_error_lsb", float(mirrored[code]))
            print_figure(f"code_{code}_residue_mv", float(residue[code]) * 1e3)
        print_figure("trim_code", trims[0])
        print_figure("trim_p_code", trims[1])
        print_figure("worst_straight_error_lsb", float(np.max(np.abs(errors))))
        print_figure("worst_mirrored_error_lsb", float(np.max(np.abs(mirrored))))
        print_figure("worst_error_lsb", float(max(np.max(np.abs(errors)), np.max(np.abs(mirrored)))))
        print_figure("dc_residue_mv", float(np.max(np.abs(residue))) * 1e3)
        print_figure("dc_residue_code", int(np.argmax(np.abs(residue))))
    except (DataError, OSError) as error:
        print(f"codes: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
