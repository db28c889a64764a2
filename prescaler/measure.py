# ----------------------------------------------------------------------
# measure.py  Edge, frequency, drift and duty measurements
# ----------------------------------------------------------------------

from dataclasses import dataclass

import numpy as np


class MeasureError(RuntimeError):
    pass


# ----------------------------------------------------------------------
# Crossings
# ----------------------------------------------------------------------

def crossings(time, value, level, direction="rise"):
    """Times at which value crosses level, linearly interpolated."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 2:
        raise MeasureError("waveform needs two equal 1-D arrays of at least two points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise MeasureError("waveform holds a non-finite sample")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("waveform time is not strictly increasing")

    above = value >= level
    if direction == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    elif direction == "fall":
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    else:
        raise MeasureError(f"unknown edge direction {direction!r}")

    v0, v1 = value[index], value[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def frequency(edges, start=None, stop=None, minimum=4):
    """Mean frequency of the rising edges inside [start, stop]."""
    edges = np.asarray(edges, dtype=float)
    if start is not None:
        edges = edges[edges >= start]
    if stop is not None:
        edges = edges[edges <= stop]
    if edges.size < minimum:
        raise MeasureError(f"{edges.size} edges in the window, {minimum} needed")
    return (edges.size - 1) / (edges[-1] - edges[0])


# ----------------------------------------------------------------------
# Lock figures
# ----------------------------------------------------------------------

FIRST_EDGE = 65
LAST_EDGE = 97


def lock_edges(clock_rise, enable_time):
    """Rising clock edges k = 1, 2, ... after injection is enabled."""
    edges = np.asarray(clock_rise, dtype=float)
    edges = edges[edges > enable_time]
    if edges.size < LAST_EDGE:
        raise MeasureError(
            f"{edges.size} clock edges after inj_en, {LAST_EDGE} needed")
    return edges[:LAST_EDGE]


def drift_deg(clock_rise, enable_time, fin, ratio=4):
    """Peak-to-peak of 360 (fin t_k - ratio k) over k = 65 to 97."""
    edges = lock_edges(clock_rise, enable_time)
    k = np.arange(1, LAST_EDGE + 1)
    phase = 360.0 * (fin * edges - ratio * k)
    window = phase[FIRST_EDGE - 1:LAST_EDGE]
    return float(window.max() - window.min())


def output_ratio(clock_rise, enable_time, fin):
    """fin over the output frequency in the drift window."""
    edges = lock_edges(clock_rise, enable_time)[FIRST_EDGE - 1:LAST_EDGE]
    return fin * (edges[-1] - edges[0]) / (edges.size - 1)


def duty_pct(clock_rise, clock_fall, start, stop):
    """High time over period, whole cycles from the first rise in the window."""
    rise = np.asarray(clock_rise, dtype=float)
    fall = np.asarray(clock_fall, dtype=float)
    rise = rise[(rise >= start) & (rise <= stop)]
    if rise.size < 2:
        raise MeasureError("fewer than two rising edges in the duty window")
    high = 0.0
    for first, second in zip(rise[:-1], rise[1:]):
        inside = fall[(fall > first) & (fall < second)]
        if inside.size != 1:
            raise MeasureError(
                f"{inside.size} falling edges between rises at {first:.4e} s")
        high += inside[0] - first
    return float(100.0 * high / (rise[-1] - rise[0]))


def mean(time, value, start, stop):
    """Time average of value over [start, stop] by the trapezoid rule."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if start < time[0] or stop > time[-1] or stop <= start:
        raise MeasureError("averaging window lies outside the waveform")
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    v = np.concatenate(([np.interp(start, time, value)], value[inside],
                        [np.interp(stop, time, value)]))
    return float(np.sum(0.5 * (v[1:] + v[:-1]) * np.diff(t)) / (stop - start))


# ----------------------------------------------------------------------
# Lock range under a swept input
# ----------------------------------------------------------------------

@dataclass(frozen=True)
class Chirp:
    """fin held at start until ramp_start, swept at rate (Hz/s) to ramp_stop."""
    start: float
    rate: float
    ramp_start: float
    ramp_stop: float

    def frequency(self, time):
        time = np.asarray(time, dtype=float)
        inside = np.clip(time - self.ramp_start, 0.0, self.ramp_stop - self.ramp_start)
        return self.start + self.rate * inside

    def phase(self, time):
        """Input phase in cycles."""
        time = np.asarray(time, dtype=float)
        ramp = self.ramp_stop - self.ramp_start
        inside = np.clip(time - self.ramp_start, 0.0, ramp)
        after = np.maximum(time - self.ramp_stop, 0.0)
        return self.start * time + 0.5 * self.rate * inside ** 2 + self.rate * ramp * after


LOCK_WINDOW = 16
LOCK_TOLERANCE = 0.3
SLIP = 0.5


def locked_run(edges, input_phase, ratio=4, window=LOCK_WINDOW, tolerance=LOCK_TOLERANCE):
    """First and last edge index of the longest stretch locked at exactly ratio.

    Locked means that the input phase at the output edges, less ratio
    cycles per edge, moves by at most tolerance input cycles over every
    window of edges. The ends are then moved to where that phase leaves
    the locked level by half a cycle, so that a slip is placed to within
    about one output cycle.
    """
    edges = np.asarray(edges, dtype=float)
    input_phase = np.asarray(input_phase, dtype=float)
    if edges.ndim != 1 or edges.shape != input_phase.shape:
        raise MeasureError("edges and input phase must be equal 1-D arrays")
    if edges.size < 2 * window:
        raise MeasureError(f"{edges.size} edges, at least {2 * window} needed")
    if not (np.all(np.isfinite(edges)) and np.all(np.isfinite(input_phase))):
        raise MeasureError("edges or input phase hold a non-finite value")
    if np.any(np.diff(edges) <= 0):
        raise MeasureError("edge times are not strictly increasing")

    excess = input_phase - ratio * np.arange(edges.size)
    held = np.abs(excess[window:] - excess[:-window]) <= tolerance
    best = (0, 0)
    start = None
    for i, ok in enumerate(np.append(held, False)):
        if ok and start is None:
            start = i
        elif not ok and start is not None:
            if i - start > best[1] - best[0]:
                best = (start, i)
            start = None
    if best[1] == best[0]:
        raise MeasureError(f"no stretch of {window} edges locked at a ratio of {ratio}")

    # held[i] compares edges i and i + window
    first, last = best[0], best[1] - 1 + window
    level_first = excess[first + window]
    while first > 0 and abs(excess[first - 1] - level_first) <= SLIP:
        first -= 1
    level_last = excess[last - window]
    while last < edges.size - 1 and abs(excess[last + 1] - level_last) <= SLIP:
        last += 1
    return first, last


ADLER_SPAN = 0.8
ADLER_STEPS = 720


def adler_fit(input_frequency, excess, ratio=4):
    """Centre and half-range of lock from the static phase along a locked stretch.

    Adler's equation holds sin(2 pi (e - c)) = (fin / ratio - centre) / half,
    where e is the input phase less ratio cycles per output edge. For each
    trial c the rest is linear in centre and half; the c with the smallest
    residual is kept. Only the middle of the stretch in frequency is used,
    because near its ends the phase lags a swept input.
    """
    fin = np.asarray(input_frequency, dtype=float) / ratio
    excess = np.asarray(excess, dtype=float)
    if fin.ndim != 1 or fin.shape != excess.shape:
        raise MeasureError("frequencies and phases must be equal 1-D arrays")
    if fin.size < 8 or not (np.all(np.isfinite(fin)) and np.all(np.isfinite(excess))):
        raise MeasureError("at least 8 finite points are needed for an Adler fit")
    low, high = fin.min(), fin.max()
    if not high > low:
        raise MeasureError("the locked stretch spans no frequency")
    middle = 0.5 * (low + high)
    keep = np.abs(fin - middle) <= 0.5 * ADLER_SPAN * (high - low)
    fin, excess = fin[keep], excess[keep]
    if fin.size < 8:
        raise MeasureError("too few points in the middle of the locked stretch")

    best = None
    for c in np.linspace(0.0, 1.0, ADLER_STEPS, endpoint=False):
        s = np.sin(2 * np.pi * (excess - c))
        design = np.column_stack((np.ones_like(s), s))
        solution, *_ = np.linalg.lstsq(design, fin, rcond=None)
        residual = float(np.sum((design @ solution - fin) ** 2))
        if solution[1] > 0 and (best is None or residual < best[0]):
            best = (residual, solution[0], solution[1])
    if best is None:
        raise MeasureError("the static phase does not follow Adler's equation")
    _, centre, half = best
    if not low - half <= centre <= high + half:
        raise MeasureError("the fitted centre lies outside the locked stretch")
    return float(centre), float(half)

