"""Start-up bench tests, on waveforms written as the start bench's decks write them"""

import math
import re
from pathlib import Path

import numpy as np
import pytest

from qclk import osc, sim, start

ROOT = Path(__file__).resolve().parents[2]


# the slow case's run: 0.3 ns to enable, 1.5 ns allowed for the start, 1.5 ns of tail
STOP = start.stop(1.5e-9)


def run(start_at=None, stop=STOP, step=start.STEP, freq=3e9, swing=0.15, latch=False):
    """p0, p180 and vring of a ring flat at mid-rail until start_at (None: never), then running."""
    time = np.arange(0, stop + step / 2, step)
    on = np.zeros_like(time) if start_at is None else (time >= start_at).astype(float)
    if latch:
        # a static differential state: p0 high and p180 low, no crossing
        wave = np.ones_like(time)
    else:
        wave = np.sin(2 * np.pi * freq * (time - (start_at or 0)))
    p0 = 0.16 + swing * on * wave
    p180 = 0.16 - swing * on * wave
    return {"time": time, "v(p0)": p0, "v(p180)": p180, "v(xvco.vring)": np.full_like(time, 0.32)}


def test_a_ring_that_starts_reads_its_start_after_enable():
    # diff = 0.3 sin, level 0.16: it first passes the level a quarter of asin(0.16/0.3) after the start
    at = osc.START_EN + 0.8e-9
    running, start_ns = start.judge(run(at), STOP)
    expected = at + np.arcsin(0.16 / 0.3) / (2 * np.pi * 3e9) - osc.START_EN
    assert running
    assert start_ns == pytest.approx(expected * 1e9, abs=start.STEP * 1e9)
    assert start_ns == pytest.approx(0.83, abs=0.01)


def test_a_ring_that_never_starts_fails():
    running, start_ns = start.judge(run(None), STOP)
    assert not running
    assert math.isnan(start_ns)


def test_a_latched_ring_fails():
    running, _ = start.judge(run(osc.START_EN + 0.2e-9, latch=True), STOP)
    assert not running


def test_a_small_swing_fails():
    # diff swings 0.12 V peak to peak, under half of vring's 0.32 V
    assert not start.judge(run(osc.START_EN + 0.2e-9, swing=0.03), STOP)[0]


def test_a_swing_that_never_passes_the_start_level_is_no_reading():
    # diff swings 0.6 V peak to peak, over half of a 0.64 V vring, but never 0.32 V from zero
    data = run(osc.START_EN + 0.2e-9)
    data["v(xvco.vring)"] = np.full_like(data["time"], 0.64)
    with pytest.raises(sim.SimError, match="could not be read"):
        start.judge(data, STOP)


def test_a_start_too_late_for_the_tail_fails():
    # two cycles at 3 GHz in the last 0.6 ns: fewer than three rising crossings in the tail
    assert not start.judge(run(STOP - 0.6e-9), STOP)[0]


def test_the_judge_is_the_osc_benchs():
    data = run(osc.START_EN + 0.5e-9, stop=osc.START_STOP)
    ours = start.judge(data, stop=osc.START_STOP)
    theirs = osc.started(data["time"], data["v(p0)"] - data["v(p180)"], data["v(xvco.vring)"],
                         osc.START_EN, osc.START_STOP)
    assert ours == theirs


def test_a_short_or_incomplete_run_fails():
    with pytest.raises(sim.SimError, match="stopped"):
        start.judge(run(osc.START_EN + 0.2e-9, stop=STOP - 0.5e-9), STOP)
    data = run(osc.START_EN + 0.2e-9)
    del data["v(xvco.vring)"]
    with pytest.raises(sim.SimError, match="lacks"):
        start.judge(data, STOP)
    data = run(osc.START_EN + 0.2e-9)
    data["v(p0)"] = data["v(p0)"][:-3]
    with pytest.raises(sim.SimError):
        start.judge(data, STOP)


def test_a_garbled_file_fails(tmp_path):
    path = tmp_path / "start_1_slow.txt"
    path.write_text("0 0.1 0 0.1 0 0.3\n1e-12 nan 1e-12 0.1 1e-12 0.3\n")
    with pytest.raises(sim.SimError):
        sim.read_wrdata(path, start.COLUMNS)
    with pytest.raises(sim.SimError):
        sim.read_wrdata(tmp_path / "absent.txt", start.COLUMNS)


def test_summary_counts_failures_and_picks_the_latest_start_in_either_order():
    results = [(0, "slow", True, 0.96), (1, "slow", True, 0.21), (2, "fast", True, 1.30), (3, "slow", False, math.nan)]
    for ordered in (results, results[::-1]):
        failures, worst = start.summary(ordered)
        assert failures == 1
        assert worst == (2, "fast", 1.30)


def test_summary_of_no_start_and_of_nothing():
    assert start.summary([(0, "slow", False, math.nan)]) == (1, None)
    with pytest.raises(sim.SimError):
        start.summary([])


def test_cases_are_band_7_at_the_foot_and_band_0_at_the_top():
    assert [(name, band) for name, band, _ in start.CASES] == [("slow", 7), ("fast", 0)]
    assert start.bits(7) == (1, 1, 1)
    assert start.bits(0) == (0, 0, 0)
    assert start.bits(6) == (0, 1, 1)
    assert start.vctrl(7, 0.7) == pytest.approx(0.2)
    assert start.vctrl(0, 0.735) == pytest.approx(0.535)
    with pytest.raises(ValueError):
        start.bits(8)
    with pytest.raises(ValueError):
        start.vctrl(3, 0.7)


def test_stop_adds_enable_allowance_and_tail():
    assert STOP == pytest.approx(3.3e-9)
    assert start.stop(0.75e-9) == pytest.approx(2.55e-9)
    with pytest.raises(ValueError):
        start.stop(-1e-9)


def test_params_are_the_osc_startup_case():
    line = start.params(7, 0.665)
    assert line.startswith(".param ")
    values = dict(item.split("=", 1) for item in line.split()[1:])
    assert values == {"vc": "0.2", "b0": "1", "b1": "1", "b2": "1", "vsup": "{vdd}", "ramp": "0",
                      "tramp": "100n", "ren0": "0", "ren1": "1", "ten": "3e-10", "icp0": "0", "icq": "0"}
    assert dict(item.split("=", 1) for item in start.params(0, 0.7).split()[1:])["vc"] == "0.5"


def test_the_osc_deck_gives_its_circuit():
    text = (ROOT / "benches/osc.sp").read_text()
    body = start.circuit(text)
    assert "xvco vctrl ibias_vco ring_en band0 band1 band2 p0 p90 p180 p270 vddr 0 vco" in body
    assert ".ic v(p0)={icp0}" in body
    assert ".option method=trap rshunt=1e12" in body
    assert ".control" not in body and ".param" not in body
    # every parameter the circuit names is one the start case sets, or the header's
    named = set()
    for expression in re.findall(r"\{([^}]*)\}", body):
        named |= set(re.findall(r"(?<![\d.])[a-z_]\w*", expression))
    header = {"vdd", "cwire"}
    given = {item.split("=", 1)[0] for item in start.params(7, 0.7).split()[1:]}
    assert named <= given | header


def test_circuit_marks_must_be_there_once_and_in_order():
    good = "title\n* circuit: these lines\nR1 a 0 1k\n* end of circuit\n.end\n"
    assert start.circuit(good) == "R1 a 0 1k\n"
    with pytest.raises(sim.SimError):
        start.circuit("title\nR1 a 0 1k\n.end\n")
    with pytest.raises(sim.SimError):
        start.circuit(good + good)
    with pytest.raises(sim.SimError):
        start.circuit("title\n* end of circuit\nR1 a 0 1k\n* circuit\n")
    with pytest.raises(sim.SimError):
        start.circuit("title\n* circuit\n.control\ntran 1p 1n\n.endc\n* end of circuit\n")
