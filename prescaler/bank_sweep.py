# ----------------------------------------------------------------------
# bank_sweep.py  Free-running frequency of all 64 codes
# ----------------------------------------------------------------------

from . import bank, decks, spice

# At least four rising edges of the slowest code at the slowest corner
WINDOW = 10e-9

# The inputs stay quiet, because calibration order adds at fin/6, which
# lies near code 63 at the slow corners.
FIN = 2.45e9
AMP = 0.0


def main():
    env = spice.environment()

    frequencies = decks.sweep(env, range(bank.CODES), FIN, AMP, WINDOW,
                              coarse=True)
    for code, frequency in enumerate(frequencies):
        print(f"# code {code:2d}  f0 {frequency / 1e6:9.3f} MHz")
    print(f"f0_code0_mhz = {frequencies[0] / 1e6:.3f}")
    print(f"f0_code31_mhz = {frequencies[31] / 1e6:.3f}")
    print(f"f0_code63_mhz = {frequencies[-1] / 1e6:.3f}")
    print(f"step_max_pct = {bank.step_max_pct(frequencies):.4f}")
    print(f"span = {bank.span(frequencies):.4f}")


if __name__ == "__main__":
    spice.bench_main(main, "bank")
