"""Run log tests"""

import pytest

from qclk import runlog, sim


def test_reached_counts_the_runs_that_reached_their_end():
    log = "reached_end = 2.784e-07\nother = 1\nreached_end = 2.7840001e-07\n"
    assert runlog.reached(log, "reached_end", 2.784e-07) == 2


def test_reached_fails_on_an_early_end_or_none():
    with pytest.raises(sim.SimError, match="stopped"):
        runlog.reached("reached_end = 2.784e-07\nreached_end = 1.0e-07\n", "reached_end", 2.784e-07)
    with pytest.raises(sim.SimError, match="no reached_end"):
        runlog.reached("stop = 2.784e-07\n", "reached_end", 2.784e-07)


def test_cpu_seconds_takes_the_last_analysis_time():
    log = "Total analysis time (seconds) = 1.5\nTotal analysis time (seconds) = 12.5\n"
    assert runlog.cpu_seconds(log) == 12.5
    with pytest.raises(sim.SimError):
        runlog.cpu_seconds("Total elapsed time (seconds) = 3\n")


def test_folder_and_a_missing_log_fail(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(sim.SimError):
        runlog.folder()
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert runlog.folder() == tmp_path
    with pytest.raises(sim.SimError, match="not written"):
        runlog.read(tmp_path / "run.log")
