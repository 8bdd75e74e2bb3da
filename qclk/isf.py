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

    edges holds one crossing a cycle, all in the same direction. The settled
    edges before and after each kick are fitted with two parallel lines, so
    a slow drift of the free-running period cancels. A phase advance, that
    is earlier edges, is a positive step.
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
    for j in range(len(kicks) + 1):
        start = bounds[j] + (settle_cycles * typical if j > 0 else 0)
        inside = np.flatnonzero((edges > start) & (edges < bounds[j + 1]))
        if len(inside) < min_edges:
            where = "before the first kick" if j == 0 else f"after kick {j - 1} at {kicks[j - 1]:.4g}"
            raise IsfError(f"only {len(inside)} settled edges {where}")
        windows.append(inside)

    # fit two parallel lines about each kick, the edge index counting cycles
    phase, shift, periods, residuals = [], [], [], []
    for k, kick in enumerate(kicks):
        before, after = windows[k], windows[k + 1]
        index = np.concatenate((before, after))
        design = np.zeros((len(index), 3))
        design[:len(before), 0] = 1
        design[len(before):, 1] = 1
        design[:, 2] = index
        if period is None:
            solution, *_ = np.linalg.lstsq(design, edges[index], rcond=None)
        else:
            solution, *_ = np.linalg.lstsq(design[:, :2], edges[index] - period * index, rcond=None)
            solution = np.append(solution, period)
        residuals.append(edges[index] - design @ solution)
        local = solution[2]
        phase.append(TWO_PI * np.mod((kick - solution[0]) / local, 1.0))
        shift.append(-TWO_PI * (solution[1] - solution[0]) / local)
        periods.append(local)
    phase, shift = np.array(phase), np.array(shift)

    # A kick missing from the list leaves a step inside a window.
    worst = max(np.max(np.abs(r)) for r in residuals)
    largest = np.max(np.abs(shift)) * typical / TWO_PI
    if worst > 0.25 * largest:
        raise IsfError(f"edges stray {worst:.3g} from their fit, against steps of {largest:.3g}; "
                       "a kick may be missing from the list")
    return phase, shift, float(np.mean(periods))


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

    gamma and its series c0/2 + sum cn cos(n x + angle_n) are as defined in A. Hajimiri
    and T. H. Lee, "A General Theory of Phase Noise in Electrical Oscillators", IEEE JSSC, 1998.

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
