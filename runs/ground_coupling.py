#!/usr/bin/env python3
# ----------------------------------------------------------------------
# ground_coupling.py  Extracted core with its coupling moved to ground
# ----------------------------------------------------------------------
"""Rewrite a merged extracted netlist with every coupling capacitor split
to ground at both ends, for the lock-range comparison in
runs/lock_range_extracted.md. Not part of any sign-off run.

    ground_coupling.py MERGED OUTPUT
"""

import sys
from pathlib import Path

GROUND = "vss"


def main(argv):
    if len(argv) != 3:
        print("usage: ground_coupling.py MERGED OUTPUT", file=sys.stderr)
        return 2
    lines = Path(argv[1]).read_text().splitlines()
    out = []
    moved = 0
    for line in lines:
        tokens = line.split()
        if tokens and tokens[0][0] in "Cc" and len(tokens) == 4 and GROUND not in tokens[1:3]:
            a, b, value = tokens[1], tokens[2], tokens[3]
            out.append(f"{tokens[0]}a {a} {GROUND} {value}")
            out.append(f"{tokens[0]}b {b} {GROUND} {value}")
            moved += 1
        else:
            out.append(line)
    if moved == 0:
        print(f"ground_coupling: {argv[1]} has no coupling capacitor", file=sys.stderr)
        return 1
    Path(argv[2]).write_text("\n".join(out) + "\n")
    print(f"moved {moved} coupling capacitors to ground")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
