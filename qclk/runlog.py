"""What a deck's run.log says: where its runs ended and the CPU time they took"""

import os
import re
from pathlib import Path

from qclk import sim


def folder():
    """The run folder signoff hands a post script."""
    name = os.environ.get("SIGNOFF_DIR")
    if not name:
        raise sim.SimError("not run by signoff: SIGNOFF_DIR unset")
    return Path(name)


def vdd():
    return sim.param("vdd")


def read(path):
    path = Path(path)
    if not path.exists():
        raise sim.SimError(f"{path} was not written")
    return path.read_text()


def reached(log, runs=1):
    """Check that each of runs transients reached its stop time.

    Each run prints reached_end (its last time point) and then stop. ASAP7
    aborts a run with exit code 0, so a run that stopped early prints an
    earlier time, or nothing.
    """
    ends = [float(value) for value in re.findall(r"^reached_end\s*=\s*(\S+)", log, re.M)]
    stops = [float(value) for value in re.findall(r"^stop\s*=\s*(\S+)", log, re.M)]
    if len(ends) != runs or len(stops) != runs:
        raise sim.SimError(f"{len(ends)} end times and {len(stops)} stop times printed for {runs} runs; "
                           "a run may have aborted")
    for end, stop in zip(ends, stops):
        if end < stop * (1 - 1e-6):
            raise sim.SimError(f"a run stopped at {end:.4g} s, before {stop:.4g} s")


def cpu_seconds(log, runs=None):
    """CPU seconds of the deck's analyses, which ngspice counts as its analysis time.

    Without runs, the deck's circuit ran all its analyses and printed the
    count once at the end. With runs, each of that many runs (reset between
    them, which starts the count afresh) printed its own, and they add up.
    """
    found = [float(value) for value in re.findall(r"^Total analysis time \(seconds\)\s*=\s*(\S+)", log, re.M)]
    if not found:
        raise sim.SimError("the run printed no analysis time")
    if runs is None:
        return found[-1]
    if len(found) != runs:
        raise sim.SimError(f"{len(found)} analysis times printed for {runs} runs")
    return sum(found)
