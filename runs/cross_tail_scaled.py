#!/usr/bin/env python3
# ----------------------------------------------------------------------
# cross_tail_scaled.py  Extracted core with a larger cross-coupled tail
# ----------------------------------------------------------------------
"""Rewrite a merged extracted netlist with the cross-coupled pair's tail
device of every stage given the multiplier COUNT, for the start-up and
lock-range attempts in runs/startup_amplitude_attempts.md. Not part of
any sign-off run.

    cross_tail_scaled.py MERGED OUTPUT COUNT
"""

import re
import sys
from pathlib import Path

STAGES = 3


def cross_tail(tokens):
    """The device whose channel joins a stage's cross node to vss under vbn."""
    if not tokens or tokens[0][0] not in "Xx" or len(tokens) < 6:
        return False
    drain, gate, source = tokens[1:4]
    ends = {drain, source}
    return gate == "vbn" and "vss" in ends and any(re.fullmatch(r"xstage_\d_cross", n) for n in ends)


def main(argv):
    if len(argv) != 4:
        print("usage: cross_tail_scaled.py MERGED OUTPUT COUNT", file=sys.stderr)
        return 2
    count = int(argv[3])
    if count < 1:
        print(f"cross_tail_scaled: COUNT must be 1 or more, not {count}", file=sys.stderr)
        return 2

    out = []
    scaled = 0
    for line in Path(argv[1]).read_text().splitlines():
        tokens = line.split()
        if cross_tail(tokens):
            if any(t.startswith(("m=", "mult=")) for t in tokens):
                print(f"cross_tail_scaled: already multiplied: {line}", file=sys.stderr)
                return 1
            line = f"{line} m={count} mult={count}"
            scaled += 1
        out.append(line)

    if scaled != STAGES:
        print(f"cross_tail_scaled: found {scaled} cross-coupled tails, not {STAGES}", file=sys.stderr)
        return 1
    Path(argv[2]).write_text("\n".join(out) + "\n")
    print(f"cross-coupled tails of {scaled} stages at {count} times")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
