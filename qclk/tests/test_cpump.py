"""Charge pump current figure tests"""

import numpy as np
import pytest

from qclk import cpump, sim

VDD = 0.7
VCTRL = np.arange(0.2, 0.5 + 0.0025, 0.005)


def currents(iup=27e-6, idn=26e-6, leak=20e-9, slope=0.0):
    """i(vctrl) of each state: up pushes current out of vctrl, dn pulls it in."""
    return {"up": iup + slope * (VCTRL - 0.2), "dn": -idn + 0 * VCTRL,
            "leak_up": leak + 0 * VCTRL, "leak_dn": -leak / 2 + 0 * VCTRL}


def write(folder, code, current, last=None):
    for name, amps in current.items():
        vctrl = VCTRL if last is None else VCTRL[VCTRL <= last + 1e-9]
        amps = amps[:vctrl.size]
        rows = np.column_stack([vctrl, amps])
        np.savetxt(folder / f"cpump_{name}_{code}.txt", rows)


def test_figures_take_the_worst_mismatch_and_the_currents_at_mid_rail():
    current = currents(slope=-10e-6)
    found = cpump.figures(VCTRL, current, VDD)
    # iup falls from 27 to 24 uA against 26 uA of idn: worst at 0.5 V
    assert found["worst_v"] == pytest.approx(0.5)
    assert found["mismatch"] == pytest.approx(2e-6 / 25e-6)
    assert found["iup"] == pytest.approx(25.5e-6)
    assert found["idn"] == pytest.approx(26e-6)
    assert found["leak"] == pytest.approx(20e-9)


def test_figures_refuse_a_pump_that_does_not_source_and_sink():
    current = currents()
    current["dn"] = -current["dn"]
    with pytest.raises(sim.SimError):
        cpump.figures(VCTRL, current, VDD)


def test_sweeps_read_every_state(tmp_path):
    write(tmp_path, 0, currents())
    vctrl, current = cpump.sweeps(tmp_path, 0, VDD)
    np.testing.assert_allclose(vctrl, VCTRL)
    assert set(current) == set(cpump.STATES)


def test_sweeps_fail_on_a_short_sweep_or_a_missing_file(tmp_path):
    write(tmp_path, 0, currents(), last=0.4)
    with pytest.raises(sim.SimError, match="stopped"):
        cpump.sweeps(tmp_path, 0, VDD)
    write(tmp_path, 2, currents())
    (tmp_path / "cpump_leak_dn_2.txt").unlink()
    with pytest.raises(sim.SimError, match="not written"):
        cpump.sweeps(tmp_path, 2, VDD)


def test_main_prints_the_figures_the_rows_read(tmp_path, monkeypatch, capsys):
    for code in cpump.CODES:
        write(tmp_path, code, currents())
    (tmp_path / "run.log").write_text("Total analysis time (seconds) = 3.8\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    cpump.main()
    out = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(out["mismatch_pct"]) == pytest.approx(100 / 26.5, rel=1e-3)
    assert {"iup_ua", "idn_ua", "leak_na", "mismatch_pct_code2", "cpu_s"} <= set(out)
