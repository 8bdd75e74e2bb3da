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


def reached(log, name, stop):
    """Check that every run that printed NAME = its end time reached stop; return how many did.

    ASAP7 aborts a run with exit code 0, so a run that stopped early prints
    an earlier time, or nothing.
    """
    found = re.findall(rf"^{re.escape(name)}\s*=\s*(\S+)", log, re.M)
    if not found:
        raise sim.SimError(f"the run printed no {name}; it may have aborted")
    for value in found:
        if float(value) < stop * (1 - 1e-6):
            raise sim.SimError(f"a run stopped at {float(value):.4g} s, before {stop:.4g} s")
    return len(found)


def cpu_seconds(log):
    """Analysis time of the deck, which ngspice counts in CPU seconds over all its analyses."""
    found = re.findall(r"^Total analysis time \(seconds\)\s*=\s*(\S+)", log, re.M)
    if not found:
        raise sim.SimError("the run printed no analysis time")
    return float(found[-1])
