import numpy as np
import pytest

from qclk import clocks

PERIOD = 200e-12


def square(high_fraction, delay=0.0, cycles=12, step=0.5e-12):
    """A trapezoid clock of the given duty, 10 ps edges, rising at delay + k period."""
    time = np.arange(0, cycles * PERIOD, step)
    phase = ((time - delay) / PERIOD) % 1.0
    edge = 10e-12 / PERIOD
    high = high_fraction
    volts = np.where(phase < edge, phase / edge,
                     np.where(phase < high, 1.0,
                              np.where(phase < high + edge, 1 - (phase - high) / edge, 0.0)))
    return time, volts


def test_duty_known_values():
    for fraction in (0.45, 0.5, 0.53):
        time, volts = square(fraction)
        assert clocks.duty(time, volts, 0.5, 1e-9, 2.2e-9) == pytest.approx(fraction, abs=1e-4)


def test_duty_needs_whole_cycles():
    time, volts = square(0.5)
    with pytest.raises(ValueError):
        clocks.duty(time, volts, 0.5, 1.01e-9, 1.1e-9)
    with pytest.raises(ValueError):
        clocks.duty(time, np.zeros_like(volts), 0.5, 0, 2e-9)


def test_duty_garbled_input_fails():
    time, volts = square(0.5)
    volts[100] = np.nan
    with pytest.raises(ValueError):
        clocks.duty(time, volts, 0.5, 0, 2e-9)


def test_frequency():
    time, volts = square(0.5)
    assert clocks.frequency(time, volts, 0.5, 0.3e-9, 2.2e-9) == pytest.approx(1 / PERIOD, rel=1e-6)


def test_spacing_sign_and_size():
    time, i = square(0.5)
    _, q = square(0.5, delay=PERIOD * 92 / 360)
    ei = clocks.measure.edges(time, i, 0.5)
    eq = clocks.measure.edges(time, q, 0.5)
    assert clocks.spacing_deg(ei, eq, 0.3e-9, 2.2e-9) == pytest.approx(92, abs=0.05)
    # the other way round, Q leads I by 268 deg
    assert clocks.spacing_deg(eq, ei, 0.3e-9, 2.2e-9) == pytest.approx(268, abs=0.05)


def test_spacing_without_lag_fails():
    with pytest.raises(ValueError):
        clocks.spacing_deg([1e-9, 1.2e-9, 1.4e-9, 1.6e-9], [0.5e-9], 0, 2e-9)


def test_tie_pp_of_a_sine_modulated_edge_train():
    count = np.arange(200)
    amplitude = 3e-12
    edges = count * PERIOD + amplitude * np.sin(2 * np.pi * count / 50)
    pp, period = clocks.tie_pp(edges, 0, 1)
    assert pp == pytest.approx(2 * amplitude, rel=0.02)
    assert period == pytest.approx(PERIOD, rel=1e-6)


def test_tie_pp_of_clean_edges_is_zero():
    pp, _ = clocks.tie_pp(np.arange(20) * PERIOD, 0, 1)
    assert pp < 1e-18


def test_tie_pp_needs_edges():
    with pytest.raises(ValueError):
        clocks.tie_pp([0.0, 1.0], 0, 2)


def test_worst_in_both_orders():
    assert clocks.worst({"a": 0.01, "b": -0.03}) == ("b", -0.03)
    assert clocks.worst({"b": -0.03, "a": 0.01}) == ("b", -0.03)
    assert clocks.worst({"a": 0.03, "b": -0.01}) == ("a", 0.03)
    with pytest.raises(ValueError):
        clocks.worst({})
    with pytest.raises(ValueError):
        clocks.worst({"a": float("nan"), "b": 1.0})


def test_tie_tone_and_push():
    # 5 GHz pushed by 2 GHz/V under 5 mV at 100 MHz: 10 MHz peak deviation
    f, tone, ripple, push = 5e9, 100e6, 5e-3, 2e9
    deviation = push * ripple
    time = np.arange(0, 20e-9, 1e-13)
    phase = f * time - deviation / (2 * np.pi * tone) * np.cos(2 * np.pi * tone * time)
    # rising edges where the phase passes a whole number
    whole = np.arange(np.ceil(phase[0]), np.floor(phase[-1]) + 1)
    edges = np.interp(whole, phase, time)
    amplitude = clocks.tie_tone(edges, 0, 20e-9, tone)
    assert amplitude == pytest.approx(deviation / (2 * np.pi * tone * f), rel=0.01)
    assert clocks.push_hz_per_v(amplitude, f, tone, ripple) == pytest.approx(push, rel=0.01)
    pp, _ = clocks.tie_pp(edges, 0, 20e-9)
    assert pp == pytest.approx(2 * amplitude, rel=0.02)


def test_tie_tone_needs_a_whole_period():
    with pytest.raises(ValueError):
        clocks.tie_tone(np.arange(20) * PERIOD, 0, 1, 100e6)


def test_pair_spacing_known_values_both_ways():
    time, i = square(0.5)
    _, q = square(0.5, delay=PERIOD * 87 / 360)
    ei = clocks.measure.edges(time, i, 0.5)
    eq = clocks.measure.edges(time, q, 0.5)
    spacing, lead, lag = clocks.pair_spacing(ei, eq, 0.41e-9, 2)
    assert spacing == pytest.approx(87, abs=0.05)
    assert lead[0] >= 0.41e-9 and lead.size == 2 and lag.size == 2
    assert clocks.pair_spacing(eq, ei, 0.41e-9, 4)[0] == pytest.approx(273, abs=0.05)


def test_pair_spacing_needs_edges():
    time, i = square(0.5)
    ei = clocks.measure.edges(time, i, 0.5)
    with pytest.raises(ValueError):
        clocks.pair_spacing(ei, ei[:2], 2.0e-9, 2)
    with pytest.raises(ValueError):
        clocks.pair_spacing(ei, ei, 0.0, 1)
    with pytest.raises(ValueError):
        clocks.pair_spacing(ei, ei + 1e-12, ei[-1], 2)


def test_window_frequency():
    time, i = square(0.5)
    edges = clocks.measure.edges(time, i, 0.5)
    assert clocks.window_frequency(edges, 0.3e-9, 1.0e-9) == pytest.approx(1 / PERIOD, rel=1e-6)
    with pytest.raises(ValueError):
        clocks.window_frequency(edges, 0.31e-9, 0.39e-9)
