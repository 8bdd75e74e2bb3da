"""The loop bench's deck against the IP's top level"""

from pathlib import Path

import pytest

from qclk import netcmp

ROOT = Path(__file__).resolve().parents[2]
TOP = ROOT / "design/qclk.spice"
MONITOR = ROOT / "design/monitor.spice"
LOOP = ROOT / "benches/loop_core.spice"

# The differences that the plan allows the loop deck.
# Left out: the kit buffers and tie cells of the control bits, the dummy
# dividers on Q, Ib and Qb, and the monitor's ladder and comparator, none of
# which reaches the loop.
BUFFERS = ["en_bias", "en_ring", "en_cp", "preset", "b0", "b1", "b2", "icp0", "icp1",
           "tq0", "tq1", "tq2", "tq3", "tq4", "tqb0", "tqb1", "tqb2", "tqb3", "tqb4",
           "sel0", "sel1", "sel2", "pol", "swap", "cmp_clk", "c0", "c1", "c2", "c3", "c4", "c5"]
LEFT_OUT = ([f"xbuf_{name}" for name in BUFFERS] + ["xtie_hi", "xtie_lo", "xdummy_q", "xdummy_ib", "xdummy_qb",
            "xmonitor.xladder", "xmonitor.xcmp", "xmonitor.cw_vref"])
# In their place, each static bit is a source through the kit buffer's output
# resistance.
STAND_INS = ["ven_bias", "rbias_en", "ven_ring", "rring_en", "rpreset", "rband0", "rband1", "rband2",
             "vicp0", "ricp0", "vicp1", "ricp1", "vtrim_lo", "rtrim_lo", "vtrim_hi", "rtrim_hi", "rcp_en"]
STAND_IN_OHMS = "1.2k"
# The trims at mid-scale and the detector's selection (I against Q) are two
# static nets, each standing for several bits of the top level; the loop
# deck's one supply stands for the top level's supply pins of the blocks it
# holds, and for nothing else (supply_faults).
MERGED = ["trim_lo", "trim_hi", "vdd"]
SUPPLIES = ["vdd_ring", "vdd_buf", "vdd_div", "vdd_loop", "vdd_mon"]
# The detector sits in the monitor at the top level and alone in the loop deck.
RENAMES = [("xmonitor.xdet", "xdet"), ("xmonitor.cw_vdet", "cw_vdet")]


def top_devices(text=None):
    _, _, devices = netcmp.parse(text or TOP.read_text(), "qclk")
    return netcmp.inline(devices, "xmonitor", MONITOR.read_text())


def loop_devices(text=None):
    return netcmp.parse(text or LOOP.read_text(), "loop_core")[2]


def compare(top=None, loop=None):
    return netcmp.compare_parts(top_devices(top), loop_devices(loop), RENAMES, LEFT_OUT, STAND_INS, MERGED)


def stand_in_faults(top, loop, forward):
    """Each left-out cell whose output reaches a kept block, without a stand-in resistor on that net."""
    faults = []
    for name in LEFT_OUT:
        kind, nodes, model, _ = top[name]
        if kind != "x" or not model.upper().startswith(("BUF", "TIE")) or nodes[-1] not in forward:
            continue
        net = forward[nodes[-1]]
        if not any(device in STAND_INS and kind2 == "r" and net in nodes2 and value == STAND_IN_OHMS
                   for device, (kind2, nodes2, value, _) in loop.items()):
            faults.append(f"{name}: no {STAND_IN_OHMS} stand-in on {net}")
    return faults


def supply_faults(forward):
    """Each net of the top level that the loop deck puts on its supply, other than the supply pins,
    and each supply pin that it puts elsewhere."""
    return ([f"{net}: on the loop deck's supply" for net, other in sorted(forward.items())
             if other == "vdd" and net not in SUPPLIES] +
            [f"{net}: on {forward[net]}, not on the supply" for net in SUPPLIES
             if net in forward and forward[net] != "vdd"])


def test_loop_deck_holds_the_top_level_blocks_net_for_net():
    problems, forward = compare()
    assert problems == []
    assert stand_in_faults(top_devices(), loop_devices(), forward) == []
    assert supply_faults(forward) == []
    assert sorted(net for net in forward if forward[net] == "vdd") == sorted(SUPPLIES)
    # every block of the loop is held, and the detector is the monitor's
    for block in ["xpfd", "xcpump", "xlpf", "xbias", "xvco", "xbuf_i", "xbuf_q", "xbuf_ib", "xbuf_qb", "xdivider"]:
        assert block in loop_devices()
    assert forward["xmonitor.vdet"] == "vdet"


def test_signal_tied_to_the_supply_is_found():
    # the pump's enable on the supply: a merge that only the supply pins may make
    problems, forward = compare(loop=LOOP.read_text().replace("xcpump up upb dn dnb ibias_cp vctrl cp_en",
                                                              "xcpump up upb dn dnb ibias_cp vctrl vdd"))
    assert supply_faults(forward) == ["cp_en: on the loop deck's supply"]


def test_block_on_the_wrong_supply_is_found():
    # the ring's supply pin on a net of its own in the part
    loop = LOOP.read_text().replace("xvco vctrl ibias_vco ring_en band0 band1 band2 p0 p90 p180 p270 vdd",
                                    "xvco vctrl ibias_vco ring_en band0 band1 band2 p0 p90 p180 p270 vring_x")
    _, forward = compare(loop=loop)
    assert "vdd_ring: on vring_x, not on the supply" in supply_faults(forward)


def test_swapped_pump_inputs_are_found():
    text = LOOP.read_text().replace("xcpump up upb dn dnb", "xcpump dn dnb up upb")
    problems, _ = compare(loop=text)
    assert any(line.startswith("xcpump: net") for line in problems)


def test_missing_wire_load_is_found():
    problems, _ = compare(loop=LOOP.read_text().replace("Cw_vctrl vctrl vss {cwire}\n", ""))
    assert problems == ["cw_vctrl: missing from the part"]


def test_block_added_to_the_top_level_is_found():
    text = TOP.read_text().replace("* wire loads\n", "* wire loads\nCw_extra vctrl vss {cwire}\n")
    problems, _ = compare(top=text)
    assert problems == ["cw_extra: missing from the part"]


def test_changed_parameter_is_found():
    problems, _ = compare(loop=LOOP.read_text().replace("Cw_fb fb vss {cwire}", "Cw_fb fb vss 1f"))
    assert problems == ["cw_fb: c {cwire} against c 1f"]


def test_dummy_load_put_back_is_reported():
    text = LOOP.read_text().replace("xdivider i fb div4 vdd vss divider\n",
                                    "xdivider i fb div4 vdd vss divider\nxdummy_q q dq dqn vdd vss tspc_div2\n")
    problems, _ = compare(loop=text)
    assert problems == ["xdummy_q: left out of the part by the list, but the part holds it",
                        "xdummy_q: only in the part"]


def test_two_nets_tied_in_the_part_are_found():
    # the pump's enable tied to its current bit: two nets of the top level on one net
    text = LOOP.read_text().replace("xcpump up upb dn dnb ibias_cp vctrl cp_en cp_icp0",
                                    "xcpump up upb dn dnb ibias_cp vctrl cp_en cp_en")
    problems, _ = compare(loop=text)
    assert any("stands for" in line or "maps to" in line for line in problems)


def test_missing_stand_in_resistor_is_found():
    top, loop = top_devices(), loop_devices(LOOP.read_text().replace("Rband1 b1 band1 1.2k", "Rband1 b1 band1 10"))
    problems, forward = netcmp.compare_parts(top, loop, RENAMES, LEFT_OUT, STAND_INS, MERGED)
    assert problems == []
    assert stand_in_faults(top, loop, forward) == ["xbuf_b1: no 1.2k stand-in on band1"]


def test_inline_checks_the_instance():
    with pytest.raises(ValueError):
        netcmp.inline(top_devices(), "cw_vctrl", MONITOR.read_text())
