# ----------------------------------------------------------------------
# drive_shift.py  Free-running frequency with and without input drive
# ----------------------------------------------------------------------

from . import decks, spice

CODES = (8, 24, 40)
SEGMENT = 20e-9


def main():
    env = spice.environment()
    fin = spice.parameter("fin", 2.45e9)
    amp = spice.parameter("amp", 0.4)

    driven = decks.sweep(env, CODES, fin, amp, SEGMENT, name="driven")
    quiet = decks.sweep(env, CODES, fin, 0.0, SEGMENT, name="quiet")
    shifts = 100.0 * (driven / quiet - 1.0)
    for code, a, b, shift in zip(CODES, driven, quiet, shifts):
        print(f"# code {code:2d}  driven {a / 1e6:8.3f} MHz  quiet {b / 1e6:8.3f} MHz  {shift:+.3f} %")
        print(f"shift_pct_code{code} = {shift:.4f}")
    print(f"shift_max_pct = {shifts[abs(shifts).argmax()]:.4f}")


if __name__ == "__main__":
    spice.bench_main(main, "drive")
