"""Phase buffer figure tests"""

import numpy as np
import pytest

from qclk import buf, sim

VDD = 0.7
STEP = 0.5e-12


def trapezoid(time, rises, high, edge):
    """A clock of the bench's period, rising at each of rises and falling half a period later."""
    volts = np.zeros_like(time)
    for rise in rises:
        volts += np.clip((time - rise) / edge + 0.5, 0, 1) - np.clip((time - rise - buf.PERIOD / 2) / edge + 0.5, 0, 1)
    return high * volts


def write_waves(path, delays, high=buf.SWING, stretch=0.0):
    """wrdata-style file: the ring clock, an output late by delays[k] on cycle k (its fall also late by
    stretch), a source current that charges 1 fF on each rise, and a constant supply current."""
    cycles = len(delays)
    time = np.arange(0, (cycles + 1) * buf.PERIOD, STEP)
    rises = buf.PERIOD * (0.5 + np.arange(cycles))
    ring = trapezoid(time, rises, high, buf.EDGE)
    out = np.zeros_like(time)
    for rise, delay in zip(rises, delays):
        out += (np.clip((time - rise - delay) / 5e-12 + 0.5, 0, 1)
                - np.clip((time - rise - delay - stretch - buf.PERIOD / 2) / 5e-12 + 0.5, 0, 1))
    out *= VDD
    isource = -1e-15 * np.gradient(ring, time)
    isupply = np.full_like(time, -100e-6)
    columns = [time]
    for wave in (ring, out, isource, isupply):
        columns += [time, wave]
    np.savetxt(path, np.column_stack(columns[1:]))


def test_cycle_reads_the_delay_and_duty_of_the_cycle_after_start(tmp_path):
    write_waves(tmp_path / "w.dat", [30e-12] * 4 + [40e-12] * 4, stretch=4e-12)
    waves = buf.Waves(tmp_path / "w.dat", buf.SWING, VDD)
    cycle = waves.cycle(buf.PERIOD * 4.2)
    assert cycle["rise"] == pytest.approx(40e-12, abs=0.05e-12)
    assert cycle["fall"] == pytest.approx(44e-12, abs=0.05e-12)
    assert cycle["duty"] == pytest.approx(0.52, abs=1e-3)


def test_edge_charge_and_power_read_the_capacitance_and_supply(tmp_path):
    write_waves(tmp_path / "w.dat", [30e-12] * 6)
    waves = buf.Waves(tmp_path / "w.dat", buf.SWING, VDD)
    assert waves.edge_charge(buf.PERIOD * 2) == pytest.approx(1e-15, rel=1e-3)
    assert -VDD * waves.average("isupply", 0, buf.PERIOD * 4) == pytest.approx(70e-6)


def test_cycle_refuses_an_output_that_never_moves(tmp_path):
    write_waves(tmp_path / "w.dat", [30e-12] * 3 + [1.0] * 3)
    waves = buf.Waves(tmp_path / "w.dat", buf.SWING, VDD)
    with pytest.raises(sim.SimError, match="no output edge"):
        waves.cycle(buf.PERIOD * 3.2)


def deck_codes():
    """The code of each input cycle as the deck applies them: 16 while settling, then one code every two
    cycles from 1.3 ns."""
    settle = buf.SETTLE_CYCLES * buf.PERIOD
    window = buf.CYCLES_PER_CODE * buf.PERIOD
    rises = buf.PERIOD * (0.5 + np.arange(buf.SETTLE_CYCLES + 2 ** buf.BITS * buf.CYCLES_PER_CODE + 1))
    return [16 if t < settle + buf.PERIOD / 2 else int((t - settle - buf.PERIOD / 2) // window) for t in rises]


def test_trim_figures_read_each_code_on_its_second_cycle(tmp_path):
    write_waves(tmp_path / "w.dat", [30e-12 + 0.3e-12 * code for code in deck_codes()])
    figures, table = buf.trim_figures(buf.Waves(tmp_path / "w.dat", buf.SWING, VDD), VDD)
    assert figures["delay_code0_ps"] == pytest.approx(30, abs=0.01)
    assert figures["delay_code16_ps"] == pytest.approx(34.8, abs=0.01)
    assert figures["delay_code31_ps"] == pytest.approx(39.3, abs=0.01)
    assert figures["step_min_ps"] == pytest.approx(0.3, abs=0.01)
    assert figures["duty_pct"] == pytest.approx(50, abs=0.1)
    assert table.splitlines()[0] == "code,delay_ps,duty_pct" and len(table.splitlines()) == 33


@pytest.mark.parametrize("below, above", [(0.3e-12, 0.5e-12), (0.5e-12, 0.3e-12)])
def test_trim_reach_reads_each_side_of_mid_scale(tmp_path, below, above):
    # steps of one size below code 16 and another above it
    delays = [30e-12 + below * min(code, 16) + above * max(code - 16, 0) for code in deck_codes()]
    write_waves(tmp_path / "w.dat", delays)
    figures, _ = buf.trim_figures(buf.Waves(tmp_path / "w.dat", buf.SWING, VDD), VDD)
    assert figures["trim_early_ps"] == pytest.approx(16 * below * 1e12, abs=0.01)
    assert figures["trim_late_ps"] == pytest.approx(15 * above * 1e12, abs=0.01)
    assert figures["step_max_ps"] == pytest.approx(max(below, above) * 1e12, abs=0.01)
    assert figures["step_min_ps"] == pytest.approx(min(below, above) * 1e12, abs=0.01)


def test_trim_reach_turns_negative_for_a_reversed_trim(tmp_path):
    write_waves(tmp_path / "w.dat", [40e-12 - 0.3e-12 * code for code in deck_codes()])
    figures, _ = buf.trim_figures(buf.Waves(tmp_path / "w.dat", buf.SWING, VDD), VDD)
    assert figures["trim_early_ps"] == pytest.approx(-4.8, abs=0.01)
    assert figures["trim_late_ps"] == pytest.approx(-4.5, abs=0.01)
    assert figures["step_max_ps"] == pytest.approx(-0.3, abs=0.01)
