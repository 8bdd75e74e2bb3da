"""Charge pump transfer tests"""

import importlib.util
import itertools
from pathlib import Path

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


# the deck's schedule and its reading

ROOT = Path(__file__).resolve().parents[2]
DECK = ROOT / "benches" / "cp_transfer.sp"


def test_schedule_holds_every_level_lateness_and_sign():
    cycles = cp_transfer.schedule()
    for level in range(len(cp_transfer.LEVELS)):
        points = {late for at, late in cycles if at == level}
        assert points == set(cp_transfer.POINTS_PS)
        # three cycles at zero lateness after the level's opening, one after another
        lates = [late for at, late in cycles if at == level]
        run = max(len(list(group)) for late, group in itertools.groupby(lates) if late == 0)
        assert run >= cp_transfer.ZERO_CYCLES
    # the levels come in order, each opening at -100 ps
    assert [at for at, _ in cycles] == sorted(at for at, _ in cycles)
    assert cycles[0] == (0, 0.0) and cycles[1] == (0, -100.0)


def test_the_deck_holds_the_generated_schedule_and_the_settings():
    text = DECK.read_text()
    assert cp_transfer.marked(text, "schedule") == cp_transfer.schedule_block(cp_transfer.schedule(), cp_transfer.LEVELS)
    assert tuple(cp_transfer.marked(text, "settings")) == cp_transfer.SETTINGS
    circuit = cp_transfer.marked(text, "circuit")
    assert not any(line.startswith(("vctl", "vdt", "vfbmark", ".tran", ".option", ".param")) for line in circuit)
    assert any(line.startswith("bfb fbsrc 0 v = ") and "v(dt)" in line for line in circuit)
    assert ".tran {tstep} {stop} 0 {tmax} uic" in text.splitlines()


def pwl_pairs(lines, name):
    """(time s, value) pairs of a PWL source in a schedule block."""
    start = next(k for k, line in enumerate(lines) if line.startswith(name + " "))
    text = lines[start].split("pwl(", 1)[1]
    for line in lines[start + 1:]:
        if not line.startswith("+"):
            break
        text += " " + line[1:]
    words = text.replace(")", " ").split()
    times = [float(w[:-1]) * 1e-12 if w.endswith("p") else float(w) for w in words[::2]]
    return list(zip(times, words[1::2]))


def test_the_marks_are_the_corners_of_fb_and_dt_steps_between_pulses():
    cycles = [(0, 0.0), (0, -100.0), (0, -100.0), (0, 7.5), (1, 7.5), (1, 0.0)]
    lines = cp_transfer.schedule_block(cycles, ("0.2", "{vdd/2}"))
    marks = pwl_pairs(lines, "vfbmark")
    times = [t for t, _ in marks[1:]]
    expected = []
    for k, (_, late) in enumerate(cycles):
        start = k * PERIOD + late * 1e-12
        # fb rises half a period after the edge plus the next cycle's lateness
        rise = k * PERIOD + PERIOD / 2 + cycles[min(k + 1, len(cycles) - 1)][1] * 1e-12
        expected += [start, start + 25e-12, rise, rise + 25e-12]
    # the first cycle's falling corner at zero is the PWL's first point
    np.testing.assert_allclose(times, expected[1:], atol=1e-16)
    assert [v for _, v in marks] == ["1", "0", "0", "1"] * len(cycles)
    dt = pwl_pairs(lines, "vdt")
    # each step a quarter period after the edge before the cycle that takes it
    np.testing.assert_allclose([t for t, _ in dt[1:]],
                               [0.25 * PERIOD, 0.26 * PERIOD, 2.25 * PERIOD, 2.26 * PERIOD, 4.25 * PERIOD, 4.26 * PERIOD],
                               atol=1e-16)
    assert [float(v) for _, v in dt] == [0, 0, -100, -100, 7.5, 7.5, 0]
    ctl = pwl_pairs(lines, "vctl")
    assert ctl[1:] == [(pytest.approx(3.5 * PERIOD), "0.2"), (pytest.approx(3.7 * PERIOD), "{vdd/2}")]
    assert "stop=18400p" in lines[1]


def deck_fb(time, dt):
    """fb as the deck's B-source makes it from the dt PWL, in units of vdd."""
    late = np.interp(time, [t for t, _ in dt], [float(v) for _, v in dt])
    x = (time - late * 1e-12) / PERIOD
    x -= np.floor(x)
    edge = 25e-12 / PERIOD
    return np.where(x < edge, 1 - x / edge, np.where(x < 0.5, 0, np.where(x < 0.5 + edge, (x - 0.5) / edge, 1)))


def test_fb_is_straight_between_the_marks_of_the_deck():
    """Every corner of the B-source's fb is a corner of vfbmark, where ngspice steps."""
    lines = cp_transfer.marked(DECK.read_text(), "schedule")
    marks = pwl_pairs(lines, "vfbmark")
    dt = pwl_pairs(lines, "vdt")
    times = np.array([t for t, _ in marks])
    assert np.all(np.diff(times) > 0)
    np.testing.assert_allclose(deck_fb(times, dt), [float(v) for _, v in marks], atol=1e-6)
    # between two marks fb is a straight line: five points inside each span
    inside = times[:-1, None] + np.diff(times)[:, None] * np.linspace(0.1, 0.9, 5)[None, :]
    ends = deck_fb(times, dt)
    straight = ends[:-1, None] + (ends[1:] - ends[:-1])[:, None] * np.linspace(0.1, 0.9, 5)[None, :]
    np.testing.assert_allclose(deck_fb(inside.ravel(), dt), straight.ravel(), atol=1e-6)


def test_a_schedule_block_refuses_levels_out_of_order_or_a_lateness_too_great():
    with pytest.raises(ValueError):
        cp_transfer.schedule_block([(0, 0.0), (1, 0.0), (0, 0.0)], ("0.2", "0.3"))
    with pytest.raises(ValueError):
        cp_transfer.schedule_block([(0, 0.0), (0, 900.0)], ("0.2",))
    with pytest.raises(ValueError):
        cp_transfer.schedule_block([(0, 0.0), (0, 5.0)], ("0.2", "0.3"))


def schedule_rows(cycles, volts, charge, delay=12e-12):
    """Cycle rows as cycle_charges gives them, for every cycle but the first."""
    return np.array([(k * PERIOD + delay, late * 1e-12, volts[level], charge(k, level, late))
                     for k, (level, late) in enumerate(cycles) if k > 0])


def test_read_schedule_takes_the_last_cycle_of_each_point_and_the_zero_cycles():
    cycles = cp_transfer.schedule()
    volts = (0.2, 0.35, 0.5)
    count = len(cycles)

    # every cycle carries its own error; a point's last cycle none
    def charge(k, level, late):
        last = k == count - 1 or cycles[k + 1] != cycles[k]
        return 30e-6 * (late - 3) * 1e-12 + (0 if last else (k % 7 + 1) * 1e-18)

    table, zeros, settle = cp_transfer.read_schedule(schedule_rows(cycles, volts, charge), cycles)
    assert sorted(table) == pytest.approx(volts)
    for level in table:
        assert sorted(table[level]) == sorted(cp_transfer.POINTS_PS)
        for point, (late, q) in table[level].items():
            assert late == pytest.approx(point * 1e-12)
            assert q == pytest.approx(30e-6 * (point - 3) * 1e-12, abs=1e-24)
        assert len(zeros[level]) == 3
        assert cp_transfer.zero_crossing_ps(table[level]) == pytest.approx(3.0)
    # the openings' last two cycles: the second last carries (k % 7 + 1) aC
    expected = max((k % 7 + 1) * 1e-18 for k in range(1, count - 1)
                   if cycles[k][1] == -100 and cycles[k + 1][1] != -100)
    assert settle == pytest.approx(expected)
    figures = cp_transfer.figures(table)
    assert figures["gain_ratio_min"] == pytest.approx(1.0) and figures["gain_ratio_max"] == pytest.approx(1.0)


def test_zero_spread_in_charge_and_in_time_at_the_level_icp():
    cycles = cp_transfer.schedule()
    zero_runs = {}

    def charge(k, level, late):
        if late == 0:
            zero_runs.setdefault(level, []).append(k)
            extra = [0, 0.3e-18, -0.6e-18][len(zero_runs[level]) % 3] * (level + 1)
            return extra
        return (20e-6 + 10e-6 * level) * late * 1e-12

    table, zeros, _ = cp_transfer.read_schedule(schedule_rows(cycles, (0.2, 0.35, 0.5), charge), cycles)
    spread, resolution = cp_transfer.zero_spread(table, zeros)
    # widest at the last level: 0.9 aC * 3, over 40 uA
    assert spread == pytest.approx(2.7e-18)
    assert resolution == pytest.approx(max(0.9e-18 * (n + 1) / (20e-6 + 10e-6 * n) for n in range(3)))


@pytest.mark.parametrize("garble", ["late", "gap", "short", "level", "edge"])
def test_read_schedule_fails_on_a_garbled_run(garble):
    cycles = cp_transfer.schedule()
    rows = schedule_rows(cycles, (0.2, 0.35, 0.5), lambda k, level, late: 30e-6 * late * 1e-12)
    if garble == "late":
        rows[20, 1] += 6e-12
    elif garble == "gap":
        rows = np.delete(rows, 20, axis=0)
    elif garble == "short":
        rows = rows[:-1]
    elif garble == "level":
        rows[30, 2] += 0.05
    else:
        rows[10, 0] += PERIOD / 4
    with pytest.raises(cp_transfer.TransferError):
        cp_transfer.read_schedule(rows, cycles)


def schedule_waves(cycles, volts, current, zero_charge, step=0.5e-12):
    """The deck's four vectors for a schedule: a pump of the given current from
    ref to fb (either sign), and a rectangle of zero_charge(k) 1 ns after ref's edge."""
    time = np.arange(int((len(cycles) - 0.25) * PERIOD / step)) * step
    ref_edges = PERIOD * np.arange(len(cycles)) + 12e-12
    fb_edges = ref_edges + np.array([late for _, late in cycles]) * 1e-12
    amps = np.zeros_like(time)
    # a rectangle from a to b on the samples from a - step/2 on, which the trapezoid integrates to (b - a)
    for k, (ref, fb) in enumerate(zip(ref_edges, fb_edges)):
        inside = (time >= min(ref, fb) - step / 2) & (time < max(ref, fb) - step / 2)
        amps[inside] += current if fb > ref else -current
        amps[(time >= ref + 1e-9 - step / 2) & (time < ref + 1.1e-9 - step / 2)] += zero_charge(k) / 0.1e-9
    levels = np.array([volts[level] for level, _ in cycles])
    vctrl = levels[np.clip(np.floor(time / PERIOD + 0.5).astype(int), 0, len(cycles) - 1)]
    return time, square(ref_edges, time), square(fb_edges, time), amps, vctrl


def test_main_reads_a_known_run(tmp_path, monkeypatch, capsys):
    cycles = cp_transfer.schedule()
    zero_cycles = [k for k, (_, late) in enumerate(cycles) if late == 0 and k > 0]

    # Q(0) = -0.09 fC at every cycle but one zero cycle of the last level, which carries 0.006 fC more
    def zero_charge(k):
        return -0.09e-15 + (0.006e-15 if k == zero_cycles[-2] else 0)

    time, ref, fb, amps, vctrl = schedule_waves(cycles, (0.2, 0.35, 0.5), 30e-6, zero_charge)
    columns = np.column_stack([time, ref, time, fb, time, amps, time, vctrl])
    np.savetxt(tmp_path / "cp_transfer.txt", columns)
    stop = (len(cycles) - 0.25) * PERIOD
    (tmp_path / "run.log").write_text(f"reached_end = {time[-1]:.10e}\nstop = {stop:.10e}\n"
                                      "Total analysis time (seconds) = 321.5\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    # the run's last sample falls a step short of stop
    monkeypatch.setattr(cp_transfer, "reached_end", lambda log: None)
    cp_transfer.main()
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.strip().splitlines())
    # -0.09 fC at 30 uA crosses at +3 ps
    assert float(printed["zero_ps"]) == pytest.approx(3.0, abs=0.01)
    assert float(printed["gain_ratio_min"]) == pytest.approx(1.0, abs=0.005)
    assert float(printed["gain_ratio_max"]) == pytest.approx(1.0, abs=0.005)
    assert float(printed["icp_ua"]) == pytest.approx(30.0, rel=1e-3)
    assert float(printed["zero_spread_fc"]) == pytest.approx(0.006, rel=1e-3)
    assert float(printed["resolution_ps"]) == pytest.approx(0.2, rel=2e-3)
    assert float(printed["settle_fc"]) == pytest.approx(0, abs=1e-6)
    assert float(printed["cpu_s"]) == 321.5


def test_main_fails_on_a_run_that_stopped_early(tmp_path, monkeypatch):
    cycles = cp_transfer.schedule()
    time, ref, fb, amps, vctrl = schedule_waves(cycles[:30], (0.2, 0.35, 0.5), 30e-6, lambda k: 0.0, step=1e-12)
    np.savetxt(tmp_path / "cp_transfer.txt", np.column_stack([time, ref, time, fb, time, amps, time, vctrl]))
    (tmp_path / "run.log").write_text(f"reached_end = {time[-1]:.10e}\nstop = {time[-1]:.10e}\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    with pytest.raises(cp_transfer.TransferError, match="schedule"):
        cp_transfer.main()


def test_the_mismatch_bench_keeps_its_points_and_the_transfer_deck_s_settings():
    spec = importlib.util.spec_from_file_location("cp_mismatch", ROOT / "benches" / "cp_mismatch.py")
    bench = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(bench)
    cycles = bench.cycles()
    assert {late for _, late in cycles} == set(bench.POINTS_PS) == {0, 10, -10, 50, -50}
    assert bench.transfer_deck("settings").splitlines() == list(cp_transfer.SETTINGS)
    assert "xpump up upb dn dnb" in bench.transfer_deck("circuit")
    block = cp_transfer.schedule_block(cycles, bench.LEVEL)
    assert block[-1] == "vctl vctrl 0 pwl(0 {vdd/2})"
