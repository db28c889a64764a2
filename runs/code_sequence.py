# ----------------------------------------------------------------------
# code_sequence.py  Free-running frequency over a chosen code sequence
# ----------------------------------------------------------------------
"""Run decks.sweep on a code sequence outside signoff.

    python3 runs/code_sequence.py RUN_FOLDER OUT_FOLDER CODES [SPICE_FILE ...]

RUN_FOLDER is the corner folder of an earlier `signoff sim ... bank` run,
whose header.spice sets the corner. The cells are the listed SPICE files
in place of their namesakes in spice/, and spice/ for the rest. CODES is
a comma-separated list. Set AMP for driven inputs (default 0).
"""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from prescaler import decks, spice  # noqa: E402

CELLS = ("input_buffer", "phase_exchange", "ring_core", "replica_bias", "cml_to_cmos")


def main():
    run, out, codes = Path(sys.argv[1]), Path(sys.argv[2]), sys.argv[3]
    variants = {Path(f).stem: Path(f) for f in sys.argv[4:]}
    out.mkdir(parents=True, exist_ok=True)

    cells = [(variants.get(c) or spice.ROOT / "spice" / f"{c}.spice").read_text() for c in CELLS]
    (out / "cells.spice").write_text("\n".join(cells))
    header = (run / "header.spice").read_text()
    vdd = float([line for line in header.splitlines() if line.startswith(".param vdd")][0].split("=")[1])

    env = {"header": str(run / "header.spice"), "netlist": str(out / "cells.spice"),
           "workdir": out, "vdd": vdd, "corner": run.name}
    codes = [int(c) for c in codes.split(",")]
    frequencies = decks.sweep(env, codes, 2.45e9, float(os.environ.get("AMP", "0")), 10e-9)
    for code, frequency in zip(codes, frequencies):
        print(f"code {code:2d}  f0 {frequency / 1e6:9.3f} MHz")


if __name__ == "__main__":
    main()
