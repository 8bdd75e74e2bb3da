"""Duty, quadrature and jitter of the four clock phases"""

import numpy as np

from qclk import measure


def _window(name, edges, start, stop, minimum):
    picked = np.asarray(edges, dtype=float)
    picked = picked[(picked >= start) & (picked <= stop)]
    if picked.size < minimum:
        raise ValueError(f"{name}: {picked.size} edges between {start:.4g} and {stop:.4g} s, "
                         f"at least {minimum} are needed")
    return picked


def duty(time, volts, level, start, stop):
    """Mean high time over period of the whole cycles (rise to rise) in [start, stop]."""
    rising = _window("duty", measure.edges(time, volts, level, rising=True), start, stop, 2)
    falling = measure.edges(time, volts, level, rising=False)
    highs = []
    for rise, next_rise in zip(rising[:-1], rising[1:]):
        fall = falling[(falling > rise) & (falling < next_rise)]
        if fall.size != 1:
            raise ValueError(f"duty: {fall.size} falling edges in the cycle from {rise:.4g} s")
        highs.append(fall[0] - rise)
    return float(np.sum(highs) / (rising[-1] - rising[0]))


def frequency(time, volts, level, start, stop):
    """Rising edges a second over [start, stop]."""
    rising = _window("frequency", measure.edges(time, volts, level, rising=True), start, stop, 3)
    return float((rising.size - 1) / (rising[-1] - rising[0]))


def spacing_deg(lead, lag, start, stop, period=None):
    """Mean delay from each rising edge of lead to the next of lag, in degrees of period
    (by default the leading clock's own period over the window)."""
    lead = _window("spacing", lead, start, stop, 3 if period is None else 1)
    lag = np.asarray(lag, dtype=float)
    if period is None:
        period = (lead[-1] - lead[0]) / (lead.size - 1)
    elif not period > 0:
        raise ValueError("spacing: the period must be positive")
    delays = []
    for edge in (lead[:-1] if lead.size > 2 else lead):
        after = lag[lag > edge]
        if after.size == 0:
            raise ValueError(f"spacing: no lagging edge after {edge:.4g} s")
        delays.append(after[0] - edge)
    return float(np.mean(delays) / period * 360)


def pair_spacing(lead, lag, start, count):
    """Spacing in degrees from the first count rising edges of lead at or after start, each to the
    next rising edge of lag, over the period of those lead edges. Returns the spacing and the edges
    used (lead, lag)."""
    if isinstance(count, bool) or int(count) != count or count < 2:
        raise ValueError(f"pair spacing: count must be a whole number of at least 2, got {count!r}")
    count = int(count)
    lead = np.asarray(lead, dtype=float)
    lag = np.asarray(lag, dtype=float)
    picked = lead[lead >= start][:count]
    if picked.size < count:
        raise ValueError(f"pair spacing: {picked.size} leading edges from {start:.4g} s, {count} are needed")
    following = []
    for edge in picked:
        after = lag[lag > edge]
        if after.size == 0:
            raise ValueError(f"pair spacing: no lagging edge after {edge:.4g} s")
        following.append(after[0])
    following = np.array(following)
    period = (picked[-1] - picked[0]) / (count - 1)
    return float(np.mean(following - picked) / period * 360), picked, following


def window_frequency(edges, start, stop):
    """Rising edges a second between the first and last edge in [start, stop]."""
    picked = _window("window frequency", edges, start, stop, 2)
    return float((picked.size - 1) / (picked[-1] - picked[0]))


def tie_pp(edges, start, stop):
    """Peak-to-peak time interval error of the edges in [start, stop] about their best
    straight line, and the mean period."""
    picked = _window("tie", edges, start, stop, 4)
    count = np.arange(picked.size)
    slope, offset = np.polyfit(count, picked, 1)
    error = picked - (slope * count + offset)
    return float(np.ptp(error)), float(slope)


def worst(values):
    """The key and value of the largest magnitude in a mapping of figures."""
    if not values:
        raise ValueError("worst: no values")
    for key, value in values.items():
        if not np.isfinite(value):
            raise ValueError(f"worst: {key} is not finite")
    key = max(values, key=lambda k: abs(values[k]))
    return key, values[key]


def tie_tone(edges, start, stop, tone_hz):
    """Amplitude (s) of the time interval error at tone_hz, fitted with the edges' straight line."""
    picked = _window("tone", edges, start, stop, 8)
    if not tone_hz > 0:
        raise ValueError("tone: the frequency must be positive")
    if (picked[-1] - picked[0]) * tone_hz < 1:
        raise ValueError("tone: the edges span less than one period of the tone")
    count = np.arange(picked.size)
    angle = 2 * np.pi * tone_hz * picked
    basis = np.column_stack([np.ones_like(count, dtype=float), count, np.sin(angle), np.cos(angle)])
    scale = np.array([1.0, picked.size, 1.0, 1.0])
    fit = np.linalg.lstsq(basis / scale, picked - picked[0], rcond=None)[0]
    return float(np.hypot(fit[2], fit[3]))


def push_hz_per_v(amplitude_s, frequency_hz, tone_hz, ripple_v):
    """Supply pushing from the time interval error tone of a sine ripple of ripple_v peak."""
    if not ripple_v > 0:
        raise ValueError("push: the ripple must be positive")
    return 2 * np.pi * tone_hz * frequency_hz * amplitude_s / ripple_v
