import argparse
import csv
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure import figures, gamma  # noqa: E402
from measure.wave import DataError, column, crossings, read  # noqa: E402

WIDTH_IN = 6.0
HEIGHT_IN = 3.5
DPI = 100
LIMIT_BYTES = 150_000

ERROR_LIMIT_LSB = 0.5
SETTLE_BAND = 5e-3
OFFSET_LIMIT_MV = 2.0
YIELD_SAMPLES = 2000
YIELD_HEADER = ["sample", "offset_before_mv", "offset_p_before_mv", "trim_code", "trim_p_code", "offset_mv",
                "offset_p_mv", "worst_error_lsb", "worst_mirrored_error_lsb", "dc_residue_mv"]
CODES_HEADER = ["code", "straight_v", "crossed_v"]

CORNER_COLOURS = {"tt": "tab:blue", "ss_hot": "tab:red", "ss_cold": "tab:purple", "ff_cold": "tab:green"}


def colour(corner):
    return CORNER_COLOURS.get(corner, "tab:gray")


def corner_folders(spec, bench):
    folder = spec / bench
    if not folder.is_dir():
        raise DataError(f"{folder}: no such folder")
    corners = sorted(path for path in folder.iterdir() if path.is_dir())
    if not corners:
        raise DataError(f"{folder}: no corner folders")
    return corners


def read_csv(path):
    try:
        with open(path, newline="") as handle:
            return list(csv.reader(handle))
    except OSError as error:
        raise DataError(f"{path}: {error.strerror}") from error


def read_values(path):
    """Rows of values.csv as (row, where, value)."""
    rows = read_csv(path)
    if not rows or rows[0][:3] != ["row", "where", "value"]:
        raise DataError(f"{path}: no row,where,value header")
    values = []
    for number, fields in enumerate(rows[1:], start=2):
        if len(fields) != len(rows[0]):
            raise DataError(f"{path}: line {number} has {len(fields)} fields, the header {len(rows[0])}")
        try:
            value = float(fields[2])
        except ValueError:
            raise DataError(f"{path}: line {number}: unparsed value {fields[2]!r}") from None
        values.append((fields[0], fields[1], value))
    return values


def worst_settling(values):
    rows = [(value, where) for row, where, value in values if row == "settling"]
    if not rows:
        raise DataError("values.csv has no settling row")
    value, where = max(rows)
    return where, value


def table_volts(folder):
    """Output voltage of each code in both tables, straight and crossed, from the codes bench's codes.csv."""
    path = folder / "codes.csv"
    rows = read_csv(path)
    if not rows or rows[0] != CODES_HEADER:
        raise DataError(f"{path}: header is not {','.join(CODES_HEADER)}")
    try:
        data = np.array([[float(field) for field in fields] for fields in rows[1:]])
    except ValueError as error:
        raise DataError(f"{path}: unparsed line ({error})") from None
    if data.ndim != 2 or data.shape[1] != len(CODES_HEADER) or not np.all(np.isfinite(data)):
        raise DataError(f"{path}: rows do not match the {len(CODES_HEADER)} named columns")
    if list(data[:, 0]) != list(range(gamma.CODES)):
        raise DataError(f"{path}: the codes are not 0 to {gamma.CODES - 1} in order")
    return data[:, 1], data[:, 2]


def loop_phase(loop):
    """Phase in degrees, unwrapped and shifted the way figures.loop_figures does it."""
    phase = np.degrees(np.unwrap(np.angle(loop)))
    return phase - 360.0 * np.round(phase[0] / 360.0)


def common_mode(path):
    match = re.search(r"_([-+0-9.eE]+)\.dat$", Path(path).name)
    try:
        return float(match.group(1))
    except (AttributeError, ValueError):
        raise DataError(f"{path}: no common-mode value in the file name") from None


def worst_stability(spec):
    """(corner, vcm, path, figures) of the smallest phase margin over every corner and common-mode point."""
    worst = None
    for folder in corner_folders(spec, "stability"):
        paths = sorted(folder.glob("stability_*.dat"))
        if not paths:
            raise DataError(f"{folder}: no stability_VCM.dat files")
        for path in paths:
            vcm = common_mode(path)
            columns = read(path, complex_columns=True)
            point = figures.loop_figures(np.real(column(columns, "frequency")), column(columns, "loop"))
            if worst is None or point["phase_margin_deg"] < worst[3]["phase_margin_deg"]:
                worst = (folder.name, vcm, path, point)
    return worst


def trim_code(columns):
    return figures.bits(columns, "trim", 5, column(columns, "vdd")[-1] / 2)


def read_yield(path):
    rows = read_csv(path)
    if not rows or [name.strip() for name in rows[0]] != YIELD_HEADER:
        raise DataError(f"{path}: header is not {','.join(YIELD_HEADER)}")
    try:
        data = np.array([[float(field) for field in fields] for fields in rows[1:]])
    except ValueError as error:
        raise DataError(f"{path}: unparsed line ({error})") from None
    if data.ndim != 2 or data.shape[1] != len(YIELD_HEADER):
        raise DataError(f"{path}: rows do not match the {len(YIELD_HEADER)} named columns")
    if len(data) != YIELD_SAMPLES:
        raise DataError(f"{path}: {len(data)} samples, {YIELD_SAMPLES} expected")
    if not np.all(np.isfinite(data)):
        raise DataError(f"{path}: non-finite value")
    if len(np.unique(data[:, 0])) != len(data):
        raise DataError(f"{path}: a sample number appears twice")
    return dict(zip(YIELD_HEADER, data.T))


def load(run, sample):
    spec = Path(run) / "spec"
    if not spec.is_dir():
        raise DataError(f"{spec}: no such folder")
    data = {}

    data["transfer"] = {folder.name: table_volts(folder) for folder in corner_folders(spec, "codes")}

    corner, settle_us = worst_settling(read_values(spec / "values.csv"))
    columns = read(spec / "settling" / corner / "settling.dat")
    data["settling"] = (corner, settle_us, columns, figures.settling(columns, SETTLE_BAND))

    data["loop"] = worst_stability(spec)

    columns = read(spec / "calibration" / sample / "calibration.dat")
    data["calibration"] = (sample, columns, figures.calibration(columns))

    columns = read(spec / "function" / "tt" / "function.dat")
    data["inversion"] = (columns, figures.function(columns))

    model = spec / "model"
    if not model.is_dir():
        raise DataError(f"{model}: no such folder; the model's yield run is missing")
    data["yield"] = {}
    for folder in corner_folders(spec, "model"):
        data["yield"][folder.name] = read_yield(folder / "yield.csv")
    return data


def plot_transfer(plt, volts):
    fig, (top, bottom) = plt.subplots(2, 1, sharex=True, gridspec_kw={"height_ratios": [2, 1]})
    codes = np.arange(gamma.CODES)
    top.plot(codes, gamma.target(codes), color="black", linewidth=1, label="V(k)")
    top.plot(codes, gamma.mirrored(codes), color="black", linewidth=1, linestyle="--", label="3.0 V - V(k)")
    for corner, (straight, crossed) in volts.items():
        top.plot(codes, straight, ".", markersize=3, color=colour(corner), label=corner)
        top.plot(codes, crossed, "x", markersize=3, color=colour(corner))
        bottom.plot(codes, gamma.error_lsb(codes, straight), ".-", markersize=3, linewidth=0.6, color=colour(corner))
        bottom.plot(codes, gamma.error_lsb(codes, crossed, crossed=True), "x--", markersize=3, linewidth=0.6,
                    color=colour(corner))
    for limit in (-ERROR_LIMIT_LSB, ERROR_LIMIT_LSB):
        bottom.axhline(limit, color="black", linestyle="--", linewidth=0.8)
    top.set_ylabel("OUT (V)")
    top.set_title("Transfer after calibration, POL low (dots) and high (crosses)", fontsize=10)
    top.legend(fontsize=7, ncol=6, loc="center left")
    bottom.set_ylabel("error (LSB)")
    bottom.set_xlabel("code")
    bottom.set_xlim(-1, gamma.CODES)
    bottom.set_ylim(-0.6, 0.6)
    return fig


def plot_settling(plt, corner, settle_us, columns, result):
    time = column(columns, "time")
    out = column(columns, "out")
    vdd = column(columns, "vdd")[-1]
    edges = []
    for name, kind in (("step", "code"), ("pol", "POL")):
        signal = column(columns, name)
        edges += [(when, kind) for when in crossings(time, signal, vdd / 2, True)]
        edges += [(when, kind) for when in crossings(time, signal, vdd / 2, False)]
    edges.sort()
    bounds = [when for when, _ in edges] + [time[-1]]

    fig, (whole, detail) = plt.subplots(1, 2, gridspec_kw={"width_ratios": [3, 2]})
    whole.plot(time * 1e6, out, color="tab:blue", linewidth=1)
    for (start, kind), end in zip(edges, bounds[1:]):
        span = (time >= start) & (time <= end)
        t, v = time[span], out[span]
        final = v[-1]
        rising = final > v[0]
        detail.plot((t - start) * 1e6, (v - final) * 1e3, linewidth=1, linestyle="-" if kind == "code" else "--",
                    color="tab:red" if rising else "tab:green", label=f"{kind} {'rise' if rising else 'fall'}")
    detail.axhspan(-SETTLE_BAND * 1e3, SETTLE_BAND * 1e3, color="tab:orange", alpha=0.4, linewidth=0,
                   label="5 mV band")
    whole.set_xlabel("time (us)")
    whole.set_ylabel("OUT (V)")
    whole.set_title(f"Code 0 to 63 and back, then POL, 30 pF, {corner}", fontsize=9)
    detail.set_xlim(0, max(4.0, 1.5 * settle_us))
    detail.set_ylim(-25, 25)
    detail.set_xlabel("time after edge (us)")
    detail.set_ylabel("OUT - final (mV)")
    detail.set_title(f"code {result['settle_us']:.2f} us, POL {result['settle_pol_us']:.2f} us", fontsize=9)
    detail.legend(fontsize=6, loc="upper right")
    return fig


def plot_inversion(plt, columns, result):
    time = column(columns, "time")
    out = column(columns, "out")
    vdd = column(columns, "vdd")[-1]
    vddd = column(columns, "vddd")[-1]
    done = crossings(time, column(columns, "cal_done"), vddd / 2)
    if not len(done):
        raise DataError("the line-inversion record never finishes calibration")
    code = figures.bits(columns, "code", 6, vdd / 2)
    crossed = column(columns, "cross") > vdd / 2
    shown = time >= done[0] - 2e-6
    fig, (upper, lower) = plt.subplots(2, 1, sharex=True, gridspec_kw={"height_ratios": [3, 1]})
    upper.plot(time[shown] * 1e6, out[shown], color="tab:blue", linewidth=1, label="OUT")
    upper.plot(time[shown] * 1e6, np.where(crossed, gamma.mirrored(code), gamma.target(code))[shown], color="black",
               linewidth=0.6, linestyle="--", label="table of the line")
    upper.set_ylabel("OUT (V)")
    upper.set_title(f"Lines of alternate polarity at tt: worst {result['worst_error_lsb']:.2f} LSB", fontsize=10)
    upper.legend(fontsize=7, loc="upper right")
    lower.step(time[shown] * 1e6, crossed[shown].astype(int), where="post", color="tab:red", linewidth=1)
    lower.set_yticks([0, 1])
    lower.set_yticklabels(["low", "high"])
    lower.set_ylabel("POL")
    lower.set_xlabel("time (us)")
    return fig


def plot_loop(plt, corner, vcm, path, point):
    columns = read(path, complex_columns=True)
    frequency = np.real(column(columns, "frequency"))
    loop = column(columns, "loop")
    ugf = point["ugf_mhz"] * 1e6
    margin = point["phase_margin_deg"]

    fig, (gain, phase) = plt.subplots(2, 1, sharex=True)
    gain.semilogx(frequency, 20 * np.log10(np.abs(loop)), color="tab:blue", linewidth=1)
    gain.axhline(0, color="black", linewidth=0.6)
    phase.semilogx(frequency, loop_phase(loop), color="tab:blue", linewidth=1)
    phase.axhline(-180, color="black", linewidth=0.6)
    for axis in (gain, phase):
        axis.axvline(ugf, color="tab:red", linestyle="--", linewidth=0.8)
    phase.annotate("", xy=(ugf, -180), xytext=(ugf, -180 + margin),
                   arrowprops={"arrowstyle": "<->", "color": "tab:red", "linewidth": 0.8})
    phase.text(ugf * 1.3, -180 + margin / 2, f"{margin:.1f} deg", color="tab:red", fontsize=8, va="center")
    gain.text(ugf * 1.3, 20, f"{point['ugf_mhz']:.2f} MHz", color="tab:red", fontsize=8)
    gain.set_ylabel("gain (dB)")
    gain.set_title(f"Buffer loop gain, 30 pF, {corner}, VCM {vcm:g} V", fontsize=10)
    phase.set_ylabel("phase (deg)")
    phase.set_xlabel("frequency (Hz)")
    phase.set_ylim(-270, 30)
    phase.set_yticks([-270, -180, -90, 0])
    return fig


def plot_calibration(plt, sample, columns, result):
    time = column(columns, "time") * 1e6
    offset = (column(columns, "out") - column(columns, "vp")) * 1e3
    fig, (upper, lower) = plt.subplots(2, 1, sharex=True, gridspec_kw={"height_ratios": [2, 1]})
    upper.plot(time, offset, color="tab:blue", linewidth=0.8)
    upper.axhline(0, color="black", linewidth=0.6)
    upper.set_ylim(-60, 60)
    upper.set_ylabel("OUT - VP (mV)")
    corner, _, number = sample.rpartition("_sample_")
    name = f"{corner} sample {number}" if corner else sample
    upper.set_title(f"Calibration of {name}: n-pair {result['offset_before_signed_mv']:.2f} mV before, "
                    f"{result['offset_signed_mv']:.2f} mV after; p-pair {result['offset_p_before_signed_mv']:.2f} mV "
                    f"before, {result['offset_p_signed_mv']:.2f} mV after", fontsize=8)
    lower.step(time, trim_code(columns), where="post", color="tab:green", linewidth=1)
    lower.set_ylim(-1, 32)
    lower.set_yticks([0, 8, 16, 24, 31])
    lower.set_ylabel("trim code")
    lower.set_xlabel("time (us)")
    return fig


def plot_yield(plt, samples):
    fig, (before, after) = plt.subplots(1, 2)
    shares = []
    for corner, data in samples.items():
        style = {"histtype": "step", "color": colour(corner), "linewidth": 1, "label": corner}
        before.hist(data["offset_before_mv"], bins=40, **style)
        before.hist(data["offset_p_before_mv"], bins=40, **{**style, "linestyle": "--", "label": None})
        after.hist(data["offset_mv"], bins=40, **style)
        after.hist(data["offset_p_mv"], bins=40, **{**style, "linestyle": "--", "label": None})
        good = ((np.abs(data["offset_mv"]) <= OFFSET_LIMIT_MV) & (np.abs(data["offset_p_mv"]) <= OFFSET_LIMIT_MV)
                & (np.abs(data["worst_error_lsb"]) <= ERROR_LIMIT_LSB)
                & (np.abs(data["worst_mirrored_error_lsb"]) <= ERROR_LIMIT_LSB))
        shares.append(f"{corner} {100 * np.mean(good):.1f}%")
    for limit in (-OFFSET_LIMIT_MV, OFFSET_LIMIT_MV):
        after.axvline(limit, color="black", linestyle="--", linewidth=0.8)
    before.set_title("offset before calibration, n (solid) and p (dashed)", fontsize=8)
    after.set_title("offset after calibration", fontsize=8)
    before.set_xlabel("offset (mV)")
    after.set_xlabel("offset (mV)")
    before.set_ylabel("samples")
    before.legend(fontsize=7)
    fig.suptitle(f"Model yield of {YIELD_SAMPLES} samples a corner, within {OFFSET_LIMIT_MV:g} mV and "
                 f"{ERROR_LIMIT_LSB:g} LSB:\n" + ", ".join(shares), fontsize=9)
    return fig


def save(plt, fig, path, run):
    fig.set_size_inches(WIDTH_IN, HEIGHT_IN)
    fig.tight_layout(rect=(0, 0.04, 1, 1))
    fig.text(0.01, 0.01, run, fontsize=6, color="dimgray")
    fig.savefig(path, dpi=DPI)
    plt.close(fig)
    size = path.stat().st_size
    if size > LIMIT_BYTES:
        path.unlink()
        raise DataError(f"{path}: {size / 1000:.0f} kB, over {LIMIT_BYTES // 1000} kB")
    print(f"{path}: {size / 1000:.0f} kB")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="doc/plots.py")
    parser.add_argument("run_folder", help="a whole sign-off run, such as build/signoff/nestap")
    parser.add_argument("out_folder")
    parser.add_argument("--run", required=True, help="text naming the run, printed under each plot")
    parser.add_argument("--sample", default="tt_sample_2", help="calibration folder of the sample to plot")
    args = parser.parse_args(argv)

    try:
        data = load(args.run_folder, args.sample)
    except (DataError, OSError) as error:
        print(f"plots.py: {error}", file=sys.stderr)
        return 1

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    out = Path(args.out_folder)
    out.mkdir(parents=True, exist_ok=True)
    plots = [
        ("transfer.png", plot_transfer, (data["transfer"],)),
        ("settling.png", plot_settling, data["settling"]),
        ("loop.png", plot_loop, data["loop"]),
        ("calibration.png", plot_calibration, data["calibration"]),
        ("inversion.png", plot_inversion, data["inversion"]),
        ("yield.png", plot_yield, (data["yield"],)),
    ]
    try:
        for name, plot, arguments in plots:
            save(plt, plot(plt, *arguments), out / name, args.run)
    except (DataError, OSError) as error:
        print(f"plots.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
