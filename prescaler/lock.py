# ----------------------------------------------------------------------
# lock.py  Calibrate on the model, then lock on transistors
# ----------------------------------------------------------------------

from pathlib import Path

from . import bank, decks, model, search, spice
from .measure import MeasureError

# Measured window of each swept code, after it has settled
SEGMENT = 10e-9


def calibrate(env, fcal, amp):
    """Sampled sweep, bank fit and the calibrator against the fitted ring.

    The sweep keeps its last state in env, so that a lock deck after it
    carries on from the running prescaler.
    """
    frequencies = decks.sweep(env, bank.SWEEP_CODES, fcal, amp, SEGMENT, keep_state=True)
    *_, stop = bank.schedule(bank.SWEEP_CODES, decks.SWEEP_LEAD_IN, decks.CODE_SETTLE,
                             SEGMENT)[-1]
    env["bias"] = decks.running_bias(env, stop)
    table = model.fit_bank(bank.SWEEP_CODES, frequencies).periods()
    result = search.run_search(table, search.target_for(fcal), env["workdir"] / "search")
    if not result.done:
        raise MeasureError("the calibrator did not finish its search")
    if result.range_error:
        raise MeasureError(f"the calibrator flagged range_error at code {result.code}")
    return result, frequencies, table


def at_temperature(env, temperature):
    """The same corner at another temperature, for a search done cold or hot."""
    header = Path(env["header"]).read_text()
    lines = header.splitlines()
    found = [i for i, line in enumerate(lines) if line.lower().startswith(".temp ")]
    if len(found) != 1:
        raise spice.SimulationError(f"{env['header']} has {len(found)} .temp lines, 1 expected")
    lines[found[0]] = f".temp {temperature:g}"
    workdir = env["workdir"] / "calibration"
    workdir.mkdir(parents=True, exist_ok=True)
    copy = workdir / "header.spice"
    copy.write_text("\n".join(lines) + "\n")
    return {**env, "header": str(copy), "workdir": workdir}


def main():
    env = spice.environment()
    fin = spice.parameter("fin", 2.45e9)
    fcal = spice.parameter("fcal", fin)
    amp = spice.parameter("amp", 0.4)
    tcal = spice.parameter("tcal", None)

    env_cal = env if tcal is None else at_temperature(env, tcal)
    result, frequencies, table = calibrate(env_cal, fcal, amp)
    for code, frequency in zip(bank.SWEEP_CODES, frequencies):
        print(f"sweep_mhz_{code} = {frequency / 1e6:.3f}")
    figures = decks.lock(env, result.code, fin, amp)

    print(f"code = {result.code}")
    print(f"f0_code_mhz = {1e-6 / table[result.code]:.3f}")
    print(f"ratio = {figures['ratio']:.5f}")
    print(f"drift_deg = {figures['drift_deg']:.3f}")
    print(f"duty_pct = {figures['duty_pct']:.3f}")
    print(f"idd_ma = {figures['idd_ma']:.4f}")


if __name__ == "__main__":
    spice.bench_main(main, "lock", search.LogicError)
