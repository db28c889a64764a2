# ----------------------------------------------------------------------
# measure.py  Edge, frequency, drift and duty measurements
# ----------------------------------------------------------------------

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
