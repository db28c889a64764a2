# ----------------------------------------------------------------------
# lock_record.py  Long lock run, locked phase of every edge
# ----------------------------------------------------------------------

import numpy as np

from . import decks, lock, measure, model, search, spice

CYCLES = 300
WINDOW = 32


def window_drifts(edges, fin, first=measure.FIRST_EDGE, window=WINDOW):
    """Peak-to-peak phase against fin over successive windows of edges from first on.

    Each window shares its first edge with the end of the one before, as
    the lock bench's own window of edges 65 to 97 does.
    """
    edges = np.asarray(edges, dtype=float)
    if edges.size < first + window:
        raise measure.MeasureError(
            f"{edges.size} edges, at least {first + window} needed for one window")
    phase = 360.0 * model.excess_phase(edges, fin)
    drifts = []
    for start in range(first - 1, edges.size - window, window):
        part = phase[start:start + window + 1]
        drifts.append(float(part.max() - part.min()))
    return drifts


def main():
    env = spice.environment()
    fin = spice.parameter("fin", 2.45e9)
    amp = spice.parameter("amp", 0.4)

    result, _, table = lock.calibrate(env, fin, amp)
    figures = decks.lock(env, result.code, fin, amp, cycles=CYCLES)
    edges = figures["every_edge"]
    if edges.size < CYCLES:
        raise measure.MeasureError(f"{edges.size} edges after inj_en, {CYCLES} needed")
    model.save_edges(env["workdir"] / "edges.txt", edges)

    print(f"code = {result.code}")
    print(f"f0_code_mhz = {1e-6 / table[result.code]:.3f}")
    print(f"drift_deg = {figures['drift_deg']:.3f}")
    for number, drift in enumerate(window_drifts(edges, fin)):
        first = measure.FIRST_EDGE + number * WINDOW
        print(f"drift_{first}_{first + WINDOW}_deg = {drift:.3f}")


if __name__ == "__main__":
    spice.bench_main(main, "lock_record", search.LogicError)
