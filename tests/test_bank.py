# ----------------------------------------------------------------------
# test_bank.py  Bank fit, step and span
# ----------------------------------------------------------------------

import numpy as np
import pytest

from prescaler import bank, model
from prescaler.measure import MeasureError

T0 = 1 / 760e6
WEIGHTS = np.array([1, 2, 4, 8, 16, 32]) * 0.0112 * T0


def true_period(code):
    return T0 + WEIGHTS @ bank.bits(code)


def test_fit_recovers_weights():
    frequencies = [1 / true_period(c) for c in bank.SWEEP_CODES]
    fit = model.fit_bank(bank.SWEEP_CODES, frequencies)
    assert fit.t0 == pytest.approx(T0, rel=1e-9)
    assert fit.steps == pytest.approx(WEIGHTS, rel=1e-6)
    table = fit.periods()
    assert table[21] == pytest.approx(true_period(21), rel=1e-9)


def test_fit_keeps_unequal_bits_apart():
    weights = WEIGHTS.copy()
    weights[3] *= 1.1
    frequencies = [1 / (T0 + weights @ bank.bits(c)) for c in bank.SWEEP_CODES]
    table = model.fit_bank(bank.SWEEP_CODES, frequencies).periods()
    assert table[8] - T0 == pytest.approx(weights[3], rel=1e-6)
    assert table[4] - T0 == pytest.approx(weights[2], rel=1e-6)

    # With bit 3 a fifth large, code 31 runs below code 32
    weights[3] *= 1.2 / 1.1
    frequencies = [1 / (T0 + weights @ bank.bits(c)) for c in bank.SWEEP_CODES]
    with pytest.raises(MeasureError, match="monotonic"):
        model.fit_bank(bank.SWEEP_CODES, frequencies)


def test_fit_rejects_bad_sweep():
    with pytest.raises(MeasureError):
        model.fit_bank([0, 1, 2], [7e8, 6.9e8, 6.8e8])
    with pytest.raises(MeasureError):
        model.fit_bank(bank.SWEEP_CODES, [7e8] * 7 + [np.nan])
    with pytest.raises(MeasureError):
        model.fit_bank(bank.SWEEP_CODES, [7e8] * 7)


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


# ----------------------------------------------------------------------
# Sampled sweep and its timing
# ----------------------------------------------------------------------

def test_sweep_codes_set_every_bit_apart():
    fit = model.fit_bank(
        bank.SWEEP_CODES, [1 / true_period(c) for c in bank.SWEEP_CODES])
    assert fit.steps == pytest.approx(WEIGHTS, rel=1e-6)
    assert 63 not in bank.SWEEP_CODES


def test_schedule_settles_every_code():
    rows = bank.schedule([5, 9, 2], 40e-9, 20.8e-9, 10e-9)
    assert [code for code, *_ in rows] == [5, 9, 2]
    assert rows[1][1] == pytest.approx(70.8e-9)
    for code, applied, first, last in rows:
        assert first - applied == pytest.approx(20.8e-9)
        assert last - first == pytest.approx(10e-9)
    assert rows[2][3] == pytest.approx(40e-9 + 3 * 30.8e-9)


@pytest.mark.parametrize("codes, settle, window", [
    ([], 20e-9, 10e-9),
    ([1, 64], 20e-9, 10e-9),
    ([1, 2], 0.0, 10e-9),
    ([1, 2], 20e-9, -1e-9),
])
def test_bad_schedule_fails(codes, settle, window):
    with pytest.raises(MeasureError):
        bank.schedule(codes, 40e-9, settle, window)


def test_near_sixth_finds_codes_either_side():
    fin = 2.45e9
    sixth = fin / 6
    frequencies = [700e6, 1.031 * sixth, 0.969 * sixth, 0.98 * sixth, 1.02 * sixth]
    assert bank.near_sixth([0, 1, 2, 3, 4], frequencies, fin) == [3, 4]
    assert bank.near_sixth([4, 3, 2, 1, 0], frequencies[::-1], fin) == [4, 3]
    assert bank.near_sixth([0], [2 * sixth], fin) == []


def test_near_sixth_is_judged_against_fin_over_6():
    fin = 2.35e9
    assert bank.near_sixth([63], [fin / 6], fin) == [63]
    assert bank.near_sixth([63], [fin / 3], fin) == []
    assert bank.near_sixth([63], [fin / 12], fin) == []


@pytest.mark.parametrize("codes, frequencies, fin", [
    ([0, 1], [7e8], 2.45e9),
    ([0], [np.nan], 2.45e9),
    ([0], [-4e8], 2.45e9),
    ([0], [4e8], 0.0),
])
def test_near_sixth_rejects_bad_input(codes, frequencies, fin):
    with pytest.raises(MeasureError):
        bank.near_sixth(codes, frequencies, fin)
