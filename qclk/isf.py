"""Impulse sensitivity function"""

from dataclasses import dataclass

import numpy as np

TWO_PI = 2 * np.pi


class IsfError(ValueError):
    pass


@dataclass
class Isf:
    phase: np.ndarray
    gamma: np.ndarray
    shift: np.ndarray
    period: float
    coefficients: np.ndarray
    angles: np.ndarray
    rms: float

    @property
    def c0(self):
        return self.coefficients[0]

    @property
    def c1(self):
        return self.coefficients[1]

    @property
    def c0_ratio(self):
        return self.coefficients[0] / self.coefficients[1]

    def at(self, phase):
        """The Fourier series evaluated at phase (radians)."""
        phase = np.asarray(phase, dtype=float)
        total = np.full(phase.shape, self.coefficients[0] / 2)
        for n in range(1, len(self.coefficients)):
            total += self.coefficients[n] * np.cos(n * phase + self.angles[n])
        return total


def _series(values, name):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or len(values) == 0:
        raise IsfError(f"{name} must be a non-empty list of numbers")
    if not np.all(np.isfinite(values)):
        raise IsfError(f"{name} holds NaN or infinite values")
    if np.any(np.diff(values) <= 0):
        raise IsfError(f"{name} is not strictly increasing")
    return values


def phase_shifts(edges, kicks, settle_cycles=3, period=None, min_edges=3):
    """Phase of the oscillator at each kick and the phase step it caused (radians).

    edges holds one crossing a cycle, all in the same direction. The edges
    between two kicks, less the first settle_cycles after a kick, are fitted
    with one line each, and all lines share one period (or the given one).
    A phase advance, that is earlier edges, is a positive step.
    """
    edges = _series(edges, "edge times")
    kicks = _series(kicks, "kick times")
    if len(edges) < 2 * min_edges:
        raise IsfError(f"only {len(edges)} edges")

    # check one edge a cycle
    spacing = np.diff(edges)
    typical = np.median(spacing)
    if np.any(np.abs(spacing / typical - 1) > 0.25):
        worst = np.argmax(np.abs(spacing / typical - 1))
        raise IsfError(f"edge spacing {spacing[worst]:.4g} at {edges[worst]:.4g} departs from the "
                       f"typical {typical:.4g}; expected one edge a cycle in one direction")
    if kicks[0] <= edges[0] or kicks[-1] >= edges[-1]:
        raise IsfError("kicks lie outside the edge record")
    if np.any(np.diff(kicks) < (settle_cycles + min_edges) * typical):
        raise IsfError("kicks are closer than the settling and reading cycles allow")

    # sort settled edges into the windows between kicks
    bounds = np.concatenate(([-np.inf], kicks, [np.inf]))
    windows = []
    cycle = np.arange(len(edges))
    for j in range(len(kicks) + 1):
        start = bounds[j] + (settle_cycles * typical if j > 0 else 0)
        inside = (edges > start) & (edges < bounds[j + 1])
        if np.count_nonzero(inside) < min_edges:
            where = "before the first kick" if j == 0 else f"after kick {j - 1} at {kicks[j - 1]:.4g}"
            raise IsfError(f"only {np.count_nonzero(inside)} settled edges {where}")
        windows.append(inside)

    # fit one line a window with a shared period
    rows = sum(np.count_nonzero(w) for w in windows)
    columns = len(windows) + (period is None)
    design = np.zeros((rows, columns))
    target = np.zeros(rows)
    row = 0
    for j, inside in enumerate(windows):
        count = np.count_nonzero(inside)
        design[row:row + count, j] = 1
        if period is None:
            design[row:row + count, -1] = cycle[inside]
            target[row:row + count] = edges[inside]
        else:
            target[row:row + count] = edges[inside] - period * cycle[inside]
        row += count
    solution, *_ = np.linalg.lstsq(design, target, rcond=None)
    offsets = solution[:len(windows)]
    fitted_period = solution[-1] if period is None else period
    residual = target - design @ solution

    steps = np.diff(offsets)
    # A kick missing from the list leaves a step inside a window.
    if np.max(np.abs(residual)) > 0.25 * np.max(np.abs(steps)):
        raise IsfError(f"edges stray {np.max(np.abs(residual)):.3g} from their fit, against steps of "
                       f"{np.max(np.abs(steps)):.3g}; a kick may be missing from the list")

    phase = TWO_PI * np.mod((kicks - offsets[:-1]) / fitted_period, 1.0)
    shift = -TWO_PI * steps / fitted_period
    return phase, shift, fitted_period


def fourier(phase, gamma, harmonics):
    """c0..cn and angles of gamma = c0/2 + sum cn cos(n x + angle_n), by least squares."""
    phase = np.asarray(phase, dtype=float)
    gamma = np.asarray(gamma, dtype=float)
    if 2 * harmonics + 1 > len(phase):
        raise IsfError(f"{len(phase)} samples cannot set {harmonics} harmonics")
    columns = [np.ones_like(phase)]
    for n in range(1, harmonics + 1):
        columns += [np.cos(n * phase), np.sin(n * phase)]
    solution, *_ = np.linalg.lstsq(np.column_stack(columns), gamma, rcond=None)
    cosine = np.concatenate(([2 * solution[0]], solution[1::2]))
    sine = np.concatenate(([0.0], solution[2::2]))
    coefficients = np.hypot(cosine, sine)
    coefficients[0] = cosine[0]
    angles = np.arctan2(-sine, cosine)
    angles[0] = 0.0
    return coefficients, angles


def periodic_rms(phase, gamma):
    """rms over one period by the trapezoid rule, the samples taken as periodic."""
    order = np.argsort(phase)
    x = np.concatenate((phase[order], [phase[order][0] + TWO_PI]))
    y = np.concatenate((gamma[order], [gamma[order][0]]))
    return float(np.sqrt(np.sum(np.diff(x) * (y[:-1] ** 2 + y[1:] ** 2) / 2) / TWO_PI))


def extract(edges, kicks, charge, qmax, edge_phase=0.0, settle_cycles=3, period=None, harmonics=12):
    """ISF from the edges of a kicked run, with delta_phi = gamma * charge / qmax.

    edge_phase is the oscillator phase at the edges used, so that gamma is
    read against the waveform's own phase (3 pi / 2 for the rising zero
    crossings of a cosine).
    """
    if not (np.isfinite(charge) and charge != 0):
        raise IsfError("the kick charge must be finite and non-zero")
    if not (np.isfinite(qmax) and qmax > 0):
        raise IsfError("qmax must be finite and positive")

    phase, shift, fitted_period = phase_shifts(edges, kicks, settle_cycles, period)
    if len(phase) < 3:
        raise IsfError(f"{len(phase)} kicks cannot set a first harmonic")
    phase = np.mod(phase + edge_phase, TWO_PI)
    gamma = shift * qmax / charge

    order = np.argsort(phase)
    phase, gamma, shift = phase[order], gamma[order], shift[order]
    harmonics = min(harmonics, (len(phase) - 1) // 2)
    coefficients, angles = fourier(phase, gamma, harmonics)
    return Isf(phase, gamma, shift, fitted_period, coefficients, angles, periodic_rms(phase, gamma))
