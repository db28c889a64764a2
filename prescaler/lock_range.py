# ----------------------------------------------------------------------
# lock_range.py  Lock range around the calibrated frequency
# ----------------------------------------------------------------------

import numpy as np

from . import decks, lock, measure, search, spice
from .measure import MeasureError

SPAN = 0.06
RATE = 0.6e15
HOLD = 20e-9


def sweep_fit(env, code, start, stop, amp, name):
    """Adler centre and half-range, at the output, from one swept run."""
    ramp = abs(stop - start) / RATE
    rise, sweep = decks.chirp(env, code, start, stop, amp, ramp, hold=HOLD, name=name)
    first, last = measure.locked_run(rise, sweep.phase(rise))
    if last == rise.size - 1 or rise[last] >= sweep.ramp_stop - 2e-9:
        raise MeasureError(f"{name}: lock holds to the end of the sweep")
    inside = rise[first:last + 1]
    excess = sweep.phase(inside) - 4 * np.arange(first, last + 1)
    return measure.adler_fit(sweep.frequency(inside), excess)


def main():
    env = spice.environment()
    fcal = spice.parameter("fcal", 2.45e9)
    amp = spice.parameter("amp", 0.4)

    result, _, table = lock.calibrate(env, fcal, amp)
    f0 = 1.0 / table[result.code]
    low, high = 4 * f0 * (1 - SPAN), 4 * f0 * (1 + SPAN)

    # The swept phase lags the input, so the two directions are averaged
    print(f"code = {result.code}")
    print(f"f0_mhz = {f0 / 1e6:.3f}")
    fits = []
    for name, start, stop in (("rising", low, high), ("falling", high, low)):
        fits.append(sweep_fit(env, result.code, start, stop, amp, name))
        print(f"centre_{name}_mhz = {fits[-1][0] / 1e6:.3f}", flush=True)
        print(f"half_{name}_mhz = {fits[-1][1] / 1e6:.3f}", flush=True)
    centre = float(np.mean([fit[0] for fit in fits]))
    half = float(np.mean([fit[1] for fit in fits]))

    print(f"lock_low_ghz = {4 * (centre - half) / 1e9:.5f}")
    print(f"lock_high_ghz = {4 * (centre + half) / 1e9:.5f}")
    print(f"centre_pct = {100 * (centre / f0 - 1):.3f}")
    print(f"half_range_pct = {100 * half / centre:.3f}")


if __name__ == "__main__":
    spice.bench_main(main, "lock_range", search.LogicError)
