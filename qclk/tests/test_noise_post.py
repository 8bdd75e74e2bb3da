"""Tests of the noise deck's post script"""

import numpy as np
import pytest

from qclk import noise_post
from qclk.noise_post import NoiseError


def values_text(**changes):
    values = {name: 1.0 for name in noise_post.VALUES}
    values.update(kick_first=2e-9, kick_period=8e-10, kick_count=48, kick_charge=0.2e-15)
    values.update(changes)
    return "".join(f"{name} = {value:.10e}\n" for name, value in values.items())


def test_reads_the_values_that_the_deck_printed(tmp_path):
    path = tmp_path / "noise_values.txt"
    path.write_text(values_text(vctrl_lock=0.3877121304))
    values = noise_post.read_values(path)
    assert values["vctrl_lock"] == pytest.approx(0.3877121304, rel=1e-12)
    assert values["kick_count"] == 48


def test_refuses_a_missing_file_or_value(tmp_path):
    with pytest.raises(NoiseError, match="was not written"):
        noise_post.read_values(tmp_path / "noise_values.txt")
    path = tmp_path / "noise_values.txt"
    path.write_text("\n".join(line for line in values_text().splitlines() if not line.startswith("pump_up")))
    with pytest.raises(NoiseError, match="pump_up"):
        noise_post.read_values(path)


def test_refuses_a_value_that_is_not_finite(tmp_path):
    path = tmp_path / "noise_values.txt"
    path.write_text(values_text().replace("held_period = 1.0000000000e+00", "held_period = nan"))
    with pytest.raises(NoiseError, match="held_period"):
        noise_post.read_values(path)


def test_kicks_as_the_pulse_source_places_them():
    values = {"kick_first": 2e-9, "kick_period": 8e-10, "kick_count": 48.0}
    kicks = noise_post.kick_times(values)
    assert len(kicks) == 48
    assert kicks[0] == 2e-9
    assert kicks[-1] == pytest.approx(2e-9 + 47 * 8e-10, rel=1e-15)


def test_node_charge_from_the_step_a_kick_leaves():
    period, charge = 200e-12, 0.2e-15
    time = np.linspace(0, 4e-9, 40001)
    kicks = np.array([2e-9, 3e-9])
    # a 0.3 V ramp each period, stepped by 10 mV at the end of each kick
    wave = 0.3 * np.mod(time, period) / period + 0.01 * (time >= kicks[0] + 1.2e-12) \
        + 0.01 * (time >= kicks[1] + 1.2e-12)
    capacitance, swing = noise_post.node_charge(time, wave, kicks, period, charge, 1e-12, 0.2e-12)
    assert capacitance == pytest.approx([20e-15, 20e-15], rel=1e-3)
    assert swing == pytest.approx(0.3, rel=1e-3)


def test_cpu_seconds_add_up_over_the_circuits():
    log = "Total analysis time (seconds) = 100.5\nx\nTotal analysis time (seconds) = 20.25\n"
    assert noise_post.cpu_seconds(log) == pytest.approx(120.75)
    with pytest.raises(NoiseError):
        noise_post.cpu_seconds("no rusage here")
