# ----------------------------------------------------------------------
# test_model.py  Calibration and lock model on synthetic data
# ----------------------------------------------------------------------

import math

import numpy as np
import pytest

from prescaler import bank, model
from prescaler.measure import MeasureError

F0 = 612.0e6
HALF = 18.0e6
DELTA = -9.0e6
OFFSET = 0.31


# ----------------------------------------------------------------------
# Synthetic ring under injection
# ----------------------------------------------------------------------

def adler_edges(fin, e0, count, f0=F0, half=HALF, delta=DELTA, offset=OFFSET, step=2e-12):
    """Output edges of a ring that obeys Adler's equation, by RK4 in time.

    The ring phase psi (in cycles) obeys dpsi/dt = f0 + delta + f_L sin 2 pi
    (fin t - 4 psi - c), starts at -e0 / 4, and an edge is counted each
    time psi passes a whole number.
    """
    def rate(t, psi):
        return f0 + delta + half * math.sin(2 * math.pi * (fin * t - 4 * psi - offset))

    t, psi = 0.0, -e0 / 4
    edges = []
    while len(edges) < count:
        k1 = rate(t, psi)
        k2 = rate(t + step / 2, psi + step / 2 * k1)
        k3 = rate(t + step / 2, psi + step / 2 * k2)
        k4 = rate(t + step, psi + step * k3)
        new = psi + step / 6 * (k1 + 2 * k2 + 2 * k3 + k4)
        if math.floor(new) > math.floor(psi):
            whole = math.floor(new)
            edges.append(t + step * (whole - psi) / (new - psi))
        t, psi = t + step, new
    return np.array(edges)


@pytest.fixture(scope="module")
def pull_in():
    fin = 4 * (F0 + DELTA + 0.4 * HALF)
    # Start half a cycle from the stable phase, so the ring pulls in from afar
    start = OFFSET + math.asin(0.4) / (2 * math.pi) + 0.45
    return fin, adler_edges(fin, start, 97)


# ----------------------------------------------------------------------
# Adler fit
# ----------------------------------------------------------------------

@pytest.mark.parametrize("side", [1.6, -1.6])
def test_fit_recovers_half_range_and_centre(side):
    fin = 4 * (F0 + DELTA + side * HALF)
    edges = adler_edges(fin, 0.0, 97)
    fit, rms = model.fit_lock([(edges, fin, 3, 97)], F0)
    assert fit.half == pytest.approx(HALF, rel=0.01)
    assert fit.delta == pytest.approx(DELTA, abs=0.01 * HALF)
    assert model.wrap_deg(360 * (fit.offset - OFFSET)) == pytest.approx(0, abs=2)
    assert rms < 0.01 * HALF
    assert not fit.locked(fin)


def test_fit_recovers_lock_edges():
    fin = 4 * (F0 + DELTA + 1.6 * HALF)
    fit, _ = model.fit_lock([(adler_edges(fin, 0.0, 97), fin, 3, 97)], F0)
    low, high = fit.edges()
    assert low == pytest.approx(4 * (F0 + DELTA - HALF), rel=5e-4)
    assert high == pytest.approx(4 * (F0 + DELTA + HALF), rel=5e-4)


def test_fit_sees_a_doubled_half_range():
    fin = 4 * (F0 + DELTA + 3.2 * HALF)
    edges = adler_edges(fin, 0.0, 97, half=2 * HALF)
    fit, _ = model.fit_lock([(edges, fin, 3, 97)], F0)
    assert fit.half == pytest.approx(2 * HALF, rel=0.01)


def test_static_phase_matches_the_transient(pull_in):
    fin, edges = pull_in
    truth = model.Lock(F0, HALF, DELTA, OFFSET)
    assert model.wrap_deg(model.locked_phase_deg(edges, fin) - truth.phase_deg(fin)) \
        == pytest.approx(0, abs=0.5)


def test_phase_shift_sign_and_size():
    truth = model.Lock(F0, HALF, DELTA, OFFSET)
    above = 4 * (F0 + DELTA + 0.5 * HALF)
    centre = 4 * (F0 + DELTA)
    assert truth.shift_deg(above, centre) == pytest.approx(30.0)
    assert truth.shift_deg(centre, above) == pytest.approx(-30.0)

    # The same shift read from two synthetic transients
    start = OFFSET + 0.02
    measured = model.wrap_deg(model.locked_phase_deg(adler_edges(above, start, 97), above)
                              - model.locked_phase_deg(adler_edges(centre, start, 97), centre))
    assert measured == pytest.approx(30.0, abs=0.5)


def test_margin_inside_and_outside():
    truth = model.Lock(F0, HALF, DELTA)
    assert truth.margin_pct(4 * (F0 + DELTA)) == pytest.approx(100.0)
    assert truth.margin_pct(4 * (F0 + DELTA + 0.75 * HALF)) == pytest.approx(25.0)
    assert truth.margin_pct(4 * (F0 + DELTA - 1.5 * HALF)) == pytest.approx(-50.0)
    with pytest.raises(MeasureError):
        truth.phase_deg(4 * (F0 + DELTA - 1.5 * HALF))


def test_smallest_margin_either_order():
    truth = model.Lock(F0, HALF, DELTA)
    near = 4 * (F0 + DELTA + 0.9 * HALF)
    far = 4 * (F0 + DELTA - 0.2 * HALF)
    assert model.smallest_margin(truth, [near, far]) == (near, pytest.approx(10.0))
    assert model.smallest_margin(truth, [far, near]) == (near, pytest.approx(10.0))


def test_thesis_scaling():
    single = model.thesis_half_range(F0, 0.01, phases=1)
    triple = model.thesis_half_range(F0, 0.01, phases=3)
    assert triple == pytest.approx(3 * single)
    assert triple == pytest.approx(F0 * 4 / math.sqrt(3) * 0.01)
    assert model.current_ratio(F0, triple) == pytest.approx(0.01)


# ----------------------------------------------------------------------
# Garbled lock data
# ----------------------------------------------------------------------

def test_fit_fails_on_a_settled_lock():
    fin = 4 * (F0 + DELTA + 0.4 * HALF)
    start = OFFSET + math.asin(0.4) / (2 * math.pi)
    edges = adler_edges(fin, start, 60)
    with pytest.raises(MeasureError, match="spread"):
        model.fit_lock([(edges, fin, 1, 60)], F0)


@pytest.mark.parametrize("damage", ["nan", "backwards", "short"])
def test_fit_fails_on_garbled_edges(pull_in, damage):
    fin, edges = pull_in
    edges = edges.copy()
    if damage == "nan":
        edges[10] = np.nan
    elif damage == "backwards":
        edges[20], edges[21] = edges[21], edges[20]
    else:
        edges = edges[:8]
    with pytest.raises(MeasureError):
        model.fit_lock([(edges, fin, 1, edges.size)], F0)
    with pytest.raises(MeasureError):
        model.locked_phase_deg(edges, fin)


def test_phase_needs_the_window(pull_in):
    fin, edges = pull_in
    with pytest.raises(MeasureError):
        model.locked_phase_deg(edges[:90], fin)


@pytest.mark.parametrize("f0, half", [(0.0, HALF), (F0, 0.0), (F0, -HALF), (F0, math.nan)])
def test_lock_model_rejects_bad_parameters(f0, half):
    with pytest.raises(MeasureError):
        model.Lock(f0, half, DELTA)


# ----------------------------------------------------------------------
# Bank model
# ----------------------------------------------------------------------

T0 = 1 / 760e6
WEIGHTS = np.array([1, 2, 4, 8, 16, 32]) * 0.0112 * T0


def test_bank_fit_and_error():
    frequencies = np.array([1 / (T0 + WEIGHTS @ bank.bits(c)) for c in bank.SWEEP_CODES])
    fit = model.fit_bank(bank.SWEEP_CODES, frequencies)
    assert fit.f0(21) == pytest.approx(1 / (T0 + WEIGHTS @ bank.bits(21)), rel=1e-9)
    assert model.fit_error_pct(fit, bank.SWEEP_CODES, frequencies) < 1e-6

    # One code 2% fast shows in the error, not as a factor of two
    frequencies[3] *= 1.02
    fit = model.fit_bank(bank.SWEEP_CODES, frequencies)
    error = model.fit_error_pct(fit, bank.SWEEP_CODES, frequencies)
    assert 0.2 < error < 2.0


def test_bank_fit_fails_on_a_sweep_that_rises():
    frequencies = np.array([1 / (T0 + WEIGHTS @ bank.bits(c)) for c in bank.SWEEP_CODES])
    frequencies[[5, 6]] = frequencies[[6, 5]]
    with pytest.raises(MeasureError, match="monotonic"):
        model.fit_bank(bank.SWEEP_CODES, frequencies)


# ----------------------------------------------------------------------
# Edge files
# ----------------------------------------------------------------------

def test_edge_file_round_trip(tmp_path, pull_in):
    fin, edges = pull_in
    model.save_edges(tmp_path / "edges.txt", edges)
    assert np.array_equal(model.load_edges(tmp_path / "edges.txt"),
                          np.array([float(f"{t:.9e}") for t in edges]))


@pytest.mark.parametrize("text", [
    "",
    "time clk_out\n1e-9 0.5\n2e-9 0.6\n",
    "edge_time_s\n1e-9 0.5\n2e-9\n",
    "edge_time_s\n1e-9\nnan\n3e-9\n",
    "edge_time_s\n1e-9\n3e-9\n2e-9\n",
    "edge_time_s\n1e-9\n",
    "edge_time_s\n1e-9\n2e-9x\n",
])
def test_garbled_edge_files_fail(tmp_path, text):
    path = tmp_path / "edges.txt"
    path.write_text(text)
    with pytest.raises(MeasureError):
        model.load_edges(path)


def test_missing_edge_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="missing"):
        model.load_edges(tmp_path / "none.txt")
