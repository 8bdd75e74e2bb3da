"""Monitor bench measurement tests"""

import numpy as np
import pytest

from qclk import monitor

VDD = 0.7
PERIOD = 200e-12


def clock(time, delay, duty=0.5):
    """A 5 GHz clock rising at delay + k PERIOD, 1 ps ramps."""
    phase = np.mod(time - delay, PERIOD)
    rise = np.clip(phase / 1e-12, 0, 1)
    fall = np.clip((phase - duty * PERIOD) / 1e-12, 0, 1)
    return VDD * (rise - fall)


def test_rising_error_reads_a_known_skew_and_ignores_duty():
    time = np.arange(0, 20e-9, 0.25e-12)
    i = clock(time, 10e-12)
    # Q 3 deg late, and a duty of 53%, which an XOR would read as 5.4 deg more
    q = clock(time, 10e-12 + PERIOD * (0.25 + 3 / 360), duty=0.53)
    assert monitor.rising_error_deg(time, i, q, VDD, 2e-9, 18e-9) == pytest.approx(3.0, abs=0.01)
    # the other order is 270 deg less 90, far from a small error
    assert monitor.rising_error_deg(time, q, i, VDD, 2e-9, 18e-9) == pytest.approx(177.0, abs=0.01)
    early = clock(time, 10e-12 + PERIOD * (0.25 - 6 / 360))
    assert monitor.rising_error_deg(time, i, early, VDD, 2e-9, 18e-9) == pytest.approx(-6.0, abs=0.01)


def test_rising_error_fails_with_too_few_edges():
    time = np.arange(0, 2e-9, 0.25e-12)
    with pytest.raises(monitor.MonitorError):
        monitor.rising_error_deg(time, clock(time, 0), clock(time, 50e-12), VDD, 1.0e-9, 1.3e-9)


def test_worst_picks_the_largest_magnitude_in_both_orders():
    assert monitor.worst({(1, -6): 0.4, (2, 6): -0.9}) == ((2, 6), -0.9)
    assert monitor.worst({(2, 6): -0.9, (1, -6): 0.4}) == ((2, 6), -0.9)
    assert monitor.worst({"a": 0.2, "b": 0.7}) == ("b", 0.7)
    assert monitor.worst({"b": 0.7, "a": 0.2}) == ("b", 0.7)


def test_worst_fails_on_nothing_or_nan():
    with pytest.raises(monitor.MonitorError):
        monitor.worst({})
    with pytest.raises(monitor.MonitorError):
        monitor.worst({"a": 0.1, "b": float("nan")})


def test_signed_bytes():
    assert monitor.signed(0) == 0
    assert monitor.signed(5) == 5
    assert monitor.signed(0xfb) == -5
    assert monitor.signed(128) == -128
    with pytest.raises(monitor.MonitorError):
        monitor.signed(256)


BUS = """* a bus
0        0s 0s 0s 0s 0s 0s 0s 0s  0s 0s 0s 0s  0s 0s
1e-9     0s 0s 0s 0s 0s 0s 0s 0s  0s 0s 0s 0s  0s 1s
2e-9     0s 1s 0s 0s 0s 0s 0s 0s  0s 1s 1s 1s  1s 1s
3e-9     0s 0s 0s 0s 0s 0s 0s 0s  1s 0s 0s 1s  0s 1s
4e-9     0s 0s 1s 1s 0s 0s 0s 0s  0s 1s 1s 1s  1s 1s
5e-9     0s 0s 0s 0s 0s 0s 0s 0s  1s 0s 0s 0s  0s 1s
6e-9     0s 0s 0s 0s 0s 0s 0s 0s  0s 0s 1s 0s  0s 1s
"""


def test_bus_reads_are_named_from_the_window_register():
    found = monitor.reads(monitor.bus_events(BUS), 7e-9)
    assert found == [(3e-9, 4e-9, "qerr_ibqb"), (5e-9, 6e-9, "duty_qb"), (6e-9, 7e-9, "status")]


def test_garbled_bus_fails():
    with pytest.raises(monitor.MonitorError):
        monitor.bus_events(BUS.replace("1e-9     0s", "1e-9     2s"))
    with pytest.raises(monitor.MonitorError):
        monitor.bus_events(BUS.replace("3e-9     0s 0s", "3e-9     0s"))
    with pytest.raises(monitor.MonitorError):
        monitor.bus_events(BUS.replace("4e-9", "1.5e-9"))
    with pytest.raises(monitor.MonitorError):
        monitor.bus_events("* nothing\n")


def bits(time, schedule):
    """Eight bit waveforms holding each (start, value) of the schedule."""
    value = np.zeros_like(time, dtype=int)
    for start, byte in schedule:
        value[time >= start] = byte
    return [VDD * ((value >> k) & 1).astype(float) for k in range(8)]


def test_registers_read_each_byte_and_refuse_a_middle_level():
    time = np.linspace(0, 7e-9, 701)
    wave = bits(time, [(3e-9, 0xfd), (5e-9, 0x07), (6e-9, 0x10)])
    found = monitor.reads(monitor.bus_events(BUS), 7e-9)
    values = monitor.registers(time, wave, found, VDD, margin=0.2e-9)
    assert values == {"qerr_ibqb": 0xfd, "duty_qb": 0x07, "status": 0x10}
    assert monitor.signed(values["qerr_ibqb"]) * monitor.QERR_DEG == -1.5
    wave[3] = np.full_like(time, VDD / 2)
    with pytest.raises(monitor.MonitorError):
        monitor.registers(time, wave, found, VDD, margin=0.2e-9)


def test_read_raw_round_trip_and_garbled(tmp_path):
    header = ("Title: t\nPlotname: Transient Analysis\nFlags: real\nNo. Variables: 3\n"
              "No. Points: 4\nVariables:\n\t0\ttime\ttime\n\t1\tv(a)\tvoltage\n\t2\tv(b)\tvoltage\nBinary:\n")
    data = np.array([[0, 1, 2], [1, 3, 4], [2, 5, 6], [3, 7, 8]], dtype="<f8")
    path = tmp_path / "a.raw"
    path.write_bytes(header.encode() + data.tobytes())
    wave = monitor.read_raw(path)
    assert list(wave["v(b)"]) == [2, 4, 6, 8]
    assert list(wave["time"]) == [0, 1, 2, 3]
    path.write_bytes(header.encode() + data.tobytes()[:-8])
    with pytest.raises(monitor.MonitorError):
        monitor.read_raw(path)
    with pytest.raises(monitor.MonitorError):
        monitor.read_raw(tmp_path / "missing.raw")


# held levels, the qerr-alone bus and its judge

def _detector_wave(levels, slope, period=200e-12, per_window=4):
    """x and f1 of windows whose settled levels are known, f1 drifting inside each."""
    times, xs, fs, spans = [], [], [], {}
    t0 = 0.0
    for key, level in levels.items():
        spans[key] = (t0, t0 + per_window * period)
        offset = level * (1 - slope)
        for k in range(per_window):
            f1 = level + 0.02 * (1 - k / per_window) * (1 if len(spans) % 2 else -1)
            grid = np.linspace(t0 + k * period, t0 + (k + 1) * period, 401)[:-1]
            # a sine about offset + slope f1
            mean = offset + slope * f1
            x = mean + 0.3 * np.sin(2 * np.pi * (grid - grid[0]) / period)
            times.append(grid)
            xs.append(x)
            fs.append(np.full(grid.size, f1))
        t0 += per_window * period
    times.append([t0])
    xs.append([xs[-1][0]])
    fs.append([fs[-1][-1]])
    time = np.concatenate(times)
    return time, np.concatenate(xs), np.concatenate(fs), spans


def test_held_levels_known_answer():
    levels = {"a": 0.33, "b": 0.38, "c": 0.35}
    time, x, f1, spans = _detector_wave(levels, 0.25)
    found, slope = monitor.held_levels(time, x, f1, spans, 200e-12)
    assert slope == pytest.approx(0.25, abs=0.02)
    for key, level in levels.items():
        assert found[key] == pytest.approx(level, abs=2e-3)


def test_held_levels_needs_two_windows_and_a_sane_slope():
    time, x, f1, spans = _detector_wave({"a": 0.33, "b": 0.38}, 0.25)
    with pytest.raises(monitor.MonitorError):
        monitor.held_levels(time, x, f1, {"a": spans["a"]}, 200e-12)
    with pytest.raises(monitor.MonitorError):
        monitor.held_levels(time, x, f1, {"a": spans["a"], "b": (1e-6, 2e-6)}, 200e-12)


def test_period_means_of_a_ramp():
    time = np.linspace(0, 1e-9, 1001)
    means = monitor.period_means(time, time / 1e-9, 0, 1e-9, 250e-12)
    assert means == pytest.approx([0.125, 0.375, 0.625, 0.875], abs=1e-6)
    with pytest.raises(monitor.MonitorError):
        monitor.period_means(time, time, 0, 0.3e-9, 250e-12)


def test_skew_bus_reads_each_skew_in_turn():
    text, stop, switches = monitor.skew_bus(20e-9, 3.2e-9, 172, 60, 3)
    names = [name for _, _, name in monitor.reads(monitor.bus_events(text), stop)]
    assert names == ["status", "qerr_iq", "duty_i", "duty_q", "status",
                     "status", "qerr_iq", "status", "status", "qerr_iq", "status"]
    rows = monitor.bus_events(text)
    # ctrl gets 0x40 (qerr alone, enable low) three times; window 0x80 keeps the duties twice
    assert sum(addr == 0x0 and we and wdata == 0x40 for _, wdata, addr, we, _ in rows) == 3
    assert sum(addr == 0x7 and we and wdata == 0x80 for _, wdata, addr, we, _ in rows) == 2
    assert len(switches) == 2 and stop > rows[-1][0]
    # each skew is set while the monitor rests, before its reading starts
    starts = [time for time, wdata, addr, we, _ in rows if addr == 0x0 and we and wdata == 0x40]
    reads_qerr = [start for start, _, name in monitor.reads(rows, stop) if name == "qerr_iq"]
    for switch, start, before in zip(switches, starts[1:], reads_qerr):
        assert before < switch < start


def _register_wave(text, stop, values, vdd=0.7):
    """r0..r7 holding each read's byte over its stretch, values given in the reads' order."""
    found = monitor.reads(monitor.bus_events(text), stop)
    assert len(found) == len(values)
    time = np.linspace(0, stop, 40001)
    bits = np.zeros((8, time.size))
    for (start, end, _), value in zip(found, values):
        inside = (time >= start) & (time < end)
        for k in range(8):
            bits[k, inside] = vdd * (value >> k & 1)
    wave = {"time": time}
    wave.update({f"v(r{k})": bits[k] for k in range(8)})
    return wave


def test_judge_skews_signs_and_duties():
    text, stop, _ = monitor.skew_bus(20e-9, 3.2e-9, 172, 60, 3)
    # qerr -8, 0 and +5 steps; duty I +3 steps, duty Q -2 steps; done after each reading
    wave = _register_wave(text, stop, [0, 256 - 8, 3, 254, 0x10, 0, 0, 0x10, 0, 5, 0x10])
    found, duties = monitor.judge_skews(wave, text, stop, 0.7, [-3.0, 0.2, 2.0])
    assert [f["qerr_iq_deg"] for f in found] == [-4.0, 0.0, 2.5]
    assert [f["error_iq_deg"] for f in found] == pytest.approx([-1.0, -0.2, 0.5])
    assert duties["duty_i"] == pytest.approx(0.5 + 3 / 360)
    assert duties["duty_q"] == pytest.approx(0.5 - 2 / 360)
    assert [f["qerr_iq_code"] for f in found] == [-8, 0, 5]
    assert (duties["duty_i_code"], duties["duty_q_code"]) == (3, -2)


def test_mean_period_of_a_clock():
    time = np.linspace(0, 2e-9, 20001)
    wave = 0.35 * (1 + np.sin(2 * np.pi * 5e9 * time))
    assert monitor.mean_period(time, wave, 0.35, 0.1e-9, 1.9e-9) == pytest.approx(200e-12, rel=1e-4)
    with pytest.raises(monitor.MonitorError):
        monitor.mean_period(time, wave, 0.35, 0.1e-9, 0.4e-9)
    with pytest.raises(monitor.MonitorError):
        monitor.mean_period(time, np.zeros_like(time), 0.35, 0, 2e-9)


def test_judge_skews_fails_when_a_reading_did_not_finish():
    text, stop, _ = monitor.skew_bus(20e-9, 3.2e-9, 172, 60, 3)
    wave = _register_wave(text, stop, [0, 0, 0, 0, 0x10, 0, 0, 0x00, 0, 0, 0x10])
    with pytest.raises(monitor.MonitorError):
        monitor.judge_skews(wave, text, stop, 0.7, [0.0, 0.0, 0.0])
    # a skew without its reading is a fault of the bench
    with pytest.raises(monitor.MonitorError):
        monitor.judge_skews(wave, text, stop, 0.7, [0.0, 0.0])


def test_skew_codes_from_a_line():
    # 0.5 deg a code, +2.8 deg at code 16
    measured = {0: -5.2, 16: 2.8, 31: 10.3}
    assert monitor.skew_codes(measured, [-6, 0, 6]) == {-6: 0, 0: 10, 6: 22}
    # a falling line is a wiring fault
    with pytest.raises(monitor.MonitorError):
        monitor.skew_codes({0: 5.0, 31: -5.0}, [0])
    with pytest.raises(monitor.MonitorError):
        monitor.skew_codes({16: 1.0}, [0])


def test_stand_in_copies_the_detector_filter():
    """The monitor deck's detector stand-in holds quad_det's own filter passives."""
    from pathlib import Path
    import re
    root = Path(__file__).resolve().parents[2]
    schematic = (root / "design/quad_det.sch").read_text()
    deck = (root / "benches/monitor.sp").read_text()
    found = {}
    for name in ("R1", "C1", "R2", "C2"):
        match = re.search(rf"name={name} value=\\{{([^\\}}]+)\\}}", schematic)
        assert match, f"quad_det has no {name}"
        found[name] = match.group(1)
    copies = {"R1": "rheld_1", "C1": "cheld_1", "R2": "rheld_2", "C2": "cheld_2"}
    for name, copy in copies.items():
        line = re.search(rf"^{copy} \S+ \S+ \{{([^}}]+)\}}", deck, re.M)
        assert line, f"the deck has no {copy}"
        assert line.group(1) == found[name], f"{copy} is {line.group(1)}, quad_det's {name} is {found[name]}"


def _bits_wave(clock_edges, sel_edges, n=40, tref=1.0):
    """A run's saved bits on a grid of ten samples a reference period, each bit
    toggling just after the given edges (edges at 1 + k tref)."""
    time = np.arange(0, n * tref, tref / 10)
    wave = {"time": time}
    for name in monitor.SCHEDULE_BITS:
        edges = clock_edges if name == "v(cmp_clk)" else sel_edges if name == "v(sel0)" else []
        level = np.zeros_like(time)
        for k in edges:
            level = np.where(time > 1 + k * tref + 0.05, 1 - level, level)
        wave[name] = level
    return wave


def test_schedule_known_answer():
    # a search starting at 2: clock up at 6, down at 7, up at 8, down at 9
    wave = _bits_wave([6, 7, 8, 9], [2])
    grid, sample = monitor.schedule(wave, 1.0, 1.0, 1.0)
    assert grid == [2, 6, 7, 8, 9]
    assert sample == [7, 9]


def test_schedule_adds_a_start_without_a_bit_change():
    grid, _ = monitor.schedule(_bits_wave([10, 11], []), 1.0, 1.0, 1.0)
    assert grid == [6, 10, 11]


def test_outside_schedule_in_both_orders():
    wide = monitor.schedule(_bits_wave([6, 7, 8, 9], [2]), 1.0, 1.0, 1.0)
    narrow = monitor.schedule(_bits_wave([6, 7], [2]), 1.0, 1.0, 1.0)
    assert monitor.outside_schedule(_bits_wave([6, 7], [2]), 1.0, 1.0, 1.0, wide) == ([], [])
    assert monitor.outside_schedule(_bits_wave([6, 7, 8, 9], [2]), 1.0, 1.0, 1.0, narrow) == ([8, 9], [9])


def test_schedule_fails_on_a_missing_bit_or_a_still_clock():
    wave = _bits_wave([6, 7], [2])
    del wave["v(mon_swap)"]
    with pytest.raises(monitor.MonitorError):
        monitor.schedule(wave, 1.0, 1.0, 1.0)
    with pytest.raises(monitor.MonitorError):
        monitor.schedule(_bits_wave([], [2]), 1.0, 1.0, 1.0)


def test_schedule_deck_runs_the_controllers_logic():
    """The logic-alone deck that gives the controller runs their schedule holds
    the same controller instance, bus, clocks and monitor-bit bridges as the
    controller deck, and saves every bit that the schedule reads."""
    from pathlib import Path
    import re
    root = Path(__file__).resolve().parents[2]
    deck = (root / "benches/monitor.sp").read_text()
    logic = (root / "benches/monitor_schedule.sp").read_text()

    def element(text, name):
        match = re.search(rf"^{name} .*?(?=^[^+\s])", text, re.M | re.S)
        assert match, f"no {name}"
        return " ".join(match.group(0).replace("\n+", " ").split())

    for name in ("actl", "abus", "aclocks", r"\.model ctl", r"\.model bus", r"\.model clocks", r"\.model d2a",
                 r"\.model a2d"):
        assert element(deck, name) == element(logic, name)
    # the same controller outputs into the bridges, in the same order
    assert element(deck, "aout").split("]")[0] == element(logic, "aout").split("]")[0]
    saved = " ".join(re.findall(r"^(?:\.save|\+) (.*)$", logic, re.M))
    for bit in monitor.SCHEDULE_BITS:
        assert bit in saved.split(), f"the schedule deck saves no {bit}"
