# ----------------------------------------------------------------------
# bank.py  Bank fit and step figures of the ring
# ----------------------------------------------------------------------

import numpy as np

from .measure import MeasureError

BITS = 6
CODES = 1 << BITS

# Codes of the sampled sweep behind the bank fit. Code 31 takes the place
# of code 63, which runs within 3% of fin/6 at the slow corners, where
# calibration order adds and can pull the ring.
SWEEP_CODES = (0, 1, 2, 4, 8, 16, 32, 31)
SIXTH_MARGIN = 0.03


def bits(code):
    if not 0 <= code < CODES:
        raise MeasureError(f"code {code} outside 0 to {CODES - 1}")
    return np.array([(code >> k) & 1 for k in range(BITS)], dtype=float)


# ----------------------------------------------------------------------
# Sweep timing
# ----------------------------------------------------------------------

def schedule(codes, lead_in, settle, window):
    """(code, applied, window start, window stop) for each code of a sweep.

    The first code also runs through the lead-in.
    """
    codes = list(codes)
    if not codes:
        raise MeasureError("no codes to sweep")
    if settle <= 0 or window <= 0 or lead_in < 0:
        raise MeasureError("settle and window must be positive")
    for code in codes:
        bits(code)
    step = settle + window
    return [(code, lead_in + i * step, lead_in + i * step + settle, lead_in + (i + 1) * step)
            for i, code in enumerate(codes)]


def near_sixth(codes, frequencies, fin, margin=SIXTH_MARGIN):
    """Codes whose frequency lies within margin of fin/6."""
    codes = list(codes)
    frequencies = np.asarray(frequencies, dtype=float)
    if len(codes) != frequencies.size:
        raise MeasureError("codes and frequencies differ in length")
    if not fin > 0 or np.any(~np.isfinite(frequencies)) or np.any(frequencies <= 0):
        raise MeasureError("fin or a swept frequency is missing or not positive")
    distance = np.abs(frequencies / (fin / 6) - 1.0)
    return [code for code, d in zip(codes, distance) if d < margin]


# ----------------------------------------------------------------------
# Step and span
# ----------------------------------------------------------------------

def step_max_pct(frequencies):
    """Largest relative step between adjacent codes, in percent."""
    frequencies = np.asarray(frequencies, dtype=float)
    if frequencies.size != CODES:
        raise MeasureError(f"{frequencies.size} codes swept, {CODES} needed")
    steps = (frequencies[:-1] - frequencies[1:]) / frequencies[1:]
    if np.any(steps <= 0):
        worst = int(np.argmin(steps))
        raise MeasureError(
            f"frequency does not fall from code {worst} to {worst + 1}")
    return float(steps.max() * 100.0)


def span(frequencies):
    frequencies = np.asarray(frequencies, dtype=float)
    if frequencies.size != CODES:
        raise MeasureError(f"{frequencies.size} codes swept, {CODES} needed")
    return float(frequencies[0] / frequencies[-1])
