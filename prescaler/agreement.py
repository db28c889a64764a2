# ----------------------------------------------------------------------
# agreement.py  Lock model against the transistors at 2.42 GHz
# ----------------------------------------------------------------------

from concurrent.futures import ThreadPoolExecutor

from . import decks, lock, model, search, spice
from .measure import MeasureError

FCAL = 2.45e9
FIN = 2.42e9
HOLD = (2.42e9, 2.48e9)
NOMINAL = 0.4
LOW = 0.2

# The fit runs the ring with the 2.45 GHz code this far above its own
# frequency, outside the lock range, so that it slips and its phase sweeps
# the whole Adler curve. A ring that holds the first input (ff_cold) is
# run again at the next. The fit takes the cycles from 30 on. A ring
# started from a kick held the input for about 15 cycles while its bias
# recovered; resumed from the sweep it slips from its first cycle at tt.
SLIPS = (0.05, 0.09)
FIT_FIRST = 30


def edges(env, code, fin, amp, name):
    """Output edges of one lock run, in a folder of its own."""
    run = {**env, "workdir": env["workdir"] / name}
    rise = decks.lock(run, code, fin, amp, name=name)["edges"]
    model.save_edges(env["workdir"] / f"{name}_edges.txt", rise)
    return rise


def fitted(env, code, f0, amp):
    """Lock model at one drive from a slipping run of the prescaler."""
    for slip in SLIPS:
        fin = 4 * f0 * (1 + slip)
        slipping = edges(env, code, fin, amp, f"slip_{amp * 1000:.0f}_{slip * 100:.0f}")
        try:
            fit, rms = model.fit_lock([(slipping, fin, FIT_FIRST, slipping.size)], f0)
        except model.HeldError as error:
            print(f"# held {fin / 1e9:.4f} GHz at {amp * 1000:.0f} mV: {error}", flush=True)
            continue
        print(f"# slip at {fin / 1e9:.4f} GHz, {amp * 1000:.0f} mV: f_L {fit.half / 1e6:.3f} MHz, "
              f"delta {fit.delta / 1e6:+.3f} MHz, rms {rms / 1e3:.1f} kHz", flush=True)
        return fit
    raise MeasureError(f"the ring held every input up to {100 * SLIPS[-1]:.0f}% above f0")


def main():
    env = spice.environment()

    # Calibration at 2.45 GHz
    result, _, table = lock.calibrate(env, FCAL, NOMINAL)
    f0 = 1.0 / table[result.code]
    print(f"code = {result.code}")
    print(f"f0_mhz = {f0 / 1e6:.3f}")

    # The four runs after the sweep start from the same state and share
    # nothing, so they run side by side, one ngspice thread each, which
    # shortens the bench's own time, the longest chain of a sign-off run.
    with ThreadPoolExecutor(4) as pool:
        nominal_job = pool.submit(fitted, env, result.code, f0, NOMINAL)
        low_job = pool.submit(fitted, env, result.code, f0, LOW)
        locked_jobs = {fin: pool.submit(edges, env, result.code, fin, NOMINAL,
                                        f"lock_{fin / 1e6:.0f}") for fin in (FCAL, FIN)}
        nominal, low = nominal_job.result(), low_job.result()
        locked = {fin: job.result() for fin, job in locked_jobs.items()}

    # Model
    low_edge, high_edge = nominal.edges()
    print(f"f_lock_400_mhz = {nominal.half / 1e6:.3f}")
    print(f"f_lock_200_mhz = {low.half / 1e6:.3f}")
    print(f"delta_mhz = {nominal.delta / 1e6:.3f}")
    print(f"delta_200_mhz = {low.delta / 1e6:.3f}")
    print(f"lock_low_ghz = {low_edge / 1e9:.5f}")
    print(f"lock_high_ghz = {high_edge / 1e9:.5f}")
    print(f"injection_ratio_eq410 = {model.current_ratio(f0, nominal.half):.5f}")

    # Transistors, locked at 2.45 and 2.42 GHz with the 2.45 GHz code
    phase = {}
    for fin in (FCAL, FIN):
        phase[fin] = model.locked_phase_deg(locked[fin], fin)
        print(f"phase_{fin / 1e6:.0f}_deg = {phase[fin]:.3f}")
    print(f"model_phase_{FCAL / 1e6:.0f}_deg = {model.wrap_deg(nominal.phase_deg(FCAL)):.3f}")

    transistors = model.wrap_deg(phase[FIN] - phase[FCAL])
    predicted = nominal.shift_deg(FIN, FCAL)
    print(f"shift_transistors_deg = {transistors:.3f}")
    print(f"shift_model_deg = {predicted:.3f}")

    # Margins to the lock edge, for information
    for fin in HOLD:
        print(f"margin_hold_{fin / 1e6:.0f}_pct = {nominal.margin_pct(fin):.2f}")
    print(f"margin_sensitivity_pct = {low.margin_pct(FCAL):.2f}")

    print(f"phase_error_deg = {abs(predicted - transistors):.3f}")


if __name__ == "__main__":
    spice.bench_main(main, "agreement", search.LogicError)
