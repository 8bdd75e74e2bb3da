import numpy as np
import pytest

from qclk import bands, clocks, dies, quadtrim, sim

PERIOD = 200e-12
STEP = 0.5e-12
SKIP = 50e-12
WINDOW = 600e-12
FIRST = 1.0e-9


def test_deck_body_drops_title_and_end(tmp_path):
    deck = tmp_path / "a.sp"
    deck.write_text("a: title\n* note\nv1 a 0 1\n.END\n")
    assert dies.deck_body(deck) == "* note\nv1 a 0 1"


def test_deck_without_title_fails(tmp_path):
    deck = tmp_path / "b.sp"
    deck.write_text(".param x=1\nv1 a 0 1\n.end\n")
    with pytest.raises(sim.SimError):
        dies.deck_body(deck)


def test_records_read_a_deck_print():
    text = "probe 1\nconst.band = 3.0000000000e+00\ntran1.f = 4.1e+09\nDoing analysis\n" \
           "edge_first          =  1.46e-09\nprobe 2\nband = 1\n"
    found = dies.records(text, "probe")
    assert found == [([1], {"band": 3.0, "f": 4.1e9}), ([2], {"band": 1.0})]
    with pytest.raises(sim.SimError):
        dies.records("probe 1\nf = 4.1e+0x9\n", "probe")
    with pytest.raises(sim.SimError):
        dies.records("probe 1\nf = nan\n", "probe")


def clock(time, rises):
    """Volts of a clock with 10 ps edges, rising through 0.5 at each of rises, high for half a period."""
    points_t, points_v = [0.0], [0.0]
    for rise in rises:
        points_t += [rise - 5e-12, rise + 5e-12, rise + PERIOD / 2 - 5e-12, rise + PERIOD / 2 + 5e-12]
        points_v += [0.0, 1.0, 1.0, 0.0]
    return np.interp(time, points_t, points_v)


def trim_case(at16=(1.1, -1.3)):
    """A waveform whose Q and Qb lag by 90 deg plus a linear error of the codes the search drives,
    and the deck's print of that search."""
    errors = [lambda code, a=a: a + 0.5 * (code - 16) for a in at16]
    searches = [quadtrim.search(error) for error in errors]
    stop = FIRST + 11 * WINDOW
    time = np.arange(0, stop, STEP)
    lead = np.arange(0.3e-9, stop - PERIOD, PERIOD)

    def code_at(pair, t):
        trials, _, final, _ = searches[pair]
        k = int((t - FIRST) // WINDOW) - 5 * pair
        return quadtrim.RESET if k < 0 else trials[k] if k < 5 else final

    lags = [[edge + PERIOD * (90 + errors[pair](code_at(pair, edge))) / 360 for edge in lead] for pair in (0, 1)]
    wave = {"time": time, "v(i)": clock(time, lead), "v(ib)": clock(time, lead + 1e-15),
            "v(q)": clock(time, lags[0]), "v(qb)": clock(time, lags[1])}
    lines = []
    for pair, (lead_name, lag_name) in enumerate((("i", "q"), ("ib", "qb"))):
        edges = {name: clocks.measure.edges(time, wave[f"v({name})"], 0.5) for name in (lead_name, lag_name)}
        trials = searches[pair][0]
        for k, trial in enumerate(trials):
            start = FIRST + (5 * pair + k) * WINDOW + SKIP
            spacing, picked, following = clocks.pair_spacing(edges[lead_name], edges[lag_name], start, 2)
            lines += [f"decision {pair} {k}", f"trial = {trial:.10e}", f"read_from = {start:.10e}",
                      f"lead_first = {picked[0]:.10e}", f"lead_second = {picked[1]:.10e}",
                      f"lag_first = {following[0]:.10e}", f"lag_second = {following[1]:.10e}",
                      f"error = {spacing - 90:.10e}", "Doing analysis at TEMP = 25"]
        lines += [f"final {pair}", f"final = {searches[pair][2]:.10e}"]
    return wave, "\n".join(lines), searches


def test_trim_decisions_follow_the_controller():
    wave, text, searches = trim_case()
    found = dies.trim_decisions(text, wave, 1.0, SKIP, FIRST, WINDOW, PERIOD, STEP)
    assert [final for final, _, _ in found] == [14, 19]
    assert [final for _, _, final, _ in searches] == [14, 19]
    assert [trial for trial, _ in found[0][2]] == [16, 8, 12, 14, 13]


def test_trim_decisions_reject_a_wrong_deck():
    wave, text, _ = trim_case()
    with pytest.raises(sim.SimError):
        dies.trim_decisions(text.replace("final = 1.4000000000e+01", "final = 1.3000000000e+01"),
                            wave, 1.0, SKIP, FIRST, WINDOW, PERIOD, STEP)
    first_error = text.split("error = ")[1].split("\n")[0]
    with pytest.raises(sim.SimError):
        dies.trim_decisions(text.replace(f"error = {first_error}", "error = -1.0e-01", 1),
                            wave, 1.0, SKIP, FIRST, WINDOW, PERIOD, STEP)
    with pytest.raises(sim.SimError):
        dies.trim_decisions(text.replace("decision 1 4", "decision 1 3"), wave, 1.0, SKIP, FIRST, WINDOW,
                            PERIOD, STEP)
    with pytest.raises(sim.SimError):
        dies.trim_decisions(text.rsplit("final 1", 1)[0], wave, 1.0, SKIP, FIRST, WINDOW, PERIOD, STEP)


def test_deck_spacing_takes_the_edge_meas_passes_over():
    lead = np.array([1.0e-9, 1.2e-9, 1.4e-9, 1.6e-9])
    lag = lead + 50e-12
    # the first edge lies 1 ps after the start, within two steps: meas may take the second
    value = dies.deck_spacing(lead, lag, 0.999e-9, 2e-12, (1.2e-9, 1.4e-9, 1.25e-9, 1.45e-9), "test")
    assert value == pytest.approx(90.0)
    # meas interpolates a crossing 1.2 ps before its start (tt, 0.30 fF, seed 5, 4 GHz)
    value = dies.deck_spacing(lead, lag, 1.0012e-9, 2e-12, (1.0e-9, 1.2e-9, 1.05e-9, 1.25e-9), "test")
    assert value == pytest.approx(90.0)
    with pytest.raises(sim.SimError):
        dies.deck_spacing(lead, lag, 1.005e-9, 2e-12, (1.0e-9, 1.2e-9, 1.05e-9, 1.25e-9), "test")
    # a first edge 10 ps after the start must not be passed over
    with pytest.raises(sim.SimError):
        dies.deck_spacing(lead, lag, 0.99e-9, 2e-12, (1.2e-9, 1.4e-9, 1.25e-9, 1.45e-9), "test")
    with pytest.raises(sim.SimError):
        dies.deck_spacing(lead, lag, 0.999e-9, 2e-12, (1.2e-9, 1.4e-9, 1.26e-9, 1.45e-9), "test")


def tune_case(order_swap=False):
    """A ring whose band runs 6.0 - 0.4 band GHz at the preset and 0.8 f a volt above it, and the
    tune deck's print of the search for 4 and 5 GHz and one tuning probe each."""
    vpre = 0.25

    def f_of(band, v):
        return (6.0e9 - 0.4e9 * band) * (1 + 0.8 * (v - vpre))

    limits = {t: bands.limit(t) for t in (4.0e9, 5.0e9)}
    visited = []
    picks = {}
    for target in (4.0e9, 5.0e9):
        seen, band, _ = bands.search(lambda b: f_of(b, vpre), limits[target])
        visited += [b for b in seen if b not in visited]
        picks[target] = band
    if order_swap:
        visited[0], visited[1] = visited[1], visited[0]
    probes = [(b, 1, vpre) for b in visited]
    for target in (4.0e9, 5.0e9):
        band = picks[target]
        probes.append((band, 0, vpre + (target / f_of(band, vpre) - 1) / 0.8))
    segment, t, points_t, points_v, lines = 1.0e-9, 0.0, [], [], []
    for n, (band, preset, v) in enumerate(probes, start=1):
        f = f_of(band, v)
        rises = np.arange(t + 0.11e-9, t + segment, 1 / f)
        for rise in rises:
            points_t += [rise - 5e-12, rise + 5e-12, rise + 0.5 / f - 5e-12, rise + 0.5 / f + 5e-12]
            points_v += [-1.0, 1.0, 1.0, -1.0]
        start, stop = t + 0.1e-9, t + segment
        picked = rises[(rises >= start) & (rises <= stop)]
        lines += [f"probe {n}", f"band = {band}", f"preset = {preset}", f"vc_read = {v:.10e}",
                  f"ts = {start:.10e}", f"te = {stop:.10e}", f"edge_first = {picked[0]:.10e}",
                  f"edge_last = {picked[-1]:.10e}", f"f = {(picked.size - 1) / (picked[-1] - picked[0]):.10e}",
                  f"vpre = {vpre:.10e}"]
        t += segment
        if n == len(visited):
            for stage, target in enumerate((4.0e9, 5.0e9), start=1):
                lines += [f"search {stage}", f"target = {target:.10e}", f"search_band = {picks[target]}"]
        if n > len(visited):
            target = (4.0e9, 5.0e9)[n - len(visited) - 1]
            lines += [f"tuned {n - len(visited) + 2}", f"target = {target:.10e}", f"band = {band}",
                      f"tuned_v = {v:.10e}", f"tuned_f = {(picked.size - 1) / (picked[-1] - picked[0]):.10e}"]
    time = np.arange(0, t + 10e-12, STEP)
    differential = np.interp(time, points_t, points_v, left=-1.0)
    wave = {"time": time, "v(p0)": differential / 2, "v(p180)": -differential / 2}
    return wave, "\n".join(lines), picks


def test_tuning_follows_the_band_search():
    wave, text, picks = tune_case()
    found = dies.tuning(text, wave, (4.0e9, 5.0e9), STEP)
    assert picks == {4.0e9: 6, 5.0e9: 3}
    for target, band in picks.items():
        assert found[target]["band"] == band
        assert found[target]["f"] == pytest.approx(target, rel=2e-3)


def test_tuning_rejects_another_order_or_frequency():
    wave, text, _ = tune_case(order_swap=True)
    with pytest.raises(sim.SimError):
        dies.tuning(text, wave, (4.0e9, 5.0e9), STEP)
    wave, text, _ = tune_case()
    first_f = text.split("\nf = ")[1].split("\n")[0]
    with pytest.raises(sim.SimError):
        dies.tuning(text.replace(f"f = {first_f}", f"f = {float(first_f) * 1.01:.10e}", 1), wave,
                    (4.0e9, 5.0e9), STEP)


def test_failure_tells_a_missing_operating_point_from_a_stall(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("Warning: singular matrix\nError: Transient op failed, timestep too small\n"
                   "Error: The operating point could not be simulated successfully.\n")
    assert dies.failure(log) == "operating point"
    log.write_text("doAnalyses: TRAN:  Timestep too small; time = 5.2e-09, timestep = 1.25e-22\n")
    assert dies.failure(log) == "stall"


def test_failure_of_a_clean_or_missing_log_is_none(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("reached_end = 7.8e-09\n")
    assert dies.failure(log) is None
    assert dies.failure(tmp_path / "absent.log") is None
