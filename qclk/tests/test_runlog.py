"""Run log tests"""

import pytest

from qclk import runlog, sim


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


def test_cpu_seconds_takes_the_last_analysis_time():
    log = "Total analysis time (seconds) = 1.5\nTotal analysis time (seconds) = 12.5\n"
    assert runlog.cpu_seconds(log) == 12.5
    with pytest.raises(sim.SimError):
        runlog.cpu_seconds("Total elapsed time (seconds) = 3\n")


def test_cpu_seconds_of_runs_add_up_and_need_one_a_run():
    log = "Total analysis time (seconds) = 1.5\nTotal analysis time (seconds) = 12.5\n"
    assert runlog.cpu_seconds(log, 2) == 14.0
    with pytest.raises(sim.SimError):
        runlog.cpu_seconds(log, 3)


def test_folder_and_a_missing_log_fail(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(sim.SimError):
        runlog.folder()
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert runlog.folder() == tmp_path
    with pytest.raises(sim.SimError, match="not written"):
        runlog.read(tmp_path / "run.log")
