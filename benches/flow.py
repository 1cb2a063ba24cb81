"""Place and route nestap_cal with the kit's stock OpenROAD flow and print its figures."""
import os
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure import flow  # noqa: E402
from measure.wave import DataError, print_figure  # noqa: E402

CONFIG = ROOT / "rtl" / "flow" / "config.mk"
PLATFORM = "ihp-sg13g2"
DESIGN = "nestap_cal"
CORNERS = ("slow", "fast")
NUM_CORES = 2


def work_folder():
    if os.environ.get("SIGNOFF_DIR"):
        return Path(os.environ["SIGNOFF_DIR"]) / "flow"
    return ROOT / "build" / "flow"


def read(path):
    if not path.is_file():
        raise DataError(f"{path} is missing")
    return path.read_text(errors="replace")


def run_flow(work):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not Path(flow_home, "Makefile").is_file():
        raise DataError("FLOW_HOME does not hold the OpenROAD flow")

    # make resumes from whatever it finds, so every run starts from an empty folder
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)

    command = [
        "make", "-C", flow_home, f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}",
        f"NUM_CORES={NUM_CORES}", f"OR_SEED={os.environ.get('OR_SEED', '1')}", "finish",
    ]
    start = time.monotonic()
    with open(work / "flow.log", "w") as log:
        result = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT)
    seconds = time.monotonic() - start
    if result.returncode != 0:
        tail = read(work / "flow.log").splitlines()[-20:]
        raise DataError("the flow failed:\n" + "\n".join(tail))
    return seconds


def figures(work):
    reports = work / "reports" / PLATFORM / DESIGN / "base"
    logs = work / "logs" / PLATFORM / DESIGN / "base"
    results = work / "results" / PLATFORM / DESIGN / "base"
    if not (results / "6_final.odb").is_file():
        raise DataError("the flow wrote no 6_final.odb")

    slacks = flow.worst_slacks({corner: read(reports / f"6_timing_{corner}.rpt") for corner in CORNERS})
    values = {"setup_slack_ns": slacks["setup"], "hold_slack_ns": slacks["hold"]}
    values.update(flow.violations(read(logs / "5_2_route.log"), read(reports / "5_route_drc.rpt")))
    values["cells"] = flow.cell_count(read(logs / "6_report.log"))
    values.update(flow.die_size(read(logs / "2_1_floorplan.log")))
    return values


def main():
    work = work_folder()
    try:
        seconds = run_flow(work)
        values = figures(work)
        for name, value in values.items():
            print_figure(name, value)
        print_figure("flow_seconds", round(seconds))
    except DataError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
