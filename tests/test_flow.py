# ----------------------------------------------------------------------------
# test_flow.py   reading the flow's slack, counts and die
# ----------------------------------------------------------------------------

import importlib.util
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "flow" / "trim_reg.py"
spec = importlib.util.spec_from_file_location("trim_reg_flow", SCRIPT)
flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow)

REPORT = """\
slow  setup    12.5976
slow  hold      0.4742
fast  setup    13.3341
fast  hold      0.1657
"""


def write(folder, name, text):
    path = folder / name
    path.write_text(text)
    return path


# ---- slack -----------------------------------------------------------------

def test_report_is_read_whole(tmp_path):
    slack = flow.read_slack(write(tmp_path, "slack.rpt", REPORT))
    assert slack[("slow", "setup")] == pytest.approx(12.5976)
    assert slack[("fast", "hold")] == pytest.approx(0.1657)
    assert flow.worst_slack(slack, "slow") == pytest.approx(0.4742)
    assert flow.worst_slack(slack, "fast") == pytest.approx(0.1657)


def test_worst_is_setup_when_setup_is_lower():
    slack = {("slow", "setup"): -0.3, ("slow", "hold"): 0.2}
    assert flow.worst_slack(slack, "slow") == pytest.approx(-0.3)


def test_worst_is_hold_when_hold_is_lower():
    slack = {("slow", "setup"): 0.2, ("slow", "hold"): -0.3}
    assert flow.worst_slack(slack, "slow") == pytest.approx(-0.3)


def test_corners_are_not_swapped(tmp_path):
    text = REPORT.replace("0.4742", "0.9000").replace("0.1657", "0.0500")
    slack = flow.read_slack(write(tmp_path, "slack.rpt", text))
    assert flow.worst_slack(slack, "slow") == pytest.approx(0.9)
    assert flow.worst_slack(slack, "fast") == pytest.approx(0.05)


def test_missing_report_fails(tmp_path):
    with pytest.raises(flow.FlowError, match="missing"):
        flow.read_slack(tmp_path / "slack.rpt")


def test_missing_corner_fails(tmp_path):
    text = "".join(line + "\n" for line in REPORT.splitlines() if not line.startswith("fast  hold"))
    with pytest.raises(flow.FlowError, match="no hold slack at the fast corner"):
        flow.read_slack(write(tmp_path, "slack.rpt", text))


@pytest.mark.parametrize("line", [
    "fast  hold   abc",
    "fast  hold",
    "typ   hold    0.2",
    "fast  hold   1e30",
    "fast  hold   nan",
    "slow  hold    0.3",
])
def test_garbled_line_fails(tmp_path, line):
    with pytest.raises(flow.FlowError):
        flow.read_slack(write(tmp_path, "slack.rpt", REPORT + line + "\n"))


# ---- counts and die --------------------------------------------------------

def test_violation_count_is_read():
    metrics = {"detailedroute__route__drc_errors": 3}
    assert flow.read_count(metrics, "detailedroute__route__drc_errors", "route.json") == 3


@pytest.mark.parametrize("metrics", [{}, {"detailedroute__route__drc_errors": "0"},
                                     {"detailedroute__route__drc_errors": -1}])
def test_missing_violation_count_fails(metrics):
    with pytest.raises(flow.FlowError):
        flow.read_count(metrics, "detailedroute__route__drc_errors", "route.json")


def test_garbled_metrics_fail(tmp_path):
    with pytest.raises(flow.FlowError, match="not JSON"):
        flow.read_metrics(write(tmp_path, "route.json", "{\"detailedroute"))


def test_die_is_read_in_um(tmp_path):
    text = "UNITS DISTANCE MICRONS 1000 ;\nDIEAREA ( 0 0 ) ( 93120 94500 ) ;\n"
    assert flow.read_die(write(tmp_path, "final.def", text)) == pytest.approx((93.12, 94.5))


def test_die_without_units_fails(tmp_path):
    with pytest.raises(flow.FlowError):
        flow.read_die(write(tmp_path, "final.def", "DIEAREA ( 0 0 ) ( 93120 94500 ) ;\n"))


# ---- run -------------------------------------------------------------------

def test_missing_flow_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("FLOW_HOME", raising=False)
    with pytest.raises(flow.FlowError, match="FLOW_HOME"):
        flow.run_flow(tmp_path / "work")


def test_failed_make_fails(tmp_path, monkeypatch):
    write(tmp_path, "Makefile", "finish:\n\t@echo stopped\n\t@exit 2\n")
    monkeypatch.setenv("FLOW_HOME", str(tmp_path))
    with pytest.raises(flow.FlowError, match="status 2"):
        flow.run_flow(tmp_path / "work")
