"""The netlist comparison used when a leaf is redrawn"""

from pathlib import Path

from qclk import netcmp

CASES = Path(__file__).resolve().parents[2] / "tests" / "cases" / "netcmp"


def read(name):
    return (CASES / f"{name}.spice").read_text()


def test_renamed_internal_net_and_order_match():
    problems, devices, nets, renamed = netcmp.compare(read("old"), read("renamed"))
    assert problems == []
    assert devices == 4
    assert renamed == {"mid": "net1"}


def test_miswired_device_and_size_are_found():
    problems, _, _, _ = netcmp.compare(read("old"), read("miswired"))
    text = "\n".join(problems)
    assert "nn2: parameters" in text
    assert "nn2: net" in text


def test_missing_device_is_found():
    problems, _, _, _ = netcmp.compare(read("old"), read("old").replace("Cw1 mid vss {cwire}\n", ""))
    assert problems == ["cw1: missing from the new netlist"]



def test_net_split_in_two_is_reported_not_raised():
    problems, _, _, _ = netcmp.compare(read("split_old"), read("split_new"))
    assert problems == ["r3: net mid maps to mid and other maps to mid"]
