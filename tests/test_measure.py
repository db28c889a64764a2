# ----------------------------------------------------------------------
# test_measure.py  Edge, drift, duty and average measurements
# ----------------------------------------------------------------------

import numpy as np
import pytest

from prescaler import measure
from prescaler.measure import MeasureError


def square(frequency, duty, stop, step=1e-12, delay=0.0):
    time = np.arange(0.0, stop, step)
    phase = ((time - delay) * frequency) % 1.0
    return time, np.where(phase < duty, 1.8, 0.0)


# ----------------------------------------------------------------------
# Crossings and frequency
# ----------------------------------------------------------------------

def test_crossing_interpolates():
    time = np.array([0.0, 1.0, 2.0])
    value = np.array([0.0, 1.0, 0.0])
    assert measure.crossings(time, value, 0.25, "rise") == pytest.approx([0.25])
    assert measure.crossings(time, value, 0.25, "fall") == pytest.approx([1.75])


def test_frequency_of_sine():
    time = np.linspace(0, 20e-9, 20001)
    value = np.sin(2 * np.pi * 612.5e6 * time)
    rise = measure.crossings(time, value, 0.0)
    assert measure.frequency(rise) == pytest.approx(612.5e6, rel=1e-5)


def test_frequency_needs_edges():
    with pytest.raises(MeasureError):
        measure.frequency([1e-9, 2e-9], minimum=4)


@pytest.mark.parametrize("time, value", [
    ([0.0], [0.0]),
    ([0.0, 1.0, 1.0], [0.0, 1.0, 0.0]),
    ([0.0, 1.0, 2.0], [0.0, np.nan, 0.0]),
    ([0.0, 1.0], [0.0, 1.0, 2.0]),
])
def test_garbled_waveform_fails(time, value):
    with pytest.raises(MeasureError):
        measure.crossings(time, value, 0.5)


# ----------------------------------------------------------------------
# Drift and ratio
# ----------------------------------------------------------------------

def edges_at(fin, ratio, count=110, start=1e-9, phase_step_deg=0.0):
    k = np.arange(1, count + 1)
    return start + ratio * k / fin + phase_step_deg / 360.0 * k / fin / 32


def test_drift_of_exact_ratio_is_zero():
    fin = 2.45e9
    edges = edges_at(fin, 4.0)
    assert measure.drift_deg(edges, 0.5e-9, fin) == pytest.approx(0.0, abs=1e-6)
    assert measure.output_ratio(edges, 0.5e-9, fin) == pytest.approx(4.0)


def test_drift_of_slipping_ring():
    fin = 2.45e9
    # 1% off fin/4: 32 cycles of 4 input periods slip 0.01*4*32 cycles of fin
    edges = edges_at(fin, 4.04)
    assert measure.drift_deg(edges, 0.5e-9, fin) == pytest.approx(360 * 0.04 * 32, rel=1e-6)


def test_drift_sign_does_not_matter():
    fin = 2.45e9
    slow = measure.drift_deg(edges_at(fin, 4.001), 0.5e-9, fin)
    fast = measure.drift_deg(edges_at(fin, 3.999), 0.5e-9, fin)
    assert slow == pytest.approx(fast, rel=1e-6)
    assert slow == pytest.approx(360 * 0.001 * 32, rel=1e-6)


def test_drift_counts_edges_after_enable():
    fin = 2.45e9
    edges = edges_at(fin, 4.0)
    late = measure.drift_deg(edges, edges[9] + 1e-12, fin)
    assert late == pytest.approx(0.0, abs=1e-6)
    with pytest.raises(MeasureError):
        measure.drift_deg(edges, edges[20], fin)


def test_drift_window_is_65_to_97():
    fin = 2.45e9
    edges = edges_at(fin, 4.0)
    edges[63] += 0.1 / fin
    edges[97] += 0.1 / fin
    assert measure.drift_deg(edges, 0.5e-9, fin) == pytest.approx(0.0, abs=1e-6)
    edges[64] += 0.1 / fin
    assert measure.drift_deg(edges, 0.5e-9, fin) == pytest.approx(36.0, rel=1e-6)


# ----------------------------------------------------------------------
# Duty and mean
# ----------------------------------------------------------------------

@pytest.mark.parametrize("duty", [0.3, 0.5, 0.62])
def test_duty_of_square(duty):
    time, value = square(500e6, duty, 40e-9)
    rise = measure.crossings(time, value, 0.9, "rise")
    fall = measure.crossings(time, value, 0.9, "fall")
    assert measure.duty_pct(rise, fall, 5e-9, 35e-9) == pytest.approx(100 * duty, abs=0.05)


def test_duty_is_not_its_complement():
    time, value = square(500e6, 0.3, 40e-9)
    rise = measure.crossings(time, value, 0.9, "rise")
    fall = measure.crossings(time, value, 0.9, "fall")
    assert measure.duty_pct(fall, rise, 5e-9, 35e-9) == pytest.approx(70.0, abs=0.05)


def test_duty_with_missing_fall_fails():
    rise = np.array([0.0, 2e-9, 4e-9])
    fall = np.array([1e-9])
    with pytest.raises(MeasureError):
        measure.duty_pct(rise, fall, 0.0, 5e-9)


def test_mean_of_ramp():
    time = np.linspace(0.0, 10.0, 11)
    assert measure.mean(time, 2.0 * time, 2.0, 6.5) == pytest.approx(8.5)
    with pytest.raises(MeasureError):
        measure.mean(time, time, 5.0, 11.0)
