"""Linear loop: the filter's values and the phase-step response"""

import re

import numpy as np
from scipy import signal

from .measure import _number

SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
NUMBER = re.compile(r"^([0-9.]+(?:e[-+]?\d+)?)(meg|[fpnumkg])?$", re.I)


def spice_value(text, scales):
    """A SPICE value such as 8k, {6p*cscale} or 3e-13, with its scale parameters substituted."""
    body = text.strip().strip("{}").replace(" ", "")
    factors = body.split("*")
    value = 1.0
    for factor in factors:
        if factor in scales:
            value *= _number(factor, scales[factor])
            continue
        match = NUMBER.match(factor)
        if not match:
            raise ValueError(f"cannot read the value {text!r}")
        value *= float(match.group(1)) * SUFFIX.get((match.group(2) or "").lower(), 1.0)
    return value


def filter_values(netlist, rscale, cscale):
    """R1, C1 and C2 of the lpf subcircuit in a netlist, at the corner's scales."""
    block = re.search(r"^\.subckt\s+lpf\b.*?^\.ends", netlist, re.M | re.S | re.I)
    if not block:
        raise ValueError("the netlist holds no lpf subcircuit")
    scales = {"rscale": rscale, "cscale": cscale}
    values = {}
    for line in block.group(0).splitlines():
        fields = line.split()
        if fields and fields[0].upper() in ("R1", "C1", "C2"):
            if len(fields) < 4:
                raise ValueError(f"cannot read the line {line!r}")
            values[fields[0].lower()] = spice_value(fields[3], scales)
    missing = sorted({"r1", "c1", "c2"} - set(values))
    if missing:
        raise ValueError(f"the lpf subcircuit has no {', '.join(missing)}")
    return values


def phase_step(icp, r1, c1, c2, kvco, n, fref, step, stop, points=20001):
    """Feedback-minus-reference offset (s) after the reference moves by step (s) at time zero.

    Icp in A, Kvco in Hz/V. The PFD's half-period sampling delay enters as a
    first-order Pade term.
    """
    icp, r1, c1, c2, kvco, n, fref, stop = (
        _number(name, value) for name, value in
        (("icp", icp), ("r1", r1), ("c1", c1), ("c2", c2), ("kvco", kvco), ("n", n), ("fref", fref), ("stop", stop)))
    if min(icp, r1, c1, c2, kvco, n, fref, stop) <= 0:
        raise ValueError("every loop value must be positive")

    # G(s) = Icp Kvco (1 + s R1 C1) / (N s^2 (C1 + C2) (1 + s R1 Cs))
    series = c1 * c2 / (c1 + c2)
    delay = 0.5 / fref
    numerator = np.polymul([icp * kvco * r1 * c1, icp * kvco], [-delay / 2, 1])
    denominator = np.polymul(np.polymul([n * (c1 + c2), 0, 0], [r1 * series, 1]), [delay / 2, 1])

    # the error is 1 / (1 + G) of the step
    error = signal.lti(denominator, np.polyadd(denominator, numerator))
    time = np.linspace(0, stop, int(points))
    time, response = signal.step(error, T=time)
    return time, _number("step", step) * response


def settle_time(time, offset, tolerance):
    """The time after which |offset| stays within tolerance; fails if it never does."""
    time = np.asarray(time, dtype=float)
    offset = np.asarray(offset, dtype=float)
    if time.size < 2 or time.size != offset.size:
        raise ValueError("time and offset must be equal arrays of two or more samples")
    outside = np.flatnonzero(np.abs(offset) > tolerance)
    if outside.size and outside[-1] == time.size - 1:
        raise ValueError(f"the offset is still outside {tolerance:.3g} at the end")
    return float(time[outside[-1] + 1]) if outside.size else float(time[0])


def band_search(read, limit, bands=8):
    """The fastest band (lowest code) whose frequency is at most limit, by bisection as the
    controller's band search takes it: band 3 first, band 7 read only to check that it qualifies.

    read(band) gives a band's frequency; returns the band and {band: frequency} of those read.
    """
    limit = _number("limit", limit)
    if bands < 2 or bands & (bands - 1):
        raise ValueError(f"the band count {bands} is not a power of two")
    low, high, tried, found = 0, bands - 1, False, {}

    def reading(band):
        value = _number(f"band {band}'s frequency", read(band))
        if value <= 0:
            raise ValueError(f"band {band} reads {value:.4g} Hz")
        found[band] = value
        return value

    while low < high:
        band = (low + high) // 2
        if reading(band) <= limit:
            high, tried = band, True
        else:
            low = band + 1
    if not tried and reading(high) > limit:
        raise ValueError(f"no band runs at or under {limit:.6g} Hz: band {high} reads {found[high]:.6g} Hz")
    return high, found
