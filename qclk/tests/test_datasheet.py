"""Datasheet readers"""

from pathlib import Path

import pytest

from qclk import datasheet

CASES = Path(__file__).resolve().parents[2] / "tests" / "cases" / "datasheet"
ROOT = Path(__file__).resolve().parents[2]


def test_table_reads_status_and_escaped_bar():
    table = datasheet.read_table(CASES / "table.md")
    assert table["lowest frequency"]["Status"] == "pass"
    assert table["pump zero crossing | mid-window"]["Worst"] == "7.2"


def test_table_with_a_short_line_fails():
    with pytest.raises(ValueError, match="cells"):
        datasheet.read_table(CASES / "short_table.md")


def test_missing_table_fails():
    with pytest.raises(FileNotFoundError):
        datasheet.read_table(CASES / "no_such_table.md")


def test_values_by_row_and_corner():
    values = datasheet.read_values(CASES / "values.csv")
    assert values["range_low"]["ss_hot"] == [(3.5, "schematic")]
    assert values["range_low"]["tt cwire=3e-16"] == [(3.6, "schematic")]


def test_garbled_value_fails():
    with pytest.raises(ValueError, match="not a number"):
        datasheet.read_values(CASES / "bad_values.csv")


def test_row_table_puts_each_corner_in_its_column():
    specs = [{"name": "range_low", "figure": "osc.f_min_ghz", "max": 4.0, "unit": "GHz", "about": "lowest frequency"},
             {"name": "cp_zero", "figure": "cp_transfer.zero_ps", "max": 5, "unit": "ps",
              "about": "pump zero crossing | mid-window"},
             {"name": "rj_ring", "figure": "noise.rj_ring_ps", "max": 0.5, "unit": "ps"}]
    table = datasheet.row_table(specs, datasheet.read_values(CASES / "values.csv"), datasheet.read_table(CASES / "table.md"))
    lines = table.splitlines()
    # tt holds its own figure and its twin's, in the run's order
    assert lines[2] == "| range_low | at most 4.0 GHz | 3.7, 3.6 | 3.5 | 3.9 | schematic | pass |"
    assert lines[3] == "| cp_zero | at most 5 ps | 7.2 | 6.6 |  | schematic | fail |"
    assert lines[4] == "| rj_ring | at most 0.5 ps | no figure |  |  | estimate | not in the run |"


def test_pins_of_the_top_level_all_described():
    assert datasheet.pins(ROOT / "design" / "qclk.spice")[:2] == ["ref", "en_bias"]


def test_undescribed_pin_fails():
    with pytest.raises(ValueError, match="spare"):
        datasheet.pins(CASES / "pins.spice")


def test_pending_keys_lose_the_configuration_name():
    rows = datasheet.pending_rows(ROOT / "signoff" / "pending", "qclk")
    assert all(not key.startswith("qclk:") for key, _ in rows)
    assert all(reason for _, reason in rows)
