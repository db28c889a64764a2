# ----------------------------------------------------------------------
# test_lock_range.py  Locked stretch of a swept-input run
# ----------------------------------------------------------------------

import numpy as np
import pytest

from prescaler import measure
from prescaler.measure import Chirp, MeasureError

CENTRE = 612.5e6
HALF = 18e6


def adler_edges(sweep, stop, centre=CENTRE, half=HALF, ratio=4, step=20e-12):
    """Rising output edges of a divider that obeys Adler's equation.

    The output runs at centre + half sin(2 pi psi), where psi is the input
    phase less ratio output cycles, so it locks while fin / ratio lies within
    half of centre.
    """
    time = np.arange(0.0, stop, step)
    fin = sweep.frequency(time)
    psi = 0.37
    output = 0.0
    phase = np.empty_like(time)
    for i in range(time.size):
        phase[i] = output
        f_out = centre + half * np.sin(2 * np.pi * psi)
        psi += (fin[i] - ratio * f_out) * step
        output += f_out * step
    whole = np.floor(phase)
    index = np.nonzero(np.diff(whole) > 0)[0]
    return time[index] + (whole[index + 1] - phase[index]) / (phase[index + 1] - phase[index]) * step


def fitted(sweep, stop, **kwargs):
    rise = adler_edges(sweep, stop, **kwargs)
    first, last = measure.locked_run(rise, sweep.phase(rise))
    inside = rise[first:last + 1]
    excess = sweep.phase(inside) - 4 * np.arange(first, last + 1)
    return measure.adler_fit(sweep.frequency(inside), excess)


def swept(direction, centre=CENTRE, half=HALF, rate=0.6e15):
    start, stop_hz = 4 * centre * (1 - direction * 0.08), 4 * centre * (1 + direction * 0.08)
    ramp = abs(stop_hz - start) / rate
    return fitted(Chirp(start, direction * rate, 20e-9, 20e-9 + ramp), 20e-9 + ramp,
                  centre=centre, half=half)


# ----------------------------------------------------------------------
# Sweep
# ----------------------------------------------------------------------

def test_chirp_phase_is_integral_of_frequency():
    sweep = Chirp(2.3e9, 0.6e15, 10e-9, 200e-9)
    time = np.linspace(0, 300e-9, 300001)
    numeric = np.concatenate(([0.0], np.cumsum(0.5 * (sweep.frequency(time[1:])
                                                       + sweep.frequency(time[:-1])) * np.diff(time))))
    assert sweep.phase(time) == pytest.approx(numeric, rel=1e-6, abs=1e-3)
    assert sweep.frequency(250e-9) == pytest.approx(2.3e9 + 0.6e15 * 190e-9)


# ----------------------------------------------------------------------
# Known Adler answer
# ----------------------------------------------------------------------

def test_each_sweep_gives_adler_centre_and_half_range():
    for direction in (1, -1):
        centre, half = swept(direction)
        assert centre == pytest.approx(CENTRE, rel=3e-3)
        assert half == pytest.approx(HALF, rel=0.03)


def test_sweep_lag_cancels_in_the_mean():
    centres = [swept(direction)[0] for direction in (1, -1)]
    assert centres[0] > CENTRE > centres[1]
    assert np.mean(centres) == pytest.approx(CENTRE, rel=5e-4)


def test_offset_centre_and_narrow_range_are_found():
    fits = [swept(direction, centre=0.96 * CENTRE, half=9e6) for direction in (1, -1)]
    assert np.mean([f[0] for f in fits]) == pytest.approx(0.96 * CENTRE, rel=5e-4)
    # The swept phase lags most where the range is narrow
    assert np.mean([f[1] for f in fits]) == pytest.approx(9e6, rel=0.06)


def test_other_ratio_finds_no_lock():
    start = 4 * CENTRE
    sweep = Chirp(start, 0.6e15, 20e-9, 120e-9)
    rise = adler_edges(sweep, 120e-9)
    with pytest.raises(MeasureError):
        measure.locked_run(rise, sweep.phase(rise), ratio=2)


def test_free_ring_finds_no_lock():
    sweep = Chirp(4 * CENTRE * 1.2, 0.0, 0.0, 1e-9)
    rise = adler_edges(sweep, 100e-9)
    with pytest.raises(MeasureError):
        measure.locked_run(rise, sweep.phase(rise))


# ----------------------------------------------------------------------
# Garbled input
# ----------------------------------------------------------------------

def locked_edges(count=64):
    rise = np.arange(1, count + 1) / CENTRE
    return rise, 4 * CENTRE * rise


def test_locked_edges_pass():
    rise, phase = locked_edges()
    assert measure.locked_run(rise, phase) == (0, 63)


@pytest.mark.parametrize("damage", ["nan", "order", "length", "short"])
def test_garbled_edges_fail(damage):
    rise, phase = locked_edges()
    if damage == "nan":
        phase[10] = np.nan
    elif damage == "order":
        rise[[10, 11]] = rise[[11, 10]]
    elif damage == "length":
        phase = phase[:-1]
    elif damage == "short":
        rise, phase = rise[:20], phase[:20]
    with pytest.raises(MeasureError):
        measure.locked_run(rise, phase)


@pytest.mark.parametrize("damage", ["nan", "flat", "short"])
def test_garbled_adler_input_fails(damage):
    fin = np.linspace(2.40e9, 2.50e9, 40)
    excess = np.arcsin(np.clip((fin / 4 - CENTRE) / HALF, -1, 1)) / (2 * np.pi)
    if damage == "nan":
        excess[5] = np.nan
    elif damage == "flat":
        fin = np.full_like(fin, 2.45e9)
    elif damage == "short":
        fin, excess = fin[:5], excess[:5]
    with pytest.raises(MeasureError):
        measure.adler_fit(fin, excess)

