import json
import os
import time

import pytest

from ratchop import flow_bench
from ratchop.flow_bench import corner_figures, route_drc_errors, run, summary

STA_LOG = """\
[INFO ODB-0227] LEF file: sky130_fd_sc_hd_merged.lef, created 437 library cells
max_delay/setup group path delay
rst (output)                            5.00    2.55    2.45 (MET)
setup_slack_ns = 2.4537
hold_slack_ns = 0.5739
slew_violations = 0
capacitance_violations = 1
fanout_violations = 0
[INFO ANT-0002] Found 0 net violations.
antenna_violations = 2
"""


def corner(setup, hold, **counts):
    figures = {"setup_slack_ns": setup, "hold_slack_ns": hold, "slew_violations": 0,
               "capacitance_violations": 0, "fanout_violations": 0, "antenna_violations": 0}
    figures.update(counts)
    return figures


def test_corner_figures():
    figures = corner_figures(STA_LOG)
    assert figures == corner(2.4537, 0.5739, capacitance_violations=1, antenna_violations=2)
    assert isinstance(figures["antenna_violations"], int)


def test_corner_figures_missing():
    with pytest.raises(ValueError):
        corner_figures(STA_LOG.replace("hold_slack_ns = 0.5739\n", ""))


@pytest.mark.parametrize("old, new", [
    ("hold_slack_ns = 0.5739", "hold_slack_ns = INF"),
    ("setup_slack_ns = 2.4537", "setup_slack_ns = 2.45x"),
    ("slew_violations = 0", "slew_violations ="),
    ("fanout_violations = 0", "fanout_violations = 1.5"),
    ("antenna_violations = 2", "antenna_violations = -2"),
])
def test_corner_figures_garbled(old, new):
    with pytest.raises(ValueError):
        corner_figures(STA_LOG.replace(old, new))


def test_route_drc_errors():
    metrics = {"detailedroute__route__drc_errors__iter:0": 4, "detailedroute__route__drc_errors": 3}
    assert route_drc_errors(json.dumps(metrics)) == 3


@pytest.mark.parametrize("text", [
    json.dumps({"detailedroute__route__drc_errors__iter:0": 4}),
    json.dumps({"detailedroute__route__drc_errors": "ERR"}),
    json.dumps({"detailedroute__route__drc_errors": -1}),
    '{"detailedroute__route__drc_errors": 0',
    "",
])
def test_route_drc_errors_bad(text):
    with pytest.raises(ValueError):
        route_drc_errors(text)


def test_summary_worst_corner():
    figures = summary(2, {"slow": corner(-1.5, 0.57, slew_violations=3),
                          "fast": corner(4.15, 0.18, antenna_violations=1)})
    assert figures == {"violations": 5, "setup_slack_ns": -1.5, "hold_slack_ns": 0.18}


def test_summary_no_corner():
    with pytest.raises(ValueError):
        summary(0, {})


# TOOL RUNS

def test_run_returns_log(tmp_path):
    assert run(["sh", "-c", "echo routed"], tmp_path, dict(os.environ), "tool.log", 10) == "routed\n"


def test_run_failure(tmp_path):
    with pytest.raises(RuntimeError, match=r"failed \(3\)[\s\S]*stuck"):
        run(["sh", "-c", "echo stuck; exit 3"], tmp_path, dict(os.environ), "tool.log", 10)


def test_run_time_limit_ends_the_whole_group(tmp_path):
    late = tmp_path / "late"
    start = time.monotonic()
    with pytest.raises(RuntimeError, match="within 0.5 s"):
        run(["sh", "-c", f"(sleep 2; touch {late}) & sleep 30"], tmp_path, dict(os.environ), "tool.log", 0.5)
    assert time.monotonic() - start < 5
    time.sleep(2.5)
    assert not late.exists()


def test_synthesis_without_netlist_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(flow_bench, "run", lambda *args: "")
    with pytest.raises(RuntimeError, match="wrote no"):
        flow_bench.synthesise(tmp_path, dict(os.environ))
