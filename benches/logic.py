"""Run the self-checking bench and the reset test of nestap_cal in Icarus."""
import os
import random
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure.logic import summary  # noqa: E402
from measure.wave import DataError, print_figure  # noqa: E402
from model.nestap import TRIM_MAX, trim_search  # noqa: E402

RTL = ROOT / "rtl" / "nestap_cal.sv"
BENCH = ROOT / "rtl" / "tb" / "nestap_cal_tb.sv"
RESET = ROOT / "rtl" / "tb" / "nestap_cal_reset_tb.sv"
CAL_CODE = 48

# trim steps over corners, 0.65 to 1.5 mV, in microvolts
STEPS_UV = [650, 800, 1000, 1200, 1500]
GRID_UV = range(-25000, 25001, 1250)
RANDOM_OFFSETS = 20
SEED = 5


def offsets(step, draw):
    """Offsets across and beyond the trim range, and on and beside every trial threshold."""
    values = list(GRID_UV)
    values += [draw.randint(-22000, 22000) for _ in range(RANDOM_OFFSETS)]
    for code in range(1, TRIM_MAX + 1):
        threshold = step * (16 - code)
        values += [threshold - 1, threshold, threshold + 1]
    return values


def vectors():
    """One line a calibration: n-pair offset and step, p-pair offset and step, display code, both trims.

    The p pair takes the n pair's cases in reverse order, so every case is searched by both pairs
    and the two trims of one line differ in most lines.
    """
    draw = random.Random(SEED)
    cases = [(offset, step) for step in STEPS_UV for offset in offsets(step, draw)]
    lines = []
    for index, ((offset_n, step_n), (offset_p, step_p)) in enumerate(zip(cases, reversed(cases))):
        code = index * 37 % 64
        if code == CAL_CODE:
            code += 1
        lines.append(f"{offset_n} {step_n} {offset_p} {step_p} {code} "
                     f"{trim_search(offset_n, step_n)} {trim_search(offset_p, step_p)}")
    return lines


def run(command, folder, log_name):
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    (folder / log_name).write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise DataError(f"{' '.join(command[:2])} failed; see {log_name}:\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
    return result.stdout


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic")
    folder.mkdir(parents=True, exist_ok=True)
    try:
        lines = vectors()
        (folder / "vectors.txt").write_text("\n".join(lines) + "\n")

        run(["iverilog", "-g2012", "-Wall", "-o", "bench.vvp", str(BENCH), str(RTL)], folder, "bench_compile.log")
        run(["iverilog", "-g2012", "-Wall", "-o", "reset.vvp", str(RESET), str(RTL)], folder, "reset_compile.log")
        bench = summary(run(["vvp", "-n", "bench.vvp", "+vectors=vectors.txt"], folder, "bench.log"),
                        ["vectors", "checks", "failures"])
        reset = summary(run(["vvp", "-n", "reset.vvp"], folder, "reset.log"),
                        ["resets", "reset_unknowns", "reset_value_errors"])

        if bench["vectors"] != len(lines):
            raise DataError(f"the bench read {bench['vectors']} of {len(lines)} vectors")
        if bench["checks"] == 0 or reset["resets"] == 0:
            raise DataError("a bench made no checks")

        print_figure("vectors", bench["vectors"])
        print_figure("checks", bench["checks"])
        # a wrong reset value is a failed check of the logic as well
        print_figure("reset_value_errors", reset["reset_value_errors"])
        print_figure("failures", bench["failures"] + reset["reset_value_errors"])
        print_figure("resets", reset["resets"])
        print_figure("reset_unknowns", reset["reset_unknowns"])
    except (DataError, OSError) as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
