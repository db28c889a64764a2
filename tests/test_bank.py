# ----------------------------------------------------------------------
# test_bank.py  Bank fit, step and span
# ----------------------------------------------------------------------

import numpy as np
import pytest

from prescaler import bank
from prescaler.measure import MeasureError

T0 = 1 / 760e6
WEIGHTS = np.array([1, 2, 4, 8, 16, 32]) * 0.0112 * T0


def true_period(code):
    return T0 + WEIGHTS @ bank.bits(code)


def test_fit_recovers_weights():
    frequencies = [1 / true_period(c) for c in bank.SWEEP_CODES]
    coefficients = bank.fit_periods(bank.SWEEP_CODES, frequencies)
    assert coefficients[0] == pytest.approx(T0, rel=1e-9)
    assert coefficients[1:] == pytest.approx(WEIGHTS, rel=1e-6)
    table = bank.periods(coefficients)
    assert table[21] == pytest.approx(true_period(21), rel=1e-9)


def test_fit_keeps_unequal_bits_apart():
    weights = WEIGHTS.copy()
    weights[3] *= 1.2
    frequencies = [1 / (T0 + weights @ bank.bits(c)) for c in bank.SWEEP_CODES]
    table = bank.periods(bank.fit_periods(bank.SWEEP_CODES, frequencies))
    assert table[8] - T0 == pytest.approx(weights[3], rel=1e-6)
    assert table[4] - T0 == pytest.approx(weights[2], rel=1e-6)


def test_fit_rejects_bad_sweep():
    with pytest.raises(MeasureError):
        bank.fit_periods([0, 1, 2], [7e8, 6.9e8, 6.8e8])
    with pytest.raises(MeasureError):
        bank.fit_periods(bank.SWEEP_CODES, [7e8] * 7 + [np.nan])
    with pytest.raises(MeasureError):
        bank.fit_periods(bank.SWEEP_CODES, [7e8] * 7)


def test_step_and_span():
    frequencies = np.array([1 / true_period(c) for c in range(64)])
    assert bank.span(frequencies) == pytest.approx(1 + 63 * 0.0112)
    assert bank.step_max_pct(frequencies) == pytest.approx(1.12, rel=1e-6)


def test_step_finds_the_largest_either_way():
    frequencies = np.array([1 / true_period(c) for c in range(64)])
    wide_low = frequencies.copy()
    wide_low[1:] *= 0.99
    wide_high = frequencies.copy()
    wide_high[63] *= 0.99
    assert bank.step_max_pct(wide_low) == pytest.approx(
        100 * (frequencies[0] / (0.99 * frequencies[1]) - 1), rel=1e-6)
    assert bank.step_max_pct(wide_high) == pytest.approx(
        100 * (frequencies[62] / (0.99 * frequencies[63]) - 1), rel=1e-6)


def test_non_monotonic_bank_fails():
    frequencies = np.array([1 / true_period(c) for c in range(64)])
    frequencies[32] = frequencies[30]
    with pytest.raises(MeasureError):
        bank.step_max_pct(frequencies)
    with pytest.raises(MeasureError):
        bank.span(frequencies[:10])
