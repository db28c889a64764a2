# ----------------------------------------------------------------------
# calibration.py  Residual and search time over the band
# ----------------------------------------------------------------------

import numpy as np

from . import bank, decks, model, search, spice
from .lock import SEGMENT
from .measure import MeasureError

BAND = np.arange(2.35e9, 2.55e9 + 1.0, 5e6)


def residual_pct(table, code, fin):
    return 100.0 * (1.0 / table[code] - fin / 4) / (fin / 4)


def main():
    env = spice.environment()
    drive = spice.parameter("fin", 2.45e9)
    amp = spice.parameter("amp", 0.4)

    frequencies = decks.sweep(env, bank.SWEEP_CODES, drive, amp, SEGMENT)
    table = model.fit_bank(bank.SWEEP_CODES, frequencies).periods()

    for fin in BAND:
        result = search.run_search(table, search.target_for(fin), env["workdir"] / "search")
        if not result.done:
            raise MeasureError(f"no done from the search at {fin / 1e9:.3f} GHz")
        if result.range_error:
            raise MeasureError(f"range_error at {fin / 1e9:.3f} GHz, code {result.code}")
        residual = residual_pct(table, result.code, fin)
        print(f"# fin {fin / 1e9:.3f} GHz  code {result.code:2d}  residual {residual:+.3f} %")
        print(f"residual_pct = {residual:.4f}")
        print(f"search_us = {result.search_us:.4f}")


if __name__ == "__main__":
    spice.bench_main(main, "calibration", search.LogicError)
