# ----------------------------------------------------------------------
# test_logic_benches.py  Logic bench commands and their figure lines
# ----------------------------------------------------------------------

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from prescaler.logic_bench import BENCH, run_table
from prescaler.search import LogicError, compile_bench, read_figure

ROOT = Path(__file__).resolve().parent.parent
TYPICAL = ROOT / "tests/cases/ring_typical.txt"

needs_icarus = pytest.mark.skipif(
    shutil.which("iverilog") is None or shutil.which("vvp") is None,
    reason="Icarus Verilog is not installed")


def run_module(module, workdir, path=None):
    environment = dict(os.environ, SIGNOFF_DIR=str(workdir))
    if path is not None:
        environment["PATH"] = path
    return subprocess.run([sys.executable, "-m", module], cwd=ROOT, env=environment,
                          capture_output=True, text=True)


def figure_lines(text):
    return [line for line in text.splitlines() if re.fullmatch(r"\w+ = .*", line)]


# ----------------------------------------------------------------------
# Figure lines
# ----------------------------------------------------------------------

def test_read_figure_known_value():
    text = "table x: 54 cases\nlogic.failures = 3\n$finish called\n"
    assert read_figure(text, "logic.failures") == 3
    assert read_figure("logic.failures = 0\n", "logic.failures") == 0


@pytest.mark.parametrize("text", [
    "",
    "table x: 54 cases\n",
    "logic.failures = \n",
    "logic.failures = abc\n",
    "logic.failures = -1\n",
    "logic.failures = 2.5\n",
    "logic.failures = 1\nlogic.failures = 0\n",
    "logic.failure = 0\n",
])
def test_read_figure_rejects_missing_or_garbled(text):
    with pytest.raises(LogicError):
        read_figure(text, "logic.failures")


# ----------------------------------------------------------------------
# Ring tables
# ----------------------------------------------------------------------

@needs_icarus
@pytest.mark.parametrize("damage", ["drop_last", "garble", "reorder", "negative"])
def test_bench_fails_on_a_damaged_table(damage, tmp_path):
    lines = TYPICAL.read_text().splitlines()
    rows = [i for i, line in enumerate(lines) if line.strip() and not line.startswith("#")]
    if damage == "drop_last":
        del lines[rows[-1]]
    elif damage == "garble":
        lines[rows[10]] = "  10   1.2x8e3"
    elif damage == "reorder":
        lines[rows[10]], lines[rows[11]] = lines[rows[11]], lines[rows[10]]
    else:
        lines[rows[5]] = "   5   -1400.0"
    table = tmp_path / "damaged.txt"
    table.write_text("\n".join(lines) + "\n")

    binary = compile_bench(BENCH, tmp_path, "tb_logic")
    with pytest.raises(LogicError, match="vvp exited"):
        run_table(binary, table, tmp_path)


def test_bench_fails_on_a_missing_table(tmp_path):
    with pytest.raises(LogicError, match="missing ring table"):
        run_table(tmp_path / "tb_logic.vvp", tmp_path / "absent.txt", tmp_path)


# ----------------------------------------------------------------------
# Commands
# ----------------------------------------------------------------------

@pytest.mark.parametrize("module", ["prescaler.logic_bench", "prescaler.logic_reset"])
def test_command_without_icarus_fails(module, tmp_path):
    completed = run_module(module, tmp_path, path=str(tmp_path / "empty"))
    assert completed.returncode != 0
    assert "not found" in completed.stderr
    assert figure_lines(completed.stdout) == []


@needs_icarus
def test_logic_bench_prints_both_figures(tmp_path):
    completed = run_module("prescaler.logic_bench", tmp_path)
    assert completed.returncode == 0, completed.stderr
    lines = figure_lines(completed.stdout)
    assert [line.split(" = ")[0] for line in lines] == ["failures", "unknown_outputs"]
    assert all(re.fullmatch(r"\w+ = \d+", line) for line in lines)


@needs_icarus
def test_logic_reset_prints_its_figure(tmp_path):
    completed = run_module("prescaler.logic_reset", tmp_path)
    assert completed.returncode == 0, completed.stderr
    lines = figure_lines(completed.stdout)
    assert len(lines) == 1 and re.fullmatch(r"unknown_outputs = \d+", lines[0])
