import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import flow as flow_bench  # noqa: E402
from measure import flow  # noqa: E402
from measure.wave import DataError  # noqa: E402

FIXTURES = Path(__file__).resolve().parent / "fixtures"
CASES = Path(__file__).resolve().parent / "cases"


def fixture(name):
    """A report excerpt from a real run, less its first line, which says where it came from."""
    source, text = (FIXTURES / name).read_text().split("\n", 1)
    assert source.startswith("from ")
    return text


def case(name):
    return (CASES / name).read_text()


def test_fixture_slacks():
    assert flow.corner_slacks(fixture("flow_timing_slow.rpt")) == {"setup": 598.7756, "hold": 0.5125}
    assert flow.corner_slacks(fixture("flow_timing_fast.rpt")) == {"setup": 599.3672, "hold": 0.0875}


@pytest.mark.parametrize("corners", [("slow", "fast"), ("fast", "slow")])
def test_fixture_worst_over_corners_either_order(corners):
    reports = {corner: fixture(f"flow_timing_{corner}.rpt") for corner in corners}
    assert flow.worst_slacks(reports) == {"setup": 598.7756, "hold": 0.0875}


@pytest.mark.parametrize("name", ["flow_timing_order1.rpt", "flow_timing_order2.rpt"])
def test_worst_group_either_order(name):
    assert flow.corner_slacks(case(name)) == {"setup": -0.5, "hold": 0.05}


@pytest.mark.parametrize("name", ["flow_timing_cut.rpt", "flow_timing_garbled.rpt", "flow_timing_verdict.rpt"])
def test_bad_report_fails(name):
    with pytest.raises(DataError):
        flow.corner_slacks(case(name))


def test_report_without_hold_fails():
    setup_only = case("flow_timing_order1.rpt").split("min_delay")[0]
    with pytest.raises(DataError):
        flow.corner_slacks(setup_only)


def test_empty_report_fails():
    with pytest.raises(DataError):
        flow.corner_slacks("")
    with pytest.raises(DataError):
        flow.worst_slacks({})


def test_fixture_violations():
    values = flow.violations(fixture("flow_route.log"), "")
    assert values == {"routing_violations": 0, "antenna_violations": 0, "violations": 0}


def test_last_routing_pass_counts():
    values = flow.violations(case("flow_route_violations.log"), "")
    assert values == {"routing_violations": 3, "antenna_violations": 2, "violations": 5}


def test_drc_report_raises_count():
    values = flow.violations(case("flow_route_violations.log"), case("flow_route_drc.rpt"))
    assert values["routing_violations"] == 4
    assert values["violations"] == 6


@pytest.mark.parametrize("drop", ["DRT-0199", "ANT-0001"])
def test_route_log_without_count_fails(drop):
    text = "\n".join(line for line in case("flow_route_violations.log").splitlines() if drop not in line)
    with pytest.raises(DataError):
        flow.violations(text, "")


def test_fixture_die_and_cells():
    assert flow.die_size(fixture("flow_floorplan.log")) == {"die_width_um": 109.025, "die_height_um": 109.025}
    assert flow.cell_count(fixture("flow_report.log")) == 196


def test_missing_die_and_cells_fail():
    with pytest.raises(DataError):
        flow.die_size("[INFO IFP-0101] Core BBox: ( 17.760 18.900 ) ( 91.200 90.720 ) um")
    with pytest.raises(DataError):
        flow.cell_count("Design area 3016 um^2 57% utilization.")


def test_bench_without_flow_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("FLOW_HOME", raising=False)
    with pytest.raises(DataError):
        flow_bench.run_flow(tmp_path / "flow")
    monkeypatch.setenv("FLOW_HOME", str(tmp_path / "nokit"))
    with pytest.raises(DataError):
        flow_bench.run_flow(tmp_path / "flow")


def test_bench_without_reports_fails(tmp_path):
    with pytest.raises(DataError):
        flow_bench.figures(tmp_path)
