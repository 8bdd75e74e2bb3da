"""Reference ladder figure tests"""

import numpy as np
import pytest

from qclk import ladder, sim

VDD = 0.7
STEP = VDD / 360
HOLD = 4e-9
PERIOD = 3.2e-9


def log_of(held, clocked):
    lines = [f"step {k} code {code} from {begin:g} s to {end:g} s" for k, (code, begin, end) in enumerate(held)]
    lines += [f"decision {k + len(held)} code {code} from {begin:g} s read at {end:g} s"
              for k, (code, begin, end) in enumerate(clocked)]
    return "\n".join(lines) + "\n"


def plan():
    held = [(0, 0.0, HOLD), (63, HOLD, 2 * HOLD), (0, 2 * HOLD, 3 * HOLD)]
    codes = (63, 0, 1, 31, 32, 33, 62)
    clocked = [(code, 3 * HOLD + k * PERIOD + 0.1e-9, 3 * HOLD + (k + 1) * PERIOD) for k, code in enumerate(codes)]
    return held, clocked


def waves(held, clocked, error_steps=0.0, tau=0.2e-9):
    """The tap settling with time constant tau towards each code's ideal level plus error_steps at code 33,
    and the MSB stepping 20 ps after each code moves."""
    time = np.arange(0, clocked[-1][2] + 0.2e-9, 1e-12)
    vref = np.full_like(time, VDD / 2)
    c5 = np.zeros_like(time)
    level = None
    for code, begin, _ in held + clocked:
        target = VDD * (0.5 + (code - 32) / 360) + (error_steps * STEP if code == 33 else 0.0)
        after = time >= begin
        start = level if level is not None else target
        vref = np.where(after, target + (start - target) * np.exp(-(time - begin) / tau), vref)
        c5 = np.where(time >= begin + 20e-12, VDD * (code >= 32), c5)
        level = target
    return {"time": time, "vref": vref, "c5": c5, "supply": np.full_like(time, -20e-6)}


def test_schedule_reads_held_then_clocked_codes():
    held, clocked = plan()
    got_held, got_clocked = ladder.schedule(log_of(held, clocked))
    assert [row[0] for row in got_held] == [0, 63, 0]
    assert [row[0] for row in got_clocked] == [63, 0, 1, 31, 32, 33, 62]
    assert got_clocked[0][2] == pytest.approx(3 * HOLD + PERIOD)


def test_schedule_refuses_a_clocked_code_before_a_held_one():
    held, clocked = plan()
    text = log_of(held, clocked).replace("step 1 code 63 from 4e-09 s to 8e-09 s",
                                         "decision 1 code 63 from 4e-09 s read at 8e-09 s")
    with pytest.raises(sim.SimError, match="held codes first"):
        ladder.schedule(text)


def test_figures_read_the_error_step_settling_and_power():
    held, clocked = plan()
    result = ladder.figures(held, clocked, waves(held, clocked, error_steps=0.3), VDD)
    assert result["inl_lsb"] == pytest.approx(0.3, abs=1e-3)
    assert result["step_mv"] == pytest.approx(STEP * 1e3, rel=1e-3)
    assert result["mid_ratio"] == pytest.approx(0.5, abs=1e-6)
    # half a step of 63 steps at tau = 0.2 ns: tau * ln(126), less the MSB's 20 ps
    assert result["settle_ns"] == pytest.approx(0.2 * np.log(126) - 0.02, abs=0.01)
    assert result["power_uw"] == pytest.approx(14, rel=1e-3)


def test_figures_refuse_a_read_after_the_run():
    held, clocked = plan()
    wave = waves(held, clocked)
    short = {name: values[wave["time"] < 20e-9] for name, values in wave.items()}
    with pytest.raises(sim.SimError, match="after the run's end"):
        ladder.figures(held, clocked, short, VDD)
