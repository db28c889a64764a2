# ----------------------------------------------------------------------
# decks.py  Transient decks of the prescaler benches
# ----------------------------------------------------------------------

import numpy as np

from . import bank, measure, spice
from .bank import BITS, bits
from .measure import MeasureError

REFERENCE_HZ = 96e6
EDGE = 100e-12
LEAD_IN = 40e-9

# The calibrator applies a code and waits two reference cycles before it
# counts, so no sweep measures a code sooner. The first code also waits
# through a lead-in, because the ring's start from its balanced point
# moves vbp by about 20 mV through the loads' gate capacitance, and the
# replica loop takes about 100 ns to bring it back. The sweep reads the
# ring's own outputs, so the converter's self-bias does not bear on it.
CODE_SETTLE = 2 / REFERENCE_HZ
SWEEP_LEAD_IN = 100e-9
RING_OUTPUT = ("v(xdut.out3_p)", "v(xdut.out3_n)")

# A sweep judged on its steps alone may run coarse, which halves its CPU
# time. Against the 10 ps step it lowers f0 by about 0.3% and moves each
# step by under 0.02% of f0. The sweeps behind the lock fit absolute
# frequencies and stay on the fine step.
COARSE_STEP = "25p"
COARSE_RELTOL = 2e-3


# ----------------------------------------------------------------------
# Initial state
# ----------------------------------------------------------------------

BIAS_NODES = ("vbn", "vbp", "xbias.vref", "xbias.xreference.switched")
RING_NODES = ("out1_p", "out1_n", "out2_p", "out2_n", "out3_p", "out3_n")

# A lock deck resumes from the sweep's last state. The calibrator applies
# the found code at a reference edge and raises inj_en two reference
# cycles later.
STATE_FILE = "state.raw"
CODE_APPLY = 1e-9
ENABLE_DELAY = 2 / REFERENCE_HZ
DRIVEN = ("vdd", "inj_en", "src_a", "src_b", "src_c", "src_ref",
          *(f"code_{k}" for k in range(BITS)))
BIAS_CYCLES = 120
BIAS_WINDOW = 10 / REFERENCE_HZ


def bias_only_top(text):
    """The prescaler's top level with every block but the bias unpowered.

    ngspice draws a mismatch sample's device values in an order set by
    the whole netlist, so replica_bias simulated alone is another sample
    of its devices than the prescaler holds. This top level keeps every
    instance of the prescaler, so the draws agree, and ties the supply of
    every block but replica_bias to vss.
    """
    lines = text.splitlines()
    bias = [i for i, line in enumerate(lines) if line.split()[-1:] == ["replica_bias"]]
    if len(bias) != 1:
        raise MeasureError(f"the top level has {len(bias)} replica_bias instances, 1 expected")
    out = []
    for i, line in enumerate(lines):
        tokens = line.split()
        if tokens and tokens[0].lower().startswith("x") and i != bias[0]:
            if len(tokens) < 3 or tokens[1] != "vdd" or tokens[2] != "vss":
                raise MeasureError(f"instance {tokens[0]} does not start with vdd vss")
            line = " ".join([tokens[0], "vss", *tokens[2:]])
        out.append(line)
    return "\n".join(out) + "\n"


def settle_bias(env, files=(), name="bias", top=None):
    """Every node of replica_bias at the end of a run of it with the ring off.

    The switched reference has no DC operating point and settles with a
    time constant near 100 ns, so every transient starts from the state
    that this run reaches. The run ends on a whole number of reference
    cycles, so the reference starts each deck at the phase where it was
    left. Mean values alone leave a sawtooth offset that takes about
    400 ns to fade. The two last windows of ten reference cycles must
    agree, or the run fails.

    With top, the bias runs inside that top level (bias_only_top) under
    the same lines as every prescaler deck (top_level), so that a mismatch
    sample holds the same bias devices as the prescaler decks. Without
    top, replica_bias runs alone.
    """
    vdd = env["vdd"]
    stop = BIAS_CYCLES / REFERENCE_HZ
    start = stop - 2 * BIAS_WINDOW - 1e-9
    if top is None:
        prefix = ""
        circuit = [
            spice.include_lines(env, *files, "bench/supply.spice"),
            "xbias    vdd 0 ibias ref vbn vbp replica_bias",
            f".include {spice.ROOT / 'bench/swing_reference.spice'}",
        ]
    else:
        prefix = "xdut."
        path = env["workdir"] / "bias_top.spice"
        path.write_text(bias_only_top((spice.ROOT / top).read_text()))
        sources = "\n".join([
            code_sources(vdd, [(0.0, 0)]),
            level_source("inj_en", "inj_en", vdd, [(0.0, 0)]),
        ])
        circuit = top_level(env, path, {"fin": 1e9, "amp": 0.0}, sources)
    bias = f"{prefix}xbias"
    text = "\n".join([
        "* Bias settling",
        *circuit,
        f".ic v({bias}.vref)={{{vdd}-swing_ref}} v({bias}.xreference.switched)={{{vdd}-swing_ref}}",
        f".ic v({bias}.xreference.alive)={vdd}",
        *spice.transient(["all"], "100p", stop, "200p", "bias.txt", start=start),
    ])
    spice.run(text, env["workdir"], name)
    path = env["workdir"] / "bias.txt"
    names = path.read_text().split("\n", 1)[0].split()
    columns = {name[len(prefix):]: name for name in names
               if name.startswith(prefix) and "#" not in name
               and (name[len(prefix):] in ("vbn", "vbp") or name.startswith(f"{bias}."))}
    missing = [node for node in BIAS_NODES if node not in columns]
    if missing:
        raise MeasureError(f"{path} has no column for {', '.join(missing)}")
    wave = spice.read_table(path, ["time", *columns.values()])
    for node in BIAS_NODES:
        column = wave[columns[node]]
        late = measure.mean(wave["time"], column, stop - BIAS_WINDOW, stop)
        early = measure.mean(wave["time"], column, stop - 2 * BIAS_WINDOW, stop - BIAS_WINDOW)
        if abs(late - early) > 1e-3:
            raise MeasureError(
                f"bias node {node} still moves by {1e3 * (late - early):.1f} mV "
                f"at {stop * 1e6:.2f} us")
    return {node: float(wave[column][-1]) for node, column in columns.items()}


def whole_cycle(time):
    """Last start of a reference cycle at or before time."""
    if time < 1 / REFERENCE_HZ:
        raise MeasureError(f"no whole reference cycle before {time:.3e} s")
    return np.floor(time * REFERENCE_HZ * (1 + 1e-12)) / REFERENCE_HZ


def running_bias(env, time):
    """Bias nodes of the last whole-prescaler run at a reference cycle start.

    A lock run that starts from these values starts with the bias as the
    running ring holds it, at the reference phase where each deck starts.
    """
    time = whole_cycle(time)
    columns = [f"v(xdut.{node})" for node in env["bias"]]
    wave = spice.read_table(env["workdir"] / "wave.txt", ["time", *columns])
    distinct = np.concatenate(([True], np.diff(wave["time"]) > 0))
    if not wave["time"][0] <= time <= wave["time"][-1]:
        raise MeasureError(f"{time:.3e} s lies outside the last run")
    return {node: float(np.interp(time, wave["time"][distinct], wave[column][distinct]))
            for node, column in zip(env["bias"], columns)}


def next_whole_cycle(time):
    """First start of a reference cycle at or after time."""
    return np.ceil(time * REFERENCE_HZ * (1 - 1e-12)) / REFERENCE_HZ


def running_state(env, fin, code):
    """Every node of the prescaler at the end of the last run, which kept them.

    The run must end at the start of a reference cycle, where every deck
    starts its reference. Nodes that a source drives and the simulator's
    own device nodes are left out. The raw file is removed once read,
    because it holds every node at every time point.
    """
    path = env["workdir"] / STATE_FILE
    time, values = spice.read_last_point(path)
    cycles = time * REFERENCE_HZ
    if abs(cycles - round(cycles)) > 1e-3 or round(cycles) < 1:
        raise MeasureError(f"the run kept in {path} ends at {time:.4e} s, "
                           "not at the start of a reference cycle")
    nodes = {}
    for name, value in values.items():
        if not (name.startswith("v(") and name.endswith(")")):
            continue
        node = name[2:-1]
        if "#" not in node and node not in DRIVEN:
            nodes[node] = value
    for node in ("xdut.vbn", "xdut.vbp", *(f"xdut.{name}" for name in RING_NODES)):
        if node not in nodes:
            raise MeasureError(f"{path} has no node {node}")
    path.unlink()
    return {"time": time, "fin": fin, "code": code, "nodes": nodes}


def resumed_conditions(state):
    """Every carried node at its value where the earlier run stopped."""
    return "\n".join(f".ic v({node})={value:.6f}" for node, value in sorted(state["nodes"].items()))


def initial_conditions(vdd, bias):
    """Bias nodes at their settled values and a kick on stage 1.

    The ring starts from an offset on stage 1, because a simulator holds
    a symmetric ring at its balanced point.
    """
    lines = [f".ic v(xdut.{node})={value:.5f}" for node, value in bias.items()]
    lines.append(f".ic v(xdut.out1_p)={vdd} v(xdut.out1_n)={vdd - 0.3:.3f}")
    return "\n".join(lines)


# ----------------------------------------------------------------------
# Logic-level sources
# ----------------------------------------------------------------------

def level_source(name, node, vdd, steps):
    """PWL source for a logic input: steps is a list of (time, level)."""
    points = []
    previous = None
    for time, level in steps:
        value = vdd if level else 0.0
        if previous is None:
            points.append((0.0, value))
        elif value != previous:
            points.append((time, previous))
            points.append((time + EDGE, value))
        previous = value
    body = " ".join(f"{t:.6e} {v:.4f}" for t, v in points)
    return f"v{name} {node} 0 pwl({body})"


def code_sources(vdd, schedule):
    """Code bits for a list of (start time, code)."""
    lines = []
    for k in range(BITS):
        steps = [(start, int(bits(code)[k])) for start, code in schedule]
        lines.append(level_source(f"code_{k}", f"code_{k}", vdd, steps))
    return "\n".join(lines)


def top_level(env, top, params, sources, drive="bench/drive.spice"):
    """Includes, parameters and sources above the prescaler in every deck.

    ngspice draws a mismatch sample's values in an order that these lines
    set as well as the netlist, and the kit's parameters read by
    bench/swing_reference.spice move it, so the bias run of a sample and
    its decks share this list.
    """
    return [
        spice.include_lines(env, top),
        ".param " + " ".join(f"{k}={v:.6e}" for k, v in params.items()),
        f".include {spice.ROOT / 'bench/supply.spice'}",
        f".include {spice.ROOT / drive}",
        f".include {spice.ROOT / 'bench/swing_reference.spice'}",
        sources,
    ]


def deck(env, title, params, sources, stop, saves, extra="", drive="bench/drive.spice",
         start=None, state=None):
    vdd = env["vdd"]
    if start is None:
        if "bias" not in env:
            # A nominal corner draws nothing, so replica_bias alone is exact
            # there and five times cheaper than inside the prescaler
            top = "spice/prescaler.spice" if env.get("sample") else None
            env["bias"] = settle_bias(env, top=top)
        start = initial_conditions(vdd, env["bias"])
    lines = [
        f"* {title}",
        *top_level(env, spice.ROOT / "spice/prescaler.spice", params, sources, drive),
        start,
        extra,
        # The default abstol and vntol stalled a 64-code sweep on a code
        # edge with "timestep too small".
        ".options method=gear maxord=2 abstol=1e-10 vntol=1e-5 chgtol=1e-15",
        *spice.transient([*saves, *(f"v(xdut.{node})" for node in env.get("bias", {}))],
                         "5p", stop, "10p", "wave.txt", state=state),
    ]
    return "\n".join(lines)


# ----------------------------------------------------------------------
# Free-running code sweep
# ----------------------------------------------------------------------

def sweep(env, codes, fin, amp, window, settle=CODE_SETTLE, lead_in=SWEEP_LEAD_IN,
          coarse=False, name="sweep", keep_state=False):
    """Free-running frequency of each code in one transient, inputs in calibration order.

    Every code runs for settle before its window is measured, and the
    first code also runs through a lead-in while the buffers and the
    replica loop settle from their start. With the inputs driven, a code
    that runs near fin/6 fails the sweep, because calibration order adds
    there and can pull the ring.
    """
    codes = list(codes)
    schedule = bank.schedule(codes, lead_in, settle, window)
    sources = "\n".join([
        code_sources(env["vdd"], [(start, code) for code, start, _, _ in schedule]),
        level_source("inj_en", "inj_en", env["vdd"], [(0.0, 0)]),
    ])
    stop = schedule[-1][3]
    if keep_state:
        stop = next_whole_cycle(stop)
    extra = f".options reltol={COARSE_RELTOL:g}" if coarse else ""
    text = deck(env, "Free-running code sweep", {"fin": fin, "amp": amp},
                sources, stop, list(RING_OUTPUT), extra,
                state=STATE_FILE if keep_state else None)
    if coarse:
        fine = f"tran 5p {stop:.6e} 0 10p"
        if text.count(fine) != 1:
            raise spice.SimulationError("the sweep deck has no transient line to coarsen")
        text = text.replace(fine, f"tran 5p {stop:.6e} 0 {COARSE_STEP}")
    spice.run(text, env["workdir"], name)
    wave = spice.read_table(env["workdir"] / "wave.txt", ["time", *RING_OUTPUT])

    # wrdata prints nine digits, so two close time points can print alike
    time = wave["time"]
    swing = wave[RING_OUTPUT[0]] - wave[RING_OUTPUT[1]]
    distinct = np.concatenate(([True], np.diff(time) != 0))
    rise = measure.crossings(time[distinct], swing[distinct], 0.0, "rise")

    frequencies = np.array([measure.frequency(rise, first, last)
                            for _, _, first, last in schedule])
    if keep_state:
        env["state"] = running_state(env, fin, codes[-1])
    if amp > 0:
        near = bank.near_sixth(codes, frequencies, fin)
        if near:
            raise MeasureError(
                f"codes {near} run within {100 * bank.SIXTH_MARGIN:.0f}% of fin/6 "
                f"with the inputs driven")
    return frequencies


# ----------------------------------------------------------------------
# Lock with a fixed code
# ----------------------------------------------------------------------

def resumed_start(env, code):
    """Code schedule, inj_en time, input phase (cycles) and start after a kept sweep."""
    state = env["state"]
    codes = [(0.0, state["code"]), (CODE_APPLY, code)]
    phase = (state["fin"] * state["time"]) % 1.0
    return codes, CODE_APPLY + ENABLE_DELAY, phase, resumed_conditions(state)


def lock(env, code, fin, amp, enable=15e-9, name="lock", cycles=measure.LAST_EDGE):
    """Whole prescaler with the found code, inj_en rising at enable.

    After a sweep that kept its state (env["state"]), the deck carries on
    from it as the product does after its search: the sweep's last code
    until the found code is applied, and inj_en two reference cycles
    later. Otherwise the ring starts from the settled bias and a kick.
    """
    params = {"fin": fin, "amp": amp}
    if env.get("state"):
        codes, enable, phase, start = resumed_start(env, code)
        params["phase"] = 360.0 * phase
        drive = "bench/drive_resume.spice"
    else:
        codes = [(0.0, code)]
        drive, start = "bench/drive.spice", None
    if cycles < measure.LAST_EDGE:
        raise MeasureError(f"a lock run needs {measure.LAST_EDGE} output cycles")

    # Room for a ring that runs up to 15% slow when it fails to lock
    stop = enable + 1.15 * (cycles + 3) * 4.0 / fin
    sources = "\n".join([
        code_sources(env["vdd"], codes),
        level_source("inj_en", "inj_en", env["vdd"], [(0.0, 0), (enable, 1)]),
    ])
    text = deck(env, "Lock at a fixed code", params, sources, stop,
                ["clk_out", "i(vsupply)"], drive=drive, start=start)
    spice.run(text, env["workdir"], name)
    wave = spice.read_table(env["workdir"] / "wave.txt",
                            ["time", "clk_out", "i(vsupply)"])
    time, clock = wave["time"], wave["clk_out"]
    rise = measure.crossings(time, clock, env["vdd"] / 2, "rise")
    fall = measure.crossings(time, clock, env["vdd"] / 2, "fall")
    enable_mid = enable + EDGE / 2
    edges = measure.lock_edges(rise, enable_mid)
    every = rise[rise > enable_mid][:cycles]
    first = edges[measure.FIRST_EDGE - 1]
    last = edges[measure.LAST_EDGE - 1]
    return {
        "edges": edges,
        "every_edge": every,
        "drift_deg": measure.drift_deg(rise, enable_mid, fin),
        "ratio": measure.output_ratio(rise, enable_mid, fin),
        "duty_pct": measure.duty_pct(rise, fall, first, last),
        "idd_ma": -1e3 * measure.mean(time, wave["i(vsupply)"], first, last),
    }


# ----------------------------------------------------------------------
# Lock under a swept input
# ----------------------------------------------------------------------

def chirp(env, code, fin_start, fin_stop, amp, ramp, enable=LEAD_IN, hold=20e-9,
          name="chirp"):
    """Whole prescaler at a fixed code with fin swept linearly after lock order starts.

    The inputs run in calibration order at fin_start until enable, then in
    lock order for hold at fin_start, then sweep to fin_stop over ramp.
    After a sweep that kept its state, the deck carries on from it as the
    lock deck does, and enable is two reference cycles after the code.
    Returns the rising clock edges after enable and the sweep.
    """
    if ramp <= 0 or hold < 0 or not (fin_start > 0 and fin_stop > 0):
        raise MeasureError("chirp needs positive frequencies and ramp")
    params = {"amp": amp}
    if env.get("state"):
        codes, enable, params["phase_start"], start = resumed_start(env, code)
        drive = "bench/chirp_resume.spice"
    else:
        codes, start, drive = [(0.0, code)], None, "bench/chirp.spice"
    ramp_start = enable + hold
    rate = (fin_stop - fin_start) / ramp
    stop = ramp_start + ramp
    sources = "\n".join([
        code_sources(env["vdd"], codes),
        level_source("inj_en", "inj_en", env["vdd"], [(0.0, 0), (enable, 1)]),
    ])
    params.update({"fin_start": fin_start, "fin_rate": rate, "ramp_start": ramp_start,
                   "ramp_stop": stop})
    text = deck(env, "Lock under a swept input", params, sources, stop,
                ["clk_out", "phase"], drive=drive, start=start)
    spice.run(text, env["workdir"], name)
    wave = spice.read_table(env["workdir"] / "wave.txt", ["time", "clk_out", "phase"])
    rise = measure.crossings(wave["time"], wave["clk_out"], env["vdd"] / 2, "rise")
    rise = rise[rise > enable + EDGE / 2]
    sweep = measure.Chirp(fin_start, rate, ramp_start, stop)
    return rise, sweep

