#!/usr/bin/env python3
"""Comparator decision bench"""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from qclk import sim  # noqa: E402

PERIOD = 3.2e-9
FIRST_EDGE = 1e-9
# Ramp the supplies from zero and skip the operating point, because Newton meets singular
# matrices on the kit cells' internal nodes there.
RAMP = 500e-12
SETTLE = 0.8e-9          # inputs move this long after a rising edge
SAMPLE = 1.5e-9          # decision read this long after a rising edge
SOURCE_P = 25e3          # ladder side, string and select tree (estimate)
SOURCE_N = 5e3           # detector side
SOURCE_R = 100
SWEEP_MV = (0.5, 1, 2, 5, 10)
REPEATS = 2
OFFSET_SPAN_MV = 3.0
OFFSET_STEP_MV = 0.25


def schedule():
    """Cycles as (swap, difference in mV, group)."""
    cycles = []
    for swap in (0, 1):
        cycles += [(swap, 10.0, "warm"), (swap, -10.0, "warm")]
        for difference in SWEEP_MV:
            for _ in range(REPEATS):
                cycles += [(swap, difference, "sweep"), (swap, -difference, "sweep")]
        steps = int(round(OFFSET_SPAN_MV / OFFSET_STEP_MV))
        for k in range(steps, 0, -1):
            cycles += [(swap, k * OFFSET_STEP_MV, "offset"), (swap, -k * OFFSET_STEP_MV, "offset")]
        cycles.append((swap, 0.0, "offset"))
    return cycles


def pwl(points):
    return "PWL(" + " ".join(f"{t:.6e} {v:.6e}" for t, v in points) + ")"


def staircase(values, start):
    """Piecewise-linear steps; value k holds from edge k - 1 plus SETTLE."""
    points = [(0.0, start)]
    level = start
    for k, value in enumerate(values[1:], start=1):
        t = FIRST_EDGE + (k - 1) * PERIOD + SETTLE
        points += [(t, level), (t + 50e-12, value)]
        level = value
    return points


def deck(env, cycles, stop):
    vdd = float(env["vdd"])
    common = vdd / 2
    swaps = [vdd * swap for swap, _, _ in cycles]
    plus = [common + difference * 5e-4 for _, difference, _ in cycles]
    minus = [common - difference * 5e-4 for _, difference, _ in cycles]
    return f"""
.option method=trap klu
Vdd vdd 0 PWL(0 0 {RAMP} {{vdd}})
Vdrive drive 0 PWL(0 0 {RAMP} {{vdd}})

* clock from a sine and swap, both through kit buffers
Vclk clock_source 0 SIN({{vdd / 2}} {{vdd / 2}} {1 / PERIOD:.6e} {FIRST_EDGE - PERIOD / 4:.6e} 0 -90)
Rclk clock_source clock_drive {SOURCE_R}
xclock 0 drive clock_drive clk BUFx2_ASAP7_75t_R
Vswap swap_source 0 {pwl(staircase(swaps, swaps[0]))}
Rswap swap_source swap_drive {SOURCE_R}
xswap 0 drive swap_drive swap BUFx2_ASAP7_75t_R

* inputs through source resistance
Vplus plus_source 0 {pwl(staircase(plus, plus[0]))}
Rplus plus_source inp {SOURCE_P}
Vminus minus_source 0 {pwl(staircase(minus, minus[0]))}
Rminus minus_source inn {SOURCE_N}

xdut inp inn swap clk out vdd 0 chop_cmp
.ic v(out)=0

* next stage
xload 0 drive out load INVx1_ASAP7_75t_R

.control
* Cap the step at 2 ps, because at 5 ps trap stops converging at ff_cold on the clock buffer input.
tran 1p {stop:.6e} 0 2p uic
wrdata cmp.dat v(clk) v(out) i(Vdd) v(inp) v(inn)
{sim.MARK_END}
.endc
"""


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
    """Input difference at which the decision flips, in mV."""
    above = [d for d, decision in rows if decision == (1 - swap)]
    below = [d for d, decision in rows if decision == swap]
    if not above or not below:
        bound = OFFSET_SPAN_MV * 2
        return bound if not above else -bound
    return (max(below) + min(above)) / 2


def main():
    env = sim.environment()
    vdd = float(env["vdd"])
    folder = Path(env["dir"])
    cycles = schedule()
    stop = FIRST_EDGE + len(cycles) * PERIOD
    print(f"cmp {env['corner']}: {len(cycles)} decisions", file=sys.stderr, flush=True)
    sim.run("cmp", deck(env, cycles, stop), folder, stop, includes=(env["header"], env["netlist"]))
    wave = sim.read_wrdata(folder / "cmp.dat", ["clk", "out", "supply", "inp", "inn"])
    time = wave["time"]

    # read every decision
    edges = FIRST_EDGE + PERIOD * np.arange(len(cycles))
    decisions = (np.interp(edges + SAMPLE, time, wave["out"]) > vdd / 2).astype(int)
    expected = np.array([int((difference > 0) != bool(swap)) for swap, difference, _ in cycles])
    right = decisions == expected
    sweep = [k for k, (_, _, group) in enumerate(cycles) if group == "sweep"]

    # find the smallest difference above which every decision is right
    resolution = None
    for level in sorted(SWEEP_MV, reverse=True):
        chosen = [k for k in sweep if abs(cycles[k][1]) >= level]
        if all(right[k] for k in chosen):
            resolution = level
        else:
            break
    for level in SWEEP_MV:
        wrong = sum(1 for k in sweep if abs(cycles[k][1]) == level and not right[k])
        print(f"cmp: {level} mV, {wrong} wrong of {2 * 2 * REPEATS}", file=sys.stderr)
    if resolution is None:
        raise sim.SimError(f"decisions wrong even at {max(SWEEP_MV)} mV")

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

    sim.figure("resolution_mv", resolution)
    sim.figure("offset_mv", max(offsets, key=abs))
    sim.figure("offset_swap0_mv", offsets[0])
    sim.figure("offset_swap1_mv", offsets[1])
    sim.figure("swap_ok", swap_ok)
    sim.figure("clk_to_out_ps", max(delays) * 1e12)
    sim.figure("power_uw", power * 1e6)
    sim.figure("cpu_s", sim.cpu_seconds())


if __name__ == "__main__":
    try:
        main()
    except sim.SimError as error:
        sys.exit(f"cmp: {error}")
