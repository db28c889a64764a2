# ----------------------------------------------------------------------
# yield_draws.py  Calibration yield over model draws
# ----------------------------------------------------------------------

import re
import subprocess
from pathlib import Path

import numpy as np

from . import agreement, bank, core, decks, model, search, spice
from .measure import MeasureError

DRAWS = 1000
SEED = 1000
SAMPLES = 3
BAND = (2.35e9, 2.55e9)
FCAL = 2.45e9
HOLD = (2.42e9, 2.48e9)
RESIDUAL_PCT = 1.0

AMP = 0.4
DRAW_BENCH = "bench/logic/tb_draws.sv"


# ----------------------------------------------------------------------
# Mismatch samples of the corner
# ----------------------------------------------------------------------

def sample_environment(env, seed):
    """The corner's environment with the kit's mismatch models on and a seed."""
    lines = Path(env["header"]).read_text().splitlines()
    switch = [i for i, line in enumerate(lines) if line.strip().lower() == ".param mc_mm_switch=0"]
    seeds = [i for i, line in enumerate(lines) if line.strip().lower().startswith(".option seed=")]
    if len(switch) != 1 or len(seeds) != 1:
        raise MeasureError(f"{env['header']} has {len(switch)} mismatch switches and "
                           f"{len(seeds)} seeds, one of each expected")
    lines[switch[0]] = ".param MC_MM_SWITCH=1"
    lines[seeds[0]] = f".option seed={seed}"
    workdir = env["workdir"] / f"sample_{seed}"
    workdir.mkdir(parents=True, exist_ok=True)
    header = workdir / "header.spice"
    header.write_text("\n".join(lines) + "\n")
    return {**env, "header": str(header), "workdir": workdir, "sample": True}


# ----------------------------------------------------------------------
# Prescaler slipping under lock order
# ----------------------------------------------------------------------

def slip_fit(env, fitted, bias):
    """f_L and delta of the prescaler at the code nearest 2.45 GHz / 4.

    The ring core's own sweep gives the code and its f0, and its running
    bias starts the prescaler, so the ring's frequency hardly drifts along
    the run. delta then also holds the small difference between the core
    with its neighbours and the whole prescaler.
    """
    table = fitted.periods()
    code = int(np.argmin(np.abs(table * FCAL / 4 - 1.0)))
    return code, agreement.fitted({**env, "bias": bias}, code, 1.0 / table[code], AMP)


# ----------------------------------------------------------------------
# Searches in Icarus, one vvp run for every draw
# ----------------------------------------------------------------------

DRAW_LINE = re.compile(r"DRAW (\d+) code=(\d+) range_error=([01]) done=([01]) search_ps=(-?\d+)")


def parse_draws(text, count):
    """(code, range_error, done) of each draw from tb_draws.sv's output."""
    results = {}
    for line in text.splitlines():
        if not line.startswith("DRAW "):
            continue
        match = DRAW_LINE.fullmatch(line.strip())
        if not match:
            raise search.LogicError(f"garbled draw line: {line!r}")
        draw, code, range_error, done, _ = (int(g) for g in match.groups())
        if draw in results or not 0 <= draw < count or code >= bank.CODES:
            raise search.LogicError(f"draw line out of range or repeated: {line!r}")
        results[draw] = (code, bool(range_error), bool(done))
    if len(results) != count or "DRAWS done" not in text:
        raise search.LogicError(f"{len(results)} of {count} draws reported")
    return [results[draw] for draw in range(count)]


def run_searches(tables, targets, workdir):
    workdir = Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    lines = ["# draw target period_ps x 64"]
    for draw, (table, target) in enumerate(zip(tables, targets)):
        if table.shape != (bank.CODES,) or not np.all(np.isfinite(table)) or np.any(table <= 0):
            raise MeasureError(f"draw {draw} has no valid period table")
        lines.append(f"{draw} {int(target)} " + " ".join(f"{p * 1e12:.5f}" for p in table))
    path = workdir / "draws.txt"
    path.write_text("\n".join(lines) + "\n")
    binary = search.compile_bench(DRAW_BENCH, workdir, "tb_draws", ring_model=False)
    output = search.run_vvp(binary, [f"+draws={path}"], workdir, "tb_draws.log")
    return parse_draws(output, len(tables))


# ----------------------------------------------------------------------
# Draws
# ----------------------------------------------------------------------

def spread(nominal, samples):
    """RMS deviation of the samples from the nominal, parameter by parameter."""
    samples = np.asarray(samples, dtype=float)
    if samples.ndim != 2 or samples.shape[0] < 2 or samples.shape[1] != len(nominal):
        raise MeasureError("at least two samples of every parameter are needed")
    return np.sqrt(np.mean((samples - np.asarray(nominal)) ** 2, axis=0))


def judge(tables, codes, ratio, fins):
    """Pass or fail of every draw from its searches.

    ratio holds f_L / f0 and delta / f0 of the ring. The limiting
    buffers drive the exchange at full swing from 200 mV as from 400 mV,
    and the agreement bench's slip runs at tt gave f_L within 1% at the
    two drives, so the 400 mV fit also judges the 200 mV input.
    """
    passed = []
    for table, (code, range_error, done), (code_cal, error_cal, done_cal), fin in zip(
            tables, codes[0], codes[1], fins):
        if not (done and done_cal) or range_error or error_cal:
            passed.append(False)
            continue
        f0 = 1.0 / table[code]
        residual = 100.0 * (f0 / (fin / 4) - 1.0)
        at_fin = model.Lock(f0, ratio[0] * f0, ratio[1] * f0)
        f0_cal = 1.0 / table[code_cal]
        at_cal = model.Lock(f0_cal, ratio[0] * f0_cal, ratio[1] * f0_cal)
        passed.append(abs(residual) <= RESIDUAL_PCT and at_fin.locked(fin)
                      and all(at_cal.locked(f) for f in HOLD) and at_cal.locked(FCAL))
    return np.array(passed)


def main():
    env = spice.environment()
    if env["sample"]:
        raise MeasureError("the yield bench draws its own mismatch samples")

    # Block runs
    # A sample's bias run draws its devices apart from the core's deck, so
    # every sweep waits through the prescaler sweeps' lead-in
    running = {}
    nominal = model.fit_bank(bank.SWEEP_CODES, core.sweep(
        env, bank.SWEEP_CODES, running, neighbours=(), lead_in=decks.SWEEP_LEAD_IN))
    code, lock = slip_fit(env, nominal, running)
    f0 = nominal.f0(code)
    ratio = np.array([lock.half / f0, lock.delta / f0])
    print(f"# nominal: t0 {nominal.t0 * 1e12:.2f} ps, slip code {code}, f_L {lock.half / 1e6:.3f} MHz, "
          f"delta {lock.delta / 1e6:+.3f} MHz", flush=True)

    banks = []
    for seed in range(1, SAMPLES + 1):
        sample = sample_environment(env, seed)
        fitted = model.fit_bank(bank.SWEEP_CODES, core.sweep(
            sample, bank.SWEEP_CODES, neighbours=(), lead_in=decks.SWEEP_LEAD_IN))
        banks.append([fitted.t0, *fitted.steps])
        print(f"# sample {seed}: t0 {fitted.t0 * 1e12:.2f} ps", flush=True)
    bank_sigma = spread([nominal.t0, *nominal.steps], banks)

    # Draws about the corner
    # Mismatch moves the bank as the samples do. The lock half-range and
    # centre are the nominal ring's, as fractions of its own frequency.
    rng = np.random.default_rng(SEED)
    tables, fins = [], []
    for _ in range(DRAWS):
        drawn = np.array([nominal.t0, *nominal.steps]) + bank_sigma * rng.standard_normal(7)
        tables.append(model.Bank(drawn[0], tuple(drawn[1:])).periods())
        fins.append(rng.uniform(*BAND))
    targets = [search.target_for(fin) for fin in fins]
    codes = run_searches(tables + tables, targets + [search.target_for(FCAL)] * DRAWS,
                         env["workdir"] / "draws")
    passed = judge(tables, (codes[:DRAWS], codes[DRAWS:]), ratio, fins)

    print(f"f_lock_pct = {100 * ratio[0]:.3f}")
    print(f"delta_pct = {100 * ratio[1]:.3f}")
    print(f"t0_sigma_pct = {100 * bank_sigma[0] / nominal.t0:.3f}")
    print(f"yield_pct = {100.0 * passed.mean():.1f}")


if __name__ == "__main__":
    spice.bench_main(main, "yield", search.LogicError)
