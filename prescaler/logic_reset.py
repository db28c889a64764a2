# ----------------------------------------------------------------------
# logic_reset.py  Reset testbench of the calibration logic
# ----------------------------------------------------------------------

import os
import sys
import tempfile
from pathlib import Path

from .search import ROOT, LogicError, compile_bench, read_figure, run_vvp

BENCH = "bench/logic/tb_reset.sv"
TABLE = "tests/cases/ring_typical.txt"


def unknown_outputs(workdir):
    """Samples with an unknown output around reset, from tb_reset.sv."""
    table = ROOT / TABLE
    if not table.is_file():
        raise LogicError(f"missing ring table {table}")
    binary = compile_bench(BENCH, workdir, "tb_reset")
    output = run_vvp(binary, [f"+ring_table={table}"], workdir, "tb_reset.log")
    for line in output.splitlines():
        if line.startswith("unknown output") or line.endswith("with done high"):
            print(line)
    return read_figure(output, "logic.unknown_outputs")


def main():
    workdir = os.environ.get("SIGNOFF_DIR") or tempfile.mkdtemp(prefix="logic_reset_")
    workdir = Path(workdir).resolve()
    try:
        unknown = unknown_outputs(workdir)
    except LogicError as error:
        print(f"logic_reset: {error}", file=sys.stderr)
        return 1
    print(f"unknown_outputs = {unknown}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
