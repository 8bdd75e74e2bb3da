"""Quadrature detector figure tests"""

import numpy as np
import pytest

from qclk import qdet, sim

VDD = 0.7
PERIOD = qdet.PERIOD
STEP = 0.5e-12


def clock(time, delay, duty=0.5):
    """A square wave of the phase period that rises at delay (and each period before and after), 1 ps ramps."""
    points = []
    for k in range(-1, int(time[-1] / PERIOD) + 2):
        rise = delay + k * PERIOD
        fall = rise + duty * PERIOD
        points += [(rise - 0.5e-12, 0.0), (rise + 0.5e-12, VDD), (fall - 0.5e-12, VDD), (fall + 0.5e-12, 0.0)]
    knots, levels = zip(*points)
    return np.interp(time, knots, levels)


def settling(time, start, target, tau=0.2e-9):
    """The filter node settling from start to target, and x whose drop across R1 is zero at target."""
    f1 = target + (start - target) * np.exp(-time / tau)
    return f1, f1 + 2 * (target - f1)


def run(stop, target, lag_deg=90.0, duty=0.5, supply=-60e-6):
    time = np.arange(0, stop + STEP / 2, STEP)
    f1, x = settling(time, 0.45 * VDD, target * VDD)
    lag = lag_deg / 360 * PERIOD
    return {"time": time, "vdet": f1, "xdet.f1": f1, "xdet.x": x,
            "i": clock(time, PERIOD / 2, duty), "q": clock(time, PERIOD / 2 + lag),
            "ib": clock(time, 0.0), "qb": clock(time, lag), "i(vdet_supply)": supply + 0 * time}


def test_reading_finds_where_the_filter_current_is_zero():
    data = run(qdet.READ, 0.52)
    assert qdet.reading(data, VDD, qdet.READ_WAIT, qdet.READ) == pytest.approx(0.52, abs=1e-6)


def test_phase_and_duty_at_the_pins():
    data = run(qdet.READ, 0.5, lag_deg=93.0, duty=0.48)
    assert qdet.phase_deg(data, "i", "q", qdet.READ_WAIT, qdet.READ) == pytest.approx(93.0, abs=0.05)
    assert qdet.duty(data, "i", qdet.READ_WAIT, qdet.READ) == pytest.approx(0.48, abs=1e-3)


def test_phase_without_edges_fails():
    data = run(qdet.READ, 0.5)
    data["q"] = 0 * data["q"]
    with pytest.raises((sim.SimError, ValueError)):
        qdet.phase_deg(data, "i", "q", qdet.READ_WAIT, qdet.READ)


def step_run(high, low, tau=1e-9):
    """pol steps at READ: vdet falls from high to low with time constant tau."""
    stop = qdet.DECIDE + qdet.KICK_SPAN
    data = run(stop, high, lag_deg=90 + qdet.SKEW_DEG)
    time = data["time"]
    after = time > qdet.READ
    data["vdet"] = np.where(after, low * VDD + (high - low) * VDD * np.exp(-(time - qdet.READ) / tau), data["vdet"])
    return data


def test_figures_of_ideal_runs():
    reads = {(0, 0): run(qdet.READ, 0.5), (1, 0): run(qdet.READ, 0.5), (1, 1): run(qdet.READ, 0.5),
             (0, 1): run(qdet.READ, 0.5), (4, 0): run(qdet.READ, 0.51), (4, 1): run(qdet.READ, 0.49)}
    high, low, tau = 96 / 180, 84 / 180, 1e-9
    found = qdet.figures(reads, step_run(high, low, tau), VDD)
    assert found["xor_ratio"] == pytest.approx(0.5, abs=1e-6)
    assert found["duty_ratio"] == pytest.approx(0.51, abs=1e-6)
    assert found["exchange_split_deg"] == pytest.approx(0.0, abs=1e-4)
    assert found["pol_step_deg"] == pytest.approx(12.0, abs=0.01)
    assert found["phase_90_deg"] == pytest.approx(90.0, abs=0.05)
    assert found["slope_mv_per_deg"] == pytest.approx(VDD / 180 * 1e3, rel=0.02)
    assert found["power_uw"] == pytest.approx(60e-6 * VDD * 1e6)
    # the step of 12 deg falls within 0.1 deg after tau ln(120)
    assert found["settle_ns"] == pytest.approx(tau * np.log(120) * 1e9, abs=0.01)
    assert found["duty_error_pct"] == pytest.approx(100 * (0.51 - 0.5), abs=0.1)


def test_read_run_fails_on_a_missing_or_short_file(tmp_path):
    with pytest.raises(sim.SimError, match="not written"):
        qdet.read_run(tmp_path, "qdet_90_00", qdet.READ)
    time = np.arange(0, 0.5e-9, 1e-12)
    columns = [time, time * 0] * 8
    np.savetxt(tmp_path / "qdet_90_00.dat", np.column_stack(columns))
    with pytest.raises(sim.SimError, match="ends at"):
        qdet.read_run(tmp_path, "qdet_90_00", qdet.READ)


def test_main_needs_every_run_to_end(tmp_path, monkeypatch):
    (tmp_path / "run.log").write_text("reached_end = 8e-10\nstop = 8e-10\n" * 6)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    with pytest.raises(sim.SimError, match="7 runs"):
        qdet.main()
