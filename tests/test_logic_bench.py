import sys

import pytest

from ratchop import logic_bench
from ratchop.logic_bench import count, figure, run

BENCH_LOG = """\
FAIL at 515000.001 ns: rdy falls in CLK low: no asynchronous reset (clk 0 en 1 rdy 0, ck 0 pd 0 rst 0)
FAIL at 895000.001 ns: EN dip of 6000 ns from 2000 ns into CLK low, restart: rst fell off the release edge
whole ck pulses 197, cut by the reset 13
checks = 4253
failures = 2
bench/ratchop_ctrl_tb.sv:325: $finish called at 3173000001 (1ps)
"""

RESET_LOG = """\
checks = 54
unknown_outputs = 0
"""


# LOG

def test_known_answer():
    assert figure(BENCH_LOG, "failures") == 2
    assert figure(RESET_LOG, "unknown_outputs") == 0
    assert count(BENCH_LOG, "checks") == 4253


@pytest.mark.parametrize("text", [
    BENCH_LOG.replace("failures = 2\n", ""),
    BENCH_LOG.replace("checks = 4253\n", ""),
    BENCH_LOG.replace("checks = 4253", "checks = 0"),
    "",
])
def test_missing_line(text):
    with pytest.raises(ValueError):
        figure(text, "failures")


@pytest.mark.parametrize("line", ["failures = x", "failures = -1", "failures = 2.5", "failures =",
                                  "failures=2", "failures = 2 of 4253"])
def test_garbled_line(line):
    with pytest.raises(ValueError):
        figure(BENCH_LOG.replace("failures = 2", line), "failures")


@pytest.mark.parametrize("text, name", [(BENCH_LOG + "failures = 0\n", "failures"),
                                        (BENCH_LOG + "checks = 4253\n", "failures"),
                                        (RESET_LOG + RESET_LOG, "unknown_outputs")])
def test_duplicate_line(text, name):
    with pytest.raises(ValueError):
        figure(text, name)


# TOOLS

def test_failed_tool(tmp_path):
    with pytest.raises(RuntimeError, match="exit status 3"):
        run([sys.executable, "-c", "import sys; sys.exit(3)"], tmp_path)


def test_missing_tool(tmp_path):
    with pytest.raises(RuntimeError, match="not installed"):
        run(["nokit-iverilog"], tmp_path)


def test_missing_simulator(tmp_path, monkeypatch):
    monkeypatch.setattr(logic_bench.shutil, "which", lambda tool: None if tool == "vvp" else "/bin/true")
    with pytest.raises(RuntimeError, match="vvp is not installed"):
        logic_bench.simulate(tmp_path, "ratchop_ctrl_tb", logic_bench.BENCHES[0][1])
