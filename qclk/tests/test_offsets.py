import pytest

from qclk import offsets

CELL = """.subckt inv a y vdd vss
NP1 y a vdd vdd pmos_lvt l=20n nfin=2
NN1 y a vss vss nmos_lvt l=20n nfin=2
R1 y vss 1k
.ends inv
.subckt other a y
NN1 y a 0 0 nmos_lvt l=20n nfin=1
.ends other
"""


def test_devices_in_netlist_order():
    assert offsets.devices(CELL, "inv") == ["NP1", "NN1"]
    assert offsets.devices(CELL, "other") == ["NN1"]


def test_probe_offsets_one_device_of_a_copy():
    text = offsets.probe(CELL, "inv", "NN1", 0.01, "inv_probe")
    lines = text.splitlines()
    # the original is unchanged and the copy follows it
    assert lines[:8] == CELL.splitlines()
    assert lines[8] == ".subckt inv_probe a y vdd vss"
    assert lines[9] == "NP1 y a vdd vdd pmos_lvt l=20n nfin=2"
    assert lines[10] == "NN1 y a vss vss nmos_lvt l=20n nfin=2 delvtrand=0.01"
    assert lines[12] == ".ends inv"
    assert text.count("delvtrand") == 1


def test_probe_keeps_the_sign():
    text = offsets.probe(CELL, "inv", "NP1", -0.01, "inv_probe")
    assert "NP1 y a vdd vdd pmos_lvt l=20n nfin=2 delvtrand=-0.01" in text


@pytest.mark.parametrize("subckt, device", [("inv", "NN9"), ("none", "NN1"), ("inv", "R1")])
def test_missing_device_or_subckt_fails(subckt, device):
    with pytest.raises(ValueError):
        offsets.probe(CELL, subckt, device, 0.01, "copy")


def test_bad_offset_or_open_subckt_fails():
    with pytest.raises(ValueError):
        offsets.probe(CELL, "inv", "NN1", float("nan"), "copy")
    with pytest.raises(ValueError):
        offsets.probe(".subckt inv a y\nNN1 y a 0 0 nmos_lvt nfin=1\n", "inv", "NN1", 0.01, "copy")
    with pytest.raises(ValueError):
        offsets.devices(".subckt empty a\nR1 a 0 1k\n.ends empty\n", "empty")
