"""Waveform measurement tests"""

import numpy as np
import pytest

from qclk import measure


def pulse_train(rising, falling, transition=2e-12, low=0.0, high=0.7):
    """Piecewise-linear waveform whose vertices are its samples, so crossings interpolate exactly."""
    corners = sorted([(t, True) for t in rising] + [(t, False) for t in falling])
    time = [corners[0][0] - 10 * transition]
    volts = [low if corners[0][1] else high]
    for moment, goes_high in corners:
        start, end = (low, high) if goes_high else (high, low)
        time += [moment - transition / 2, moment + transition / 2]
        volts += [start, end]
    time.append(corners[-1][0] + 10 * transition)
    volts.append(volts[-1])
    return np.array(time), np.array(volts)


def sine(freq, phase, cycles, points_per_cycle=100, amplitude=0.35, offset=0.35):
    time = np.arange(int(cycles * points_per_cycle) + 1) / (freq * points_per_cycle)
    return time, offset + amplitude * np.sin(2 * np.pi * freq * time + phase)


# edges

def test_edges_of_a_sine_land_on_its_zero_phase():
    freq, phase = 4.5e9, 0.7
    time, volts = sine(freq, phase, cycles=20)
    period = 1 / freq

    rising = measure.edges(time, volts, 0.35)
    falling = measure.edges(time, volts, 0.35, rising=False)

    first_rise = (2 * np.pi - phase) / (2 * np.pi * freq)
    first_fall = (np.pi - phase) / (2 * np.pi * freq)
    assert rising.size == 20 and falling.size == 20
    np.testing.assert_allclose(rising, first_rise + period * np.arange(20), rtol=0, atol=1e-4 * period)
    np.testing.assert_allclose(falling, first_fall + period * np.arange(20), rtol=0, atol=1e-4 * period)


def test_edges_interpolate_a_ramp_exactly_on_an_uneven_grid():
    time = np.array([0.0, 0.1, 0.25, 0.3, 0.7, 1.0])
    volts = 2.0 * time
    np.testing.assert_allclose(measure.edges(time, volts, 0.7), [0.35], rtol=1e-12)
    assert measure.edges(time, volts, 0.7, rising=False).size == 0
    np.testing.assert_allclose(measure.edges(time, -volts, -0.7, rising=False), [0.35], rtol=1e-12)


def test_edges_of_a_pulse_train_keep_rising_and_falling_apart():
    rising = [100e-12, 300e-12, 500e-12]
    falling = [160e-12, 360e-12, 560e-12]
    time, volts = pulse_train(rising, falling)
    np.testing.assert_allclose(measure.edges(time, volts, 0.35), rising, rtol=0, atol=1e-18)
    np.testing.assert_allclose(measure.edges(time, volts, 0.35, rising=False), falling, rtol=0, atol=1e-18)


def test_edges_count_a_sample_on_the_level_once():
    time = np.arange(5.0)
    volts = np.array([0.0, 0.5, 1.0, 0.5, 0.0])
    np.testing.assert_allclose(measure.edges(time, volts, 0.5), [1.0])
    np.testing.assert_allclose(measure.edges(time, volts, 0.5, rising=False), [3.0])


def test_edges_see_no_edge_at_the_first_sample():
    time = np.arange(4.0)
    assert measure.edges(time, [1.0, 1.0, 0.0, 0.0], 0.5).size == 0
    np.testing.assert_allclose(measure.edges(time, [1.0, 1.0, 0.0, 0.0], 0.5, rising=False), [1.5])


@pytest.mark.parametrize("time, volts, level", [
    ([0.0, 1.0, 2.0], [0.0, 1.0], 0.5),
    ([0.0, 1.0, 1.0], [0.0, 1.0, 0.0], 0.5),
    ([0.0, 2.0, 1.0], [0.0, 1.0, 0.0], 0.5),
    ([0.0, 1.0, 2.0], [0.0, np.nan, 0.0], 0.5),
    ([0.0, np.nan, 2.0], [0.0, 1.0, 0.0], 0.5),
    ([0.0], [0.0], 0.5),
    ([], [], 0.5),
    ([0.0, 1.0, 2.0], [0.0, 1.0, 0.0], np.nan),
    ([[0.0, 1.0], [2.0, 3.0]], [[0.0, 1.0], [0.0, 1.0]], 0.5),
], ids=["unequal", "repeated-time", "falling-time", "nan-volts", "nan-time", "one-sample",
        "empty", "nan-level", "two-dimensional"])
def test_edges_refuse_bad_input(time, volts, level):
    with pytest.raises(ValueError):
        measure.edges(time, volts, level)


# frequency and periods

def test_frequency_of_a_sine():
    time, volts = sine(4.5e9, 0.3, cycles=30)
    assert measure.frequency(time, volts, 0.35) == pytest.approx(4.5e9, rel=1e-6)


def test_frequency_skips_the_start_up_edges():
    slow = 500e-12 * np.arange(4)
    fast = slow[-1] + 250e-12 * np.arange(1, 9)
    rising = np.concatenate((slow, fast))
    time, volts = pulse_train(rising, rising + 100e-12)

    assert measure.frequency(time, volts, 0.35, skip=3) == pytest.approx(4e9, rel=1e-9)
    assert measure.frequency(time, volts, 0.35) < 3.5e9


def test_period_stats_report_the_short_and_long_period():
    periods = np.tile([200e-12, 250e-12], 5)
    rising = np.concatenate(([0.0], np.cumsum(periods)))
    time, volts = pulse_train(rising, rising + 80e-12)
    stats = measure.period_stats(time, volts, 0.35)
    assert stats.count == 11
    assert stats.mean * 1e12 == pytest.approx(225, rel=1e-9)
    assert stats.minimum * 1e12 == pytest.approx(200, rel=1e-9)
    assert stats.maximum * 1e12 == pytest.approx(250, rel=1e-9)
    assert stats.std * 1e12 == pytest.approx(25, rel=1e-9)


@pytest.mark.parametrize("cycles, skip", [(2, 0), (5, 3), (5, 10)])
def test_frequency_needs_three_edges(cycles, skip):
    rising = 250e-12 * np.arange(cycles)
    time, volts = pulse_train(rising, rising + 100e-12)
    with pytest.raises(ValueError):
        measure.frequency(time, volts, 0.35, skip=skip)


@pytest.mark.parametrize("skip", [-1, 1.5, "2"])
def test_frequency_refuses_a_bad_skip(skip):
    time, volts = sine(4.5e9, 0.3, cycles=10)
    with pytest.raises((ValueError, TypeError)):
        measure.frequency(time, volts, 0.35, skip=skip)


# duty cycle

def test_duty_of_a_30_percent_pulse_and_its_complement():
    rising = 200e-12 * np.arange(8)
    time, volts = pulse_train(rising, rising + 60e-12)
    assert measure.duty(time, volts, 0.35) == pytest.approx(0.3, abs=1e-9)
    assert measure.duty(time, 0.7 - volts, 0.35) == pytest.approx(0.7, abs=1e-9)


def test_duty_uses_whole_periods_only():
    rising = 200e-12 * np.arange(1, 6)
    falling = np.concatenate(([10e-12], rising + 50e-12))
    time, volts = pulse_train(rising, falling)
    assert volts[0] > 0.35
    assert measure.duty(time, volts, 0.35) == pytest.approx(0.25, abs=1e-9)


def test_duty_of_a_sine_is_half():
    time, volts = sine(4.5e9, 1.1, cycles=12)
    assert measure.duty(time, volts, 0.35) == pytest.approx(0.5, abs=1e-4)


def test_duty_needs_a_whole_period():
    time, volts = pulse_train([100e-12], [200e-12])
    with pytest.raises(ValueError):
        measure.duty(time, volts, 0.35)


# lock

REF_PERIOD = 3.2e-9


def ref_train(count=30):
    return 1e-9 + REF_PERIOD * np.arange(count)


def test_lock_offsets_are_fb_minus_ref():
    ref = ref_train(4)
    shifts = np.array([3e-12, -5e-12, 0.4e-9, -1.2e-9])
    np.testing.assert_allclose(measure.lock_offsets(ref, ref + shifts), shifts, rtol=0, atol=1e-21)


def test_lock_offsets_pick_the_nearest_feedback_edge():
    ref = ref_train(3)
    fb = np.sort(np.concatenate((ref - 20e-12, ref + 1.0e-9)))
    np.testing.assert_allclose(measure.lock_offsets(ref, fb), [-20e-12] * 3, rtol=0, atol=1e-21)


@pytest.mark.parametrize("late, early", [(4e-12, -7e-12), (-7e-12, 4e-12)])
def test_lock_ps_takes_the_worst_of_the_window_in_either_order(late, early):
    ref = ref_train(30)
    shifts = np.full(ref.size, 1e-12)
    shifts[:20] = 300e-12
    shifts[-10] = late
    shifts[-3] = early
    assert measure.lock_ps(ref, ref + shifts) == pytest.approx(7.0, abs=1e-6)


def test_lock_ps_widens_its_window():
    ref = ref_train(30)
    shifts = np.full(ref.size, 1e-12)
    shifts[-12] = 50e-12
    assert measure.lock_ps(ref, ref + shifts, cycles=10) == pytest.approx(1.0, abs=1e-6)
    assert measure.lock_ps(ref, ref + shifts, cycles=12) == pytest.approx(50.0, abs=1e-6)


def test_lock_ps_needs_enough_reference_edges():
    ref = ref_train(8)
    with pytest.raises(ValueError):
        measure.lock_ps(ref, ref + 1e-12, cycles=10)


def test_lock_ps_refuses_a_missing_feedback_edge():
    ref = ref_train(30)
    fb = np.delete(ref + 2e-12, 25)
    with pytest.raises(ValueError, match="no feedback edge"):
        measure.lock_ps(ref, fb)


def test_lock_ps_refuses_feedback_that_ends_early():
    ref = ref_train(30)
    with pytest.raises(ValueError, match="no feedback edge"):
        measure.lock_ps(ref, ref[:-1] + 2e-12)


def test_lock_ps_refuses_feedback_at_twice_the_rate():
    ref = ref_train(30)
    fb = np.sort(np.concatenate((ref, ref + REF_PERIOD / 2))) + 2e-12
    with pytest.raises(ValueError, match="feedback edges fall"):
        measure.lock_ps(ref, fb)


# drift

@pytest.mark.parametrize("sign", [1, -1])
def test_drift_is_the_slope_of_the_last_cycles(sign):
    offsets = np.concatenate([np.full(20, 300e-12), 5e-12 + sign * 2.5e-12 * np.arange(10)])
    assert measure.drift_ps_per_cycle(offsets, 10) == pytest.approx(2.5, rel=1e-9)


def test_drift_ignores_a_constant_offset():
    assert measure.drift_ps_per_cycle(np.full(12, -15e-12), 10) == pytest.approx(0.0, abs=1e-9)


def test_drift_widens_its_window():
    offsets = np.concatenate([[0.0, 40e-12], np.zeros(10)])
    assert measure.drift_ps_per_cycle(offsets, 10) == pytest.approx(0.0, abs=1e-9)
    assert measure.drift_ps_per_cycle(offsets, 12) > 0.5


@pytest.mark.parametrize("offsets, cycles", [
    (np.zeros(5), 10),
    (np.array([0.0] * 9 + [np.nan]), 10),
    (np.zeros(12), 1),
])
def test_drift_refuses_short_or_garbled_input(offsets, cycles):
    with pytest.raises(ValueError):
        measure.drift_ps_per_cycle(offsets, cycles)


@pytest.mark.parametrize("ref, fb", [
    ([], [1.0]),
    ([1.0, 2.0], []),
    ([1.0, np.nan, 3.0], [1.0, 2.0, 3.0]),
    ([1.0, 3.0, 2.0], [1.0, 2.0, 3.0]),
], ids=["no-ref", "no-fb", "nan", "unsorted"])
def test_lock_offsets_refuse_bad_edges(ref, fb):
    with pytest.raises(ValueError):
        measure.lock_offsets(ref, fb)


# settling

def test_settled_index_of_a_decaying_offset():
    offsets = 100e-12 * 0.5 ** np.arange(12) * (-1) ** np.arange(12)
    assert measure.settled_index(offsets, 5e-12) == 5
    assert measure.settled_index(-offsets, 5e-12) == 5


def test_settled_index_restarts_after_an_excursion():
    assert measure.settled_index([5.0, 0.1, -5.0, 0.1, 0.1], 1.0) == 3
    assert measure.settled_index([0.1, 0.2, -0.3], 1.0) == 0


@pytest.mark.parametrize("offsets, tolerance", [
    ([0.1, 0.1, 5.0], 1.0),
    ([], 1.0),
    ([0.1, np.nan, 0.1], 1.0),
    ([0.1, 0.1], 0.0),
    ([0.1, 0.1], np.nan),
], ids=["never-settles", "empty", "nan", "zero-tolerance", "nan-tolerance"])
def test_settled_index_refuses(offsets, tolerance):
    with pytest.raises(ValueError):
        measure.settled_index(offsets, tolerance)


# band overlap

def test_band_overlap_finds_the_worst_pair_in_any_order():
    low = [4.0, 4.2, 4.5]
    high = [4.3, 4.6, 5.1]
    assert measure.band_overlap_pct(low, high) == pytest.approx(25.0, abs=1e-9)
    assert measure.band_overlap_pct(low[::-1], high[::-1]) == pytest.approx(25.0, abs=1e-9)


def test_band_overlap_worst_pair_first():
    low = [4.0, 4.25, 4.5]
    high = [4.3, 4.6, 5.1]
    assert measure.band_overlap_pct(low, high) == pytest.approx(100 * 0.05 / 0.3, abs=1e-9)
    assert measure.band_overlap_pct(low[::-1], high[::-1]) == pytest.approx(100 * 0.05 / 0.3, abs=1e-9)


def test_band_overlap_divides_by_the_narrower_band():
    assert measure.band_overlap_pct([4.0, 4.4], [4.5, 4.6]) == pytest.approx(50.0, abs=1e-9)
    assert measure.band_overlap_pct([4.4, 4.0], [4.6, 4.5]) == pytest.approx(50.0, abs=1e-9)


def test_band_overlap_is_negative_for_a_gap():
    assert measure.band_overlap_pct([4.0, 4.4], [4.3, 4.8]) == pytest.approx(-100 / 3, abs=1e-9)


@pytest.mark.parametrize("low, high", [
    ([4.0, 4.2], [4.3]),
    ([4.0], [4.3]),
    ([4.0, 4.2], [4.3, 4.2]),
    ([4.0, 4.2], [4.3, 4.1]),
    ([4.0, np.nan], [4.3, 4.6]),
], ids=["unequal", "one-band", "zero-span", "inverted", "nan"])
def test_band_overlap_refuses(low, high):
    with pytest.raises(ValueError):
        measure.band_overlap_pct(low, high)


# Band search from the preset

def _bands():
    # window 0.2 to 0.5 V; the middle band is the steepest
    return 0.2, 0.5, [5.0e9, 4.5e9, 4.0e9], [6.0e9, 5.7e9, 4.9e9]


def test_preset_ceiling_known_answer():
    v0, v1, low, high = _bands()
    # at 0.25 V: band 0 5.1667, band 1 4.7 (4 GHz/V), band 2 4.15 GHz (3 GHz/V)
    volts, band = measure.preset_ceiling(0.25, v0, v1, low, high, 4.0e9, 5.0e9)
    assert band == 2
    assert volts == pytest.approx(0.25 + (4.7e9 * 128 / 127 - 4.15e9) / 3e9, rel=1e-9)


def test_preset_ceiling_stops_at_the_targets():
    v0, v1, low, high = _bands()
    volts, band = measure.preset_ceiling(0.25, v0, v1, low, high, 4.0e9, 4.6e9)
    assert band == 2
    assert volts == pytest.approx(0.25 + (4.6e9 - 4.15e9) / 3e9, rel=1e-9)
    volts, band = measure.preset_ceiling(0.25, v0, v1, low, high, 4.8e9, 5.0e9)
    assert band == 1
    assert volts == pytest.approx(0.25 + (5.0e9 - 4.7e9) / 4e9, rel=1e-9)


def test_preset_ceiling_in_either_band_order():
    v0, v1, low, high = _bands()
    forward = measure.preset_ceiling(0.25, v0, v1, low, high, 4.0e9, 6.0e9)
    backward = measure.preset_ceiling(0.25, v0, v1, low[::-1], high[::-1], 4.0e9, 6.0e9)
    assert backward[0] == pytest.approx(forward[0], rel=1e-12)
    assert backward[1] == 2 - forward[1]


def test_preset_ceiling_rises_with_the_preset():
    v0, v1, low, high = _bands()
    a = measure.preset_ceiling(0.22, v0, v1, low, high, 4.0e9, 5.0e9)[0]
    b = measure.preset_ceiling(0.30, v0, v1, low, high, 4.0e9, 5.0e9)[0]
    assert b > a


@pytest.mark.parametrize("args", [
    (0.1, 0.2, 0.5, [5e9, 4e9], [6e9, 5e9], 4e9, 5e9),
    (0.25, 0.5, 0.2, [5e9, 4e9], [6e9, 5e9], 4e9, 5e9),
    (0.25, 0.2, 0.5, [5e9, 4e9], [6e9], 4e9, 5e9),
    (0.25, 0.2, 0.5, [5e9, np.nan], [6e9, 5e9], 4e9, 5e9),
    (0.25, 0.2, 0.5, [5e9, 4e9], [6e9, 3e9], 4e9, 5e9),
    (0.25, 0.2, 0.5, [5e9, 4e9], [6e9, 5e9], 5e9, 4e9),
    (0.25, 0.2, 0.5, [5e9, 4e9], [6e9, 5e9], 1e9, 2e9),
], ids=["outside", "window", "unequal", "nan", "inverted", "targets", "unreachable"])
def test_preset_ceiling_refuses(args):
    with pytest.raises(ValueError):
        measure.preset_ceiling(*args)


# VCO gain

def test_kvco_slope_and_sign():
    vctrl = np.array([0.2, 0.3, 0.45, 0.5])
    assert measure.kvco(vctrl, 4e9 + 2.5e9 * vctrl) == pytest.approx(2.5e9, rel=1e-12)
    assert measure.kvco(vctrl, 5e9 - 2.5e9 * vctrl) == pytest.approx(-2.5e9, rel=1e-12)


def test_kvco_is_a_least_squares_fit():
    vctrl = np.linspace(0.1, 0.6, 11)
    freq = 4e9 + 2e9 * vctrl + 20e6 * np.cos(7 * vctrl)
    assert measure.kvco(vctrl, freq) == pytest.approx(np.polyfit(vctrl, freq, 1)[0], rel=1e-9)


@pytest.mark.parametrize("vctrl, freq", [
    ([0.3], [4e9]),
    ([0.3, 0.3, 0.3], [4e9, 4.1e9, 4.2e9]),
    ([0.2, 0.3], [4e9]),
    ([0.2, 0.3], [4e9, np.nan]),
], ids=["one-point", "equal-vctrl", "unequal", "nan"])
def test_kvco_refuses(vctrl, freq):
    with pytest.raises(ValueError):
        measure.kvco(vctrl, freq)


# time-interval error

PERIOD = 200e-12


def test_tie_pp_of_a_symmetric_error_pattern():
    error = np.array([-3, 0, 0, 3, 0, 0, -3]) * 1e-12
    edges = 5e-9 + PERIOD * np.arange(7) + error
    assert measure.tie_pp(edges) * 1e12 == pytest.approx(6, rel=1e-6)
    assert measure.tie_pp(edges, period=PERIOD) * 1e12 == pytest.approx(6, rel=1e-6)


def test_tie_pp_removes_a_fitted_offset():
    error = np.zeros(9)
    error[4] = 4e-12
    edges = PERIOD * np.arange(9) + error
    assert measure.tie_pp(edges) * 1e12 == pytest.approx(4, rel=1e-6)


def test_tie_pp_of_a_detuned_clock_depends_on_the_reference_period():
    edges = 1.01 * PERIOD * np.arange(101)
    assert measure.tie_pp(edges) < 1e-18
    assert measure.tie_pp(edges, period=PERIOD) * 1e12 == pytest.approx(200, rel=1e-6)


@pytest.mark.parametrize("edges, period", [
    ([0.0, PERIOD], None),
    ([0.0], PERIOD),
    ([0.0, PERIOD, np.nan], None),
    ([0.0, 2 * PERIOD, PERIOD], None),
    ([0.0, PERIOD, 2 * PERIOD], 0.0),
    ([0.0, PERIOD, 2 * PERIOD], np.nan),
], ids=["two-edges", "one-edge", "nan", "unsorted", "zero-period", "nan-period"])
def test_tie_pp_refuses(edges, period):
    with pytest.raises(ValueError):
        measure.tie_pp(edges, period)


# model against transistors

def test_response_error_is_the_worst_cycle_over_the_step():
    transistors = np.array([-400e-12, -200e-12, 50e-12, 10e-12])
    model = np.array([-400e-12, -260e-12, 40e-12, 10e-12])
    assert measure.response_error_pct(transistors, model, 400e-12) == pytest.approx(15.0)
    assert measure.response_error_pct(model, transistors, -400e-12) == pytest.approx(15.0)


def test_response_error_aligns_a_cycle_of_latency():
    late = np.array([-400e-12, -398e-12, -200e-12, 50e-12, 10e-12, 10e-12])
    model = np.array([-400e-12, -200e-12, 50e-12, 10e-12, 10e-12, 10e-12])
    assert measure.response_error_pct(late, model, 400e-12) == pytest.approx(0.5)
    assert measure.response_start(late, 400e-12) == 1
    assert measure.response_start(model, 400e-12) == 0



def test_near_lock_error_reads_only_the_tail_inside_the_band():
    # the transistors enter +/-50 ps at the third cycle and stay; the model's
    # 60 ps miss before that is outside the part, its 8 ps miss after is in it
    transistors = np.array([-400e-12, -200e-12, 40e-12, 10e-12, 5e-12, 4e-12])
    model = np.array([-400e-12, -260e-12, 45e-12, 18e-12, 5e-12, 4e-12])
    assert measure.near_lock_error_pct(transistors, model, 400e-12, 50e-12) == pytest.approx(16.0)
    # the same misses over the 400 ps step read 15% and 2%
    assert measure.response_error_pct(transistors, model, 400e-12) == pytest.approx(15.0)


def test_near_lock_error_starts_where_the_response_stays_inside():
    # a pass through the band that leaves it again is not the tail
    transistors = np.array([-400e-12, 20e-12, 70e-12, 30e-12, 10e-12])
    model = np.array([-400e-12, 60e-12, 70e-12, 30e-12, 12e-12])
    assert measure.near_lock_error_pct(transistors, model, 400e-12, 50e-12) == pytest.approx(4.0)


def test_near_lock_error_refuses_a_response_that_ends_outside():
    with pytest.raises(ValueError):
        measure.near_lock_error_pct([-400e-12, -200e-12, -90e-12], [-400e-12, -200e-12, -90e-12], 400e-12, 50e-12)
    with pytest.raises(ValueError):
        measure.near_lock_error_pct([-400e-12, 0.0, 1e-12], [-400e-12, 0.0, 1e-12], 400e-12, 0.0)

def test_response_error_refuses_short_flat_or_garbled_input():
    with pytest.raises(ValueError):
        measure.response_error_pct([-4e-10, 0.0, 1e-12], [-4e-10, 0.0, 1e-12], 400e-12, cycles=5)
    with pytest.raises(ValueError):
        measure.response_error_pct([-4e-10, -4e-10, -4e-10], [-4e-10, 0.0, 1e-12], 400e-12)
    with pytest.raises(ValueError):
        measure.response_error_pct([0.0, float("nan")], [0.0, 1e-12], 400e-12)
    with pytest.raises(ValueError):
        measure.response_error_pct([0.0, 1e-12], [0.0, 1e-12], 0.0)
