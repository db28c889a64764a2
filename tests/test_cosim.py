# ----------------------------------------------------------------------
# test_cosim.py  Logic trace, pins and figures of the coupled run
# ----------------------------------------------------------------------

import subprocess

import numpy as np
import pytest

from prescaler import cosim, spice
from prescaler.cosim import CosimError, Window
from prescaler.measure import MeasureError
from prescaler.search import LogicError

GOOD_TRACE = """\
RELEASE ps=2000085
WINDOW code=32 start_ps=2040668 stop_ps=2707316
TRIAL code=32 count=373 kept=0
WINDOW code=16 start_ps=2748980 stop_ps=3415668
TRIAL code=16 count=429 kept=1
WINDOW code=24 start_ps=3457335 stop_ps=4124001
TRIAL code=24 count=399 kept=0
WINDOW code=20 start_ps=4165668 stop_ps=4832326
TRIAL code=20 count=414 kept=1
WINDOW code=22 start_ps=4873983 stop_ps=5540668
TRIAL code=22 count=406 kept=0
WINDOW code=21 start_ps=5582324 stop_ps=6249001
TRIAL code=21 count=410 kept=1
SEARCH code=21 range_error=0 done=1 search_ps=4280166 kept_count=410 rejected_count=406
"""

VDD = 1.8


# ----------------------------------------------------------------------
# Trace
# ----------------------------------------------------------------------

def test_parse_trace_known_answer():
    result, release, windows = cosim.parse_trace(GOOD_TRACE)
    assert (result.code, result.range_error) == (21, False)
    assert result.search_us == pytest.approx(4.280166)
    assert release == pytest.approx(2.000085e-6)
    assert [w.code for w in windows] == [32, 16, 24, 20, 22, 21]
    assert windows[0].start == pytest.approx(2.040668e-6)
    assert windows[-1].stop == pytest.approx(6.249001e-6)


def drop_line(text, prefix):
    lines = text.splitlines()
    index = next(i for i, line in enumerate(lines) if line.startswith(prefix))
    return "\n".join(lines[:index] + lines[index + 1:]) + "\n"


@pytest.mark.parametrize("text", [
    "",
    GOOD_TRACE.replace("RELEASE ps=2000085", "RELEASE ps=2.0us"),
    GOOD_TRACE.replace("start_ps=2748980", "start_ps=27489BO"),
    GOOD_TRACE.replace("WINDOW code=24", "WINDOW code=25"),
    GOOD_TRACE.replace("WINDOW code=16", "WINDOW code=64"),
    GOOD_TRACE.replace("stop_ps=2707316", "stop_ps=2000000"),
    GOOD_TRACE.replace("start_ps=2040668", "start_ps=1999999"),
    GOOD_TRACE + "RELEASE ps=7000000\n",
    GOOD_TRACE.replace("done=1", "done=0"),
    drop_line(GOOD_TRACE, "RELEASE"),
    drop_line(GOOD_TRACE, "WINDOW"),
    drop_line(GOOD_TRACE, "SEARCH"),
])
def test_parse_trace_rejects_missing_or_garbled_lines(text):
    with pytest.raises((CosimError, LogicError)):
        cosim.parse_trace(text)


def test_missing_trace_file(tmp_path):
    with pytest.raises(CosimError, match="missing"):
        cosim.read_trace(tmp_path / "logic_trace.txt")


def test_log_faults():
    cosim.check_log("Note: Simulation executed from .control section\n")
    with pytest.raises(CosimError, match="mismatched"):
        cosim.check_log("Warning: mismatched XSPICE/co-simulator input counts: 3/2.\n")
    with pytest.raises(CosimError, match="Failed to load"):
        cosim.check_log("Failed to load simulation binary. Try setting LD_LIBRARY_PATH.\n")


# ----------------------------------------------------------------------
# Pins
# ----------------------------------------------------------------------

def levels(code):
    return [VDD * ((code >> k) & 1) for k in range(6)]


@pytest.mark.parametrize("code", [0, 1, 21, 32, 63])
def test_pin_code_known_answer(code):
    assert cosim.pin_code(levels(code), VDD) == code


def test_pin_code_bit_order():
    assert cosim.pin_code([VDD, 0, 0, 0, 0, 0], VDD) == 1
    assert cosim.pin_code([0, 0, 0, 0, 0, VDD], VDD) == 32


@pytest.mark.parametrize("pins", [
    [VDD / 2, 0, 0, 0, 0, 0],
    [0, 0, 0, 0, 0],
    [0, 0, 0, 0, 0, np.nan],
])
def test_pin_code_rejects_undecided_or_missing_pins(pins):
    with pytest.raises(MeasureError):
        cosim.pin_code(pins, VDD)


def test_distinct_drops_repeated_times():
    wave = {"time": np.array([0.0, 1.0, 1.0, 2.0]), "clk_out": np.array([0.0, 1.0, 2.0, 3.0])}
    kept = cosim.distinct(wave)
    assert list(kept["time"]) == [0.0, 1.0, 2.0]
    assert list(kept["clk_out"]) == [0.0, 1.0, 3.0]


def test_pin_codes_follow_the_wave():
    time = np.array([0.0, 1e-9, 1.1e-9, 3e-9])
    first, second = levels(32), levels(16)
    wave = {"time": time}
    for k, pin in enumerate(cosim.CODE_PINS):
        wave[pin] = np.array([first[k], first[k], second[k], second[k]])
    assert cosim.pin_codes(wave, [0.5e-9, 2e-9], VDD) == [32, 16]
    with pytest.raises(MeasureError):
        cosim.pin_codes(wave, [4e-9], VDD)


# ----------------------------------------------------------------------
# Frequencies, residual and inj_en
# ----------------------------------------------------------------------

def edges(pieces):
    """Rising edges of a clock that runs at each (start, stop, frequency)."""
    return np.concatenate([np.arange(start, stop, 1 / frequency)
                           for start, stop, frequency in pieces])


@pytest.mark.parametrize("low, high", [(600e6, 620e6), (620e6, 600e6)])
def test_window_frequencies_known_answer(low, high):
    windows = [Window(32, 10e-9, 210e-9), Window(16, 250e-9, 450e-9)]
    rise = edges([(0.0, 230e-9, low), (230e-9, 500e-9, high)])
    frequencies = cosim.window_frequencies(rise, windows)
    assert frequencies == pytest.approx([low, high], rel=1e-9)


def test_residual_sign_and_size():
    fin = 2.45e9
    assert cosim.residual_pct(612.5e6 * 1.01, fin) == pytest.approx(1.0)
    assert cosim.residual_pct(612.5e6 * 0.995, fin) == pytest.approx(-0.5)
    with pytest.raises(MeasureError):
        cosim.residual_pct(0.0, fin)


def test_code_frequency_prefers_the_run():
    windows = [Window(32, 0, 1), Window(21, 1, 2), Window(22, 2, 3)]
    table = np.full(64, 1 / 600e6)
    frequency, source = cosim.code_frequency(21, windows, [590e6, 612e6, 611e6], table)
    assert (frequency, source) == (612e6, "run")
    frequency, source = cosim.code_frequency(5, windows, [590e6, 612e6, 611e6], table)
    assert source == "model" and frequency == pytest.approx(600e6)


def test_code_frequency_rejects_disagreeing_counts():
    windows = [Window(21, 0, 1), Window(21, 1, 2)]
    with pytest.raises(MeasureError):
        cosim.code_frequency(21, windows, [612e6, 600e6], np.full(64, 1 / 600e6))


def test_rising_once():
    time = np.linspace(0.0, 10e-9, 101)
    value = np.where(time > 6.05e-9, VDD, 0.0)
    assert cosim.rising_once(time, value, VDD / 2) == pytest.approx(6.05e-9, abs=1e-10)
    bouncing = np.where((time > 3e-9) & (time < 4e-9) | (time > 6e-9), VDD, 0.0)
    with pytest.raises(MeasureError):
        cosim.rising_once(time, bouncing, VDD / 2)
    with pytest.raises(MeasureError):
        cosim.rising_once(time, np.zeros_like(time), VDD / 2)


def test_stop_leaves_room_for_the_search_and_the_drift_edges():
    stop = cosim.stop_time(2e-6, 2.45e9)
    assert 2e-6 + 412 / 96e6 + 97 * 4 / 2.45e9 < stop < 7e-6


# ----------------------------------------------------------------------
# Coupling on ideal clocks
# ----------------------------------------------------------------------

def logic_deck(ring_hz, release, stop):
    return "\n".join([
        "* Logic alone between ideal clocks",
        f".param vdd={VDD} release={release:.6e}",
        "vref ref 0 pulse(0 {vdd} 1n 100p 100p {0.5/96e6-100p} {1/96e6})",
        f"vring clk_out 0 pulse(0 {{vdd}} 0.3n 50p 50p {0.5 / ring_hz - 50e-12:.6e} {1 / ring_hz:.6e})",
        "vreset rst_n 0 pwl(0 0 {release} 0 {release+100p} {vdd})",
        f".include {spice.ROOT / 'bench/cosim_logic.spice'}",
        *spice.transient(["inj_en", *cosim.CODE_PINS], "10p", stop, "50p", "wave.txt"),
    ])


# 620 MHz counts 413 or 414 in every window, so every trial is kept and
# code 63 lies 5 or 6 counts above the target with no step to compare.
def test_logic_under_d_cosim(tmp_path):
    release = 50e-9
    stop = release + 412 / 96e6 + 50e-9
    cosim.compile_logic(tmp_path, 408)
    text = spice.run(logic_deck(620e6, release, stop), tmp_path, "logic")
    cosim.check_log(text)

    result, release_time, windows = cosim.read_trace(tmp_path / cosim.TRACE)
    # The bridge samples at time points, so it sees the edge up to a step late
    assert release < release_time < release + 150e-12
    assert [w.code for w in windows] == [32, 48, 56, 60, 62, 63]
    assert all(t.count in (413, 414) and t.kept for t in result.trials)
    assert (result.code, result.range_error) == (63, True)
    assert 410 <= result.search_us * 96.0 <= 412

    wave = cosim.distinct(spice.read_table(tmp_path / "wave.txt",
                                           ["time", "inj_en", *cosim.CODE_PINS]))
    middles = [0.5 * (w.start + w.stop) for w in windows]
    assert cosim.pin_codes(wave, middles, VDD) == [32, 48, 56, 60, 62, 63]
    enable = cosim.rising_once(wave["time"], wave["inj_en"], VDD / 2)
    assert enable == pytest.approx(release + result.search_us * 1e-6, abs=0.5e-9)


def test_compile_logic_reports_iverilog_errors(tmp_path, monkeypatch):
    monkeypatch.setattr(cosim, "LOGIC_TOP", "bench/logic/missing_top.sv")
    with pytest.raises(LogicError, match="iverilog failed"):
        cosim.compile_logic(tmp_path, 408)
