# ----------------------------------------------------------------------
# test_pull.py  Code choice of the calibration-order pull run
# ----------------------------------------------------------------------

import numpy as np
import pytest

from prescaler import bank, pull
from prescaler.measure import MeasureError

FIN = 2.45e9


def table_with(code, offset):
    """Periods 1% apart a code, with code set offset above fin/4."""
    f0 = FIN / 4 * (1 + offset) * 1.01 ** (code - np.arange(bank.CODES))
    return 1 / f0


def test_finds_the_code_above_fin_over_4():
    assert pull.nearest_code(table_with(21, 0.003), FIN) == 21
    assert pull.nearest_code(table_with(40, 0.003), FIN) == 40


def test_offset_sign_is_kept():
    # Code 30 sits 0.3% below fin/4, so code 29 (0.7% above) is nearer
    # to +0.3% than code 30 (0.6% away)
    assert pull.nearest_code(table_with(30, -0.003), FIN) == 29
    assert pull.nearest_code(table_with(30, -0.003), FIN, offset=-0.003) == 30


def test_bad_table_fails():
    with pytest.raises(MeasureError):
        pull.nearest_code(table_with(21, 0.003)[:10], FIN)
    with pytest.raises(MeasureError):
        pull.nearest_code(table_with(21, 0.003), 0.0)
    garbled = table_with(21, 0.003)
    garbled[5] = np.nan
    with pytest.raises(MeasureError):
        pull.nearest_code(garbled, FIN)
