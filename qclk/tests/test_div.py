"""Divider figure tests"""

import numpy as np

from qclk import div

VDD = 0.7
PERIOD = 200e-12
STEP = 1e-12


def divided(time, ratio, delay):
    """A square wave at 1/ratio of the clock, rising delay after every ratio-th clock rise."""
    phase = ((time - delay) / (ratio * PERIOD)) % 1.0
    volts = np.where(phase < 0.5, VDD, 0.0)
    return np.where(time < delay, 0.0, volts)


def waves(fb_ratio=16, droop=0.0):
    time = np.arange(0, 42 * PERIOD, STEP)
    data = {"time": time, "clk": divided(time, 1, 0.0)}
    # each stage 10 ps after the one before, fb 10 ps after q4
    for stage in range(1, 5):
        data[f"xdiv.q{stage}"] = divided(time, 2 ** stage, 10e-12 * stage)
    data["xdiv.x4.state"] = VDD - data["xdiv.q4"] + droop
    data["fb"] = divided(time, fb_ratio, 50e-12)
    data["div4"] = divided(time, 4, 30e-12)
    data["i(vdiv)"] = np.full_like(time, -10e-6)
    return data


def test_a_clean_chain_divides_with_its_delay_and_power():
    result = div.case_result(waves(), PERIOD, VDD)
    assert result["problems"] == []
    np.testing.assert_allclose(result["delays"], 50e-12, atol=1.5e-12)
    assert abs(result["power"] - 7e-6) < 7e-9
    assert result["droop"]["xdiv.x4.state"] < 1e-9


def test_a_wrong_ratio_and_a_droop_are_found():
    result = div.case_result(waves(fb_ratio=8, droop=0.05), PERIOD, VDD)
    assert any("fb" in problem and "expected 16" in problem for problem in result["problems"])
    assert abs(result["droop"]["xdiv.x4.state"] - 0.05) < 1e-9


def test_check_ratio_needs_two_output_edges_after_settling():
    clk = np.arange(40) * PERIOD
    assert div.check_ratio("fb", clk, np.array([1e-9]), 16, 0.5e-9) == ["fb: only 1 rising edges after settling"]
