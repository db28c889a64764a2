# ----------------------------------------------------------------------
# pull.py  Calibration-order pull on a code near fin/4
# ----------------------------------------------------------------------

import numpy as np

from . import bank, decks, lock, model, spice
from .measure import MeasureError

# A code this far above fin/4 by the bank fit, counted over a window long
# enough to tell 0.1% apart
OFFSET = 0.003
WINDOW = 40e-9

# A ring counted within this of fin/4 is taken as pulled onto it
PULLED = 2e-4


def nearest_code(table, fin, offset=OFFSET):
    """Code whose fitted f0 lies nearest to (1 + offset) fin/4."""
    model = 1.0 / np.asarray(table, dtype=float)
    if not fin > 0 or model.size != bank.CODES:
        raise MeasureError("pull needs a positive fin and a 64-code table")
    if np.any(~np.isfinite(model)) or np.any(model <= 0):
        raise MeasureError("the code table holds a missing or negative period")
    return int(np.argmin(np.abs(model / (fin / 4) - 1.0 - offset)))


def main():
    env = spice.environment()
    fin = spice.parameter("fin", 2.45e9)
    amp = spice.parameter("amp", 0.4)

    frequencies = decks.sweep(env, bank.SWEEP_CODES, fin, amp, lock.SEGMENT)
    table = model.fit_bank(bank.SWEEP_CODES, frequencies).periods()
    code = nearest_code(table, fin)
    driven = decks.sweep(env, [code], fin, amp, WINDOW, name="driven")[0]
    quiet = decks.sweep(env, [code], fin, 0.0, WINDOW, name="quiet")[0]

    target = fin / 4
    print(f"code = {code}")
    print(f"fit_offset_pct = {100 * (1 / table[code] / target - 1):.4f}")
    print(f"quiet_offset_pct = {100 * (quiet / target - 1):.4f}")
    print(f"driven_offset_pct = {100 * (driven / target - 1):.4f}")
    print(f"pulled = {int(abs(driven / target - 1) < PULLED)}")


if __name__ == "__main__":
    spice.bench_main(main, "pull")
