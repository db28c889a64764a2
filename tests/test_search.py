# ----------------------------------------------------------------------
# test_search.py  Search driver, its parser and the target rule
# ----------------------------------------------------------------------

import shutil

import numpy as np
import pytest

from prescaler.search import (
    LogicError,
    parse_search_output,
    run_search,
    target_for,
    write_period_table,
)

WINDOW_S = 64 / 96e6

needs_icarus = pytest.mark.skipif(
    shutil.which("iverilog") is None or shutil.which("vvp") is None,
    reason="Icarus Verilog is not installed")

GOOD_OUTPUT = """\
TRIAL code=32 count=373 kept=0
TRIAL code=16 count=429 kept=1
TRIAL code=24 count=399 kept=0
TRIAL code=20 count=414 kept=1
TRIAL code=22 count=406 kept=0
TRIAL code=21 count=410 kept=1
SEARCH code=21 range_error=0 done=1 search_ps=4280208 kept_count=410 rejected_count=406
bench/logic/tb_search.sv:97: $finish called at 4411458051 (1fs)
"""


def periods_for_counts(counts):
    """Ring periods whose 64-cycle windows hold exactly the given counts."""
    return WINDOW_S / np.asarray(counts, dtype=float)


# Six counts apart from code to code, so that codes 20 and 21 count 380
# and 374.
EVEN_COUNTS = 500 - 6 * np.arange(64)


# ----------------------------------------------------------------------
# Target rule
# ----------------------------------------------------------------------

@pytest.mark.parametrize("fin, target", [
    (2.35e9, 392),
    (2.45e9, 408),
    (2.55e9, 425),
    (2.535e9, 423),
    (2.35e9 + 37 * 5e6, 423),
    (2.533e9, 422),
])
def test_target_for_known_values(fin, target):
    assert target_for(fin) == target


@pytest.mark.parametrize("fin", [0.0, -2.45e9, float("nan"), 7e9])
def test_target_for_rejects_bad_input(fin):
    with pytest.raises(ValueError):
        target_for(fin)


# ----------------------------------------------------------------------
# Parser
# ----------------------------------------------------------------------

def test_parse_good_output():
    result = parse_search_output(GOOD_OUTPUT)
    assert result.code == 21
    assert result.range_error is False
    assert result.done is True
    assert result.search_us == pytest.approx(4.280208)
    assert (result.kept_count, result.rejected_count) == (410, 406)
    assert [t.code for t in result.trials] == [32, 16, 24, 20, 22, 21]
    assert [t.kept for t in result.trials] == [False, True, False, True, False, True]


def test_parse_all_rejected_has_no_kept_count():
    text = GOOD_OUTPUT.replace(
        "SEARCH code=21 range_error=0 done=1 search_ps=4280208 kept_count=410 rejected_count=406",
        "SEARCH code=0 range_error=1 done=1 search_ps=4280208 kept_count=-1 rejected_count=501")
    result = parse_search_output(text)
    assert (result.code, result.range_error) == (0, True)
    assert result.kept_count is None and result.rejected_count == 501


@pytest.mark.parametrize("text", [
    "",
    GOOD_OUTPUT.replace("SEARCH", "SEARCHED"),
    GOOD_OUTPUT.replace("code=21 range_error", "code=2l range_error"),
    GOOD_OUTPUT.replace("search_ps=4280208", "search_ps=4.28us"),
    GOOD_OUTPUT.replace("TRIAL code=22 count=406", "TRIAL code=22 count=4O6"),
    GOOD_OUTPUT.replace("SEARCH code=21", "SEARCH code=64"),
    GOOD_OUTPUT + GOOD_OUTPUT.splitlines()[6] + "\n",
    "\n".join(GOOD_OUTPUT.splitlines()[1:]),
    GOOD_OUTPUT.replace("kept_count=410", "kept_count=1410"),
])
def test_parse_rejects_missing_or_garbled_output(text):
    with pytest.raises(LogicError):
        parse_search_output(text)


def test_parse_unfinished_search_has_no_time():
    text = ("SEARCH code=21 range_error=0 done=0 search_ps=-1 "
            "kept_count=410 rejected_count=406\n")
    result = parse_search_output(text)
    assert result.done is False and result.search_us is None


# ----------------------------------------------------------------------
# Period table
# ----------------------------------------------------------------------

@pytest.mark.parametrize("periods", [
    np.full(63, 1.6e-9),
    np.full((64, 2), 1.6e-9),
    np.concatenate(([-1.6e-9], np.full(63, 1.6e-9))),
    np.concatenate(([np.nan], np.full(63, 1.6e-9))),
])
def test_period_table_rejects_bad_tables(periods, tmp_path):
    with pytest.raises(ValueError):
        write_period_table(periods, tmp_path / "table.txt")


# ----------------------------------------------------------------------
# Search against a ring with exact counts
# ----------------------------------------------------------------------

@needs_icarus
@pytest.mark.parametrize("target, code", [
    (377, 20),    # tie between 380 and 374 goes to the kept code
    (378, 20),    # kept code nearer, 2 against 4
    (376, 21),    # rejected code nearer, 4 against 2
    (380, 20),    # a count equal to the target is kept
])
@pytest.mark.parametrize("release_ns", [100.0, 257.3])
def test_run_search_picks_nearer_neighbour(target, code, release_ns, tmp_path):
    result = run_search(periods_for_counts(EVEN_COUNTS), target, tmp_path,
                        reset_release_ns=release_ns)
    assert result.done
    assert (result.code, result.range_error) == (code, False)
    assert (result.kept_count, result.rejected_count) == (380, 374)
    assert [t.code for t in result.trials][0] == 32
    assert [t.count for t in result.trials][0] == EVEN_COUNTS[32]


@needs_icarus
def test_run_search_out_of_range(tmp_path):
    periods = periods_for_counts(EVEN_COUNTS)

    too_high = run_search(periods, 495, tmp_path)
    assert (too_high.code, too_high.range_error) == (0, True)
    assert too_high.kept_count is None and too_high.rejected_count == 494

    # Code 63 counts 122 and the step is 6, so 116 is inside and 115 is not.
    inside = run_search(periods, 116, tmp_path)
    assert (inside.code, inside.range_error) == (63, False)
    beyond = run_search(periods, 115, tmp_path)
    assert (beyond.code, beyond.range_error) == (63, True)


@needs_icarus
def test_run_search_time_and_single_compile(tmp_path):
    periods = periods_for_counts(EVEN_COUNTS)
    first = run_search(periods, 400, tmp_path, reset_release_ns=100.0)
    binary = tmp_path / "tb_search.vvp"
    stamp = binary.stat().st_mtime_ns

    second = run_search(periods, 400, tmp_path, reset_release_ns=1000.0)
    assert binary.stat().st_mtime_ns == stamp
    assert first.code == second.code

    # Six trials of 68 reference cycles, two to leave reset, one to choose.
    cycles = first.search_us * 96.0
    assert 410 <= cycles <= 412
    assert first.search_us < 4.5


@pytest.mark.parametrize("target", [-1, 1024, 400.5, True])
def test_run_search_rejects_bad_target(target, tmp_path):
    with pytest.raises(ValueError):
        run_search(periods_for_counts(EVEN_COUNTS), target, tmp_path)


def test_run_search_without_icarus(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    with pytest.raises(LogicError, match="not found"):
        run_search(periods_for_counts(EVEN_COUNTS), 400, tmp_path)
