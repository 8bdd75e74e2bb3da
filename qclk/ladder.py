"""Reference ladder figures, from the run of benches/ladder.sp"""

import os
import re
import sys
from pathlib import Path

import numpy as np

from qclk import runlog, sim

# a step of the ladder is vdd/STEPS_PER_VDD; tap k sits at vdd*(1/2 + (k - MID)/STEPS_PER_VDD)
STEPS_PER_VDD = 360
MID = 32
FULL_SCALE = 63
# a held code is read up to this long before the next one moves
GUARD = 0.1e-9

HELD = re.compile(r"^step (\d+) code (\d+) from (\S+) s to (\S+) s\s*$", re.M)
CLOCKED = re.compile(r"^decision (\d+) code (\d+) from (\S+) s read at (\S+) s\s*$", re.M)


def schedule(log):
    """(held, clocked) codes that the deck echoed: lists of (code, applied at, end or read at) in order."""
    rows = sorted([(int(m[1]), "held", int(m[2]), float(m[3]), float(m[4])) for m in HELD.finditer(log)]
                  + [(int(m[1]), "clocked", int(m[2]), float(m[3]), float(m[4])) for m in CLOCKED.finditer(log)])
    if not rows:
        raise sim.SimError("the log lists no codes")
    if [row[0] for row in rows] != list(range(len(rows))):
        raise sim.SimError("the codes in the log are not numbered 0, 1, 2 and on")
    kinds = [row[1] for row in rows]
    if "held" not in kinds or "clocked" not in kinds or kinds != sorted(kinds, key=lambda kind: kind != "held"):
        raise sim.SimError("the log must list held codes first, then clocked ones")
    held = [(code, begin, end) for _, kind, code, begin, end in rows if kind == "held"]
    clocked = [(code, begin, end) for _, kind, code, begin, end in rows if kind == "clocked"]
    return held, clocked


def settling(time, vref, start, end, band):
    """Time from start until vref stays within band of its value at end."""
    window = (time >= start) & (time <= end)
    final = np.interp(end, time, vref)
    outside = np.nonzero(window & (np.abs(vref - final) > band))[0]
    if len(outside) == 0:
        return 0.0
    return time[outside[-1]] - start


def figures(held, clocked, wave, vdd):
    time, vref = wave["time"], wave["vref"]
    step = vdd / STEPS_PER_VDD
    for code, begin, end in held + clocked:
        if end > time[-1]:
            raise sim.SimError(f"code {code} is read at {end:.4g} s, after the run's end at {time[-1]:.4g} s")

    # measure full-scale settling from the buffered MSB edge
    settle = []
    for (previous, _, _), (code, begin, end) in zip(held[:-1], held[1:]):
        if abs(code - previous) != FULL_SCALE:
            continue
        after = np.searchsorted(time, begin)
        c5 = wave["c5"][after:]
        moved = np.nonzero((c5 > vdd / 2) != (c5[0] > vdd / 2))[0]
        if moved.size == 0:
            raise sim.SimError(f"the MSB never moves after {begin:.4g} s")
        edge = after + moved[0]
        settle.append(settling(time, vref, time[edge], end - GUARD, step / 2))
        print(f"ladder: {previous} to {code} settles in {settle[-1] * 1e9:.3f} ns", file=sys.stderr)
    if not settle:
        raise sim.SimError("no full-scale step among the held codes")

    # sample the tap at each decision instant, one cycle after the code moved
    samples = {}
    for code, _, instant in clocked:
        samples.setdefault(code, []).append(np.interp(instant, time, vref))
    for code in (0, FULL_SCALE, MID):
        if code not in samples:
            raise sim.SimError(f"no clocked code {code}")
    error = []
    for code, values in sorted(samples.items()):
        ideal = vdd * (0.5 + (code - MID) / STEPS_PER_VDD)
        worst = max(values, key=lambda v: abs(v - ideal))
        error.append((worst - ideal) / step)
        print(f"ladder: code {code:2d} at {worst * 1e3:.3f} mV, {error[-1]:+.3f} steps", file=sys.stderr)
    step_mv = (np.mean(samples[FULL_SCALE]) - np.mean(samples[0])) / FULL_SCALE * 1e3

    # integrate the ladder supply after power-up, from half the first hold
    powered = (held[0][2] - held[0][1]) / 2
    settled = time > powered
    power = -vdd * np.trapezoid(wave["supply"][settled], time[settled]) / (time[-1] - powered)

    return {"step_mv": step_mv, "inl_lsb": max(abs(e) for e in error), "mid_ratio": np.mean(samples[MID]) / vdd,
            "settle_ns": max(settle) * 1e9, "power_uw": power * 1e6}


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"])
    log = (folder / "run.log").read_text()
    runlog.ended(log, ["ladder"])
    held, clocked = schedule(log)
    wave = sim.read_wrdata(folder / "ladder.dat", ["vref", "c5", "supply"])
    for name, value in figures(held, clocked, wave, vdd).items():
        sim.figure(name, value)
    sim.figure("cpu_s", runlog.cpu_seconds(log, ["ladder"]))


if __name__ == "__main__":
    try:
        main()
    except (sim.SimError, runlog.LogError, ValueError, OSError, KeyError, IndexError) as error:
        print(f"ladder: {error}", file=sys.stderr)
        sys.exit(1)
