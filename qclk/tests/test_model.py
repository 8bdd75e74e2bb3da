"""Loop model: fitting, search, dynamics and measurements"""

from pathlib import Path

import numpy as np
import pytest

from qclk import model, noise, sim

PS = 1e12

LPF = """* lpf
.subckt lpf vctrl vpreset preset vdd vss
R1 vctrl zero {8k*rscale}
C1 zero vss {6p*cscale}
C2 vctrl vss {0.3p*cscale}
Cw1 zero vss {cwire}
.ends
"""


def straight_fit(step=0.3e9, kvco=3e9, vpreset=0.25):
    """Eight straight bands 0.3 GHz apart, band 0 the fastest, 5 GHz at 0.35 V in band 3."""
    bands = [(5.0e9 + (3 - band) * step, kvco, 0.0) for band in range(8)]
    return model.Fit(vdd=0.7, temp=25, vmid=0.35, bands=bands, icp=30e-6, vpreset=vpreset,
                     r1=8e3, c1=6e-12, c2=0.3e-12)


# netlists

def test_spice_numbers_with_suffixes():
    assert model.spice_number("8k") == pytest.approx(8e3)
    assert model.spice_number("4.2p") == pytest.approx(4.2e-12)
    assert model.spice_number("1meg") == pytest.approx(1e6)
    assert model.spice_number("2.5e-3") == pytest.approx(2.5e-3)
    with pytest.raises(ValueError):
        model.spice_number("k8")


def test_filter_values_from_the_lpf_netlist():
    values = model.filter_values("* other\n.subckt pfd a b\nR1 a b {1k*rscale}\n.ends\n" + LPF)
    assert values == pytest.approx({"r1": 8e3, "c1": 6e-12, "c2": 0.3e-12})


def test_filter_values_fail_without_the_subcircuit_or_a_scaled_part():
    with pytest.raises(ValueError):
        model.filter_values("* empty\n")
    with pytest.raises(ValueError):
        model.filter_values(LPF.replace("{6p*cscale}", "6p"))


def test_subckt_ports_join_continuations():
    text = ".subckt cpump up upb\n+ dn dnb ibias vctrl en vdd vss icp0=0\n.ends\n"
    assert model.subckt_ports(text, "cpump") == ["up", "upb", "dn", "dnb", "ibias", "vctrl", "en", "vdd", "vss"]
    with pytest.raises(ValueError):
        model.subckt_ports(text, "pfd")


# tuning curves

def test_fit_band_recovers_a_quadratic():
    volts = np.array([0.2, 0.3, 0.4, 0.5])
    freq = 4.5e9 + 3e9 * (volts - 0.35) - 2e9 * (volts - 0.35) ** 2
    (f0, f1, f2), error = model.fit_band(volts, freq, 0.35)
    assert (f0 / 1e9, f1 / 1e9, f2 / 1e9) == pytest.approx((4.5, 3.0, -2.0), rel=1e-9)
    assert error < 1e-12


def test_fit_band_reports_its_error():
    volts = np.array([0.2, 0.3, 0.4, 0.5])
    freq = 4.5e9 + 3e9 * (volts - 0.35)
    freq[1] *= 1.01
    _, error = model.fit_band(volts, freq, 0.35)
    assert 0.002 < error < 0.01


def test_fit_band_fails_on_garbled_input():
    with pytest.raises(ValueError):
        model.fit_band([0.2, 0.3], [4e9, 4.3e9], 0.35)
    with pytest.raises(ValueError):
        model.fit_band([0.2, 0.3, 0.4], [4e9, np.nan, 4.6e9], 0.35)
    with pytest.raises(ValueError):
        model.fit_band([0.2, 0.3, 0.4], [4.6e9, 4.3e9, 4.0e9], 0.35)


def test_lock_point_and_kvco():
    fit = straight_fit()
    vctrl, kvco = model.lock_point(fit, 3, 5.15e9)
    assert vctrl == pytest.approx(0.40, abs=1e-6)
    assert kvco == pytest.approx(3e9)
    assert model.lock_point(fit, 0, 5.0e9) is None


def test_search_picks_the_fastest_band_under_the_count():
    fit = straight_fit()
    # at 0.25 V band k runs 5.0 + 0.3 (3 - k) - 0.3 GHz; 312.5 MHz needs 5 GHz, counts 8 f / fref
    picked, cases = model.search_bands(fit, 312.5e6)
    assert picked == 3
    assert model.search_count(fit, 3, 312.5e6) == pytest.approx(8 * 4.7e9 / 312.5e6)
    assert 3 in cases


def test_search_adds_the_neighbour_near_the_limit():
    # band 2 counts 127.6 at 0.25 V, within one of the limit
    fit = straight_fit()
    fit.bands[2] = (5e9 * 127.6 / 128 + 0.3e9, 3e9, 0.0)
    picked, cases = model.search_bands(fit, 312.5e6)
    assert picked == 2
    assert cases == [2, 3]


def test_search_fails_when_no_band_counts_low_enough():
    fit = straight_fit(vpreset=0.5)
    fit.bands = [(9e9, 3e9, 0.0)] * 8
    with pytest.raises(ValueError):
        model.search_bands(fit, 312.5e6)


# loop dynamics

def test_closed_loop_bandwidth_of_a_known_loop():
    # wide zero, so the loop is near type-2 with natural frequency wn = sqrt(Icp Kvco / (N C))
    args = (30e-6, 8e3, 6e-12, 0.3e-12, 3e9, 16)
    bw = model.closed_loop_bandwidth(*args, 0.0)
    gain = np.abs(noise.closed_loop([bw], *args))[0]
    assert gain == pytest.approx(1 / np.sqrt(2), rel=1e-6)
    assert 8e6 < bw < 20e6
    # doubling the pump raises the bandwidth by well under 2 but clearly
    assert 1.3 < model.closed_loop_bandwidth(60e-6, *args[1:], 0.0) / bw < 2.0


def test_loop_cases_cover_both_references():
    cases = model.loop_cases(straight_fit(), (250e6, 312.5e6))
    assert {case["fref"] for case in cases} == {250e6, 312.5e6}
    for case in cases:
        assert case["kvco"] == pytest.approx(3e9)
        assert case["pm"] < noise.phase_margin_deg(30e-6, 8e3, 6e-12, 0.3e-12, 3e9, 16, 0.0)


# measurements

def test_lock_time_from_the_release():
    time = np.linspace(0, 1e-6, 1001)
    lock = (time > 0.7e-6).astype(float)
    assert model.lock_time(time, lock, 5e-9) * 1e9 == pytest.approx(695, abs=1.1)
    with pytest.raises(ValueError):
        model.lock_time(time, np.zeros_like(time), 5e-9)


def test_window_margin_picks_the_nearer_edge_either_way():
    time = np.linspace(0, 1, 5)
    vdd = np.full(5, 0.7)
    low_side = np.array([0.3, 0.3, 0.23, 0.3, 0.3])
    high_side = np.array([0.3, 0.3, 0.3, 0.46, 0.3])
    assert model.window_margin(time, low_side, vdd, 0) == pytest.approx(0.03)
    assert model.window_margin(time, high_side, vdd, 0) == pytest.approx(0.04)
    assert model.window_margin(time, np.full(5, 0.55), vdd, 0) == pytest.approx(-0.05)
    # a sag in vdd narrows the window from above
    assert model.window_margin(time, np.full(5, 0.4), np.array([0.7, 0.7, 0.62, 0.7, 0.7]), 0) == \
        pytest.approx(0.02)
    with pytest.raises(ValueError):
        model.window_margin(time, low_side, vdd[:3], 0)


def test_lock_held():
    time = np.linspace(0, 1, 11)
    lock = np.ones(11)
    assert model.lock_held(time, lock, 0.5)
    lock[8] = 0
    assert not model.lock_held(time, lock, 0.5)
    assert model.lock_held(time, lock, 0.85)


def test_step_reference_edge_sign():
    assert (model.step_reference_edge(10e-9, 312.5e6, +1) - 10e-9) * PS == pytest.approx(400)
    assert (model.step_reference_edge(10e-9, 250e6, -1) - 10e-9) * PS == pytest.approx(-500)
    with pytest.raises(ValueError):
        model.step_reference_edge(10e-9, 312.5e6, 0)


def test_fit_params_carry_every_band():
    params = straight_fit().params()
    assert params["f0_0"] == pytest.approx(5.9e9)
    assert params["f0_7"] == pytest.approx(3.8e9)
    assert params["icp_a"] == pytest.approx(30e-6)


# a short model run

def test_step_response_corrects_an_early_feedback(tmp_path):
    fit = straight_fit()
    ref, offsets = model.step_response(fit, 3, 0.35, 312.5e6, tmp_path, cycles=12)
    # fb starts 1/8 of a period (400 ps) early and the loop pulls it back towards zero
    assert offsets[0] * PS == pytest.approx(-400, abs=15)
    assert np.all(np.abs(offsets[-3:]) < np.abs(offsets[0]) / 2)
    assert np.all(np.diff(ref) * 312.5e6 == pytest.approx(1, rel=1e-3))


def test_step_response_of_a_late_feedback_has_the_other_sign(tmp_path):
    ref, offsets = model.step_response(straight_fit(), 3, 0.35, 312.5e6, tmp_path, cycles=6, sign=-1)
    assert offsets[0] * PS == pytest.approx(400, abs=15)


# fitting runs: plateau reading

def test_plateau_frequencies_read_each_step():
    windows = model.plateau_windows(3)
    stop = windows[-1][1]
    time = np.arange(0, stop, 1e-12)
    steps = [4.0e9, 4.5e9, 5.2e9]
    rate = np.full_like(time, steps[0])
    for k, (a, _) in enumerate(windows):
        rate[time >= a - model.OSC_SKIP] = steps[k]
    phase = 2 * np.pi * np.cumsum(rate) * 1e-12
    found = model.plateau_frequencies(time, np.sin(phase), 3)
    assert found / 1e9 == pytest.approx(np.array(steps) / 1e9, rel=2e-3)


def test_plateau_frequencies_fail_on_a_stopped_ring():
    time = np.arange(0, model.plateau_windows(2)[-1][1], 1e-12)
    with pytest.raises(ValueError):
        model.plateau_frequencies(time, np.zeros_like(time), 2)


def test_plateau_source_holds_each_level():
    source = model.plateau_source([0.2, 0.3])
    values = [float(v) for v in source.split("(")[1].rstrip(")").split()]
    times, levels = values[0::2], values[1::2]
    assert levels == [0.2, 0.2, 0.3, 0.3]
    assert times[1] == pytest.approx(model.OSC_SETTLE + model.OSC_HOLD)
    assert times[-1] == pytest.approx(model.OSC_SETTLE + 2 * model.OSC_HOLD)


def test_crossing_frequency_holds_a_slow_ring_in_a_short_window():
    # 2.2 GHz over 1 ns: two rising edges, so whole periods come from either direction
    time = np.arange(0, 1e-9, 1e-12)
    for offset in (0.0, 0.3, 0.6):
        volts = np.sin(2 * np.pi * (2.2e9 * time + offset))
        assert model.crossing_frequency(time, volts) / 1e9 == pytest.approx(2.2, rel=2e-3)
    with pytest.raises(ValueError):
        model.crossing_frequency(time[:300], np.sin(2 * np.pi * 1e9 * time[:300]))


def test_anchored_band_runs_at_the_target_and_keeps_its_slope():
    fit = straight_fit()
    moved = model.anchored(fit, 3, 0.30, 5.0e9)
    assert moved.frequency(3, 0.30) / 1e9 == pytest.approx(5.0, rel=1e-12)
    assert moved.kvco(3, 0.30) == pytest.approx(3e9)
    assert fit.frequency(3, 0.30) / 1e9 == pytest.approx(4.85)
    assert moved.bands[2] == fit.bands[2]


def one_band_fit(band=3):
    """straight_fit with only one band fitted, as the loop bench fits it."""
    fit = straight_fit()
    return model.Fit(**{**fit.__dict__, "bands": [fit.bands[k] if k == band else None for k in range(8)]})


def test_a_band_not_fitted_is_refused_and_written_as_zero():
    fit = one_band_fit(3)
    assert fit.frequency(3, 0.35) / 1e9 == pytest.approx(5.0)
    with pytest.raises(ValueError, match="band 2 was not fitted"):
        fit.frequency(2, 0.35)
    with pytest.raises(ValueError, match="band 4 was not fitted"):
        fit.kvco(4, 0.35)
    params = fit.params()
    assert params["f0_3"] == pytest.approx(5.0e9)
    assert params["f1_3"] == pytest.approx(3e9)
    assert params["f0_2"] == 0 and params["f1_7"] == 0 and params["f2_0"] == 0


def test_anchoring_a_band_not_fitted_fails():
    fit = one_band_fit(3)
    assert model.anchored(fit, 3, 0.30, 5.0e9).frequency(3, 0.30) / 1e9 == pytest.approx(5.0)
    with pytest.raises(ValueError, match="not fitted"):
        model.anchored(fit, 5, 0.30, 5.0e9)


def test_fit_corner_refuses_a_bad_choice_of_bands_before_any_run(tmp_path):
    env = {"vdd": "0.7", "temp": "25", "dir": str(tmp_path)}
    for bands, drift in (([8], False), ([], False), ([-1], False), ([3], True)):
        with pytest.raises(ValueError):
            model.fit_corner(env, bands=bands, drift=drift)
    assert not list(tmp_path.iterdir())


def test_osdi_preloaded_reads_the_start_up_file(tmp_path, monkeypatch):
    monkeypatch.delenv("SPICE_USERINIT_DIR", raising=False)
    assert not model.osdi_preloaded()
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(tmp_path))
    assert not model.osdi_preloaded()
    (tmp_path / ".spiceinit").write_text(f"osdi '{model.ROOT / model.OSDI[0]}'\n")
    assert not model.osdi_preloaded()
    (tmp_path / ".spiceinit").write_text("".join(f"osdi '{model.ROOT / path}'\n" for path in model.OSDI))
    assert model.osdi_preloaded()


def test_run_settled_tries_the_next_settings_only_where_no_operating_point(tmp_path, monkeypatch):
    tries = []

    def fake_run(name, body, folder, stop, includes=()):
        tries.append(body.splitlines()[0])
        if len(tries) == 1:
            (tmp_path / f"{name}.log").write_text("Error: The operating point could not be simulated successfully.\n")
            raise sim.SimError("no operating point")
        return "reached_end = 1"

    monkeypatch.setattr(sim, "run", fake_run)
    (tmp_path / "bands_0.txt").write_text("stale")
    body = model.OSC_OPTIONS + "\nV1 a 0 1"
    assert model.run_settled("bands", body, tmp_path, 1.0, (), "bands_*.txt") == "reached_end = 1"
    assert tries == [model.OSC_OPTION_SETS[0], model.OSC_OPTION_SETS[1]]
    assert not (tmp_path / "bands_0.txt").exists()
    assert (tmp_path / "bands.try1.log").exists()


def test_run_settled_raises_other_errors_at_once(tmp_path, monkeypatch):
    def fake_run(name, body, folder, stop, includes=()):
        (tmp_path / f"{name}.log").write_text("Error: unknown subckt\n")
        raise sim.SimError("unknown subckt")

    monkeypatch.setattr(sim, "run", fake_run)
    with pytest.raises(sim.SimError, match="unknown subckt"):
        model.run_settled("bands", model.OSC_OPTIONS, tmp_path, 1.0, (), "bands_*.txt")


def test_run_model_saves_only_its_columns_and_its_stop_condition(tmp_path, monkeypatch):
    decks = []

    def capture(name, body, folder, stop, includes=()):
        decks.append(body)
        raise sim.SimError("stopped by the test")

    monkeypatch.setattr(sim, "run", capture)
    with pytest.raises(sim.SimError, match="stopped by the test"):
        model.run_model("case", straight_fit(), tmp_path, 1e-9, "* body", ["v(vctrl)", "v(b0)"],
                        until="v(lock) > 0.5")
    saves = [line for line in decks[0].splitlines() if line.startswith(".save")]
    assert saves == [".save v(vctrl) v(b0) v(lock)"]
    with pytest.raises(sim.SimError):
        model.run_model("case", straight_fit(), tmp_path, 1e-9, "* body", ["v(vctrl)"])
    assert [line for line in decks[1].splitlines() if line.startswith(".save")] == [".save v(vctrl)"]


def test_crossing_frequency_needs_fifty_steps_a_cycle():
    # 5 GHz over 1.2 ns: 52.6 points a cycle at 3.8 ps, 40 at 5 ps
    for step, enough in ((3.8e-12, True), (5e-12, False)):
        time = np.arange(0, 1.2e-9, step)
        volts = np.sin(2 * np.pi * 5e9 * time + 0.3)
        if enough:
            assert model.crossing_frequency(time, volts) / 1e9 == pytest.approx(5.0, rel=2e-3)
        else:
            with pytest.raises(ValueError, match="time points a cycle"):
                model.crossing_frequency(time, volts)


def test_pump_path_is_cp_transfer_circuit(tmp_path):
    lines = model.pump_path_circuit()
    assert any(line.startswith("xpfd ref fb up upb dn dnb") for line in lines)
    assert any(line.startswith("xpump up upb dn dnb") for line in lines)
    assert not any(line.startswith(("vctl", ".tran", "vdt")) for line in lines)
    deck = tmp_path / "deck.sp"
    deck.write_text("title\n* circuit\nxpfd ref fb up upb dn dnb ld vdd vss pfd\n")
    with pytest.raises(sim.SimError, match="does not mark"):
        model.pump_path_circuit(deck)


# the pump's charge-slope run

def slope_rows(cycles, charge_of, period=model.SLOPE_PERIOD, first=1):
    """cp_transfer rows (edge, lateness, vctrl, charge) for cycles first.. of a schedule."""
    return [(k * period + 20e-12, cycles[k] * 1e-12, 0.35, charge_of(k, cycles[k]))
            for k in range(first, len(cycles))]


def test_slope_schedule_opens_at_zero_and_sweeps_in_rising_order():
    cycles = model.slope_schedule()
    assert cycles[:model.SLOPE_OPENING] == [0.0] * model.SLOPE_OPENING
    assert cycles[model.SLOPE_OPENING:] == [-20.0, -10.0, 0.0, 0.0, 0.0, 10.0, 20.0]
    with pytest.raises(ValueError):
        model.slope_schedule(opening=1)
    with pytest.raises(ValueError):
        model.slope_schedule(sweep=(-20, 0, 0, 20, 0))


def test_slope_sources_mark_every_corner_and_step_a_quarter_period_after_an_edge():
    cycles = [0.0, 0.0, 10.0, 10.0]
    lines, stop = model.slope_sources(cycles, period=3.2e-9, edge=25e-12)
    assert stop == pytest.approx(3.75 * 3.2e-9)
    assert lines[0] == "vdt dt 0 pwl(0 0"
    assert lines[1] == "+ 4000p 0 4032p 10)"
    fb = " ".join(line for line in lines if "fbmark" in line or line.startswith("+"))
    ref = lines[lines.index(next(l for l in lines if l.startswith("vrefmark"))):]
    ref = " ".join(ref[:ref.index(next(l for l in ref if l.startswith("vfbmark")))])
    # ref falls at each period, rises half a period later; fb the same, late by the point
    assert "3200p 1 3225p 0 4800p 0 4825p 1" in ref
    assert "6410p 1 6435p 0" in fb
    # the rise before a late cycle follows dt, which has stepped by then
    assert "4810p 0 4835p 1" in fb
    with pytest.raises(ValueError):
        model.slope_sources([0.0, 800.0])
    with pytest.raises(ValueError):
        model.slope_sources([])


def test_slope_points_read_the_last_cycle_and_the_spread():
    cycles = model.slope_schedule()
    slope = 30e-6
    # the opening far off, which is left out; the zeros settle towards 0.01 fC
    def charge(k, point):
        if k < model.SLOPE_OPENING:
            return 1e-15
        return slope * point * 1e-12 + (1e-17 * (1 + (cycles.index(0.0, model.SLOPE_OPENING) + 2 - k))
                                        if point == 0 else 0.0)
    points, spread = model.slope_points(slope_rows(cycles, charge), cycles)
    assert sorted(points) == [-20.0, -10.0, 0.0, 10.0, 20.0]
    assert points[0.0][1] == pytest.approx(1e-17)
    assert points[20.0][1] == pytest.approx(slope * 20e-12)
    assert spread == pytest.approx(2e-17)


def test_slope_points_spread_is_the_widest_in_either_order():
    cycles = model.slope_schedule()
    first = cycles.index(0.0, model.SLOPE_OPENING)
    for values in ((3e-17, 1e-17, 0.0), (0.0, 1e-17, 3e-17)):
        def charge(k, point):
            return values[k - first] if point == 0 and k >= first else point * 1e-17
        _, spread = model.slope_points(slope_rows(cycles, charge), cycles)
        assert spread == pytest.approx(3e-17)


def test_slope_points_fail_on_a_garbled_run():
    cycles = model.slope_schedule()
    rows = slope_rows(cycles, lambda k, p: p * 1e-17)
    # a cycle missing in the middle, a cycle at the wrong lateness, the run cut short
    with pytest.raises(ValueError, match="one after another"):
        model.slope_points(rows[:5] + rows[6:], cycles)
    bad = list(rows)
    bad[6] = (bad[6][0], bad[6][1] + 5e-12, bad[6][2], bad[6][3])
    with pytest.raises(ValueError, match="late by"):
        model.slope_points(bad, cycles)
    with pytest.raises(ValueError, match="the schedule"):
        model.slope_points(rows[:-1], cycles)
    with pytest.raises(ValueError):
        model.slope_points(np.full((3, 4), np.nan)[:, :3], cycles)
    # a schedule without three zeros after its opening
    short = cycles[:model.SLOPE_OPENING] + [-20.0, 0.0, 20.0]
    with pytest.raises(ValueError, match="zero lateness"):
        model.slope_points(slope_rows(short, lambda k, p: p * 1e-17), short)


def test_reset_controls_ramp_to_the_slow_corner_first():
    fit = straight_fit()
    fit.kpush, fit.ktemp = 2e9, -1e6
    lines, end = model.reset_controls(fit, 312.5e6, ramp=True)
    assert end == pytest.approx(model.RAMP_START + model.RAMP_FIRST + model.RAMP_SECOND + model.RAMP_HOLD)
    vdd = next(line for line in lines if line.startswith("Vdd"))
    # faster with vdd and slower with heat: first to 0.665 V and 105 C, then 0.735 V and -20 C
    assert "3.3e-06 0.665" in vdd and "4.9e-06 0.735" in vdd
    fit.kpush, fit.ktemp = -2e9, 1e6
    assert model.ramp_corners(fit) == ((0.735, -20.0), (0.665, 105.0))
    lines, end = model.reset_controls(fit, 250e6, ramp=False)
    assert end is None and "Vdd vdd 0 0.7" in lines
