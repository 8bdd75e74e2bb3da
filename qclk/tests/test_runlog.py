"""Deck log tests"""

import pytest

from qclk import runlog, sim

LOG = """Circuit: buf
buf_trim ran to 1.42E-08 s of 1.42E-08 s
Total analysis time (seconds) = 13.256
buf_swing_low ran to 1.3E-09 s of 1.3E-09 s
Total analysis time (seconds) = 1.34848
Total elapsed time (seconds) = 16.1
Total analysis time (seconds) = 1.34848
"""


def test_ended_gives_the_reached_and_asked_times():
    ends = runlog.ended(LOG, ["buf_trim", "buf_swing_low"])
    assert ends == {"buf_trim": (1.42e-8, 1.42e-8), "buf_swing_low": (1.3e-9, 1.3e-9)}


def test_ended_refuses_a_missing_run_and_an_early_stop():
    with pytest.raises(runlog.LogError, match="no end of run buf_swing_high"):
        runlog.ended(LOG, ["buf_trim", "buf_swing_high"])
    early = LOG.replace("ran to 1.42E-08", "ran to 7.1E-09")
    with pytest.raises(runlog.LogError, match="stopped at 7.1e-09"):
        runlog.ended(early, ["buf_trim"])


def test_cpu_seconds_adds_each_runs_own_time_and_not_the_closing_summary():
    assert runlog.cpu_seconds(LOG, ["buf_trim", "buf_swing_low"]) == pytest.approx(13.256 + 1.34848)


def test_cpu_seconds_refuses_a_run_without_its_time():
    cut = LOG.replace("Total analysis time (seconds) = 13.256\n", "")
    with pytest.raises(runlog.LogError, match="no analysis time after run buf_trim"):
        runlog.cpu_seconds(cut, ["buf_trim"])

# decks that print reached_end and stop


def test_reached_passes_runs_that_reached_their_stop():
    log = "reached_end = 2.784e-07\nstop = 2.784e-07\nother = 1\nreached_end = 1.0000000001e-08\nstop = 1e-08\n"
    runlog.reached(log, 2)


@pytest.mark.parametrize("log, runs", [
    ("reached_end = 2.784e-07\nstop = 2.784e-07\nreached_end = 1.0e-09\nstop = 1e-08\n", 2),
    ("stop = 2.784e-07\n", 1),
    ("reached_end = 2.784e-07\nstop = 2.784e-07\n", 2),
    ("", 1),
], ids=["early", "no-end", "one-run-missing", "empty"])
def test_reached_fails_on_an_early_or_missing_end(log, runs):
    with pytest.raises(sim.SimError):
        runlog.reached(log, runs)


def test_analysis_seconds_takes_the_last_analysis_time():
    log = "Total analysis time (seconds) = 1.5\nTotal analysis time (seconds) = 12.5\n"
    assert runlog.analysis_seconds(log) == 12.5
    with pytest.raises(sim.SimError):
        runlog.analysis_seconds("Total elapsed time (seconds) = 3\n")


def test_analysis_seconds_of_runs_add_up_and_need_one_a_run():
    log = "Total analysis time (seconds) = 1.5\nTotal analysis time (seconds) = 12.5\n"
    assert runlog.analysis_seconds(log, 2) == 14.0
    with pytest.raises(sim.SimError):
        runlog.analysis_seconds(log, 3)


def test_folder_and_a_missing_log_fail(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(sim.SimError):
        runlog.folder()
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert runlog.folder() == tmp_path
    with pytest.raises(sim.SimError, match="not written"):
        runlog.read(tmp_path / "run.log")
