# ----------------------------------------------------------------------
# cosim.py  Whole prescaler on transistors with its logic in Icarus
# ----------------------------------------------------------------------

import re
import resource
import subprocess
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import bank, decks, lock, measure, search, spice
from .measure import MeasureError
from .search import LogicError

LOGIC_TOP = "bench/logic/cosim_top.sv"
BENCH = "bench/cosim.spice"
BINARY = "logic.vvp"
TRACE = "logic_trace.txt"
WAVE = "wave.txt"

RELEASE = 2e-6
TRTOL = 7
CODE_PINS = tuple(f"code_{k}" for k in range(bank.BITS))
SAVES = ("clk_out", "inj_en", *CODE_PINS)

# Reference cycles from reset release to done: two through the reset
# synchroniser, six trials of 68, one to choose and one of margin for the
# phase of the release against the reference.
SEARCH_CYCLES = 2 + 6 * 68 + 2

# A pin between these shares of vdd holds no logic level
PIN_LOW = 0.2
PIN_HIGH = 0.8

# Lines of an ngspice log that void a coupled run
COSIM_FAULTS = ("mismatched", "impossible delay", "Failed to load", "Icarus shim",
                "queue overflow", "cannot be opened")


class CosimError(RuntimeError):
    pass


@dataclass(frozen=True)
class Window:
    code: int
    start: float
    stop: float


# ----------------------------------------------------------------------
# Logic trace
# ----------------------------------------------------------------------

RELEASE_LINE = re.compile(r"RELEASE ps=(\d+)")
WINDOW_LINE = re.compile(r"WINDOW code=(\d+) start_ps=(\d+) stop_ps=(\d+)")


def parse_trace(text):
    """Search result, reset release and counting windows from cosim_top.sv's trace.

    Every trial must have exactly one window, of the same code and in the
    same order, and the search must have finished.
    """
    releases = []
    windows = []
    for line in text.splitlines():
        line = line.strip()
        if line.startswith("RELEASE"):
            match = RELEASE_LINE.fullmatch(line)
            if not match:
                raise CosimError(f"garbled release line: {line!r}")
            releases.append(int(match.group(1)) * 1e-12)
        elif line.startswith("WINDOW"):
            match = WINDOW_LINE.fullmatch(line)
            if not match:
                raise CosimError(f"garbled window line: {line!r}")
            code, start, stop = (int(g) for g in match.groups())
            if code >= bank.CODES or stop <= start:
                raise CosimError(f"window out of range: {line!r}")
            windows.append(Window(code, start * 1e-12, stop * 1e-12))

    if len(releases) != 1:
        raise CosimError(f"{len(releases)} reset releases in the logic trace, 1 expected")
    result = search.parse_search_output(text)
    if not result.done:
        raise CosimError("the calibrator did not raise done")
    trial_codes = [trial.code for trial in result.trials]
    window_codes = [window.code for window in windows]
    if window_codes != trial_codes:
        raise CosimError(f"window codes {window_codes} differ from trial codes {trial_codes}")
    if windows[0].start <= releases[0]:
        raise CosimError("a counting window opens before the reset release")
    return result, releases[0], windows


def read_trace(path):
    path = Path(path)
    if not path.is_file():
        raise CosimError(f"missing logic trace {path}")
    return parse_trace(path.read_text())


# ----------------------------------------------------------------------
# Pins and frequencies
# ----------------------------------------------------------------------

def pin_code(levels, vdd):
    """Bank code from the voltages of code_0 to code_5."""
    levels = np.asarray(levels, dtype=float)
    if levels.shape != (bank.BITS,) or not np.all(np.isfinite(levels)):
        raise MeasureError(f"{bank.BITS} finite pin levels are needed, got {levels.shape}")
    share = levels / vdd
    undecided = [k for k in range(bank.BITS) if PIN_LOW < share[k] < PIN_HIGH]
    if undecided:
        raise MeasureError(f"code pins {undecided} sit between logic levels")
    return int(sum(1 << k for k in range(bank.BITS) if share[k] >= PIN_HIGH))


def distinct(wave):
    """Samples of a run with repeated time points dropped.

    XSPICE events and wrdata's nine digits both repeat time points, which
    the crossing measurements refuse.
    """
    time = wave["time"]
    keep = np.concatenate(([True], np.diff(time) > 0))
    return {name: column[keep] for name, column in wave.items()}


def pin_codes(wave, times, vdd):
    """Bank code on the pins at each of the given times."""
    time = wave["time"]
    codes = []
    for moment in times:
        if not time[0] <= moment <= time[-1]:
            raise MeasureError(f"{moment:.4e} s lies outside the run")
        levels = [np.interp(moment, time, wave[pin]) for pin in CODE_PINS]
        codes.append(pin_code(levels, vdd))
    return codes


def window_frequencies(rise, windows):
    """Mean clk_out frequency inside each counting window."""
    return np.array([measure.frequency(rise, window.start, window.stop)
                     for window in windows])


def residual_pct(frequency, fin):
    """Free-running frequency against fin/4, in percent."""
    if not frequency > 0 or not fin > 0:
        raise MeasureError("frequency and fin must be positive")
    return 100.0 * (frequency - fin / 4) / (fin / 4)


def code_frequency(code, windows, frequencies, table):
    """Frequency of a code as the run counted it, or from the model table.

    Returns the frequency and where it came from. A code counted twice
    must agree with itself to 0.1%.
    """
    counted = [f for window, f in zip(windows, frequencies) if window.code == code]
    if counted:
        if max(counted) > 1.001 * min(counted):
            raise MeasureError(f"code {code} ran at {min(counted):.4e} and {max(counted):.4e} Hz")
        return float(np.mean(counted)), "run"
    return 1.0 / table[code], "model"


def rising_once(time, value, level):
    """Time of the one rising crossing of a logic pin."""
    rise = measure.crossings(time, value, level, "rise")
    fall = measure.crossings(time, value, level, "fall")
    if rise.size != 1 or fall.size != 0:
        raise MeasureError(f"the pin rose {rise.size} times and fell {fall.size} times, "
                           f"one rise expected")
    return float(rise[0])


def check_log(text):
    for fault in COSIM_FAULTS:
        for line in text.splitlines():
            if fault in line:
                raise CosimError(f"ngspice log: {line.strip()}")


# ----------------------------------------------------------------------
# Logic and deck
# ----------------------------------------------------------------------

def compile_logic(workdir, target):
    """cosim_top.sv and the RTL as the only root, with the target built in."""
    search.require_tools("iverilog")
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    sources = search.rtl_sources() + [spice.ROOT / LOGIC_TOP]
    binary = workdir / BINARY
    command = ["iverilog", "-g2012", "-s", "cosim_top", f"-Pcosim_top.Target={int(target)}",
               "-o", str(binary), *map(str, sources)]
    completed = subprocess.run(command, capture_output=True, text=True)
    (workdir / "logic.compile.log").write_text(completed.stdout + completed.stderr)
    if completed.returncode != 0 or not binary.is_file():
        raise LogicError(f"iverilog failed on {LOGIC_TOP}:\n{completed.stderr.strip()}")
    return binary


def stop_time(release, fin):
    """Reset release, the whole search and room for the drift edges at 15% slow."""
    edges = 1.15 * (measure.LAST_EDGE + 3) * 4.0 / fin
    return release + SEARCH_CYCLES / decks.REFERENCE_HZ + edges


def cosim_deck(env, fin, amp, release, stop):
    params = {"fin": fin, "amp": amp, "release": release}
    control = spice.transient(list(SAVES), "5p", stop, "10p", WAVE)
    if control[:2] != [".control", "set num_threads=1"]:
        raise spice.SimulationError("the transient control block has changed its first lines")

    # XSPICE lowers trtol from 7 to 1 whenever an A device is present,
    # which more than doubled the time points on the prescaler. xtrtol
    # restores the step control of every other prescaler deck.
    control.insert(2, f"set xtrtol={TRTOL}")

    lines = [
        "* Prescaler with its logic in Icarus",
        spice.include_lines(env, "spice/prescaler.spice"),
        ".param " + " ".join(f"{k}={v:.6e}" for k, v in params.items()),
        f".include {spice.ROOT / BENCH}",
        ".options method=gear maxord=2 abstol=1e-10 vntol=1e-5 chgtol=1e-15",
        *control,
    ]
    return "\n".join(lines)


def children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


# ----------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------

def model_search(env, fin, amp):
    """The lock bench's calibration, a sampled sweep and the calibrator on its fit."""
    model_env = {**env, "workdir": env["workdir"] / "model"}
    result, _, table = lock.calibrate(model_env, fin, amp)
    return result, table


def run_cosim(env, fin, amp, target, release, stop):
    workdir = env["workdir"]
    for name in (TRACE, WAVE):
        (workdir / name).unlink(missing_ok=True)
    compile_logic(workdir, target)
    text = spice.run(cosim_deck(env, fin, amp, release, stop), workdir, "cosim")
    check_log(text)
    wave = distinct(spice.read_table(workdir / WAVE, ["time", *SAVES]))
    return read_trace(workdir / TRACE), wave


def main():
    env = spice.environment()
    fin = spice.parameter("fin", 2.45e9)
    amp = spice.parameter("amp", 0.4)
    release = spice.parameter("release", RELEASE)
    stop = spice.parameter("stop", stop_time(release, fin))
    vdd = env["vdd"]
    target = search.target_for(fin)

    start = children_cpu()
    model, table = model_search(env, fin, amp)
    model_cpu = children_cpu() - start
    (result, release_time, windows), wave = run_cosim(env, fin, amp, target, release, stop)
    cosim_cpu = children_cpu() - start - model_cpu

    # Pins against the logic
    time = wave["time"]
    middles = [0.5 * (window.start + window.stop) for window in windows]
    on_pins = pin_codes(wave, middles + [time[-1]], vdd)
    expected = [window.code for window in windows] + [result.code]
    if on_pins != expected:
        raise CosimError(f"the code pins held {on_pins} where the logic drove {expected}")

    # Trials
    rise = measure.crossings(time, wave["clk_out"], vdd / 2, "rise")
    frequencies = window_frequencies(rise, windows)
    for trial, frequency in zip(result.trials, frequencies):
        print(f"# trial code {trial.code:2d}  count {trial.count}  kept {int(trial.kept)}  "
              f"clk_out {frequency / 1e6:.3f} MHz  model {1e-6 / table[trial.code]:.3f} MHz")

    # Lock
    enable = rising_once(time, wave["inj_en"], vdd / 2)
    drift = measure.drift_deg(rise, enable, fin)
    ratio = measure.output_ratio(rise, enable, fin)
    frequency, source = code_frequency(result.code, windows, frequencies, table)

    print(f"# reset released at {release_time * 1e6:.4f} us, inj_en at {enable * 1e6:.4f} us")
    print(f"# residual of code {result.code} from the {source}'s frequency, "
          f"model residual of code {model.code} from its own table")
    print(f"# ngspice CPU minutes: model sweep {model_cpu / 60:.1f}, cosim {cosim_cpu / 60:.1f}")
    print(f"search_us = {result.search_us:.4f}")
    print(f"code = {result.code}")
    print(f"range_error = {int(result.range_error)}")
    print(f"model_code = {model.code}")
    print(f"residual_pct = {residual_pct(frequency, fin):.4f}")
    print(f"model_residual_pct = {residual_pct(1.0 / table[model.code], fin):.4f}")
    print(f"drift_deg = {drift:.3f}")
    print(f"ratio = {ratio:.5f}")


if __name__ == "__main__":
    spice.bench_main(main, "cosim", LogicError, CosimError)
