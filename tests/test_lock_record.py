# ----------------------------------------------------------------------
# test_lock_record.py  Drift over successive windows of edges
# ----------------------------------------------------------------------

import numpy as np
import pytest

from prescaler import lock_record
from prescaler.measure import MeasureError

FIN = 2.45e9


def edges_with_drift(rates, count=200):
    """Edges locked at fin/4 whose phase moves by rate deg an edge, per 32-edge window."""
    phase = np.zeros(count)
    for k in range(1, count):
        window = (k - 65) // 32
        rate = rates[min(window, len(rates) - 1)] if k >= 65 else 0.0
        phase[k] = phase[k - 1] + rate
    k = np.arange(1, count + 1)
    return (4 * k + phase / 360.0) / FIN


def test_window_drifts_known_rates():
    drifts = lock_record.window_drifts(edges_with_drift([0.5, 0.1, 0.02, 0.3]), FIN)
    assert len(drifts) == 4
    assert drifts == pytest.approx([16.0, 3.2, 0.64, 9.6], abs=1e-6)


def test_window_drifts_sign_of_the_drift_does_not_matter():
    ahead = lock_record.window_drifts(edges_with_drift([0.5, -0.1]), FIN)
    behind = lock_record.window_drifts(edges_with_drift([-0.5, 0.1]), FIN)
    assert ahead == pytest.approx(behind)
    assert ahead[0] > 4 * ahead[1]


def test_window_drifts_too_few_edges_fails():
    with pytest.raises(MeasureError):
        lock_record.window_drifts(edges_with_drift([0.5], count=90), FIN)
