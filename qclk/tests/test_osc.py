"""Oscillator post script tests, on waveforms written as the osc deck writes them"""

import numpy as np
import pytest

from qclk import osc, sim

VDD = 0.7
# band frequencies at 0.2 V and 0.5 V, falling with the code as the band caps add
LOW = [5.2e9, 4.8e9, 4.4e9, 4.0e9, 3.7e9, 3.4e9, 3.1e9, 2.9e9]
HIGH = [6.5e9, 6.0e9, 5.5e9, 5.1e9, 4.7e9, 4.3e9, 4.0e9, 3.7e9]


def waves(freq, stop=osc.STOP, step=2.5e-12, vpreset=0.25, start=None):
    """The deck's columns for a ring at freq, or flat until start and running after."""
    time = np.arange(0, stop + step / 2, step)
    phase = 2 * np.pi * freq * time
    swing = 0.15 if start is None else 0.15 * (time > start)
    p0 = 0.16 + swing * np.sin(phase)
    p180 = 0.16 - swing * np.sin(phase)
    p90 = 0.16 - swing * np.cos(phase)
    columns = [p0, p180, p90, np.full_like(time, 0.32), np.full_like(time, -0.36e-3),
               np.full_like(time, 10.5e-6), np.full_like(time, 11.1e-6), np.full_like(time, vpreset)]
    return time, columns


def write(folder, name, time, columns):
    """A wrdata file: an x column before every vector."""
    np.savetxt(folder / name, np.column_stack([part for column in columns for part in (time, column)]))


def deck_folder(folder, low=LOW, high=HIGH, push_band=None, preset=True, log_case=None, tempco=2e6):
    """The files and log of one deck run at VDD, with frequencies that step linearly with vctrl."""
    for band in range(8):
        write(folder, f"bands_{band}_0.txt", *waves(low[band]))
        write(folder, f"bands_{band}_1.txt", *waves(high[band]))
    window = VDD - 0.2 - osc.VCTRL_LOW
    best = osc.nearest_5g(dict(enumerate(low)), dict(enumerate(high)), window)
    lines = []
    if best:
        band, v = best
        lines.append(f"push case: band {band if push_band is None else push_band} at vctrl {v:.6g} V")
        for dv, name in osc.STEPS.items():
            write(folder, f"push_{name}.txt", *waves(5e9 * (1 + 0.25 * dv)))
    else:
        lines.append("push case: none, no band holds 5 GHz")
    slow = int(np.argmin(low))
    if preset:
        lines.append(f"preset case: band {slow} at vctrl 0.25 V")
        f_preset = low[slow] + (high[slow] - low[slow]) * 0.05 / window
        for dv, name in osc.STEPS.items():
            write(folder, f"preset_vdd_{name}.txt", *waves(f_preset * (1 + 0.2 * dv)))
        write(folder, "preset_temp_5.txt", *waves(f_preset + 5 * tempco))
        write(folder, "preset_temp_-5.txt", *waves(f_preset - 5 * tempco))
    time = np.arange(0, osc.RAMP_STOP + 1e-12, 100e-12)
    write(folder, "power_up.txt", time, [np.full_like(time, 0.34), np.full_like(time, 10.4e-6), np.full_like(time, 0.25)])
    write(folder, "startup.txt", *waves(5e9, stop=osc.START_STOP, start=osc.START_EN + 0.5e-9))
    lines += log_case or []
    lines.append("Total elapsed time (seconds) = 140.5 ")
    (folder / "run.log").write_text("\n".join(lines) + "\n")


def figures(text):
    return {name: float(value) for name, value in (line.split(" = ") for line in text.splitlines())}


def run_post(folder, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    osc.main()
    return figures(capsys.readouterr().out)


def test_frequency_counts_rising_crossings_after_the_settling_time():
    time, columns = waves(4.3e9)
    data = dict(zip(["time"] + osc.COLUMNS, [time] + columns))
    assert osc.frequency(data, "test") == pytest.approx(4.3e9, rel=1e-5)


def test_frequency_needs_fifty_steps_a_cycle():
    # 4.3 GHz: 51.7 points a cycle at 4.5 ps, 46.5 at 5 ps
    time, columns = waves(4.3e9, step=4.5e-12)
    data = dict(zip(["time"] + osc.COLUMNS, [time] + columns))
    assert osc.frequency(data, "test") == pytest.approx(4.3e9, rel=1e-5)
    time, columns = waves(4.3e9, step=5e-12)
    data = dict(zip(["time"] + osc.COLUMNS, [time] + columns))
    with pytest.raises(sim.SimError, match="time points a cycle"):
        osc.frequency(data, "test")


def test_frequency_refuses_a_ring_that_does_not_run():
    time, columns = waves(4.3e9, start=osc.STOP)
    data = dict(zip(["time"] + osc.COLUMNS, [time] + columns))
    with pytest.raises(sim.SimError):
        osc.frequency(data, "test")


def test_read_refuses_a_run_that_stopped_early(tmp_path):
    write(tmp_path, "bands_0_0.txt", *waves(4e9, stop=2e-9))
    with pytest.raises(sim.SimError, match="stopped"):
        osc.read(tmp_path, "bands_0_0.txt", osc.COLUMNS, osc.STOP)
    with pytest.raises(sim.SimError, match="not written"):
        osc.read(tmp_path, "bands_0_1.txt", osc.COLUMNS, osc.STOP)


def test_nearest_5g_takes_the_band_nearest_the_window_centre():
    band, v = osc.nearest_5g(dict(enumerate(LOW)), dict(enumerate(HIGH)), 0.3)
    # band 2 puts 5 GHz at 0.2 + 0.6/1.1 * 0.3 V, nearer 0.35 V than band 1 or 3
    assert band == 2
    assert v == pytest.approx(0.2 + 0.6 / 1.1 * 0.3)
    assert osc.nearest_5g({0: 3e9}, {0: 4e9}, 0.3) is None


def test_deck_case_reads_the_band_and_vctrl_or_none():
    log = "push case: band 2 at vctrl 0.368972 V\npreset case: none, vpreset 0.3 V lies outside the window\n"
    assert osc.deck_case(log, "push") == (2, 0.368972)
    assert osc.deck_case(log, "preset") is None
    with pytest.raises(sim.SimError):
        osc.deck_case(log + log, "push")


def test_check_case_refuses_a_case_the_figures_do_not_give():
    log = "push case: band 2 at vctrl 0.368972 V\n"
    osc.check_case(log, "push", 2, 0.3689724)
    with pytest.raises(sim.SimError):
        osc.check_case(log, "push", 3, 0.368972)
    with pytest.raises(sim.SimError):
        osc.check_case(log, "push", 2, 0.3700)
    with pytest.raises(sim.SimError):
        osc.check_case(log, "push", None, None)


def test_post_prints_every_figure_and_writes_the_plot_files(tmp_path, monkeypatch, capsys):
    deck_folder(tmp_path)
    found = run_post(tmp_path, monkeypatch, capsys)
    assert found["f_min_ghz"] == pytest.approx(2.9, rel=1e-4)
    assert found["f_max_ghz"] == pytest.approx(6.5, rel=1e-4)
    assert found["band_5g"] == 2
    assert found["f_5g_ghz"] == pytest.approx(5.0, rel=1e-4)
    assert found["kpush_ghz_per_v"] == pytest.approx(1.25, rel=1e-3)
    assert found["vpreset_v"] == pytest.approx(0.25)
    assert found["preset_band"] == 7
    assert found["preset_tempco_mhz_per_k"] == pytest.approx(2.0, rel=1e-3)
    assert found["startup_ok"] == 1
    assert found["cpu_s"] == 140.5
    for name in ("overlap_pct", "kvco_b0", "kvco_per_f_min", "preset_margin_high_v", "preset_cover_temp_high_k",
                 "bias_start_ua", "startup_ns", "ring_mw"):
        assert name in found
    bands = np.loadtxt(tmp_path / "bands.csv", delimiter=",", skiprows=1)
    assert bands.shape == (8, 5)
    assert (tmp_path / "bands.csv").read_text().startswith("band,vctrl_low_v,vctrl_high_v,f_low_hz,f_high_hz")
    assert (tmp_path / "preset.csv").exists()


def test_post_reads_a_preset_band_that_slows_when_hot(tmp_path, monkeypatch, capsys):
    # the crossing of ss, 0.665 V, 105 C and passives -20% gave the preset band a
    # negative temperature slope; the covers then read its size
    deck_folder(tmp_path, tempco=-2e6)
    found = run_post(tmp_path, monkeypatch, capsys)
    assert found["preset_tempco_mhz_per_k"] == pytest.approx(-2.0, rel=1e-3)
    deck_folder(tmp_path)
    rising = run_post(tmp_path, monkeypatch, capsys)
    for name in ("preset_cover_temp_low_k", "preset_cover_temp_high_k"):
        assert found[name] == pytest.approx(rising[name])
        assert found[name] > 0


def test_post_refuses_a_push_case_at_another_band(tmp_path, monkeypatch, capsys):
    deck_folder(tmp_path, push_band=3)
    with pytest.raises(sim.SimError, match="push case"):
        run_post(tmp_path, monkeypatch, capsys)


def test_post_refuses_a_missing_file(tmp_path, monkeypatch, capsys):
    deck_folder(tmp_path)
    (tmp_path / "preset_temp_-5.txt").unlink()
    with pytest.raises(sim.SimError, match="not written"):
        run_post(tmp_path, monkeypatch, capsys)
