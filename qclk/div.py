"""Divider figures, from the runs of benches/div.sp"""

import os
import sys
from pathlib import Path

import numpy as np

from qclk import measure, runlog, sim

# input frequency of each run, as in benches/div.sp
CASES = {"f4": 4.0e9, "f5": 5.0e9, "f6": 6.0e9}
NODES = ["clk", "fb", "div4", "xdiv.q1", "xdiv.q2", "xdiv.q3", "xdiv.q4", "xdiv.x4.state"]
# skip the start-up from zero, whose first toggles are slow
SETTLE_CYCLES = 8
# the last stage's levels, within this share of vdd of the rail at 4 GHz
DROOP_SHARE = 0.1


def last_before(edges, t):
    earlier = edges[edges < t]
    return earlier[-1] if earlier.size else np.nan


def check_ratio(name, clk_edges, out_edges, ratio, start):
    """Count clk edges between output edges after start; returns failures."""
    out_edges = out_edges[out_edges > start]
    if out_edges.size < 2:
        return [f"{name}: only {out_edges.size} rising edges after settling"]
    counts = [np.count_nonzero((clk_edges > a) & (clk_edges <= b)) for a, b in zip(out_edges[:-1], out_edges[1:])]
    bad = [c for c in counts if c != ratio]
    return [f"{name}: clk edges per period {counts}, expected {ratio}"] if bad else []


def clean_levels(time, wave, vdd, start):
    """Worst departure of a logic wave from its rail in each half period, in V."""
    keep = time > start
    time, wave = time[keep], wave[keep]
    high = wave > vdd / 2
    worst = 0.0
    edges = np.nonzero(high[1:] != high[:-1])[0]
    for a, b in zip(edges[:-1], edges[1:]):
        # skip the edges themselves, 15% of the half period each side
        span = b - a
        inner = wave[a + int(0.15 * span) + 1: b - int(0.15 * span)]
        if inner.size == 0:
            continue
        if high[a + 1]:
            worst = max(worst, vdd - inner.min())
        else:
            worst = max(worst, inner.max())
    return worst


def case_result(data, period, vdd):
    """Ratio problems, clk to fb delays, power and droop of one run's waves."""
    time = data["time"]
    rise = {node: measure.edges(time, data[node], vdd / 2) for node in NODES[:7]}
    start = SETTLE_CYCLES * period
    problems = check_ratio("fb", rise["clk"], rise["fb"], 16, start)
    problems += check_ratio("div4", rise["clk"], rise["div4"], 4, start)

    # trace clk to fb back one stage at a time
    delays = []
    for edge in rise["fb"][rise["fb"] > start]:
        t = last_before(rise["xdiv.q4"], edge)
        for node in ("xdiv.q3", "xdiv.q2", "xdiv.q1", "clk"):
            t = last_before(rise[node], t)
        delays.append(edge - t)
    delays = np.array(delays)

    # average the power over whole fb periods
    fb_edges = rise["fb"][rise["fb"] > start]
    power = np.nan
    if fb_edges.size >= 2:
        keep = (time >= fb_edges[0]) & (time <= fb_edges[-1])
        power = -vdd * np.trapezoid(data["i(vdiv)"][keep], time[keep]) / (fb_edges[-1] - fb_edges[0])

    droop = {node: clean_levels(time, data[node], vdd, start) for node in ("xdiv.q4", "xdiv.x4.state", "fb")}
    return dict(problems=problems, delays=delays, power=power, droop=droop)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"])
    log = (folder / "run.log").read_text()
    runs = [f"div_{case}" for case in CASES]
    runlog.ended(log, runs)

    results = {}
    for case, frequency in CASES.items():
        data = sim.read_wrdata(folder / f"div_{case}.dat", NODES + ["i(vdiv)"])
        result = results[case] = case_result(data, 1 / frequency, vdd)
        for problem in result["problems"]:
            print(f"div: {case} {problem}", file=sys.stderr)
        delays = result["delays"]
        print(f"div: {case} clk to fb {np.nanmean(delays) * 1e12:.1f} ps "
              f"(spread {np.ptp(delays) * 1e12 if delays.size else np.nan:.2f} ps), "
              f"power {result['power'] * 1e6:.1f} uW, droop "
              + ", ".join(f"{node} {value * 1e3:.0f} mV" for node, value in result["droop"].items()),
              file=sys.stderr, flush=True)

    # the last stage holds clean levels at 4 GHz; fb and div4 divide at 4 and 5 GHz
    failures = []
    hold = results["f4"]["droop"]
    if max(hold.values()) > DROOP_SHARE * vdd:
        failures.append("last stage levels not clean at 4 GHz input, "
                        + ", ".join(f"{node} {value * 1e3:.0f} mV" for node, value in hold.items()) + " from the rail")
    for case in ("f4", "f5"):
        failures += [f"{case} {problem}" for problem in results[case]["problems"]]
    if failures:
        for failure in failures:
            print(f"div: FAIL {failure}", file=sys.stderr)
        sys.exit(1)

    typical = results["f5"]
    sim.figure("div_ok", 1)
    sim.figure("f_max_ok_6ghz", 0 if results["f6"]["problems"] else 1)
    sim.figure("clk_to_fb_ps", np.mean(typical["delays"]) * 1e12, 4)
    sim.figure("clk_to_fb_spread_ps", np.ptp(typical["delays"]) * 1e12, 3)
    sim.figure("power_uw", typical["power"] * 1e6, 4)
    sim.figure("last_stage_droop_mv", hold["xdiv.x4.state"] * 1e3, 3)
    sim.figure("cpu_s", runlog.cpu_seconds(log, runs), 3)


if __name__ == "__main__":
    try:
        main()
    except (sim.SimError, runlog.LogError, ValueError, OSError, KeyError, IndexError) as error:
        print(f"div: {error}", file=sys.stderr)
        sys.exit(1)
