"""Phase noise, jitter and loop dynamics"""

import numpy as np
from scipy import optimize, special

from .measure import _increasing, _number, _samples


def _positive(name, value):
    number = _number(name, value)
    if number <= 0:
        raise ValueError(f"{name} must be positive, got {number}")
    return number


def integrated_jitter(freq_hz, l_dbc, f_carrier, f_low, f_high):
    """RMS jitter in s from L(f) in dBc/Hz, integrated over f_low..f_high."""
    freq = _increasing("freq_hz", freq_hz, 2)
    level = _samples("l_dbc", l_dbc, 2)
    if level.size != freq.size:
        raise ValueError(f"freq_hz holds {freq.size} points but l_dbc holds {level.size}")
    if freq[0] <= 0:
        raise ValueError("freq_hz must be positive")
    f_carrier = _positive("f_carrier", f_carrier)
    f_low = _number("f_low", f_low)
    f_high = _number("f_high", f_high)
    if not freq[0] <= f_low < f_high <= freq[-1]:
        raise ValueError(f"band {f_low:.6g}..{f_high:.6g} Hz is not inside the table "
                         f"{freq[0]:.6g}..{freq[-1]:.6g} Hz")

    # cut the table to the band
    grid = np.concatenate(([f_low], freq[(freq > f_low) & (freq < f_high)], [f_high]))
    level_db = np.interp(np.log(grid), np.log(freq), level)
    density = 2 * 10 ** (level_db / 10)

    # integrate each segment as the power law between its ends
    span = np.log(grid[1:] / grid[:-1])
    slope = np.log(density[1:] / density[:-1]) / span
    exponent = (slope + 1) * span
    growth = np.ones_like(exponent)
    curved = np.abs(exponent) > 1e-12
    growth[curved] = np.expm1(exponent[curved]) / exponent[curved]
    phase_rad2 = np.sum(density[:-1] * grid[:-1] * span * growth)

    return float(np.sqrt(phase_rad2) / (2 * np.pi * f_carrier))


def _beta(kpush_hz_per_v, ripple_v, f_ripple):
    beta = abs(_number("kpush_hz_per_v", kpush_hz_per_v) * _number("ripple_v", ripple_v)) \
        / _positive("f_ripple", f_ripple)
    if beta == 0:
        raise ValueError("zero ripple or pushing gives no sideband")
    return beta


def ripple_sideband_dbc(kpush_hz_per_v, ripple_v, f_ripple):
    """First FM sideband of a sinusoidal supply ripple (peak ripple_v) against the carrier, in dBc."""
    beta = _beta(kpush_hz_per_v, ripple_v, f_ripple)
    carrier, sideband = special.jv(0, beta), special.jv(1, beta)
    if abs(carrier) < 1e-9 or abs(sideband) < 1e-9:
        raise ValueError(f"modulation index {beta:.6g} sits on a Bessel zero")
    return float(20 * np.log10(abs(sideband / carrier)))


def pp_jitter_from_ripple(kpush_hz_per_v, ripple_v, f_ripple, f_carrier):
    """Peak-to-peak time error in s of a carrier modulated by a sinusoidal ripple (peak ripple_v)."""
    beta = _beta(kpush_hz_per_v, ripple_v, f_ripple)
    # phase error beta*cos(2 pi f_ripple t) spans 2*beta rad, and 2 pi rad is 1/f_carrier s
    return float(2 * beta / (2 * np.pi * _positive("f_carrier", f_carrier)))


def _loop(icp, r1, c1, c2, kvco, n, delay):
    values = {name: _positive(name, value) for name, value in
              (("icp", icp), ("r1", r1), ("c1", c1), ("c2", c2), ("kvco", kvco), ("n", n))}
    values["delay"] = _number("delay", delay)
    if values["delay"] < 0:
        raise ValueError(f"delay must not be negative, got {values['delay']}")
    return values


def zero_hz(r1, c1):
    """Stabilizing zero of R1 in series with C1."""
    return 1 / (2 * np.pi * _positive("r1", r1) * _positive("c1", c1))


def pole_hz(r1, c1, c2):
    """Ripple pole of R1 with C1 in series with C2."""
    c1 = _positive("c1", c1)
    c2 = _positive("c2", c2)
    return 1 / (2 * np.pi * _positive("r1", r1) * c1 * c2 / (c1 + c2))


def filter_impedance(f, r1, c1, c2):
    """Impedance of R1 in series with C1, with C2 across both."""
    r1, c1, c2 = (_positive(name, value) for name, value in (("r1", r1), ("c1", c1), ("c2", c2)))
    s = 2j * np.pi * np.asarray(f, dtype=float)
    series = c1 * c2 / (c1 + c2)
    return (1 + s * r1 * c1) / (s * (c1 + c2) * (1 + s * r1 * series))


def open_loop(f, icp, r1, c1, c2, kvco, n, delay=0.0):
    """Open-loop gain of the charge-pump PLL (Icp in A, Kvco in Hz/V, delay in s)."""
    loop = _loop(icp, r1, c1, c2, kvco, n, delay)
    f = np.asarray(f, dtype=float)
    if np.any(~np.isfinite(f)) or np.any(f <= 0):
        raise ValueError("every frequency must be positive and finite")

    # charge pump Icp/(2 pi) A/rad and VCO 2 pi Kvco/s rad/V, so the 2 pi cancels
    s = 2j * np.pi * f
    impedance = filter_impedance(f, loop["r1"], loop["c1"], loop["c2"])
    return loop["icp"] * loop["kvco"] * impedance / (loop["n"] * s) * np.exp(-s * loop["delay"])


def closed_loop(f, icp, r1, c1, c2, kvco, n, delay=0.0):
    """Closed-loop magnitude |G/(1+G)|, which is 1 well inside the bandwidth."""
    gain = open_loop(f, icp, r1, c1, c2, kvco, n, delay)
    return np.abs(gain / (1 + gain))


def unity_gain_hz(icp, r1, c1, c2, kvco, n):
    """Frequency where the open-loop gain falls through 1."""
    _loop(icp, r1, c1, c2, kvco, n, 0.0)

    def log_gain(log_f):
        return np.log(np.abs(open_loop(np.exp(log_f), icp, r1, c1, c2, kvco, n)))

    # bracket the crossing, since |G| falls at least as 1/f
    low, high = np.log(1.0), np.log(1e15)
    if not log_gain(low) > 0 > log_gain(high):
        raise ValueError("open-loop gain does not cross 1 between 1 Hz and 1 PHz")
    return float(np.exp(optimize.brentq(log_gain, low, high, xtol=1e-12, rtol=1e-12)))


def phase_margin_deg(icp, r1, c1, c2, kvco, n, delay=0.0):
    """Phase margin at unity gain, with an optional loop delay in s (half a reference period)."""
    loop = _loop(icp, r1, c1, c2, kvco, n, delay)
    crossing = unity_gain_hz(icp, r1, c1, c2, kvco, n)

    # add the phase terms directly to avoid wrapping
    lead = np.arctan(crossing / zero_hz(r1, c1))
    lag = np.arctan(crossing / pole_hz(r1, c1, c2))
    delay_rad = 2 * np.pi * crossing * loop["delay"]
    return float(np.degrees(lead - lag - delay_rad))
