#!/usr/bin/env python3
# ----------------------------------------------------------------------
# bench_minutes.py  Minutes of each bench from its run folders
# ----------------------------------------------------------------------

# Usage: python3 runs/bench_minutes.py build/signoff/prescaler [...]
# A run's minutes are the time from its first written file to its last.
# Every run is one ngspice thread, so on a machine with a core free for
# each run they stand for CPU minutes.

import sys
from pathlib import Path


def run_minutes(folder):
    times = [path.stat().st_mtime for path in folder.rglob("*") if path.is_file()]
    if len(times) < 2:
        raise SystemExit(f"{folder} holds fewer than two files")
    return (max(times) - min(times)) / 60.0


def main():
    if len(sys.argv) < 2:
        raise SystemExit("usage: bench_minutes.py SIGNOFF_FOLDER [...]")
    print(f"{'bench':<24}{'runs':>6}{'mean min':>10}{'max min':>9}{'sum min':>9}")
    total, count = 0.0, 0
    for root in map(Path, sys.argv[1:]):
        spec = root / "spec"
        if not spec.is_dir():
            raise SystemExit(f"{spec} is missing")
        for bench in sorted(p for p in spec.iterdir() if p.is_dir()):
            runs = sorted(p for p in bench.iterdir() if p.is_dir())
            if not runs:
                continue
            minutes = [run_minutes(run) for run in runs]
            name = f"{root.name}/{bench.name}"
            print(f"{name:<24}{len(runs):>6}{sum(minutes) / len(runs):>10.2f}"
                  f"{max(minutes):>9.2f}{sum(minutes):>9.1f}")
            total += sum(minutes)
            count += len(runs)
    print(f"{'all':<24}{count:>6}{'':>10}{'':>9}{total:>9.1f}")


if __name__ == "__main__":
    main()
