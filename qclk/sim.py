"""ngspice runs for the benches"""

import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

ERROR = re.compile(r"^\s*(Error|ERROR|Fatal)\b|Timestep too small|simulation\(s\) aborted|"
                   r"Unable to open|no such vector|Undefined parameter", re.M)


class SimError(RuntimeError):
    pass


def environment():
    """The corner and files that signoff hands a command bench."""
    names = ("HEADER", "NETLIST", "DIR", "CORNER", "VDD", "TEMP")
    missing = [name for name in names if not os.environ.get(f"SIGNOFF_{name}")]
    if missing:
        raise SimError("not run by signoff: SIGNOFF_" + ", SIGNOFF_".join(missing) + " unset")
    return {name.lower(): os.environ[f"SIGNOFF_{name}"] for name in names}


def param(name, default=None):
    value = os.environ.get(f"SIGNOFF_{name.upper()}", default)
    if value is None:
        raise SimError(f"SIGNOFF_{name.upper()} unset")
    return float(value)


def cpu_seconds():
    return resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime


def run(name, body, folder, stop, includes=()):
    """Write NAME.sp, run it in batch mode and return the log.

    body is the deck between the includes and .end; its control block must
    `echo "reached $&time[...]"`-style mark the end through `mark_end`.
    Raises SimError on any ngspice error or if the run stopped before stop.
    """
    folder = Path(folder)
    deck = folder / f"{name}.sp"
    lines = [f"* {name}"] + [f'.include "{path}"' for path in includes] + [body, ".end", ""]
    deck.write_text("\n".join(lines))
    print(f"{name}: running ngspice", file=sys.stderr, flush=True)
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    if bad := ERROR.search(log):
        raise SimError(f"{name}: ngspice: {bad.group(0).strip()} (see {folder / (name + '.log')})")
    reached = re.findall(r"^reached_end = (\S+)", log, re.M)
    if not reached:
        raise SimError(f"{name}: the run printed no end time; it may have aborted")
    if float(reached[-1]) < stop * (1 - 1e-6):
        raise SimError(f"{name}: the run stopped at {float(reached[-1]):.4g} s, before {stop:.4g} s")
    return log


MARK_END = 'let reached_end = time[length(time) - 1]\nprint reached_end'


def read_wrdata(path, columns):
    """Columns of an ngspice wrdata file as arrays (time, then each vector)."""
    path = Path(path)
    if not path.exists():
        raise SimError(f"{path} was not written")
    data = np.loadtxt(path, ndmin=2)
    if not np.all(np.isfinite(data)):
        raise SimError(f"{path} holds values that are not finite")
    if data.shape[0] < 2 or data.shape[1] < 2:
        raise SimError(f"{path} holds fewer than two points")

    # ngspice can write a breakpoint's time twice
    steps = np.diff(data[:, 0])
    if np.any(steps < 0):
        raise SimError(f"{path} has time going backwards")
    data = data[np.concatenate([[True], steps > 0])]
    if data.shape[0] < 2:
        raise SimError(f"{path} holds fewer than two points")
    # wrdata writes an x column before every vector
    expected = 2 * len(columns)
    if data.shape[1] != expected:
        raise SimError(f"{path} has {data.shape[1]} columns, expected {expected}")
    out = {"time": data[:, 0]}
    for k, column in enumerate(columns):
        out[column] = data[:, 2 * k + 1]
    return out


def figure(name, value, digits=6):
    """Print a figure for signoff as NAME = VALUE."""
    if value is None or not np.isfinite(value):
        raise SimError(f"figure {name} has no finite value")
    print(f"{name} = {value:.{digits}g}", flush=True)
