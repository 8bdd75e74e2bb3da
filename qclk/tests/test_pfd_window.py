"""PFD lock window figure tests"""

import numpy as np
import pytest

from qclk import pfd_window, sim

VDD = 0.7
PERIOD = pfd_window.PERIOD
TIME = np.arange(0, 30 * PERIOD, 1e-12)


def square(edges):
    """Rises at each edge and falls half a period later, 2 ps ramps."""
    volts = np.zeros_like(TIME)
    for edge in edges:
        volts += np.clip((TIME - edge) / 2e-12 + 0.5, 0, 1) - np.clip((TIME - edge - PERIOD / 2) / 2e-12 + 0.5, 0, 1)
    return VDD * volts


def pins(late=None):
    late = np.array(pfd_window.schedule() if late is None else late)
    ref_edges = PERIOD * (1 + np.arange(late.size))
    return square(ref_edges), square(ref_edges + late)


def ld_wave(window_ps=80):
    """ld as the pfd's flop gives it: high from the ref edge after each cycle whose
    lateness is at least window_ps either way, for a period."""
    volts = np.zeros_like(TIME)
    for cycle, late in enumerate(pfd_window.schedule()):
        if abs(late) * 1e12 >= window_ps:
            # cycle k (from 0) has its ref edge at (k + 1) periods; ld follows at the next
            start = (cycle + 2) * PERIOD + 20e-12
            volts[(TIME > start) & (TIME < start + PERIOD)] = VDD
    return volts


def test_schedule_holds_each_lateness_for_two_cycles():
    cycles = pfd_window.schedule()
    assert len(cycles) == 29
    assert cycles[:2] == [0.0, 0.0] and cycles[-1] == 0.0
    assert cycles[2] == cycles[3] == pytest.approx(20e-12)
    assert cycles[26] == cycles[27] == pytest.approx(-200e-12)


def test_check_schedule_reads_the_lateness_at_the_pins():
    ref, fb = pins()
    late = pfd_window.check_schedule(TIME, ref, fb, VDD)
    np.testing.assert_allclose(late, pfd_window.schedule(), atol=0.01e-12)


def test_check_schedule_fails_on_a_wrong_lateness_or_a_missing_edge():
    cycles = pfd_window.schedule()
    cycles[5] += 10e-12
    ref, fb = pins(cycles)
    with pytest.raises(sim.SimError, match="cycle 6"):
        pfd_window.check_schedule(TIME, ref, fb, VDD)
    ref, fb = pins(pfd_window.schedule()[:-1])
    with pytest.raises(sim.SimError, match="edges"):
        pfd_window.check_schedule(TIME, ref, fb, VDD)


def test_lock_window_takes_the_smallest_lateness_held_from_there_up():
    asserted, lag, lead = pfd_window.lock_window(TIME, ld_wave(80), VDD)
    assert (lag, lead) == (80, 80)
    assert not asserted[0] and not asserted[60] and asserted[100]


def test_lock_window_is_none_where_ld_never_holds():
    asserted, lag, lead = pfd_window.lock_window(TIME, np.zeros_like(TIME), VDD)
    assert lag is None and lead is None and not any(asserted.values())


def test_pulses_give_the_widths_of_the_warm_up_cycle():
    edge = 2 * PERIOD

    def pulse(width):
        return VDD * (np.clip((TIME - edge) / 4e-12, 0, 1) - np.clip((TIME - edge - width) / 4e-12, 0, 1))
    data = {"up": pulse(50e-12), "dn": pulse(52e-12)}
    data["upb"], data["dnb"] = VDD - data["up"], VDD - data["dn"]
    up, dn, shortfall = pfd_window.pulses(TIME, data, VDD)
    assert up == pytest.approx(50e-12, abs=0.01e-12)
    assert dn - up == pytest.approx(2e-12, abs=0.01e-12)
    assert shortfall == pytest.approx(0.0)


def test_pulses_fail_without_a_pulse():
    flat = np.zeros_like(TIME)
    with pytest.raises(sim.SimError, match="no up pulse"):
        pfd_window.pulses(TIME, {"up": flat, "dn": flat, "upb": flat + VDD, "dnb": flat + VDD}, VDD)


def test_main_fails_on_an_aborted_run(tmp_path, monkeypatch):
    (tmp_path / "run.log").write_text("reached_end = 4e-08\nstop = 9.6e-08\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    with pytest.raises(sim.SimError, match="stopped"):
        pfd_window.main()
