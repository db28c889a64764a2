# ----------------------------------------------------------------------
# logic_bench.py  Self-checking logic testbenches over the ring tables
# ----------------------------------------------------------------------

import os
import sys
import tempfile
from pathlib import Path

from .logic_reset import unknown_outputs
from .search import ROOT, LogicError, compile_bench, read_figure, run_vvp

BENCH = "bench/logic/tb_logic.sv"
TABLES = ("tests/cases/ring_typical.txt", "tests/cases/ring_nonuniform.txt")


def run_table(binary, table, workdir):
    """Failures that tb_logic.sv counts against one ring table."""
    table = Path(table)
    if not table.is_file():
        raise LogicError(f"missing ring table {table}")
    output = run_vvp(binary, [f"+ring_table={table}"], workdir, f"tb_logic_{table.stem}.log")
    for line in output.splitlines():
        if line.startswith(("FAIL", "table ")):
            print(line)
    return read_figure(output, "logic.failures")


# Both logic rows read their figures from this bench, so the reset count
# is printed here as well.
def main():
    workdir = os.environ.get("SIGNOFF_DIR") or tempfile.mkdtemp(prefix="logic_bench_")
    workdir = Path(workdir).resolve()
    try:
        binary = compile_bench(BENCH, workdir, "tb_logic")
        failures = sum(run_table(binary, ROOT / table, workdir) for table in TABLES)
        unknown = unknown_outputs(workdir)
    except LogicError as error:
        print(f"logic_bench: {error}", file=sys.stderr)
        return 1
    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknown}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
