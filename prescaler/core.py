# ----------------------------------------------------------------------
# core.py  Bank span of the ring core alone
# ----------------------------------------------------------------------

import numpy as np

from . import bank, decks, measure, spice

SETTLE = 2 / decks.REFERENCE_HZ + 0.1e-9
WINDOW = 6.5e-9
SEGMENT = SETTLE + WINDOW
LEAD_IN = 10e-9
RING_PORTS = ("vdd 0 vbn vbp gate_1 gate_2 gate_3 code_0 code_1 code_2 code_3 code_4 code_5 "
              "inj_en out1_p out1_n out2_p out2_n out3_p out3_n")
SAVES = ("v(out3_p)", "v(out3_n)")


# ----------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------

# Blocks that the core's own configuration simulates as schematics
NEIGHBOURS = ("spice/replica_bias.spice", "spice/cml_to_cmos.spice", "spice/phase_exchange.spice")


def sweep_deck(env, bias, schedule, stop, saves=SAVES, neighbours=NEIGHBOURS):
    vdd = env["vdd"]
    lines = [
        "* Ring core code sweep",
        spice.include_lines(env, *neighbours, "bench/supply.spice"),
        "",
        "* Bias and tail-gate network, inputs quiet",
        "xbias     vdd 0 ibias ref vbn vbp replica_bias",
        "xcouple_1 0 gate_1 vbn 0 phase_exchange_coupling",
        "xcouple_2 0 gate_2 vbn 0 phase_exchange_coupling",
        "xcouple_3 0 gate_3 vbn 0 phase_exchange_coupling",
        "",
        "* Code and calibration state",
        decks.code_sources(vdd, schedule),
        decks.level_source("inj_en", "inj_en", vdd, [(0.0, 0)]),
        "",
        "* Ring and converter",
        f"xring     {RING_PORTS} ring_core",
        "xconv     vdd 0 out1_p out1_n out2_p out2_n out3_p out3_n clk_out cml_to_cmos",
        "cload     clk_out 0 20f",
        "",
        "* Settled bias and a kick on stage 1",
        *[f".ic v({node})={value:.6g}" for node, value in bias.items()],
        f".ic v(out1_p)={vdd} v(out1_n)={vdd - 0.3:.3f}",
        "",
        # An 80 ps step, reltol 2e-3, abstol 1 nA and KLU shorten the run by
        # about a third. Against a 50 ps step they lower f0 by about 0.4% and
        # move each code step by under 0.03% of f0.
        ".options abstol=1e-9 vntol=1e-5 chgtol=1e-14 reltol=2e-3 klu",
        *spice.transient(list(saves), "10p", stop, "80p", "wave.txt"),
    ]
    return "\n".join(lines)


# ----------------------------------------------------------------------
# Sweep
# ----------------------------------------------------------------------

def sweep(env, codes, running=None, neighbours=NEIGHBOURS, lead_in=LEAD_IN):
    """Free-running frequency of each code, each settled two reference cycles first.

    With running, a dictionary, it receives the bias nodes at the last
    reference cycle start of the run, the state of the running ring.
    neighbours are the schematics that the netlist of the run lacks.
    """
    bias = decks.settle_bias(env, [f for f in neighbours if "replica_bias" in f])
    schedule = [(0.0 if i == 0 else lead_in + i * SEGMENT, code) for i, code in enumerate(codes)]
    stop = lead_in + len(codes) * SEGMENT
    bias_saves = [f"v({node})" for node in bias] if running is not None else []
    spice.run(sweep_deck(env, bias, schedule, stop, SAVES + tuple(bias_saves), neighbours),
              env["workdir"], "core")
    wave = spice.read_table(env["workdir"] / "wave.txt", ["time", *SAVES, *bias_saves])

    # wrdata prints nine digits, so two close time points can print alike
    distinct = np.concatenate(([True], np.diff(wave["time"]) != 0))
    if running is not None:
        time = decks.whole_cycle(stop)
        for node, column in zip(bias, bias_saves):
            running[node] = float(np.interp(time, wave["time"][distinct], wave[column][distinct]))
    time, swing = wave["time"][distinct], (wave[SAVES[0]] - wave[SAVES[1]])[distinct]
    rise = measure.crossings(time, swing, 0.0, "rise")
    result = []
    for i, _ in enumerate(codes):
        start = lead_in + i * SEGMENT + SETTLE
        result.append(measure.frequency(rise, start, start + WINDOW, minimum=2))
    return np.array(result)


def main():
    env = spice.environment()
    frequencies = sweep(env, range(bank.CODES))
    for code, frequency in enumerate(frequencies):
        print(f"# code {code:2d}  f0 {frequency / 1e6:9.3f} MHz")
    step = bank.step_max_pct(frequencies)
    print(f"f0_code0_mhz = {frequencies[0] / 1e6:.3f}")
    print(f"f0_code63_mhz = {frequencies[-1] / 1e6:.3f}")
    print(f"step_max_pct = {step:.4f}")
    print(f"span = {bank.span(frequencies):.4f}")


if __name__ == "__main__":
    spice.bench_main(main, "core")
