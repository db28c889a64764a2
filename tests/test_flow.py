# ----------------------------------------------------------------------
# test_flow.py  Flow bench report parsing and its failures
# ----------------------------------------------------------------------

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from prescaler.flow import (
    TOOLS,
    FlowError,
    check_constrained,
    count_drc,
    read_antenna_nets,
    read_results,
    read_worst_slack,
    run_flow,
    time_corner,
    worst,
)

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases"


needs_tools = pytest.mark.skipif(
    any(shutil.which(tool) is None for tool in TOOLS),
    reason="the flow's tools are not installed")


def run_bench(workdir, path):
    environment = dict(os.environ, SIGNOFF_DIR=str(workdir), PATH=path)
    return subprocess.run([sys.executable, "-m", "prescaler.flow"], cwd=ROOT, env=environment,
                          capture_output=True, text=True)


def figure_lines(text):
    return [line for line in text.splitlines() if re.fullmatch(r"\w+ = .*", line)]


# ----------------------------------------------------------------------
# Routing DRC
# ----------------------------------------------------------------------

# The first four markers of a detailed route stopped after one iteration
def test_drc_report_counts_each_marker():
    assert count_drc((CASES / "flow_route_drc.rpt").read_text()) == 4


def test_empty_drc_report_is_clean():
    assert count_drc("") == 0


@pytest.mark.parametrize("text", [
    "Short on met1 between _0164_ and _0162_\n",
    "violation type: Short\nno markers found\n",
])
def test_drc_report_with_foreign_lines_fails(text):
    with pytest.raises(FlowError, match="unexpected line"):
        count_drc(text)


# ----------------------------------------------------------------------
# Timing
# ----------------------------------------------------------------------

# A slow-corner log of the bench, trimmed to its worst ring path
def test_slow_corner_log_gives_its_slacks():
    text = (CASES / "flow_timing_slow.log").read_text()
    check_constrained(text)
    assert read_worst_slack(text, "max") == pytest.approx(0.1948)
    assert read_worst_slack(text, "min") == pytest.approx(0.1792)
    assert read_antenna_nets(text) == 0


def test_negative_slack_keeps_its_sign():
    assert read_worst_slack("worst slack max -0.0425\n", "max") == pytest.approx(-0.0425)


@pytest.mark.parametrize("slacks, corner, value", [
    ({"slow": 0.166, "fast": 0.518}, "slow", 0.166),
    ({"slow": 0.518, "fast": 0.166}, "fast", 0.166),
    ({"slow": 0.368, "fast": -0.088}, "fast", -0.088),
    ({"slow": -0.088, "fast": 0.368}, "slow", -0.088),
])
def test_worst_slack_of_two_corners(slacks, corner, value):
    assert worst(slacks) == (corner, value)
    assert worst(dict(reversed(list(slacks.items())))) == (corner, value)


def test_no_corner_fails():
    with pytest.raises(FlowError, match="no corner"):
        worst({})


@pytest.mark.parametrize("text", [
    "",
    "worst slack min 0.3677\n",
    "worst slack max INF\n",
    "worst slack max nan\n",
    "worst slack max 0.1a\n",
    "worst slack max 0.1663\nworst slack max 0.2001\n",
])
def test_missing_or_garbled_slack_fails(text):
    with pytest.raises(FlowError):
        read_worst_slack(text, "max")


def test_untimed_registers_fail():
    text = "Warning: There are 8 unclocked register/latch pins.\nworst slack max 0.1663\n"
    with pytest.raises(FlowError, match="unclocked"):
        check_constrained(text)


@pytest.mark.parametrize("text", [
    "",
    "[INFO ANT-0001] Found 0 pin violations.\n",
    "[INFO ANT-0002] Found 0 net violations.\n[INFO ANT-0002] Found 2 net violations.\n",
])
def test_missing_antenna_summary_fails(text):
    with pytest.raises(FlowError, match="antenna"):
        read_antenna_nets(text)


def test_antenna_count_is_read():
    assert read_antenna_nets("[INFO ANT-0002] Found 3 net violations.\n") == 3


# ----------------------------------------------------------------------
# Missing inputs
# ----------------------------------------------------------------------

def test_missing_routed_design_fails(tmp_path):
    with pytest.raises(FlowError, match="missing"):
        time_corner("slow", tmp_path, tmp_path)


def test_missing_drc_report_fails(tmp_path):
    with pytest.raises(FlowError, match="5_route_drc.rpt"):
        read_results(tmp_path)


def test_bench_without_tools_fails(tmp_path):
    completed = run_bench(tmp_path, str(tmp_path / "empty"))
    assert completed.returncode != 0
    assert "missing tools" in completed.stderr
    assert figure_lines(completed.stdout) == []


@needs_tools
def test_failing_flow_script_fails(tmp_path, monkeypatch):
    empty = tmp_path / "empty"
    empty.mkdir()
    monkeypatch.setenv("FLOW_HOME", str(empty))
    monkeypatch.setenv("PDK_ROOT", str(empty))
    with pytest.raises(FlowError, match="flow script exited"):
        run_flow(tmp_path)
