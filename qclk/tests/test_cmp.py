"""Comparator figure tests"""

import numpy as np
import pytest

from qclk import cmp, sim

VDD = 0.7


def log_of(cycles, counted=None):
    lines = [f"decision {k} {group} swap {swap} difference {difference:g} mV"
             for k, (swap, difference, group) in enumerate(cycles)]
    counted = len(cycles) if counted is None else counted
    return "\n".join(lines + [f"decisions {counted} of {counted}"]) + "\n"


def plan():
    cycles = []
    for swap in (0, 1):
        cycles += [(swap, 10.0, "warm"), (swap, -10.0, "warm")]
        for level in (0.5, 1.0, 2.0):
            cycles += [(swap, level, "sweep"), (swap, -level, "sweep")]
        for level in (0.5, 0.25):
            cycles += [(swap, level, "offset"), (swap, -level, "offset")]
        cycles.append((swap, 0.0, "offset"))
    return cycles


def waves(cycles, offset_mv):
    """Clock edges at the bench's instants; out settles 60 ps after each edge to (d + offset > 0) xor swap."""
    step = 5e-12
    time = np.arange(0, cmp.FIRST_EDGE + (len(cycles) + 1) * cmp.PERIOD, step)
    edges = cmp.FIRST_EDGE + cmp.PERIOD * np.arange(len(cycles))
    phase = (time - cmp.FIRST_EDGE) % cmp.PERIOD
    clk = np.where((time >= cmp.FIRST_EDGE - 1e-12) & (phase < cmp.PERIOD / 2), VDD, 0.0)
    out = np.zeros_like(time)
    level = 0.0
    for edge, (swap, difference, _) in zip(edges, cycles):
        new = VDD * int((difference + offset_mv > 0) != bool(swap))
        out = np.where(time >= edge + 60e-12, new, out) if new != level else out
        level = new
    return {"time": time, "clk": clk, "out": out, "supply": np.full_like(time, -1e-6)}


def test_schedule_reads_what_the_deck_echoed():
    cycles = plan()
    assert cmp.schedule(log_of(cycles)) == cycles


def test_schedule_refuses_a_gap_or_a_short_count():
    text = log_of(plan()).replace("decision 3 ", "decision 33 ")
    with pytest.raises(sim.SimError, match="not numbered"):
        cmp.schedule(text)
    with pytest.raises(sim.SimError, match="counted"):
        cmp.schedule(log_of(plan(), counted=99))


def test_figures_find_the_resolution_switching_point_and_swap():
    cycles = plan()
    result = cmp.figures(cycles, waves(cycles, offset_mv=0.1), VDD)
    assert result["resolution_mv"] == 0.5
    assert result["swap_ok"] == 1
    # the decision flips between -0.25 and 0 mV in either swap state
    assert result["offset_swap0_mv"] == pytest.approx(-0.125)
    assert result["offset_swap1_mv"] == pytest.approx(-0.125)
    assert result["clk_to_out_ps"] == pytest.approx(60, abs=6)
    assert result["power_uw"] == pytest.approx(0.7, rel=1e-3)


def test_figures_give_a_coarser_resolution_when_small_differences_are_wrong():
    cycles = plan()
    result = cmp.figures(cycles, waves(cycles, offset_mv=0.7), VDD)
    assert result["resolution_mv"] == 1.0
