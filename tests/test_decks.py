# ----------------------------------------------------------------------
# test_decks.py  Logic sources, header copies and residual
# ----------------------------------------------------------------------

from pathlib import Path

import numpy as np
import pytest

from prescaler import calibration, decks, lock, spice
from prescaler.measure import MeasureError


def points(line):
    body = line[line.index("pwl(") + 4:line.rindex(")")].split()
    values = [float(x) for x in body]
    return list(zip(values[0::2], values[1::2]))


# ----------------------------------------------------------------------
# Logic sources
# ----------------------------------------------------------------------

def test_level_source_edges():
    line = decks.level_source("inj_en", "inj_en", 1.8, [(0.0, 0), (15e-9, 1)])
    assert line.startswith("vinj_en inj_en 0 pwl(")
    expected = [0.0, 0.0, 15e-9, 0.0, 15e-9 + decks.EDGE, 1.8]
    assert np.ravel(points(line)) == pytest.approx(expected)


def test_level_source_holds_a_repeated_level():
    line = decks.level_source("b", "b", 1.8, [(0.0, 1), (5e-9, 1), (9e-9, 0)])
    expected = [0.0, 1.8, 9e-9, 1.8, 9e-9 + decks.EDGE, 0.0]
    assert np.ravel(points(line)) == pytest.approx(expected)


def test_code_sources_carry_each_bit():
    text = decks.code_sources(1.8, [(0.0, 5), (10e-9, 2)])
    lines = text.splitlines()
    assert len(lines) == 6
    first = {int(l.split()[0][len("vcode_"):]): points(l)[0][1] for l in lines}
    assert first == {0: 1.8, 1: 0.0, 2: 1.8, 3: 0.0, 4: 0.0, 5: 0.0}
    last = {int(l.split()[0][len("vcode_"):]): points(l)[-1][1] for l in lines}
    assert last == {0: 0.0, 1: 1.8, 2: 0.0, 3: 0.0, 4: 0.0, 5: 0.0}


def test_code_out_of_range_fails():
    with pytest.raises(MeasureError):
        decks.code_sources(1.8, [(0.0, 64)])


# ----------------------------------------------------------------------
# Calibration temperature and residual
# ----------------------------------------------------------------------

def header(tmp_path, text):
    path = tmp_path / "header.spice"
    path.write_text(text)
    return {"header": str(path), "workdir": tmp_path}


def test_header_at_another_temperature(tmp_path):
    env = header(tmp_path, "* corner\n.include models.spice\n.temp 105\n.param vdd=1.62\n")
    cold = lock.at_temperature(env, -40)
    text = Path(cold["header"]).read_text()
    assert ".temp -40\n" in text and ".temp 105" not in text
    assert ".param vdd=1.62" in text
    assert Path(env["header"]).read_text().count(".temp 105") == 1


@pytest.mark.parametrize("text", ["* no temperature\n", ".temp 27\n.temp 105\n"])
def test_header_without_one_temperature_fails(tmp_path, text):
    with pytest.raises(spice.SimulationError):
        lock.at_temperature(header(tmp_path, text), -40)


def test_residual_sign_and_size():
    table = np.full(64, 1 / 612.5e6)
    table[10] = 1 / 618.625e6
    table[11] = 1 / 606.375e6
    assert calibration.residual_pct(table, 10, 2.45e9) == pytest.approx(1.0)
    assert calibration.residual_pct(table, 11, 2.45e9) == pytest.approx(-1.0)
    assert calibration.residual_pct(table, 0, 2.45e9) == pytest.approx(0.0, abs=1e-12)


def test_band_grid():
    assert len(calibration.BAND) == 41
    assert calibration.BAND[0] == pytest.approx(2.35e9)
    assert calibration.BAND[-1] == pytest.approx(2.55e9)


# ----------------------------------------------------------------------
# Bias state taken from a run
# ----------------------------------------------------------------------

CYCLE = 1 / decks.REFERENCE_HZ


def test_whole_cycle():
    assert decks.whole_cycle(2.5 * CYCLE) == pytest.approx(2 * CYCLE)
    assert decks.whole_cycle(3 * CYCLE) == pytest.approx(3 * CYCLE)
    with pytest.raises(MeasureError):
        decks.whole_cycle(0.5 * CYCLE)


def write_wave(folder, nodes, stop=5 * CYCLE):
    """Each node ramps at its own rate, so a swapped column shows."""
    time = np.linspace(0.0, stop, 501)
    columns = [time] + [k * 1e6 * time for k in range(1, len(nodes) + 1)]
    header = " ".join(["time", *(f"v(xdut.{node})" for node in nodes)])
    np.savetxt(folder / "wave.txt", np.column_stack(columns), header=header, comments="")


def test_running_bias_reads_each_node_at_a_cycle_start(tmp_path):
    nodes = ["vbn", "xbias.vref"]
    write_wave(tmp_path, nodes)
    env = {"workdir": tmp_path, "bias": dict.fromkeys(nodes, 0.0)}
    bias = decks.running_bias(env, 3.7 * CYCLE)
    assert bias["vbn"] == pytest.approx(1e6 * 3 * CYCLE)
    assert bias["xbias.vref"] == pytest.approx(2e6 * 3 * CYCLE)


def test_running_bias_bad_input_fails(tmp_path):
    write_wave(tmp_path, ["vbn"])
    with pytest.raises(MeasureError):
        decks.running_bias({"workdir": tmp_path, "bias": {"vbp": 0.0}}, 3 * CYCLE)
    with pytest.raises(MeasureError):
        decks.running_bias({"workdir": tmp_path, "bias": {"vbn": 0.0}}, 9 * CYCLE)
    with pytest.raises(MeasureError):
        decks.running_bias({"workdir": tmp_path / "none", "bias": {"vbn": 0.0}}, 3 * CYCLE)


# ----------------------------------------------------------------------
# State carried from a sweep to a lock deck
# ----------------------------------------------------------------------

def write_raw(path, names, rows, flags="real", points=None):
    """ngspice binary raw file; each row holds time then one value a name."""
    variables = ["time", *names]
    head = [
        "Title: * test",
        "Plotname: Transient Analysis",
        f"Flags: {flags}",
        f"No. Variables: {len(variables)}",
        f"No. Points: {len(rows) if points is None else points}",
        "Variables:",
        *(f"\t{k}\t{name}\tvoltage" for k, name in enumerate(variables)),
        "Binary:",
        "",
    ]
    body = np.asarray(rows, dtype="<f8").tobytes()
    path.write_bytes("\n".join(head).encode() + body)


STATE_NAMES = ["v(xdut.vbn)", "v(xdut.vbp)", *(f"v(xdut.{node})" for node in decks.RING_NODES),
               "v(code_3)", "v(vdd)", "v(m.xdut.x1.msky130#body)", "i(vsupply)", "v(in_a)"]


def state_rows(stop, names=STATE_NAMES):
    """Two points; the last holds 0.1 * (column number), the first its negative."""
    last = [stop, *(0.1 * k for k in range(1, len(names) + 1))]
    return [[0.0, *(-value for value in last[1:])], last]


def test_read_last_point_takes_the_last_row(tmp_path):
    write_raw(tmp_path / "s.raw", STATE_NAMES, state_rows(3 * CYCLE))
    time, values = spice.read_last_point(tmp_path / "s.raw")
    assert time == pytest.approx(3 * CYCLE)
    assert values["v(xdut.vbn)"] == pytest.approx(0.1)
    assert values["v(xdut.vbp)"] == pytest.approx(0.2)
    assert values["v(in_a)"] == pytest.approx(0.1 * len(STATE_NAMES))


@pytest.mark.parametrize("change", ["points", "flags", "truncated", "nan", "text", "missing"])
def test_read_last_point_bad_input_fails(tmp_path, change):
    path = tmp_path / "s.raw"
    rows = state_rows(3 * CYCLE)
    if change == "nan":
        rows[-1][2] = float("nan")
    write_raw(path, STATE_NAMES, rows, flags="complex" if change == "flags" else "real",
              points=3 if change == "points" else None)
    if change == "truncated":
        path.write_bytes(path.read_bytes()[:-8])
    if change == "text":
        path.write_text(path.read_bytes()[:200].decode(errors="replace"))
    if change == "missing":
        path.unlink()
    with pytest.raises(MeasureError):
        spice.read_last_point(path)


def test_running_state_keeps_only_carried_nodes(tmp_path):
    write_raw(tmp_path / decks.STATE_FILE, STATE_NAMES, state_rows(3 * CYCLE))
    state = decks.running_state({"workdir": tmp_path}, 2.45e9, 31)
    assert state["time"] == pytest.approx(3 * CYCLE) and state["code"] == 31
    assert state["nodes"]["xdut.vbp"] == pytest.approx(0.2)
    assert state["nodes"]["in_a"] == pytest.approx(0.1 * len(STATE_NAMES))
    assert not {"code_3", "vdd", "m.xdut.x1.msky130#body"} & set(state["nodes"])
    assert not any(node.startswith("i(") for node in state["nodes"])
    assert not (tmp_path / decks.STATE_FILE).exists()
    lines = decks.resumed_conditions(state).splitlines()
    assert ".ic v(xdut.vbp)=0.200000" in lines and len(lines) == len(state["nodes"])


def test_running_state_off_a_cycle_start_or_missing_node_fails(tmp_path):
    write_raw(tmp_path / decks.STATE_FILE, STATE_NAMES, state_rows(3.5 * CYCLE))
    with pytest.raises(MeasureError):
        decks.running_state({"workdir": tmp_path}, 2.45e9, 31)
    write_raw(tmp_path / decks.STATE_FILE, STATE_NAMES[1:], state_rows(3 * CYCLE, STATE_NAMES[1:]))
    with pytest.raises(MeasureError):
        decks.running_state({"workdir": tmp_path}, 2.45e9, 31)


def test_next_whole_cycle():
    assert decks.next_whole_cycle(2.5 * CYCLE) == pytest.approx(3 * CYCLE)
    assert decks.next_whole_cycle(3 * CYCLE) == pytest.approx(3 * CYCLE)


# ----------------------------------------------------------------------
# Bias settled inside the prescaler's own top level
# ----------------------------------------------------------------------

TOP = """.subckt prescaler vdd vss in ibias ref out
xbuffer    vdd vss vbn in buf input_buffer
xring      vdd vss vbn vbp buf
+          out ring_core
xbias      vdd vss ibias ref vbn vbp replica_bias
.ends prescaler
"""


def test_bias_only_top_unpowers_every_other_block():
    lines = decks.bias_only_top(TOP).splitlines()
    assert lines[1].split()[:3] == ["xbuffer", "vss", "vss"]
    assert lines[2].split()[:3] == ["xring", "vss", "vss"]
    assert lines[3] == "+          out ring_core"
    assert lines[4].split()[:3] == ["xbias", "vdd", "vss"]
    assert lines[0] == TOP.splitlines()[0]


def test_bias_only_top_keeps_instance_order_and_count():
    names = [line.split()[0] for line in decks.bias_only_top(TOP).splitlines()]
    assert names == [line.split()[0] for line in TOP.splitlines()]


@pytest.mark.parametrize("text, message", [
    (TOP.replace("replica_bias", "other_bias"), "0 replica_bias"),
    (TOP.replace("xring      vdd vss", "xring      vss vdd"), "does not start with vdd vss"),
    (TOP + "xbias2 vdd vss ibias ref vbn vbp replica_bias\n", "2 replica_bias"),
])
def test_bias_only_top_bad_input_fails(text, message):
    with pytest.raises(MeasureError, match=message):
        decks.bias_only_top(text)
