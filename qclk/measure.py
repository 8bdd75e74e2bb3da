"""Waveform measurements"""

from dataclasses import dataclass

import numpy as np


def _samples(name, values, minimum=1):
    array = np.asarray(values, dtype=float)
    if array.ndim != 1:
        raise ValueError(f"{name} must be one-dimensional, got shape {array.shape}")
    if array.size < minimum:
        raise ValueError(f"{name} holds {array.size} values, at least {minimum} are needed")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} holds NaN or infinite values")
    return array


def _increasing(name, values, minimum=1):
    array = _samples(name, values, minimum)
    if np.any(np.diff(array) <= 0):
        raise ValueError(f"{name} does not increase strictly")
    return array


def _number(name, value):
    number = float(value)
    if not np.isfinite(number):
        raise ValueError(f"{name} is not finite")
    return number


def _count(name, value, minimum):
    if isinstance(value, bool) or int(value) != value or value < minimum:
        raise ValueError(f"{name} must be an integer of at least {minimum}, got {value!r}")
    return int(value)


def edges(time, volts, level, rising=True):
    """Crossing times of level, linearly interpolated between samples."""
    time = _increasing("time", time, 2)
    volts = _samples("volts", volts, 2)
    if volts.size != time.size:
        raise ValueError(f"time holds {time.size} samples but volts holds {volts.size}")
    level = _number("level", level)

    # A sample exactly on the level counts as above it, so rising and falling
    # edges always alternate.
    above = volts >= level
    if rising:
        start = np.flatnonzero(~above[:-1] & above[1:])
    else:
        start = np.flatnonzero(above[:-1] & ~above[1:])

    # interpolate each crossing
    v0, v1 = volts[start], volts[start + 1]
    t0, t1 = time[start], time[start + 1]
    return t0 + (level - v0) / (v1 - v0) * (t1 - t0)


@dataclass(frozen=True)
class Periods:
    mean: float
    minimum: float
    maximum: float
    std: float
    count: int


def period_stats(time, volts, level, skip=0):
    """Periods between rising edges after the first skip edges."""
    skip = _count("skip", skip, 0)
    rising = edges(time, volts, level)[skip:]
    if rising.size < 3:
        raise ValueError(f"{rising.size} rising edges remain after skipping {skip}, at least 3 are needed")

    periods = np.diff(rising)
    return Periods(mean=float((rising[-1] - rising[0]) / (rising.size - 1)),
                   minimum=float(periods.min()), maximum=float(periods.max()),
                   std=float(periods.std()), count=int(rising.size))


def frequency(time, volts, level, skip=0):
    """Mean frequency in Hz from rising edges after the first skip edges."""
    return 1.0 / period_stats(time, volts, level, skip).mean


def duty(time, volts, level, skip=0):
    """High fraction of the whole periods between rising edges."""
    skip = _count("skip", skip, 0)
    rising = edges(time, volts, level, rising=True)[skip:]
    falling = edges(time, volts, level, rising=False)
    if rising.size < 2:
        raise ValueError(f"{rising.size} rising edges remain after skipping {skip}, a whole period needs 2")

    # pair each period with the falling edge inside it
    after = np.searchsorted(falling, rising[:-1], side="right")
    if np.any(after >= falling.size) or np.any(falling[np.minimum(after, falling.size - 1)] >= rising[1:]):
        raise ValueError("a period holds no falling edge")
    inside = falling[after]
    return float(np.sum(inside - rising[:-1]) / (rising[-1] - rising[0]))


def lock_offsets(ref_edges, fb_edges):
    """Signed offset (fb minus ref) from each reference edge to the nearest feedback edge."""
    ref = _increasing("ref_edges", ref_edges, 1)
    fb = _increasing("fb_edges", fb_edges, 1)

    # compare the feedback edges either side
    after = np.searchsorted(fb, ref)
    late = fb[np.minimum(after, fb.size - 1)] - ref
    early = fb[np.maximum(after - 1, 0)] - ref
    return np.where(np.abs(late) < np.abs(early), late, early)


def lock_ps(ref_edges, fb_edges, cycles=10):
    """Worst |fb - ref| in ps over the last cycles reference edges (edges in s)."""
    cycles = _count("cycles", cycles, 1)
    ref = _increasing("ref_edges", ref_edges, 2)
    fb = _increasing("fb_edges", fb_edges, 1)
    if ref.size < cycles:
        raise ValueError(f"{ref.size} reference edges, the window needs {cycles}")

    window = ref[-cycles:]
    half = 0.5 * np.median(np.diff(ref))
    offsets = lock_offsets(window, fb)

    # check every reference edge has its own feedback edge
    missing = np.flatnonzero(np.abs(offsets) >= half)
    if missing.size:
        raise ValueError(f"{missing.size} reference edges have no feedback edge within half a period, "
                         f"the first at {window[missing[0]]:.6g} s")
    inside = np.count_nonzero((fb > window[0] - half) & (fb < window[-1] + half))
    if inside != cycles:
        raise ValueError(f"{inside} feedback edges fall in a window of {cycles} reference edges")

    return float(np.max(np.abs(offsets)) * 1e12)


def drift_ps_per_cycle(offsets, cycles=10):
    """Magnitude of the least-squares slope of the last cycles offsets (s), in ps a cycle."""
    cycles = _count("cycles", cycles, 2)
    values = _samples("offsets", offsets, cycles)[-cycles:]
    slope = np.polyfit(np.arange(cycles), values, 1)[0]
    return float(abs(slope) * 1e12)


def response_start(offsets, step, fraction=0.05):
    """Index of the last cycle before a step response first moves by fraction of the step."""
    offsets = _samples("offsets", offsets, 2)
    moved = np.flatnonzero(np.abs(offsets - offsets[0]) > fraction * abs(_number("step", step)))
    if not moved.size:
        raise ValueError("the response never moves from its first value")
    return int(max(moved[0] - 1, 0))


def aligned_responses(reference, candidate, step, cycles=None):
    """Two step responses, each from the last cycle before its first correction, cut to their
    common length, which must hold at least cycles if given."""
    step = abs(_number("step", step))
    if step == 0:
        raise ValueError("the step must not be zero")
    reference = _samples("reference", reference, 2)
    candidate = _samples("candidate", candidate, 2)
    reference = reference[response_start(reference, step):]
    candidate = candidate[response_start(candidate, step):]
    length = min(reference.size, candidate.size)
    if cycles is not None and length < cycles:
        raise ValueError(f"the responses share {length} cycles, {cycles} are needed")
    return reference[:length], candidate[:length]


def response_error_pct(reference, candidate, step, cycles=None):
    """Largest per-cycle difference of two step responses, as a percentage of the step.

    Each response is read from the last cycle before its first correction, so
    that a cycle of latency at the pump's enable does not count as error; the
    common length is compared, at least cycles if given.
    """
    reference, candidate = aligned_responses(reference, candidate, step, cycles)
    return float(np.max(np.abs(candidate - reference)) / abs(step) * 100)


def near_lock_error_pct(reference, candidate, step, band, cycles=None):
    """Largest per-cycle difference of two step responses over the part of reference that
    stays inside +/-band, as a percentage of band.

    The responses are aligned as in response_error_pct; the part starts at the first
    cycle from which reference stays inside the band to the common end.
    """
    band = abs(_number("band", band))
    if band == 0:
        raise ValueError("the band must not be zero")
    reference, candidate = aligned_responses(reference, candidate, step, cycles)
    if abs(reference[-1]) > band:
        raise ValueError(f"the response ends {abs(reference[-1]) * 1e12:.1f} ps off, outside +/-{band * 1e12:g} ps")
    inside = settled_index(reference, band)
    return float(np.max(np.abs(candidate[inside:] - reference[inside:])) / band * 100)

def settled_index(offsets, tolerance):
    """First index from which every |offset| stays within tolerance."""
    values = _samples("offsets", offsets, 1)
    tolerance = _number("tolerance", tolerance)
    if tolerance <= 0:
        raise ValueError(f"tolerance must be positive, got {tolerance}")

    outside = np.flatnonzero(np.abs(values) > tolerance)
    if outside.size == 0:
        return 0
    if outside[-1] == values.size - 1:
        raise ValueError(f"the last offset {values[-1]:.6g} is outside {tolerance:.6g}: never settles")
    return int(outside[-1] + 1)


def band_overlap_pct(f_low, f_high):
    """Worst overlap of adjacent bands in percent of the narrower span, negative for a gap."""
    low = _samples("f_low", f_low, 2)
    high = _samples("f_high", f_high, 2)
    if low.size != high.size:
        raise ValueError(f"f_low holds {low.size} bands but f_high holds {high.size}")
    bad = np.flatnonzero(high <= low)
    if bad.size:
        raise ValueError(f"band {bad[0]} has f_high {high[bad[0]]:.6g} not above f_low {low[bad[0]]:.6g}")

    # sort by frequency
    order = np.lexsort((high, low))
    low, high = low[order], high[order]

    span = high - low
    overlap = (high[:-1] - low[1:]) / np.minimum(span[:-1], span[1:]) * 100
    return float(overlap.min())


def preset_ceiling(vpreset, v_low, v_high, f_low, f_high, target_low, target_high, count=127, full=128):
    """Highest locked control voltage after a band search at vpreset, and its band.

    Each band is taken as straight between (v_low, f_low) and (v_high, f_high).
    The search keeps the fastest band whose frequency at vpreset is at most
    target * count / full, so a target up to the next faster band's frequency at
    vpreset times full / count can land on a band. Only targets inside
    target_low to target_high count.
    """
    vp = _number("vpreset", vpreset)
    v0 = _number("v_low", v_low)
    v1 = _number("v_high", v_high)
    if v1 <= v0:
        raise ValueError(f"v_high {v1} is not above v_low {v0}")
    if not v0 <= vp <= v1:
        raise ValueError(f"vpreset {vp} lies outside {v0} to {v1}")
    low = _samples("f_low", f_low, 2)
    high = _samples("f_high", f_high, 2)
    if low.size != high.size:
        raise ValueError(f"f_low holds {low.size} bands but f_high holds {high.size}")
    if np.any(high <= low):
        raise ValueError("a band's f_high is not above its f_low")
    lo = _number("target_low", target_low)
    hi = _number("target_high", target_high)
    if hi < lo:
        raise ValueError(f"target_high {hi} is below target_low {lo}")
    if not 0 < count < full:
        raise ValueError(f"count {count} must lie between 0 and {full}")

    gain = (high - low) / (v1 - v0)
    at_preset = low + gain * (vp - v0)

    # fastest band first
    order = np.argsort(-at_preset)
    worst = None
    for rank, band in enumerate(order):
        floor = max(at_preset[band] * full / count, lo)
        ceiling = hi if rank == 0 else min(at_preset[order[rank - 1]] * full / count, hi)
        if ceiling < floor:
            continue
        volts = vp + (ceiling - at_preset[band]) / gain[band]
        if worst is None or volts > worst[0]:
            worst = (float(volts), int(band))
    if worst is None:
        raise ValueError("no band can hold a target in the range from vpreset")
    return worst


def kvco(vctrl, freq):
    """Least-squares slope of frequency against control voltage (Hz/V)."""
    volts = _samples("vctrl", vctrl, 2)
    hertz = _samples("freq", freq, 2)
    if volts.size != hertz.size:
        raise ValueError(f"vctrl holds {volts.size} points but freq holds {hertz.size}")
    spread = volts - volts.mean()
    if not np.any(spread):
        raise ValueError("every vctrl point is equal, so no slope exists")
    return float(np.sum(spread * (hertz - hertz.mean())) / np.sum(spread**2))


def tie_pp(edges, period=None):
    """Peak-to-peak time-interval error against a fitted ideal clock, or one of the given period.

    Fitting the period absorbs a linear phase drift, so over a few cycles of a
    slow modulation it also absorbs part of the modulation. Pass the period
    when it is known.
    """
    times = _increasing("edges", edges, 3 if period is None else 2)
    index = np.arange(times.size)

    # reference to the first edge to keep the fit well conditioned
    shifted = times - times[0]
    if period is None:
        slope, intercept = np.polyfit(index, shifted, 1)
        ideal = intercept + slope * index
    else:
        period = _number("period", period)
        if period <= 0:
            raise ValueError(f"period must be positive, got {period}")
        ideal = index * period + np.mean(shifted - index * period)

    error = shifted - ideal
    return float(error.max() - error.min())
