# ----------------------------------------------------------------------
# model.py  Calibration and lock model of the prescaler
# ----------------------------------------------------------------------

import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .bank import BITS, CODES, bits
from .measure import MeasureError

RATIO = 4


class HeldError(MeasureError):
    """The ring held the input, so its phase did not sweep the Adler curve."""


# ----------------------------------------------------------------------
# Free-running frequency against code
#
#   1 / f0(code) = t0 + sum_k b_k bit_k(code)
# ----------------------------------------------------------------------

@dataclass(frozen=True)
class Bank:
    t0: float
    steps: tuple

    def period(self, code):
        return self.t0 + float(np.dot(self.steps, bits(code)))

    def f0(self, code):
        return 1.0 / self.period(code)

    def periods(self):
        """Period of every code, the table that the calibrator runs against."""
        table = np.array([self.period(code) for code in range(CODES)])
        if np.any(table <= 0):
            raise MeasureError("fitted period is not positive")
        return table


def fit_bank(codes, frequencies):
    """Least-squares t0 and b_k from free-running frequencies of a code sweep."""
    codes = list(codes)
    frequencies = np.asarray(frequencies, dtype=float)
    if len(codes) != frequencies.size:
        raise MeasureError("codes and frequencies differ in length")
    if np.any(~np.isfinite(frequencies)) or np.any(frequencies <= 0):
        raise MeasureError("a swept frequency is missing or not positive")
    order = np.argsort(codes, kind="stable")
    if np.any(np.diff(frequencies[order]) >= 0):
        raise MeasureError("the swept frequency is not monotonic in the code")
    design = np.array([np.concatenate(([1.0], bits(code))) for code in codes])
    if np.linalg.matrix_rank(design) < BITS + 1:
        raise MeasureError("swept codes do not set every bit apart")
    solution, *_ = np.linalg.lstsq(design, 1.0 / frequencies, rcond=None)
    bank = Bank(float(solution[0]), tuple(float(b) for b in solution[1:]))
    bank.periods()
    return bank


def fit_error_pct(bank, codes, frequencies):
    """Largest error of the fit on the swept codes, in percent of f0."""
    frequencies = np.asarray(frequencies, dtype=float)
    model = np.array([bank.f0(code) for code in codes])
    return float(np.max(np.abs(model / frequencies - 1.0)) * 100.0)


# ----------------------------------------------------------------------
# Lock, Adler's equation for the divide-by-4 ring
#
#   e        = fin t - 4 k at the k-th output edge, in input cycles
#   f_ring   = f0 + delta + f_L sin 2 pi (e - c)
#   de/dt    = 4 (fin / 4 - f0 - delta - f_L sin 2 pi (e - c))
#   locked     |fin / 4 - f0 - delta| <= f_L
#   static     sin 2 pi (e - c) = (fin / 4 - f0 - delta) / f_L
#
# f_L is the lock half-range at the output, delta the offset of the
# lock-range centre from the calibrated f0, and c the phase of the input
# at which the injection leaves the ring at its own frequency.
# ----------------------------------------------------------------------

@dataclass(frozen=True)
class Lock:
    f0: float
    half: float
    delta: float
    offset: float = 0.0

    def __post_init__(self):
        if not (self.f0 > 0 and self.half > 0 and math.isfinite(self.delta)
                and math.isfinite(self.offset)):
            raise MeasureError(f"lock model needs f0 and f_L above zero, got {self}")

    def detuning(self, fin):
        return fin / RATIO - self.f0 - self.delta

    def locked(self, fin):
        return abs(self.detuning(fin)) <= self.half

    def margin_pct(self, fin):
        """Distance to the nearer lock edge in percent of f_L, negative outside."""
        return 100.0 * (self.half - abs(self.detuning(fin))) / self.half

    def edges(self):
        """Lowest and highest input frequency that the ring holds."""
        centre = self.f0 + self.delta
        return RATIO * (centre - self.half), RATIO * (centre + self.half)

    def phase_deg(self, fin):
        """Static phase of the input at the output edges, in input degrees."""
        ratio = self.detuning(fin) / self.half
        if abs(ratio) > 1:
            raise MeasureError(f"no locked phase at {fin / 1e9:.4f} GHz, "
                               f"{self.margin_pct(fin):.1f}% of f_L outside the lock range")
        return 360.0 * self.offset + math.degrees(math.asin(ratio))

    def shift_deg(self, fin, reference):
        """Locked phase at fin less that at the reference input."""
        return self.phase_deg(fin) - self.phase_deg(reference)

    def ring(self, e):
        return self.f0 + self.delta + self.half * math.sin(2 * math.pi * (e - self.offset))


def smallest_margin(lock, inputs):
    """The input nearest a lock edge and its margin in percent of f_L."""
    inputs = list(inputs)
    if not inputs:
        raise MeasureError("no inputs to judge")
    margins = [lock.margin_pct(fin) for fin in inputs]
    worst = int(np.argmin(margins))
    return inputs[worst], margins[worst]


def thesis_half_range(f0, current_ratio, phases=3, stages=3):
    """Single-side lock range for M-phase injection into an N-stage ring.

    Performance-Optimized Terahertz Signal Sources in Silicon, section 4.3,
    eq. 4.10: f_L / f_a = M / N * (1 + tan^2(pi / N)) / tan(pi / N) * |I_in / I_osc|.
    """
    angle = math.pi / stages
    return f0 * phases / stages * (1 + math.tan(angle) ** 2) / math.tan(angle) * current_ratio


def current_ratio(f0, half, phases=3, stages=3):
    """|I_in / I_osc| that eq. 4.10 needs for a half-range f_L."""
    return half / thesis_half_range(f0, 1.0, phases, stages)


# ----------------------------------------------------------------------
# Fits from output edges
# ----------------------------------------------------------------------

EDGE_HEADER = "edge_time_s"


def save_edges(path, edges):
    """Output edge times, one a line under a header."""
    edges = np.asarray(edges, dtype=float)
    Path(path).write_text(EDGE_HEADER + "\n" + "".join(f"{t:.9e}\n" for t in edges))


def load_edges(path):
    """Output edge times written by save_edges, rejecting anything garbled."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"missing edge file {path}")
    lines = path.read_text().splitlines()
    if not lines or lines[0].strip() != EDGE_HEADER:
        raise MeasureError(f"{path} does not start with '{EDGE_HEADER}'")
    edges = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != 1:
            raise MeasureError(f"{path} line {number}: one edge time expected, got {line!r}")
        try:
            edges.append(float(fields[0]))
        except ValueError:
            raise MeasureError(f"{path} line {number}: {fields[0]!r} is not a time")
    edges = np.array(edges)
    if edges.size < 2 or not np.all(np.isfinite(edges)) or np.any(np.diff(edges) <= 0):
        raise MeasureError(f"{path} holds fewer than two edges, a non-finite time or "
                           f"times that do not rise")
    return edges


def excess_phase(edges, fin):
    """e_k = fin t_k - 4 k for the output edges k = 1, 2, ... after inj_en."""
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or edges.size < 2:
        raise MeasureError("at least two output edges are needed")
    if not np.all(np.isfinite(edges)):
        raise MeasureError("an output edge time is not finite")
    if np.any(np.diff(edges) <= 0):
        raise MeasureError("output edge times are not strictly increasing")
    if not (math.isfinite(fin) and fin > 0):
        raise MeasureError(f"input frequency {fin!r} is not positive")
    return fin * edges - RATIO * np.arange(1, edges.size + 1)


def locked_phase_deg(edges, fin, first=65, last=97):
    """Circular mean of 360 e_k over edges first to last, in (-180, 180]."""
    edges = np.asarray(edges, dtype=float)
    if edges.size < last:
        raise MeasureError(f"{edges.size} output edges, {last} needed")
    e = excess_phase(edges[:last], fin)[first - 1:last]
    angle = 2 * np.pi * e
    return wrap_deg(math.degrees(math.atan2(np.mean(np.sin(angle)), np.mean(np.cos(angle)))))


def wrap_deg(angle):
    """An angle in degrees brought into (-180, 180]."""
    wrapped = math.fmod(angle, 360.0)
    if wrapped <= -180.0:
        wrapped += 360.0
    elif wrapped > 180.0:
        wrapped -= 360.0
    return wrapped


FIT_POINTS = 12
FIT_SPREAD = 0.15


def cycle_points(edges, fin, first=1, last=None):
    """Midpoint e and mean ring frequency of every output cycle.

    Over one cycle the ring advances exactly one period, so its mean
    frequency is 1 / (t_k+1 - t_k) and e moves from e_k to e_k+1.
    """
    edges = np.asarray(edges, dtype=float)
    last = edges.size if last is None else last
    if not 1 <= first < last <= edges.size:
        raise MeasureError(f"edges {first} to {last} do not lie in 1 to {edges.size}")
    e = excess_phase(edges, fin)[first - 1:last]
    times = edges[first - 1:last]
    return 0.5 * (e[1:] + e[:-1]), 1.0 / np.diff(times)


def cycle_periods(parameters, start, fin, drift, substeps=8):
    """Period of each output cycle from its starting e.

    f_ring = A + D d + B sin 2 pi e + C cos 2 pi e, where d is each cycle's
    drift coordinate. Over one ring cycle dt/dpsi = 1 / f_ring(e) and
    de/dpsi = fin / f_ring(e) - 4, integrated by RK4 in the ring phase psi.
    """
    centre, slope_drift, b, c = parameters
    level = centre + slope_drift * drift

    def slope(e):
        rate = 1.0 / (level + b * np.sin(2 * np.pi * e) + c * np.cos(2 * np.pi * e))
        return rate, fin * rate - RATIO

    e = np.array(start, dtype=float)
    period = np.zeros_like(e)
    h = 1.0 / substeps
    for _ in range(substeps):
        t1, e1 = slope(e)
        t2, e2 = slope(e + 0.5 * h * e1)
        t3, e3 = slope(e + 0.5 * h * e2)
        t4, e4 = slope(e + h * e3)
        period += h / 6 * (t1 + 2 * t2 + 2 * t3 + t4)
        e = e + h / 6 * (e1 + 2 * e2 + 2 * e3 + e4)
    return period


FIT_ITERATIONS = 30
REFERENCE_EDGE = 81


def fit_lock(runs, f0, reference_edge=REFERENCE_EDGE):
    """f_L, delta and c from output cycles of one or more runs at one drive.

    Each run is (edges, fin, first, last): the output edges after inj_en,
    the input frequency, and the edges whose cycles the fit takes. Every
    cycle is integrated from its measured starting e (cycle_periods), and
    A = f0 + delta, B = f_L cos 2 pi c and C = -f_L sin 2 pi c are fitted to
    the measured periods by Gauss-Newton from a start that takes each
    cycle's mean frequency at its midpoint. The ring's own frequency may
    drift along a run while its bias settles, so A carries a slope in the
    edge index, and delta is taken at reference_edge, the middle of the
    drift window of the lock figures. The phases must spread over the
    circle, as they do while a ring slips, or f_L and delta cannot be told
    apart, and the fit fails.
    """
    starts, fins, drifts, phases, periods = [], [], [], [], []
    for edges, fin, first, last in runs:
        phase, frequency = cycle_points(edges, fin, first, last)
        e = excess_phase(np.asarray(edges, dtype=float), fin)[first - 1:last - 1]
        starts.append(e)
        fins.append(np.full(e.size, float(fin)))
        drifts.append((np.arange(first, last) - reference_edge) / 64.0)
        phases.append(phase)
        periods.append(1.0 / frequency)
    if not phases:
        raise MeasureError("no runs to fit")
    start = np.concatenate(starts)
    fin = np.concatenate(fins)
    drift = np.concatenate(drifts)
    phase = np.concatenate(phases)
    period = np.concatenate(periods)
    if phase.size < FIT_POINTS:
        raise MeasureError(f"{phase.size} output cycles, at least {FIT_POINTS} needed")

    angle = 2 * np.pi * phase
    spread = 1.0 - math.hypot(np.mean(np.cos(angle)), np.mean(np.sin(angle)))
    if spread < FIT_SPREAD:
        raise HeldError(f"the cycles' phases spread by {spread:.3f}, at least "
                        f"{FIT_SPREAD} needed to tell f_L from delta")

    # starting point
    design = np.column_stack((np.ones_like(angle), drift, np.sin(angle), np.cos(angle)))
    parameters, *_ = np.linalg.lstsq(design, 1.0 / period, rcond=None)

    # Gauss-Newton on the integrated periods
    scale = parameters[0]
    for _ in range(FIT_ITERATIONS):
        residual = cycle_periods(parameters, start, fin, drift) - period
        jacobian = np.empty((period.size, parameters.size))
        for j in range(parameters.size):
            nudged = parameters.copy()
            nudged[j] += 1e-6 * scale
            jacobian[:, j] = (cycle_periods(nudged, start, fin, drift) - period - residual) \
                / (1e-6 * scale)
        step, *_ = np.linalg.lstsq(jacobian, -residual, rcond=None)
        parameters = parameters + step
        if np.max(np.abs(step)) < 1e-9 * scale:
            break
    else:
        raise MeasureError(f"the lock fit did not settle in {FIT_ITERATIONS} iterations")

    centre, slope_drift, b, c = parameters
    residual = cycle_periods(parameters, start, fin, drift) - period
    lock = Lock(f0=f0, half=math.hypot(b, c), delta=centre - f0,
                offset=math.atan2(-c, b) / (2 * np.pi))
    return lock, float(np.sqrt(np.mean((residual / period) ** 2)) * centre)
