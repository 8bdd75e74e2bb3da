"""Runs and CPU time in a deck's log"""

import os
import re
from pathlib import Path

from qclk import sim

# ngspice on the kit's models can stop a transient early and still exit 0, so
# each run that a post script reads prints this line, and `rusage time` after it.
ENDED = re.compile(r"^(\S+) ran to (\S+) s of (\S+) s\s*$", re.M)
# counted from the last reset
ANALYSIS = re.compile(r"^Total analysis time \(seconds\) = (\S+)", re.M)


class LogError(RuntimeError):
    pass


def ended(log, names):
    """{name: (reached, stop)} of each named run; raises LogError if one is absent or stopped early."""
    found = {}
    for match in ENDED.finditer(log):
        try:
            found[match[1]] = (float(match[2]), float(match[3]))
        except ValueError:
            raise LogError(f"run {match[1]}: '{match[0].strip()}' holds no times") from None
    for name in names:
        if name not in found:
            raise LogError(f"the log has no end of run {name}; it may have aborted")
        reached, stop = found[name]
        if not stop > 0:
            raise LogError(f"run {name} asked for a stop time of {stop:g} s")
        if reached < stop * (1 - 1e-5):
            raise LogError(f"run {name} stopped at {reached:.6g} s, before {stop:.6g} s")
    return {name: found[name] for name in names}


def cpu_seconds(log, names):
    """Analysis seconds of the named runs, each read between its end line and the next run's."""
    marks = sorted((match.start(), match.end(), match[1]) for match in ENDED.finditer(log))
    total = 0.0
    for name in names:
        place = [k for k, mark in enumerate(marks) if mark[2] == name]
        if not place:
            raise LogError(f"the log has no end of run {name}")
        k = place[-1]
        until = marks[k + 1][0] if k + 1 < len(marks) else len(log)
        time = ANALYSIS.search(log, marks[k][1], until)
        if not time:
            raise LogError(f"the log has no analysis time after run {name}")
        total += float(time[1])
    return total


# Decks that print "reached_end = T" and "stop = T" after each transient, as
# cp_transfer does, are read by the functions below.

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


def analysis_seconds(log, runs=None):
    """CPU seconds of the deck's analyses, which ngspice counts as its analysis time.

    Without runs, the deck's circuit ran all its analyses and printed the
    count once at the end. With runs, each of that many runs (reset between
    them, which starts the count afresh) printed its own, and they add up.
    """
    found = [float(value) for value in ANALYSIS.findall(log)]
    if not found:
        raise sim.SimError("the run printed no analysis time")
    if runs is None:
        return found[-1]
    if len(found) != runs:
        raise sim.SimError(f"{len(found)} analysis times printed for {runs} runs")
    return sum(found)
