# ----------------------------------------------------------------------
# test_yield_draws.py  Draws, batched searches and their judgement
# ----------------------------------------------------------------------

import numpy as np
import pytest

from prescaler import search, yield_draws
from prescaler.measure import MeasureError

TABLE = 1.0 / np.linspace(700e6, 450e6, 64)


# ----------------------------------------------------------------------
# Batched searches
# ----------------------------------------------------------------------

def test_batched_searches_match_single_searches(tmp_path):
    other = TABLE * 1.03
    batched = yield_draws.run_searches([TABLE, other, TABLE], [408, 392, 425], tmp_path / "batch")
    for (table, target), (code, range_error, done) in zip(
            [(TABLE, 408), (other, 392), (TABLE, 425)], batched):
        single = search.run_search(table, target, tmp_path / "single")
        assert (code, range_error, done) == (single.code, single.range_error, single.done)


def test_parse_draws():
    text = ("DRAW 1 code=22 range_error=0 done=1 search_ps=4276041\n"
            "DRAW 0 code=63 range_error=1 done=1 search_ps=4276041\n"
            "DRAWS done\n")
    assert yield_draws.parse_draws(text, 2) == [(63, True, True), (22, False, True)]


@pytest.mark.parametrize("text", [
    "DRAW 0 code=22 range_error=0 done=1 search_ps=1\nDRAWS done\n",
    "DRAW 0 code=22 range_error=0 done=1 search_ps=1\nDRAW 1 code=2x range_error=0 done=1 "
    "search_ps=1\nDRAWS done\n",
    "DRAW 0 code=22 range_error=0 done=1 search_ps=1\nDRAW 0 code=22 range_error=0 done=1 "
    "search_ps=1\nDRAWS done\n",
    "DRAW 0 code=22 range_error=0 done=1 search_ps=1\nDRAW 1 code=22 range_error=0 done=1 "
    "search_ps=1\n",
    "",
])
def test_parse_draws_rejects_garbled_output(text):
    with pytest.raises(search.LogicError):
        yield_draws.parse_draws(text, 2)


def test_bad_table_fails(tmp_path):
    with pytest.raises(MeasureError):
        yield_draws.run_searches([TABLE[:63]], [408], tmp_path)
    broken = TABLE.copy()
    broken[5] = np.nan
    with pytest.raises(MeasureError):
        yield_draws.run_searches([broken], [408], tmp_path)


# ----------------------------------------------------------------------
# Spread and judgement
# ----------------------------------------------------------------------

def test_spread():
    sigma = yield_draws.spread([1.0, 10.0], [[1.1, 10.0], [0.9, 12.0]])
    assert sigma == pytest.approx([0.1, np.sqrt(2.0)])
    with pytest.raises(MeasureError):
        yield_draws.spread([1.0, 10.0], [[1.1, 10.0]])


def judge_one(f0_code, ratio, fin, code=20, code_cal=20):
    table = TABLE.copy()
    table[code] = 1.0 / f0_code
    table[code_cal] = 1.0 / f0_code
    codes = ([(code, False, True)], [(code_cal, False, True)])
    return bool(yield_draws.judge([table], codes, ratio, [fin])[0])


def test_judge_residual_limit():
    # 3% half-range, no offset: lock holds, so the residual decides
    assert judge_one(612.5e6 * 1.008, (0.03, 0.0), 2.45e9)
    assert not judge_one(612.5e6 * 1.012, (0.03, 0.0), 2.45e9)
    assert not judge_one(612.5e6 * 0.988, (0.03, 0.0), 2.45e9)


def test_judge_hold_needs_the_half_range():
    # 2.48 GHz lies 1.22% above 2.45 GHz
    assert judge_one(612.5e6, (0.015, 0.0), 2.45e9)
    assert not judge_one(612.5e6, (0.010, 0.0), 2.45e9)
    # an offset centre loses the far side
    assert not judge_one(612.5e6, (0.015, -0.005), 2.45e9)


def test_judge_fails_on_range_error():
    table = TABLE.copy()
    codes = ([(63, True, True)], [(20, False, True)])
    assert not yield_draws.judge([table], codes, (0.05, 0.0), [2.45e9])[0]


# ----------------------------------------------------------------------
# Mismatch headers
# ----------------------------------------------------------------------

def test_sample_environment(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* tt\n.param MC_MM_SWITCH=0\n.option seed=1 \n.temp 27\n")
    env = yield_draws.sample_environment({"header": str(header), "workdir": tmp_path}, 3)
    text = open(env["header"]).read()
    assert ".param MC_MM_SWITCH=1" in text and ".option seed=3" in text
    assert env["sample"]


def test_sample_environment_needs_one_switch(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* tt\n.option seed=1\n")
    with pytest.raises(MeasureError):
        yield_draws.sample_environment({"header": str(header), "workdir": tmp_path}, 3)
