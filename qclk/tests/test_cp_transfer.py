"""Charge pump transfer tests"""

import numpy as np
import pytest

from qclk import cp_transfer

PERIOD = 3.2e-9
VDD = 0.7


def square(edges, time):
    """A clock that rises at each edge and falls half a period later, 1 ps ramps."""
    volts = np.zeros_like(time)
    for edge in edges:
        volts += np.clip((time - edge) / 1e-12 + 0.5, 0, 1) - np.clip((time - edge - PERIOD / 2) / 1e-12 + 0.5, 0, 1)
    return VDD * volts


def bench_waves(lateness_ps, levels, current=60e-6, offset=0.0):
    """ref, fb, the pump current and vctrl for one cycle of each lateness.

    The current is +current while fb lags (ref to fb) and -current while it
    leads, plus a rectangle of offset charge 1 ns after each ref edge.
    """
    time = np.arange(0, (len(lateness_ps) + 1.5) * PERIOD, 0.25e-12)
    ref_edges = PERIOD * (1 + np.arange(len(lateness_ps)))
    fb_edges = ref_edges + np.array(lateness_ps) * 1e-12
    amps = np.zeros_like(time)
    for ref, fb in zip(ref_edges, fb_edges):
        inside = (time >= min(ref, fb)) & (time < max(ref, fb))
        amps[inside] += current if fb > ref else -current
        amps[(time >= ref + 1e-9) & (time < ref + 1.1e-9)] += offset / 0.1e-9
    vctrl = np.interp(time, ref_edges - PERIOD / 2, levels, left=levels[0])
    return time, square(ref_edges, time), square(fb_edges, time), amps, vctrl


def test_cycle_charges_give_the_lateness_and_charge_of_each_cycle():
    late = [0, 20, -50, 100]
    time, ref, fb, amps, vctrl = bench_waves(late, [0.2] * 4)
    rows = cp_transfer.cycle_charges(time, ref, fb, amps, vctrl, VDD)
    assert rows.shape == (4, 4)
    np.testing.assert_allclose(rows[:, 1] * 1e12, late, atol=0.01)
    # a lagging fb gives positive charge, Icp times the lateness
    np.testing.assert_allclose(rows[:, 3] * 1e15, [60e-6 * d * 1e-12 * 1e15 for d in late], atol=0.02)
    np.testing.assert_allclose(rows[:, 2], 0.2)


def test_cycle_charges_refuse_unequal_lengths_and_too_few_edges():
    time, ref, fb, amps, vctrl = bench_waves([0, 10, 10], [0.2] * 3)
    with pytest.raises(cp_transfer.TransferError):
        cp_transfer.cycle_charges(time, ref, fb, amps[:-1], vctrl, VDD)
    with pytest.raises((cp_transfer.TransferError, ValueError)):
        cp_transfer.cycle_charges(time, ref * 0, fb, amps, vctrl, VDD)
    with pytest.raises(ValueError):
        cp_transfer.cycle_charges(time, ref, fb, amps * np.nan, vctrl, VDD)


def rows_for(levels, charge, repeat=2):
    """Cycle rows: every point at every level, each held repeat cycles."""
    rows, edge = [], 0.0
    for level in levels:
        for point in cp_transfer.POINTS_PS:
            for _ in range(repeat):
                edge += PERIOD
                rows.append((edge, point * 1e-12, level, charge(level, point)))
    return np.array(rows)


def linear(icp=60e-6, zero_ps=0.0):
    return lambda level, point: icp * (point - zero_ps) * 1e-12


def test_settled_points_take_the_last_cycle_of_each_point():
    rows = rows_for([0.2, 0.35, 0.5], linear())
    # the first cycle of each pair carries an error that must be dropped
    rows[::2, 3] += 1e-15
    table, settle = cp_transfer.settled_points(rows)
    assert sorted(table) == [0.2, 0.35, 0.5]
    assert table[0.35][100][1] == pytest.approx(6e-15)
    assert table[0.2][-50][1] == pytest.approx(-3e-15)
    assert settle == pytest.approx(1e-15)


def test_settled_points_fail_on_a_missing_point_or_a_single_cycle():
    rows = rows_for([0.2, 0.35], linear())
    keep = ~((rows[:, 2] == 0.35) & (np.isclose(rows[:, 1], 5e-12, rtol=0, atol=1e-15)))
    with pytest.raises(cp_transfer.TransferError, match=r"\+5"):
        cp_transfer.settled_points(rows[keep])
    with pytest.raises(cp_transfer.TransferError):
        cp_transfer.settled_points(rows_for([0.2], linear(), repeat=1))


def test_zero_crossing_has_the_right_sign():
    for zero in (3.0, -4.0):
        table, _ = cp_transfer.settled_points(rows_for([0.35], linear(zero_ps=zero)))
        assert cp_transfer.zero_crossing_ps(table[0.35]) == pytest.approx(zero, abs=1e-9)


def test_zero_crossing_fails_without_a_crossing():
    table, _ = cp_transfer.settled_points(rows_for([0.35], lambda level, p: 1e-15 + 1e-18 * p))
    with pytest.raises(cp_transfer.TransferError):
        cp_transfer.zero_crossing_ps(table[0.35])


def test_icp_from_the_slope_and_no_factor_of_two():
    table, _ = cp_transfer.settled_points(rows_for([0.35], linear(icp=45e-6, zero_ps=2)))
    assert cp_transfer.icp(table[0.35]) == pytest.approx(45e-6)
    ratios = cp_transfer.gain_ratios(table[0.35], cp_transfer.icp(table[0.35]))
    assert set(ratios) == set(cp_transfer.POINTS_PS) - {0}
    assert all(r == pytest.approx(1.0) for r in ratios.values())


def test_icp_refuses_a_negative_slope():
    table, _ = cp_transfer.settled_points(rows_for([0.35], linear(icp=-60e-6)))
    with pytest.raises(cp_transfer.TransferError):
        cp_transfer.icp(table[0.35])


def compressed(low_level, high_level):
    """Gain 0.5 near zero at low_level, 1.5 near zero at high_level, else 1; zero crossing 3 ps at high_level."""
    def charge(level, point):
        gain = 0.5 if level == low_level and abs(point) <= 5 else 1.5 if level == high_level and abs(point) <= 5 else 1
        shift = 3 if level == high_level else 0
        return 60e-6 * gain * (point - shift) * 1e-12 if abs(point) <= 5 else 60e-6 * (point - shift * 1.5) * 1e-12
    return charge


@pytest.mark.parametrize("low_level, high_level", [(0.2, 0.5), (0.5, 0.2)])
def test_figures_pick_the_worst_level_in_either_order(low_level, high_level):
    table, _ = cp_transfer.settled_points(rows_for([0.2, 0.35, 0.5], compressed(low_level, high_level)))
    figures = cp_transfer.figures(table)
    assert figures["gain_ratio_min"] == pytest.approx(0.5, abs=1e-9)
    assert figures["gain_ratio_max"] == pytest.approx(1.5, abs=1e-9)
    assert figures["zero_ps"] == pytest.approx(3.0, abs=1e-9)
    assert figures["offset_fc"] == pytest.approx(60e-6 * 1.5 * 3e-12 * 1e15, abs=1e-9)
    assert figures["icp_ua"] == pytest.approx(60.0, rel=1e-9)


def test_the_end_of_the_run_is_checked():
    cp_transfer.reached_end("reached_end = 2.784e-07\nstop = 2.784e-07\n")
    with pytest.raises(cp_transfer.TransferError):
        cp_transfer.reached_end("reached_end = 1.0e-07\nstop = 2.784e-07\n")
    with pytest.raises(cp_transfer.TransferError):
        cp_transfer.reached_end("stop = 2.784e-07\n")


def test_cpu_time_is_read_or_fails():
    assert cp_transfer.cpu_seconds("Total analysis time (seconds) = 12.5\n") == 12.5
    with pytest.raises(cp_transfer.TransferError):
        cp_transfer.cpu_seconds("no such line\n")


def test_main_fails_on_a_garbled_file(tmp_path, monkeypatch):
    (tmp_path / "run.log").write_text("reached_end = 1e-9\nstop = 1e-9\nTotal analysis time (seconds) = 1\n")
    (tmp_path / "cp_transfer.txt").write_text("0 0.1 0 0.2\n1e-9 0.3 1e-9 0.4\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "0.7")
    with pytest.raises(cp_transfer.TransferError):
        cp_transfer.main()


def test_worst_seed_takes_the_farthest_of_either_sign():
    assert cp_transfer.worst_seed({1: 0.5, 2: -3.0, 3: 2.0}) == (2, -3.0)
    assert cp_transfer.worst_seed({1: 2.0, 2: -3.0, 3: 0.5}) == (2, -3.0)
    assert cp_transfer.worst_seed({4: 3.0, 5: -0.5}) == (4, 3.0)
    assert cp_transfer.worst_seed({5: -0.5, 4: 3.0}) == (4, 3.0)


def test_worst_seed_without_runs_fails():
    with pytest.raises(cp_transfer.TransferError):
        cp_transfer.worst_seed({})
    with pytest.raises(cp_transfer.TransferError):
        cp_transfer.worst_seed({1: 1.0, 2: float("nan")})


def line(offset_ps, current=30e-6, points=(0, 10, -10, 50, -50)):
    """Charge of an ideal pump whose zero crossing is at offset_ps."""
    return {p: (p * 1e-12, current * (p - offset_ps) * 1e-12) for p in points}


def test_zero_estimate_inside_and_outside_the_points():
    zero, outside = cp_transfer.zero_estimate(line(3.0))
    assert zero == pytest.approx(3.0, abs=1e-6) and not outside
    zero, outside = cp_transfer.zero_estimate(line(80.0))
    assert zero == pytest.approx(80.0, abs=1e-6) and outside
    zero, outside = cp_transfer.zero_estimate(line(-80.0))
    assert zero == pytest.approx(-80.0, abs=1e-6) and outside


def test_zero_estimate_of_a_falling_charge_fails():
    with pytest.raises(cp_transfer.TransferError):
        cp_transfer.zero_estimate(line(80.0, current=-30e-6))
    with pytest.raises(cp_transfer.TransferError):
        cp_transfer.zero_estimate({0: (0.0, 1e-15)})
