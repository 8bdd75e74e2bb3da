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
    i, q = clock(time, PERIOD / 2, duty), clock(time, PERIOD / 2 + lag)
    return {"time": time, "vdet": f1, "xdet.f1": f1, "xdet.x": x,
            "i": i, "q": q, "ib": clock(time, 0.0), "qb": clock(time, lag), "i(vdet_supply)": supply + 0 * time,
            "xdet.at": i, "xdet.ac": VDD - i, "xdet.bt": q, "xdet.bc": VDD - q}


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
    assert found["split_skew_ps"] == pytest.approx(0.0, abs=0.01)


def test_split_skew_finds_the_late_complement_on_either_edge():
    time = np.arange(0, qdet.READ + STEP / 2, STEP)
    true = clock(time, PERIOD / 2)
    for late_rise, late_fall in ((3e-12, 1e-12), (1e-12, 3e-12)):
        # the complement falls late_rise after true rises and rises late_fall after true falls
        complement = VDD - clock(time, PERIOD / 2 + late_rise, 0.5 + (late_fall - late_rise) / PERIOD)
        data = {"time": time, "t": true, "c": complement}
        assert qdet.split_skew_ps(data, "t", "c", qdet.READ_WAIT, qdet.READ) == pytest.approx(3.0, abs=0.01)
    early = {"time": time, "t": true, "c": VDD - clock(time, PERIOD / 2 - 2e-12)}
    assert qdet.split_skew_ps(early, "t", "c", qdet.READ_WAIT, qdet.READ) == pytest.approx(-2.0, abs=0.01)


def test_split_skew_without_a_complement_fails():
    time = np.arange(0, qdet.READ + STEP / 2, STEP)
    data = {"time": time, "t": clock(time, PERIOD / 2), "c": 0 * time}
    with pytest.raises(sim.SimError):
        qdet.split_skew_ps(data, "t", "c", qdet.READ_WAIT, qdet.READ)


def test_xor_phase_averages_rising_and_falling_spacings():
    # I high for 48% of the period: its falling edge comes 7.2 deg early, so Q's falls 100.2 deg after it
    data = run(qdet.READ, 0.5, lag_deg=93.0, duty=0.48)
    assert qdet.phase_deg(data, "i", "q", qdet.READ_WAIT, qdet.READ, rising=False) == pytest.approx(100.2, abs=0.05)
    assert qdet.xor_phase_deg(data, "i", "q", qdet.READ_WAIT, qdet.READ) == pytest.approx(96.6, abs=0.05)


def test_chopped_reading_cancels_a_common_offset_only():
    # 93 deg reads 93/180 of vdd at pol 0 and 87/180 at pol 1
    assert qdet.chopped_deg(93 / 180, 87 / 180) == pytest.approx(93.0)
    assert qdet.chopped_deg(93 / 180 + 0.01, 87 / 180 + 0.01) == pytest.approx(93.0)
    # 1 deg more in the pol 0 state alone moves the chopped reading by half of it
    assert qdet.chopped_deg(94 / 180, 87 / 180) == pytest.approx(93.5)
    assert qdet.chopped_deg(93 / 180, 88 / 180) == pytest.approx(92.5)


def test_linearity_of_a_bow():
    # a bow of 0.4 deg at the ends: the line sits 0.2 deg above the middle and 0.2 below the ends
    phases = [84.0, 87.0, 90.0, 93.0, 96.0]
    readings = [1.2 * p - 10 + 0.4 * ((p - 90) / 6) ** 2 for p in phases]
    departure, slope, offset = qdet.linearity(phases, readings)
    assert departure == pytest.approx(0.2, abs=1e-9)
    assert slope == pytest.approx(1.2, abs=1e-9)
    assert offset == pytest.approx(-10 + 0.2, abs=1e-9)


def test_linearity_finds_one_bad_point_at_either_end():
    phases = [84.0, 87.0, 90.0, 93.0, 96.0]
    for bad in (0, 4):
        readings = list(phases)
        readings[bad] -= 1.0
        departure, _, _ = qdet.linearity(phases, readings)
        # a least-squares line through five points with one low by 1 leaves it 0.4 below the line
        assert departure == pytest.approx(0.4, abs=1e-9)


@pytest.mark.parametrize("phases, readings", [([84.0, 90.0], [84.0, 90.0]),
                                               ([84.0, 87.0, 90.0], [84.0, 87.0]),
                                               ([84.0, 87.0, 90.0], [84.0, float("nan"), 90.0]),
                                               ([90.0, 90.0, 90.0], [89.0, 90.0, 91.0])])
def test_linearity_of_garbled_points_fails(phases, readings):
    with pytest.raises(ValueError):
        qdet.linearity(phases, readings)


def test_linearity_figures_of_a_detector_that_reads_low_on_one_side():
    pairs = {}
    for skew in (-6, -3, 0, 3, 6):
        phase = 90 + skew
        # pol 1 reads 1 deg high (a low chopped reading by 0.5 deg) below 90 deg only
        error = 1.0 if skew < 0 else 0.0
        pairs[skew] = (run(qdet.READ, phase / 180, lag_deg=phase), run(qdet.READ, (180 - phase + error) / 180, lag_deg=phase))
    found, rows = qdet.linearity_figures(pairs, VDD)
    assert [row[0] for row in rows] == [-6, -3, 0, 3, 6]
    assert rows[0][4] == pytest.approx(83.5, abs=1e-3)
    assert rows[0][1] == pytest.approx(84.0, abs=0.05)
    # least squares through (-0.5, -0.5, 0, 0, 0) against -6 .. 6
    expected = np.array([-0.5, -0.5, 0, 0, 0])
    x = np.array([-6, -3, 0, 3, 6.0])
    fit = np.polyval(np.polyfit(x, expected, 1), x)
    assert found["linearity_deg"] == pytest.approx(np.max(np.abs(expected - fit)), abs=0.01)
    assert found["linearity_slope"] == pytest.approx(1 + np.polyfit(x, expected, 1)[0], abs=0.01)


def test_read_run_fails_on_a_missing_or_short_file(tmp_path):
    with pytest.raises(sim.SimError, match="not written"):
        qdet.read_run(tmp_path, "qdet_90_00", qdet.READ)
    time = np.arange(0, 0.5e-9, 1e-12)
    columns = [time, time * 0] * 12
    np.savetxt(tmp_path / "qdet_90_00.dat", np.column_stack(columns))
    with pytest.raises(sim.SimError, match="ends at"):
        qdet.read_run(tmp_path, "qdet_90_00", qdet.READ)


def test_main_needs_every_run_to_end(tmp_path, monkeypatch):
    (tmp_path / "run.log").write_text("reached_end = 8e-10\nstop = 8e-10\n" * 14)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    with pytest.raises(sim.SimError, match="15 runs"):
        qdet.main()
