import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("flow_bench", ROOT / "benches" / "flow.py")
flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow)


def timing_log(corner, setup, hold, untimed=0):
    return (f"Startpoint: tsel[0] (input port clocked by vclk)\n               3.2284   slack (MET)\n"
            f"corner = {corner}\nuntimed_endpoints = {untimed}\nsetup_slack_ns = {setup}\nhold_slack_ns = {hold}\n")


ROUTE = """[INFO DRT-0195] Start 0th optimization iteration.
    Completing 100% with 5 violations.
[INFO DRT-0199]   Number of violations = 5.
[INFO DRT-0195] Start 1st optimization iteration.
    Completing 100% with 0 violations.
[INFO DRT-0199]   Number of violations = 0.
[INFO DRT-0198] Complete detail routing.
"""


# SLACK

def test_slack_known_answer():
    logs = {"slow": timing_log("slow", "3.2284", "0.5457"), "fast": timing_log("fast", "3.6819", "0.2273")}
    assert flow.slacks(logs) == (3.2284, 0.2273)


@pytest.mark.parametrize("slow, fast", [((1.5, 0.4), (2.5, -0.1)), ((2.5, -0.1), (1.5, 0.4))])
def test_slack_is_worst_of_corners(slow, fast):
    logs = {"slow": timing_log("slow", *slow), "fast": timing_log("fast", *fast)}
    assert flow.slacks(logs) == (1.5, -0.1)


@pytest.mark.parametrize("logs", [
    {"slow": timing_log("slow", 1.0, 0.2)},
    {"slow": timing_log("slow", 1.0, 0.2), "fast": timing_log("slow", 1.0, 0.2)},
    {"slow": timing_log("slow", 1.0, 0.2), "fast": timing_log("fast", "1.0ns", 0.2)},
    {"slow": timing_log("slow", 1.0, 0.2), "fast": timing_log("fast", 1.0, "INF")},
    {"slow": timing_log("slow", 1.0, 0.2), "fast": timing_log("fast", 1.0, "1e30")},
    {"slow": timing_log("slow", 1.0, 0.2), "fast": timing_log("fast", 1.0, 0.2).replace("hold", "held")},
    {"slow": timing_log("slow", 1.0, 0.2) * 2, "fast": timing_log("fast", 1.0, 0.2)},
    {"slow": timing_log("slow", 1.0, 0.2), "fast": timing_log("fast", 1.0, 0.2, untimed=2)},
    {"slow": timing_log("slow", 1.0, 0.2), "fast": timing_log("fast", 1.0, 0.2).replace("untimed_endpoints = 0\n", "")},
    {"slow": "", "fast": ""},
])
def test_slack_rejects_bad_logs(logs):
    with pytest.raises(flow.FlowError):
        flow.slacks(logs)


# ROUTING

def test_route_known_answer():
    assert flow.route_violations(ROUTE, "final_drc_markers = 0\n") == 0
    assert flow.route_violations(ROUTE.replace("= 0.", "= 3."), "final_drc_markers = 0\n") == 3


@pytest.mark.parametrize("router, markers, worst", [(2, 7, 7), (7, 2, 7)])
def test_route_is_worst_of_router_and_final_check(router, markers, worst):
    route = ROUTE.replace("= 0.", f"= {router}.")
    assert flow.route_violations(route, f"final_drc_markers = {markers}\n") == worst


@pytest.mark.parametrize("route, drc", [
    ("", "final_drc_markers = 0\n"),
    (ROUTE.replace("= 0.", "= none."), "final_drc_markers = 0\n"),
    (ROUTE.replace("= 0.", "= -1."), "final_drc_markers = 0\n"),
    (ROUTE, ""),
    (ROUTE, "final_drc_markers = many\n"),
    (ROUTE, "final_drc_markers = 0\nfinal_drc_markers = 0\n"),
])
def test_route_rejects_bad_logs(route, drc):
    with pytest.raises(flow.FlowError):
        flow.route_violations(route, drc)


# FLOW

def test_failed_flow_prints_nothing(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(flow.subprocess, "run", lambda *args, **kwargs: type("Done", (), {"returncode": 2})())
    with pytest.raises(flow.FlowError):
        flow.main()
    assert capsys.readouterr().out == ""


def test_missing_report_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(flow.subprocess, "run", lambda *args, **kwargs: type("Done", (), {"returncode": 0})())
    with pytest.raises(OSError):
        flow.main()
    assert capsys.readouterr().out == ""
