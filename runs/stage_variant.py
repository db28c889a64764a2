#!/usr/bin/env python3
# ----------------------------------------------------------------------
# stage_variant.py  Extracted core with resized stage current devices
# ----------------------------------------------------------------------
"""Rewrite the merged extracted netlist of commit 9fc3b5e for the stage
attempts in runs/stage_current_attempts.md, with the schematic patch of
the same attempt applied beside it. Not part of any sign-off run.

    stage_variant.py MERGED OUTPUT [--cross-count N] [--tail-finger W]
                     [--inject-finger W] [--load-length L]

--cross-count gives every cross-coupled tail the multiplier N,
--tail-finger and --inject-finger set the finger width in um of the DC
tail and the injection device (two fingers each), and --load-length sets
the channel length in um of every triode load.
"""

import argparse
import re
import sys
from pathlib import Path

STAGES = 3


def role(tokens):
    """cross_tail, tail or inject for a stage current device, else None."""
    if not tokens or tokens[0][0] not in "Xx" or len(tokens) < 6:
        return None
    drain, gate, source = tokens[1:4]
    if gate == "vbp" and tokens[5] == "sky130_fd_pr__pfet_01v8_lvt":
        return "load"
    ends = {drain, source}
    if "vss" not in ends:
        return None
    if gate == "vbn" and any(re.fullmatch(r"xstage_\d_cross", n) for n in ends):
        return "cross_tail"
    if any(re.fullmatch(r"tail_\d", n) for n in ends):
        if gate == "vbn":
            return "tail"
        if re.fullmatch(r"gate_\d", gate):
            return "inject"
    return None


def main(argv):
    parser = argparse.ArgumentParser(description="resize the stage current devices of a merged core")
    parser.add_argument("merged")
    parser.add_argument("output")
    parser.add_argument("--cross-count", type=int)
    parser.add_argument("--tail-finger", type=float)
    parser.add_argument("--inject-finger", type=float)
    parser.add_argument("--load-length", type=float)
    args = parser.parse_args(argv[1:])
    if args.cross_count is not None and args.cross_count < 1:
        parser.error(f"--cross-count must be 1 or more, not {args.cross_count}")

    out = []
    expected = {"cross_tail": STAGES, "tail": STAGES, "inject": STAGES, "load": 2 * STAGES}
    found = dict.fromkeys(expected, 0)
    for line in Path(args.merged).read_text().splitlines():
        tokens = line.split()
        kind = role(tokens)
        if kind is not None:
            found[kind] += 1
        if kind == "cross_tail" and args.cross_count is not None:
            if any(t.startswith(("m=", "mult=")) for t in tokens):
                print(f"stage_variant: already multiplied: {line}", file=sys.stderr)
                return 1
            line = f"{line} m={args.cross_count} mult={args.cross_count}"
        width = {"tail": args.tail_finger, "inject": args.inject_finger}.get(kind)
        if width is not None:
            if not re.search(r" w=[0-9.]+ m=2 mult=2$", line):
                print(f"stage_variant: not a two-finger device: {line}", file=sys.stderr)
                return 1
            line = re.sub(r" w=[0-9.]+ m=2 mult=2$", f" w={width:g} m=2 mult=2", line)
        if kind == "load" and args.load_length is not None:
            if not re.search(r" l=0\.35 ", line):
                print(f"stage_variant: not a 0.35 um load: {line}", file=sys.stderr)
                return 1
            line = line.replace(" l=0.35 ", f" l={args.load_length:g} ")
        out.append(line)

    for kind, count in found.items():
        if count != expected[kind]:
            print(f"stage_variant: found {count} {kind} devices, not {expected[kind]}", file=sys.stderr)
            return 1
    Path(args.output).write_text("\n".join(out) + "\n")
    print(f"stage variant written to {args.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
