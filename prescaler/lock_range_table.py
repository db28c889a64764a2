# ----------------------------------------------------------------------
# lock_range_table.py  Lock-range table over corners and drive
# ----------------------------------------------------------------------

import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/prescaler.toml"
CORNERS = ("tt", "ss_hot", "ss_cold", "ss_hot_hicap", "ff_cold")
AMPLITUDES = (0.4, 0.2)
FIGURES = ("code", "f0_mhz", "centre_pct", "half_range_pct")
WORKERS = 4


def run(corner, amp, out):
    folder = out / f"{corner}_{int(amp * 1000)}mv"
    result = subprocess.run(
        ["signoff", "sim", CONFIG, "lock_range", "--corner", corner,
         "--at", f"amp={amp}", "--out", str(folder)],
        cwd=ROOT, capture_output=True, text=True)
    text = result.stdout + result.stderr
    figures = {}
    for name in FIGURES:
        found = re.search(rf"\b{name}=([-+0-9.eE]+)", text)
        figures[name] = found.group(1) if found else None
    if None in figures.values():
        last = text.strip().splitlines()[-2:] if text.strip() else ["no output"]
        figures["error"] = " ".join(last)
    return corner, amp, figures


def main():
    out = Path(sys.argv[1] if len(sys.argv) > 1 else ROOT / "build/lock_range")
    jobs = [(corner, amp) for corner in CORNERS for amp in AMPLITUDES]
    with ThreadPoolExecutor(WORKERS) as pool:
        results = list(pool.map(lambda job: run(*job, out), jobs))

    print("| Corner | Drive (mV) | Code | f0 (MHz) | Centre (%) | Half-range (%) |")
    print("|---|---|---|---|---|---|")
    failed = False
    for corner, amp, figures in results:
        if "error" in figures:
            failed = True
            print(f"| {corner} | {amp * 1000:.0f} | failed: {figures['error']} | | | |")
            continue
        print(f"| {corner} | {amp * 1000:.0f} | {figures['code']} | {figures['f0_mhz']} "
              f"| {figures['centre_pct']} | {figures['half_range_pct']} |")
    sys.exit(1 if failed else 0)


if __name__ == "__main__":
    main()
