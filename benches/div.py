#!/usr/bin/env python3
"""Divider testbench"""

import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from qclk import measure, sim  # noqa: E402

# input frequency, clk cycles to simulate
CASES = {
    "f4": (4.0e9, 42),
    "f5": (5.0e9, 42),
    "f6": (6.0e9, 42),
}
EDGE = 15e-12
# Trap at 50 steps a cycle stops with a too-small timestep at ff_cold in the
# kit flop parasitics, so the step is halved.
STEPS_PER_CYCLE = 100
NODES = ["clk", "fb", "div4", "xdiv.q1", "xdiv.q2", "xdiv.q3", "xdiv.q4", "xdiv.x4.state"]


def deck(period, stop, vdd, out):
    step = period / STEPS_PER_CYCLE
    vectors = " ".join(f"v({node})" for node in NODES) + " i(vdiv)"
    return f"""
.options method=trap klu
.param tper={period}

* supplies, the divider on its own
vbench vbench 0 {vdd}
vdiv vdd_div 0 {vdd}
vload vload 0 {vdd}

* clock through a 100 ohm source and a kit inverter pair
vsrc src 0 pulse(0 {vdd} 0 {EDGE} {EDGE} {{tper/2-{EDGE}}} {{tper}})
rsrc src drive {{100*rscale}}
xdrv1 0 vbench drive clkb INVx2_ASAP7_75t_R
xdrv2 0 vbench clkb clk INVx2_ASAP7_75t_R
cw1 drive 0 {{cwire}}
cw2 clkb 0 {{cwire}}
cw3 clk 0 {{cwire}}

xdiv clk fb div4 vdd_div 0 divider

* fb load, a PFD flop clock and an inverter
xtie 0 vload vload high BUFx2_ASAP7_75t_R
xpfd 0 vload fb high high high pfdqn DFFASRHQNx1_ASAP7_75t_R
xfbinv 0 vload fb fbn INVx1_ASAP7_75t_R

* div4 load, the counter synchroniser clock
xsync 0 vload div4 syncqn syncqn DFFHQNx1_ASAP7_75t_R

.control
set num_threads=1
* start from zero, because the dynamic nodes give the operating point no unique solution and Newton fails on it
tran {step:.4g} {stop:.6g} 0 {step:.4g} uic
wrdata {out} {vectors}
{sim.MARK_END}
.endc
"""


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


def main():
    env = sim.environment()
    vdd = float(env["vdd"])
    folder = Path(env["dir"])
    includes = [env["header"], env["netlist"], ROOT / "design/divider.spice"]
    failures = []
    results = {}

    for case, (frequency, cycles) in CASES.items():
        period = 1 / frequency
        stop = cycles * period
        out = folder / f"div_{case}.dat"
        print(f"div: {case}, {frequency / 1e9:g} GHz input, {stop * 1e9:.1f} ns", file=sys.stderr, flush=True)
        sim.run(f"div_{case}", deck(period, stop, vdd, out.name), folder, stop, includes)
        data = sim.read_wrdata(out, NODES + ["i(vdiv)"])
        time = data["time"]
        half = vdd / 2
        rise = {node: measure.edges(time, data[node], half) for node in NODES[:7]}

        # skip the start-up from zero, whose first toggles are slow
        start = 8 * period
        problems = check_ratio(f"{case} fb", rise["clk"], rise["fb"], 16, start)
        problems += check_ratio(f"{case} div4", rise["clk"], rise["div4"], 4, start)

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
        results[case] = dict(problems=problems, delays=delays, power=power, droop=droop)
        for problem in problems:
            print(f"div: {problem}", file=sys.stderr)
        print(f"div: {case} clk to fb {np.nanmean(delays) * 1e12:.1f} ps "
              f"(spread {np.ptp(delays) * 1e12 if delays.size else np.nan:.2f} ps), "
              f"power {power * 1e6:.1f} uW, droop "
              + ", ".join(f"{node} {value * 1e3:.0f} mV" for node, value in droop.items()),
              file=sys.stderr, flush=True)

    # check the last stage holds clean levels at 4 GHz, within 10% of vdd
    hold = results["f4"]["droop"]
    if max(hold.values()) > 0.1 * vdd:
        failures.append("last stage levels not clean at 4 GHz input, "
                        + ", ".join(f"{node} {value * 1e3:.0f} mV" for node, value in hold.items()) + " from the rail")
    for case in ("f4", "f5"):
        failures += results[case]["problems"]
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
    sim.figure("cpu_s", sim.cpu_seconds(), 3)


if __name__ == "__main__":
    try:
        main()
    except sim.SimError as error:
        print(f"div: {error}", file=sys.stderr)
        sys.exit(1)
