# ============================================================================
# test_flow.py: flow report readers and the worst-corner pick
# ============================================================================

import importlib.util
import shutil
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases" / "flow"

spec = importlib.util.spec_from_file_location("flow_run", ROOT / "flow" / "run.py")
run = importlib.util.module_from_spec(spec)
spec.loader.exec_module(run)


def work_tree(tmp_path, slack="corner_slack.rpt", route="route.json", report="report.json",
              drc="drc.lyrdb", sdc="final.sdc"):
    """A finished run's folders, filled from the cases."""
    tail = Path("sky130hd") / "celer_ctrl" / "base"
    places = [
        (slack, tmp_path / "reports" / tail / "6_corner_slack.rpt"),
        (route, tmp_path / "logs" / tail / "5_2_route.json"),
        (report, tmp_path / "logs" / tail / "6_report.json"),
        (drc, tmp_path / "reports" / tail / "6_drc.lyrdb"),
        (sdc, tmp_path / "results" / tail / "6_final.sdc"),
    ]
    for case, place in places:
        place.parent.mkdir(parents=True, exist_ok=True)
        if case is not None:
            shutil.copy(CASES / case, place)
    return tmp_path


# ---------------------------------------------------------------------------
# Worst corner
# ---------------------------------------------------------------------------
def test_worst_takes_lower_in_either_order():
    for slack in ({"slow": {"setup": 2.0, "hold": 0.3}, "fast": {"setup": 5.0, "hold": 0.1}},
                  {"fast": {"setup": 5.0, "hold": 0.1}, "slow": {"setup": 2.0, "hold": 0.3}}):
        assert run.worst(slack, "setup") == (2.0, "slow")
        assert run.worst(slack, "hold") == (0.1, "fast")


def test_worst_keeps_sign():
    slack = {"slow": {"setup": -0.4, "hold": 0.2}, "fast": {"setup": 0.4, "hold": -0.2}}
    assert run.worst(slack, "setup") == (-0.4, "slow")
    assert run.worst(slack, "hold") == (-0.2, "fast")


def test_worst_of_nothing_fails():
    with pytest.raises(run.FlowError):
        run.worst({}, "setup")


# ---------------------------------------------------------------------------
# Corner report
# ---------------------------------------------------------------------------
def test_known_corner_report():
    slack = run.read_corner_slack(CASES / "corner_slack.rpt")
    assert slack == {"slow": {"setup": 57.5691, "hold": 0.6395},
                     "fast": {"setup": 59.1405, "hold": 0.1537}}
    assert run.worst(slack, "setup") == (57.5691, "slow")
    assert run.worst(slack, "hold") == (0.1537, "fast")


def test_reversed_corner_report():
    slack = run.read_corner_slack(CASES / "corner_slack_reversed.rpt")
    assert run.worst(slack, "setup") == (1.25, "fast")
    assert run.worst(slack, "hold") == (-0.05, "slow")


@pytest.mark.parametrize("case", ["corner_slack_garbled.rpt", "corner_slack_missing.rpt",
                                  "corner_slack_unconstrained.rpt", "no_such_report.rpt"])
def test_bad_corner_report_fails(case):
    with pytest.raises(run.FlowError):
        run.read_corner_slack(CASES / case)


# ---------------------------------------------------------------------------
# Violation counts, derates
# ---------------------------------------------------------------------------
def test_drc_items_counted():
    assert run.count_drc(CASES / "drc.lyrdb") == 2
    assert run.count_drc(CASES / "drc_clean.lyrdb") == 0


@pytest.mark.parametrize("case", ["drc_truncated.lyrdb", "report.json", "no_such.lyrdb"])
def test_bad_drc_report_fails(case):
    with pytest.raises(run.FlowError):
        run.count_drc(CASES / case)


def test_metric_missing_or_truncated_fails():
    keys = run.VIOLATION_METRICS["5_2_route.json"]
    assert run.read_metrics(CASES / "route.json", keys)["detailedroute__route__drc_errors"] == 3
    with pytest.raises(run.FlowError):
        run.read_metrics(CASES / "route_no_drc.json", keys)
    with pytest.raises(run.FlowError):
        run.read_metrics(CASES / "report_truncated.json", ["finish__timing__setup__ws"])


def test_derates():
    assert run.read_derates(CASES / "final.sdc") == {"early": 0.95, "late": 1.05}
    with pytest.raises(run.FlowError):
        run.read_derates(CASES / "final_late_only.sdc")


# ---------------------------------------------------------------------------
# A whole run's figures
# ---------------------------------------------------------------------------
def test_known_run(tmp_path):
    found = run.figures(work_tree(tmp_path))
    assert found["setup"] == 57.5691
    assert found["hold"] == 0.1537
    # 3 routing DRC, 1 antenna net, 1 antenna pin, 2 slew, 2 KLayout DRC
    assert found["violations"] == 9


def test_run_with_clean_drc(tmp_path):
    assert run.figures(work_tree(tmp_path, drc="drc_clean.lyrdb"))["violations"] == 7


@pytest.mark.parametrize("change", [
    {"slack": "corner_slack_garbled.rpt"},
    {"slack": None},
    {"route": "route_no_drc.json"},
    {"report": "report_truncated.json"},
    {"drc": None},
    {"sdc": "final_late_only.sdc"},
])
def test_broken_run_fails(tmp_path, change):
    with pytest.raises(run.FlowError):
        run.figures(work_tree(tmp_path, **change))


def test_run_disagreeing_with_flow_fails(tmp_path):
    with pytest.raises(run.FlowError):
        run.figures(work_tree(tmp_path, report="report_other_ws.json"))
