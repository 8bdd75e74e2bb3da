"""Power bench: supply currents to mW, OpenSTA's reports, the controller's levels, the liberty merge"""

from pathlib import Path

import numpy as np
import pytest

from qclk import power

CASES = Path(__file__).resolve().parents[2] / "tests/cases/power"


def read(name):
    return (CASES / name).read_text()


def test_constant_current_gives_its_power():
    time = np.linspace(0, 10e-9, 101)
    # 1 mA out of a 0.7 V source: ngspice gives the source's current as -1 mA
    assert power.mean_power_mw(time, np.full(time.size, -1e-3), 0.7, 0, 10e-9) == pytest.approx(0.7, rel=1e-9)


def test_pulsed_current_over_whole_cycles():
    # a 5 GHz current of 2 mA peak, a half-wave each period, read over 10 periods: mean 2 mA / pi
    time = np.linspace(0, 2e-9, 20001)
    current = -2e-3 * np.maximum(np.sin(2 * np.pi * 5e9 * time), 0)
    found = power.mean_power_mw(time, current, 0.7, 0, 2e-9)
    assert found == pytest.approx(0.7 * 2 / np.pi, rel=1e-4)


def test_window_inside_the_run_is_read_alone():
    time = np.linspace(0, 4e-9, 401)
    current = np.where(time < 2e-9, -1e-3, -3e-3)
    assert power.mean_power_mw(time, current, 0.7, 2.5e-9, 3.5e-9) == pytest.approx(2.1, rel=1e-9)
    # a window that starts between samples, half at 1 mA and half at 3 mA
    assert power.mean_power_mw(time, current, 0.7, 1.5e-9, 2.5e-9) == pytest.approx(1.4, rel=2e-2)


def test_swapped_current_sign_fails():
    time = np.linspace(0, 1e-9, 11)
    with pytest.raises(ValueError, match="sign"):
        power.mean_power_mw(time, np.full(time.size, 1e-3), 0.7, 0, 1e-9)


def test_static_supply_reads_near_zero_either_side():
    time = np.linspace(0, 1e-9, 11)
    assert power.mean_power_mw(time, np.full(time.size, 2e-9), 0.7, 0, 1e-9) == pytest.approx(-1.4e-6)
    with pytest.raises(ValueError, match="sign"):
        power.mean_power_mw(time, np.full(time.size, 2e-6), 0.7, 0, 1e-9)


@pytest.mark.parametrize("time, current, start, stop", [
    (np.linspace(0, 1e-9, 11), np.full(10, -1e-3), 0, 1e-9),         # unequal arrays
    (np.linspace(0, 1e-9, 11), np.full(11, np.nan), 0, 1e-9),        # not finite
    (np.linspace(1e-9, 0, 11), np.full(11, -1e-3), 0, 1e-9),         # time backwards
    (np.linspace(0, 1e-9, 11), np.full(11, -1e-3), 0, 2e-9),         # window past the run
    (np.linspace(0, 1e-9, 11), np.full(11, -1e-3), 0.5e-9, 0.5e-9),  # empty window
    (np.array([0.0]), np.array([-1e-3]), 0, 1e-9),                   # one sample
])
def test_garbled_waveform_fails(time, current, start, stop):
    with pytest.raises(ValueError):
        power.mean_power_mw(time, current, 0.7, start, stop)


def test_block_powers_need_every_supply():
    time = np.linspace(0, 1e-9, 11)
    wave = {"time": time}
    for k, (_, pin, _) in enumerate(power.BLOCKS):
        wave[f"v{pin}"] = np.full(time.size, -(k + 1) * 1e-3)
    found = power.block_powers(wave, 0.7, 0, 1e-9)
    assert found["ring"] == pytest.approx(0.7)
    assert found["ctl"] == pytest.approx(0.7 * len(power.BLOCKS))
    del wave["vvdd_mon"]
    with pytest.raises(ValueError, match="vvdd_mon"):
        power.block_powers(wave, 0.7, 0, 1e-9)


def test_report_power_is_read_in_watts():
    groups = power.parse_report_power(read("report_power.txt"))
    assert groups["Total"]["total"] == pytest.approx(2.7146e-4)
    assert groups["Clock"]["switching"] == pytest.approx(3.7e-5)
    assert groups["Sequential"]["internal"] == pytest.approx(2.2041e-4)


@pytest.mark.parametrize("name, message", [
    ("report_power_cut.txt", "no row for Total"),
    ("report_power_sum.txt", "Clock"),
    ("report_power_units.txt", "watts"),
])
def test_garbled_report_power_fails(name, message):
    with pytest.raises(ValueError, match=message):
        power.parse_report_power(read(name))


def test_empty_report_fails():
    with pytest.raises(ValueError):
        power.parse_report_power("")
    with pytest.raises(ValueError):
        power.parse_annotation("")


def test_annotation_counts():
    assert power.parse_annotation(read("report_power.txt")) == (9167, 9167)
    assert power.parse_annotation(read("report_power_partial.txt")) == (9155, 9167)
    with pytest.raises(ValueError, match="unannotated"):
        power.parse_annotation(read("report_power.txt").replace("unannotated     0\n", ""))


def test_levels_in_lock():
    levels = power.parse_levels(read("activity.log"))
    assert levels["ladder"] == 31 and levels["sel"] == 3 and levels["cp_en"] == 1 and levels["preset"] == 0
    pins = power.pin_levels(levels, 5, 0.7)
    # band 5 is b2 b1 b0 = 101; ladder 31 is c4..c0 high and c5 low; trim 16 is tq4 alone
    assert [pins[f"b{bit}"] for bit in range(3)] == [0.7, 0.0, 0.7]
    assert [pins[f"c{bit}"] for bit in range(6)] == [0.7] * 5 + [0.0]
    assert [pins[f"tq{bit}"] for bit in range(5)] == [0.0] * 4 + [0.7]
    assert pins["en_cp"] == 0.7 and pins["preset"] == 0.0 and pins["cmp_clk"] == 0.0
    assert len(pins) == 31


@pytest.mark.parametrize("text, message", [
    (read("activity_no_lock.log"), "0 lines"),
    (read("activity.log").replace("ladder=31", "ladder=64"), "bits"),
    (read("activity.log").replace("lock=1", "lock=0"), "not in lock"),
    (read("activity.log").replace(" icp=0", ""), "icp"),
    (read("activity.log").replace("sel=3", "sel=x"), "sel=x"),
])
def test_garbled_levels_fail(text, message):
    with pytest.raises(ValueError, match=message):
        power.parse_levels(text)


def test_band_out_of_range_fails():
    with pytest.raises(ValueError):
        power.pin_levels(power.parse_levels(read("activity.log")), 8, 0.7)


def test_merged_liberty_holds_each_cell_and_template_once():
    merged = power.merge_liberty([read("lib_a.lib"), read("lib_b.lib")], "both")
    assert merged.startswith("library (both) {")
    assert merged.count("cell (INVx1_TEST)") == 1 and "area : 0.99" not in merged
    assert merged.count("cell (NAND2x1_TEST)") == 1 and merged.count("cell (BUFx2_TEST)") == 1
    assert merged.count("lu_table_template (delay_template_2x2)") == 1
    assert "constraint_template_2x2" in merged and "operating_conditions (PVT_0P7V_25C)" in merged
    # every template stands before the first cell, and the braces close
    assert merged.index("constraint_template_2x2") < merged.index("cell (")
    assert merged.count("{") == merged.count("}")


def test_liberty_merge_failures():
    with pytest.raises(ValueError, match="differs"):
        power.merge_liberty([read("lib_a.lib"), read("lib_b_clash.lib")])
    with pytest.raises(ValueError, match="library"):
        power.merge_liberty(["cell (X) { }"])
    with pytest.raises(ValueError):
        power.merge_liberty([read("lib_a.lib").rstrip()[:-1]])
    with pytest.raises(ValueError):
        power.merge_liberty([])
