import importlib.util
import json
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases" / "control_flow"

_spec = importlib.util.spec_from_file_location("control_flow", ROOT / "flow" / "control_flow.py")
control_flow = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(control_flow)
FlowError = control_flow.FlowError


def edited(tmp_path, name, old, new):
    text = (CASES / name).read_text()
    assert old in text
    path = tmp_path / name
    path.write_text(text.replace(old, new))
    return path


# Corner timing reports
def test_slow_corner_figures():
    assert control_flow.corner_slacks(CASES / "timing_slow.rpt", "slow") == (38.8062, 0.2725)


def test_fast_corner_figures():
    assert control_flow.corner_slacks(CASES / "timing_fast.rpt", "fast") == (39.4996, 0.1151)


@pytest.mark.parametrize("name, corner", [("timing_slow.rpt", "fast"), ("timing_fast.rpt", "slow")])
def test_swapped_corner_fails(name, corner):
    with pytest.raises(FlowError, match="corner"):
        control_flow.corner_slacks(CASES / name, corner)


def test_other_corners_liberty_fails(tmp_path):
    path = edited(tmp_path, "timing_slow.rpt", "liberty sg13g2_stdcell_slow_1p08V_125C",
                  "liberty sg13g2_stdcell_fast_1p32V_m40C")
    with pytest.raises(FlowError, match="Liberty"):
        control_flow.corner_slacks(path, "slow")


def test_missing_timing_report_fails(tmp_path):
    with pytest.raises(FlowError, match="missing"):
        control_flow.corner_slacks(tmp_path / "timing_slow.rpt", "slow")


@pytest.mark.parametrize("old, new", [
    ("worst slack max 38.8062", "worst slack max 38.8O62"),
    ("worst slack min 0.2725", "worst slack min INF"),
    ("worst slack min 0.2725", "worst slack min nan"),
    ("worst slack min 0.2725\n", ""),
    ("worst slack max 38.8062\n", "worst slack max 38.8062\nworst slack max 12.0000\n"),
    ("Found 1 unannotated drivers.", "Found 2 unannotated drivers."),
    ("unconnected clkload0/Y\n", ""),
    ("Found 0 partially unannotated drivers.", "Found 3 partially unannotated drivers."),
    ("corner slow\n", ""),
    ("end of setup checks", "Warning: There is 1 unconstrained endpoint.\nend of setup checks"),
    ("end of setup checks\n", ""),
])
def test_garbled_timing_report_fails(tmp_path, old, new):
    with pytest.raises(FlowError):
        control_flow.corner_slacks(edited(tmp_path, "timing_slow.rpt", old, new), "slow")


def test_truncated_timing_report_fails(tmp_path):
    text = (CASES / "timing_slow.rpt").read_text()
    path = tmp_path / "timing_slow.rpt"
    path.write_text(text[: text.index("worst slack")])
    with pytest.raises(FlowError):
        control_flow.corner_slacks(path, "slow")


# Detailed routing
def test_route_violations_counted():
    assert control_flow.route_violations(CASES / "route_metrics.json", CASES / "route_drc.rpt") == 5


def test_clean_route(tmp_path):
    metrics = tmp_path / "5_2_route.json"
    metrics.write_text(json.dumps({control_flow.ROUTE_METRIC: 0}))
    report = tmp_path / "5_route_drc.rpt"
    report.write_text("")
    assert control_flow.route_violations(metrics, report) == 0


def test_route_report_and_metrics_disagree(tmp_path):
    metrics = edited(tmp_path, "route_metrics.json", '"detailedroute__route__drc_errors": 5',
                     '"detailedroute__route__drc_errors": 0')
    with pytest.raises(FlowError, match="lists 5"):
        control_flow.route_violations(metrics, CASES / "route_drc.rpt")


@pytest.mark.parametrize("missing", ["metrics", "report"])
def test_missing_route_file_fails(tmp_path, missing):
    metrics = tmp_path / "absent.json" if missing == "metrics" else CASES / "route_metrics.json"
    report = tmp_path / "absent.rpt" if missing == "report" else CASES / "route_drc.rpt"
    with pytest.raises(FlowError, match="missing"):
        control_flow.route_violations(metrics, report)


@pytest.mark.parametrize("old, new", [
    ('"detailedroute__route__drc_errors": 5', '"detailedroute__route__drc_errors": "5"'),
    ('"detailedroute__route__drc_errors": 5,', ""),
    ('"detailedroute__route__drc_errors": 5', '"detailedroute__route__drc_errors": -1'),
    ("{", "["),
])
def test_garbled_route_metrics_fail(tmp_path, old, new):
    with pytest.raises(FlowError):
        control_flow.route_violations(edited(tmp_path, "route_metrics.json", old, new), CASES / "route_drc.rpt")
