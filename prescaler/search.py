# ----------------------------------------------------------------------
# search.py  Calibration search run in Icarus against a ring table
# ----------------------------------------------------------------------

import hashlib
import math
import re
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
RING_MODEL = "bench/logic/ring_model.sv"
SEARCH_BENCH = "bench/logic/tb_search.sv"

CODES = 64
REFERENCE_HZ = 96e6
WINDOW_CYCLES = 64
TARGET_LIMIT = 1023
HZ_PER_COUNT = 4 * REFERENCE_HZ / WINDOW_CYCLES


class LogicError(RuntimeError):
    pass


@dataclass(frozen=True)
class Trial:
    code: int
    count: int
    kept: bool


@dataclass(frozen=True)
class SearchResult:
    code: int
    range_error: bool
    done: bool
    search_us: float | None
    kept_count: int | None
    rejected_count: int | None
    trials: tuple[Trial, ...]


# ----------------------------------------------------------------------
# Target
# ----------------------------------------------------------------------

def target_for(fin_hz):
    """Target count on the pins for an input frequency, rounded half up."""
    fin = float(fin_hz)
    if not math.isfinite(fin) or fin <= 0:
        raise ValueError(f"input frequency {fin_hz!r} must be positive and finite")

    # Whole hertz first, so that 2.535 GHz from a float sweep still rounds up.
    hertz = round(fin)
    per_count = round(HZ_PER_COUNT)
    target = (2 * hertz + per_count) // (2 * per_count)
    if not 1 <= target <= TARGET_LIMIT:
        raise ValueError(f"target {target} for {fin_hz} Hz is outside 1 to {TARGET_LIMIT}")
    return target


# ----------------------------------------------------------------------
# Period table
# ----------------------------------------------------------------------

def write_period_table(periods_s, path):
    """Write 64 ring periods as the table that ring_model.sv reads."""
    periods = np.asarray(periods_s, dtype=float)
    if periods.shape != (CODES,):
        raise ValueError(f"period table needs {CODES} values, got shape {periods.shape}")
    if not np.all(np.isfinite(periods)) or np.any(periods <= 0):
        raise ValueError("every ring period must be positive and finite")

    lines = ["# code  period_ps"]
    lines += [f"{code:4d}  {period * 1e12:.6f}" for code, period in enumerate(periods)]
    Path(path).write_text("\n".join(lines) + "\n")


# ----------------------------------------------------------------------
# Icarus
# ----------------------------------------------------------------------

def require_tools(*names):
    missing = [name for name in names if shutil.which(name) is None]
    if missing:
        raise LogicError(f"{', '.join(missing)} not found on PATH")


def rtl_sources():
    sources = sorted((ROOT / "rtl").glob("*.sv"))
    if not sources:
        raise LogicError(f"no RTL under {ROOT / 'rtl'}")
    return sources


def compile_bench(bench, workdir, name, ring_model=True):
    """Compile the RTL, the ring model and one testbench into workdir.

    The binary is reused while the sources are unchanged, so repeated runs
    in one folder compile once. A testbench with a ring of its own leaves
    out the ring model.
    """
    require_tools("iverilog", "vvp")
    sources = rtl_sources() + ([ROOT / RING_MODEL] if ring_model else []) + [ROOT / bench]
    for source in sources:
        if not source.is_file():
            raise LogicError(f"missing source {source}")

    workdir = Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    binary = workdir / f"{name}.vvp"
    stamp = workdir / f"{name}.sources"

    digest = hashlib.sha256()
    for source in sources:
        digest.update(str(source).encode())
        digest.update(source.read_bytes())
    signature = digest.hexdigest()
    if binary.is_file() and stamp.is_file() and stamp.read_text() == signature:
        return binary

    command = ["iverilog", "-g2012", "-o", str(binary)] + [str(s) for s in sources]
    completed = subprocess.run(command, capture_output=True, text=True)
    (workdir / f"{name}.compile.log").write_text(completed.stdout + completed.stderr)
    if completed.returncode != 0 or not binary.is_file():
        raise LogicError(f"iverilog failed on {bench}:\n{completed.stderr.strip()}")
    stamp.write_text(signature)
    return binary


def run_vvp(binary, arguments, workdir, log_name):
    """Run a compiled testbench and return its output."""
    require_tools("vvp")
    command = ["vvp", "-n", str(binary)] + list(arguments)
    completed = subprocess.run(command, capture_output=True, text=True, cwd=workdir)
    output = completed.stdout + completed.stderr
    (Path(workdir) / log_name).write_text(output)
    if completed.returncode != 0:
        tail = "\n".join(output.strip().splitlines()[-5:])
        raise LogicError(f"vvp exited with {completed.returncode} on {Path(binary).name}:\n{tail}")
    return completed.stdout


def read_figure(text, name):
    """The one non-negative integer that a testbench prints as 'name = N'."""
    pattern = re.compile(rf"^{re.escape(name)}\s*=\s*(.*)$")
    values = [match.group(1).strip() for line in text.splitlines()
              if (match := pattern.match(line.strip()))]
    if not values:
        raise LogicError(f"no '{name} = N' line in the testbench output")
    if len(values) > 1:
        raise LogicError(f"{len(values)} '{name}' lines in the testbench output, one expected")
    if not re.fullmatch(r"\d+", values[0]):
        raise LogicError(f"'{name}' is not a count: {values[0]!r}")
    return int(values[0])


# ----------------------------------------------------------------------
# Search output
# ----------------------------------------------------------------------

TRIAL_LINE = re.compile(r"TRIAL code=(\d+) count=(\d+) kept=([01])")
SEARCH_LINE = re.compile(
    r"SEARCH code=(\d+) range_error=([01]) done=([01]) search_ps=(-1|\d+) "
    r"kept_count=(-1|\d+) rejected_count=(-1|\d+)")


def parse_search_output(text):
    """Result of tb_search.sv from its output, rejecting anything garbled."""
    trials = []
    results = []
    for line in text.splitlines():
        line = line.strip()
        if line.startswith("TRIAL"):
            match = TRIAL_LINE.fullmatch(line)
            if not match:
                raise LogicError(f"garbled trial line: {line!r}")
            code, count, kept = (int(g) for g in match.groups())
            if code >= CODES or count > TARGET_LIMIT:
                raise LogicError(f"trial out of range: {line!r}")
            trials.append(Trial(code, count, bool(kept)))
        elif line.startswith("SEARCH"):
            match = SEARCH_LINE.fullmatch(line)
            if not match:
                raise LogicError(f"garbled search line: {line!r}")
            results.append(tuple(int(g) for g in match.groups()))

    if not results:
        raise LogicError("no SEARCH line in the search output")
    if len(results) > 1:
        raise LogicError(f"{len(results)} SEARCH lines in the search output, one expected")

    code, range_error, done, search_ps, kept_count, rejected_count = results[0]
    if code >= CODES:
        raise LogicError(f"code {code} out of range")
    if done and (search_ps < 0 or len(trials) != 6):
        raise LogicError(f"a finished search needs six trials and a time, got "
                         f"{len(trials)} trials and {search_ps} ps")
    for count in (kept_count, rejected_count):
        if count > TARGET_LIMIT:
            raise LogicError(f"count {count} out of range")

    return SearchResult(
        code=code,
        range_error=bool(range_error),
        done=bool(done),
        search_us=search_ps * 1e-6 if done else None,
        kept_count=None if kept_count < 0 else kept_count,
        rejected_count=None if rejected_count < 0 else rejected_count,
        trials=tuple(trials),
    )


# ----------------------------------------------------------------------
# Search
# ----------------------------------------------------------------------

def run_search(periods_s, target, workdir, reset_release_ns=100.0):
    """Run the calibrator once against a ring with the given periods.

    A result with done False is a search that did not finish within 1000
    reference cycles, and its code means nothing.
    """
    if isinstance(target, bool) or int(target) != target or not 0 <= target <= TARGET_LIMIT:
        raise ValueError(f"target {target!r} must be an integer from 0 to {TARGET_LIMIT}")
    release_ps = round(float(reset_release_ns) * 1000.0)
    if not 2000 <= release_ps <= 10**9:
        raise ValueError(f"reset release {reset_release_ns} ns must be 2 ns to 1 ms")

    workdir = Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    table = workdir / "ring_table.txt"
    write_period_table(periods_s, table)

    binary = compile_bench(SEARCH_BENCH, workdir, "tb_search")
    output = run_vvp(binary, [f"+ring_table={table}", f"+target={int(target)}",
                              f"+release_ps={release_ps}"], workdir, "tb_search.log")
    return parse_search_output(output)
