# ----------------------------------------------------------------------
# bank_sweep.py  Free-running frequency of all 64 codes
# ----------------------------------------------------------------------

from . import bank, decks, spice

SEGMENT = 14e-9


def main():
    env = spice.environment()
    fin = spice.parameter("fin", 2.45e9)
    amp = spice.parameter("amp", 0.4)

    frequencies = decks.sweep(env, range(bank.CODES), fin, amp, SEGMENT)
    for code, frequency in enumerate(frequencies):
        print(f"# code {code:2d}  f0 {frequency / 1e6:9.3f} MHz")
    print(f"f0_code0_mhz = {frequencies[0] / 1e6:.3f}")
    print(f"f0_code63_mhz = {frequencies[-1] / 1e6:.3f}")
    print(f"step_max_pct = {bank.step_max_pct(frequencies):.4f}")
    print(f"span = {bank.span(frequencies):.4f}")


if __name__ == "__main__":
    spice.bench_main(main, "bank")
