"""Deck log tests"""

import pytest

from qclk import runlog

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
