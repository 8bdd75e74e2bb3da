"""Comparator decision figures, from the run of benches/cmp.sp"""

import os
import re
import sys
from pathlib import Path

import numpy as np

from qclk import runlog, sim

# as in benches/cmp.sp
PERIOD = 3.2e-9
FIRST_EDGE = 1e-9
SAMPLE = 1.5e-9          # decision read this long after a rising edge
GROUPS = ("warm", "sweep", "offset")

DECISION = re.compile(r"^decision (\d+) (\w+) swap ([01]) difference (\S+) mV\s*$", re.M)
COUNT = re.compile(r"^decisions (\S+) of (\S+)\s*$", re.M)


def schedule(log):
    """The decisions that the deck echoed, as (swap, difference in mV, group) in order."""
    rows = [(int(m[1]), m[2], int(m[3]), float(m[4])) for m in DECISION.finditer(log)]
    if not rows:
        raise sim.SimError("the log lists no decisions")
    if [row[0] for row in rows] != list(range(len(rows))):
        raise sim.SimError("the decisions in the log are not numbered 0, 1, 2 and on")
    count = COUNT.findall(log)
    if not count or float(count[-1][0]) != len(rows) or float(count[-1][1]) != len(rows):
        raise sim.SimError(f"the log lists {len(rows)} decisions but the deck counted {count[-1] if count else 'none'}")
    bad = [row[1] for row in rows if row[1] not in GROUPS]
    if bad:
        raise sim.SimError(f"decision group {bad[0]} is none of {', '.join(GROUPS)}")
    return [(swap, difference, group) for _, group, swap, difference in rows]


def crossing(time, wave, level, after, rising=None):
    """First time after `after` that wave crosses level, or None."""
    start = np.searchsorted(time, after)
    above = wave[start:] > level
    change = np.nonzero(above[1:] != above[:-1])[0]
    for index in change:
        k = start + index
        if rising is None or above[index + 1] == rising:
            return time[k] + (level - wave[k]) * (time[k + 1] - time[k]) / (wave[k + 1] - wave[k])
    return None


def switching_point(rows, swap):
    """Input difference at which the decision flips, in mV; twice the span searched if it never flips."""
    above = [d for d, decision in rows if decision == (1 - swap)]
    below = [d for d, decision in rows if decision == swap]
    if not above or not below:
        bound = max(abs(d) for d, _ in rows) * 2
        return bound if not above else -bound
    return (max(below) + min(above)) / 2


def figures(cycles, wave, vdd):
    """Resolution, switching points, swap check, delay and power from the decisions and the waves."""
    time = wave["time"]

    # read every decision
    edges = FIRST_EDGE + PERIOD * np.arange(len(cycles))
    if edges[-1] + SAMPLE > time[-1]:
        raise sim.SimError(f"the run ends at {time[-1]:.4g} s, before the last decision at {edges[-1] + SAMPLE:.4g} s")
    decisions = (np.interp(edges + SAMPLE, time, wave["out"]) > vdd / 2).astype(int)
    expected = np.array([int((difference > 0) != bool(swap)) for swap, difference, _ in cycles])
    right = decisions == expected
    sweep = [k for k, (_, _, group) in enumerate(cycles) if group == "sweep"]
    levels = sorted({abs(cycles[k][1]) for k in sweep})
    if not levels or not any(group == "offset" for _, _, group in cycles):
        raise sim.SimError("the decisions hold no sweep or no offset search")

    # find the smallest difference above which every decision is right
    resolution = None
    for level in sorted(levels, reverse=True):
        chosen = [k for k in sweep if abs(cycles[k][1]) >= level]
        if all(right[k] for k in chosen):
            resolution = level
        else:
            break
    for level in levels:
        chosen = [k for k in sweep if abs(cycles[k][1]) == level]
        wrong = sum(1 for k in chosen if not right[k])
        print(f"cmp: {level:g} mV, {wrong} wrong of {len(chosen)}", file=sys.stderr)
    if resolution is None:
        raise sim.SimError(f"decisions wrong even at {max(levels):g} mV")

    # find the switching point of each swap state
    offsets = []
    for swap in (0, 1):
        rows = [(cycles[k][1], decisions[k]) for k in range(len(cycles))
                if cycles[k][0] == swap and cycles[k][2] == "offset"]
        offsets.append(switching_point(rows, swap))

    # check that swap inverts every resolved decision
    by_state = {}
    for k in sweep:
        swap, difference, _ = cycles[k]
        by_state.setdefault((swap, difference), []).append(decisions[k])
    swap_ok = int(all(set(by_state[(0, d)]) == {1 - x for x in by_state[(1, d)]}
                      for (s, d) in by_state if s == 0 and abs(d) >= 1.0))

    # time clock to output on each change of decision
    delays = []
    for k in range(1, len(cycles)):
        if decisions[k] == decisions[k - 1] or abs(cycles[k][1]) < 1.0 or not right[k]:
            continue
        clock = crossing(time, wave["clk"], vdd / 2, edges[k] - 0.2e-9, rising=True)
        out = crossing(time, wave["out"], vdd / 2, clock) if clock is not None else None
        if out is not None and out < edges[k] + SAMPLE:
            delays.append(out - clock)
    if not delays:
        raise sim.SimError("no output transition found")

    # integrate the comparator supply
    settled = time > FIRST_EDGE
    power = -vdd * np.trapezoid(wave["supply"][settled], time[settled]) / (time[-1] - FIRST_EDGE)

    return {"resolution_mv": resolution, "offset_mv": max(offsets, key=abs), "offset_swap0_mv": offsets[0],
            "offset_swap1_mv": offsets[1], "swap_ok": swap_ok, "clk_to_out_ps": max(delays) * 1e12,
            "power_uw": power * 1e6}


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"])
    log = (folder / "run.log").read_text()
    runlog.ended(log, ["cmp"])
    cycles = schedule(log)
    wave = sim.read_wrdata(folder / "cmp.dat", ["clk", "out", "supply", "inp", "inn"])
    for name, value in figures(cycles, wave, vdd).items():
        sim.figure(name, value)
    sim.figure("cpu_s", runlog.cpu_seconds(log, ["cmp"]))


if __name__ == "__main__":
    try:
        main()
    except (sim.SimError, runlog.LogError, ValueError, OSError, KeyError, IndexError) as error:
        print(f"cmp: {error}", file=sys.stderr)
        sys.exit(1)
