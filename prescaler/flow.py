# ----------------------------------------------------------------------
# flow.py  Routed logic's violations and slacks at two corners
# ----------------------------------------------------------------------

import math
import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW_SCRIPT = ROOT / "flow/run_flow.sh"
SDC = ROOT / "flow/constraint.sdc"
TOOLS = ("make", "yosys", "openroad", "klayout")
FLOW_FOLDERS = ("logs", "objects", "reports", "results")

DESIGN = "prescaler_logic"
PLATFORM = "sky130hd"
LIBERTY = "sky130A/libs.ref/sky130_fd_sc_hd/lib"
CORNERS = {
    "slow": "sky130_fd_sc_hd__ss_n40C_1v60.lib",
    "fast": "sky130_fd_sc_hd__ff_n40C_1v95.lib",
}
DERATE = 0.05

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class FlowError(RuntimeError):
    pass


# ----------------------------------------------------------------------
# Report parsing
# ----------------------------------------------------------------------

def count_drc(text):
    """Violations in the detailed router's DRC report."""
    count = 0
    for line in text.splitlines():
        if not line.strip():
            continue
        if line.startswith("violation type:"):
            count += 1
        elif not re.match(r"\s+(srcs|bbox|comment|cell_name|layer)\b", line):
            raise FlowError(f"unexpected line in DRC report: {line.strip()!r}")
    return count


def read_antenna_nets(text):
    """Nets that break the antenna rule, from check_antennas."""
    counts = re.findall(r"\[INFO ANT-0002\] Found (\d+) net violations\.", text)
    if len(counts) != 1:
        raise FlowError(f"expected one antenna summary (ANT-0002), found {len(counts)}")
    return int(counts[0])


def read_worst_slack(text, kind):
    """Worst slack from report_worst_slack, kind max (setup) or min (hold)."""
    values = re.findall(rf"^worst slack {kind} (\S+)$", text, flags=re.MULTILINE)
    if len(values) != 1:
        raise FlowError(f"expected one line 'worst slack {kind}', found {len(values)}")
    if not re.fullmatch(NUMBER, values[0]):
        raise FlowError(f"worst slack {kind} is not a number: {values[0]!r}")
    value = float(values[0])
    if not math.isfinite(value):
        raise FlowError(f"worst slack {kind} is not finite: {values[0]!r}")
    return value


def check_constrained(text):
    """Fail on anything that check_setup finds untimed."""
    findings = re.findall(r"^Warning: There (?:is|are) \d+ .*$", text, flags=re.MULTILINE)
    if findings:
        raise FlowError("timing is incomplete: " + "; ".join(findings))


def worst(slacks):
    """Worst of the slacks by corner, as (corner, slack)."""
    if not slacks:
        raise FlowError("no corner was timed")
    corner = min(slacks, key=slacks.get)
    return corner, slacks[corner]


# ----------------------------------------------------------------------
# Timing script
# ----------------------------------------------------------------------

def timing_script(liberty, odb, spef):
    """OpenSTA commands for one corner with its own Liberty alone."""
    early = 1 - DERATE
    late = 1 + DERATE
    return f"""\
# Written by prescaler/flow.py
read_liberty {{{liberty}}}
read_db {{{odb}}}
set ::clock_tree_built 1
read_sdc {{{SDC}}}
set_timing_derate -early {early:.2f}
set_timing_derate -late  {late:.2f}
read_spef {{{spef}}}

check_setup -verbose
report_checks -path_delay max -group_path_count 1
report_checks -path_delay min -group_path_count 1
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
check_antennas
"""


def time_corner(corner, results, workdir):
    """Setup and hold slack and antenna nets of the routed design."""
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise FlowError("PDK_ROOT is not set")
    liberty = Path(pdk) / LIBERTY / CORNERS[corner]
    odb = results / "6_final.odb"
    spef = results / "6_final.spef"
    for path in (liberty, odb, spef):
        if not path.is_file():
            raise FlowError(f"missing {path}")

    script = workdir / f"timing_{corner}.tcl"
    script.write_text(timing_script(liberty, odb, spef))
    log = workdir / f"timing_{corner}.log"
    with log.open("w") as output:
        run = subprocess.run(["openroad", "-no_init", "-threads", "1", "-exit", str(script)],
                             cwd=workdir, stdout=output, stderr=subprocess.STDOUT)
    text = log.read_text()
    if run.returncode != 0:
        raise FlowError(f"openroad exited with {run.returncode} at the {corner} corner (see {log})")
    if re.search(r"^\[ERROR ", text, flags=re.MULTILINE):
        raise FlowError(f"openroad reported an error at the {corner} corner (see {log})")
    check_constrained(text)
    return read_worst_slack(text, "max"), read_worst_slack(text, "min"), read_antenna_nets(text)


# ----------------------------------------------------------------------
# Flow
# ----------------------------------------------------------------------

def run_flow(workdir):
    """Run the flow script with its outputs in workdir."""
    missing = [tool for tool in TOOLS if shutil.which(tool) is None]
    if missing:
        raise FlowError(f"missing tools: {', '.join(missing)}")
    for name in ("FLOW_HOME", "PDK_ROOT"):
        if not os.environ.get(name):
            raise FlowError(f"{name} is not set")

    # Outputs of an earlier run are removed, because make would take them
    # as up to date and skip the steps.
    for folder in FLOW_FOLDERS:
        shutil.rmtree(workdir / folder, ignore_errors=True)

    log = workdir / "flow.log"
    with log.open("w") as output:
        run = subprocess.run([str(FLOW_SCRIPT), str(workdir)], cwd=ROOT,
                             stdout=output, stderr=subprocess.STDOUT)
    if run.returncode != 0:
        raise FlowError(f"flow script exited with {run.returncode} (see {log})")


def read_results(workdir):
    """Violations and slacks by corner of a finished flow run."""
    drc_report = workdir / "reports" / PLATFORM / DESIGN / "base" / "5_route_drc.rpt"
    if not drc_report.is_file():
        raise FlowError(f"missing {drc_report}")
    drc = count_drc(drc_report.read_text())

    results = workdir / "results" / PLATFORM / DESIGN / "base"
    setup, hold, antenna = {}, {}, {}
    for corner in CORNERS:
        setup[corner], hold[corner], antenna[corner] = time_corner(corner, results, workdir)
    if len(set(antenna.values())) != 1:
        raise FlowError(f"antenna counts differ between corners: {antenna}")
    return drc + antenna["slow"], setup, hold


def main():
    workdir = os.environ.get("SIGNOFF_DIR") or tempfile.mkdtemp(prefix="flow_")
    workdir = Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    try:
        run_flow(workdir)
        violations, setup, hold = read_results(workdir)
        worst_setup = worst(setup)
        worst_hold = worst(hold)
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    for corner in CORNERS:
        print(f"{corner}: setup {setup[corner]:.4f} ns, hold {hold[corner]:.4f} ns")
    print(f"violations = {violations}")
    print(f"setup_slack_ns = {worst_setup[1]:.4f}")
    print(f"hold_slack_ns = {worst_hold[1]:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
