"""PFD lock window and pulse overlap figures, from the pfd_window deck"""

import sys

import numpy as np

from qclk import measure, runlog, sim

# the deck's schedule: after the warm-up, each fb lateness for two cycles, then a last cycle at zero
PERIOD = 3.2e-9
OFFSETS_PS = [20, 40, 60, 80, 100, 200, 0, -20, -40, -60, -80, -100, -200]
CYCLES_PER_OFFSET = 2
WARMUP_CYCLES = 2
# a lateness at the pins is taken as its scheduled value within this
LATENESS_TOLERANCE_PS = 5.0
COLUMNS = ["ref", "fb", "up", "upb", "dn", "dnb", "ld"]


def log(text):
    print(f"pfd_window: {text}", file=sys.stderr, flush=True)


def schedule():
    """fb lateness (s) of each reference cycle; rising edge k of ref lands at k * PERIOD."""
    cycles = [0.0] * WARMUP_CYCLES
    for offset in OFFSETS_PS:
        cycles += [offset * 1e-12] * CYCLES_PER_OFFSET
    return cycles + [0.0]


def check_schedule(time, ref, fb, vdd):
    """Check that the ref and fb edges at the pfd pins follow the schedule; return the latenesses (s)."""
    planned = np.array(schedule())
    ref_edges = measure.edges(time, ref, vdd / 2)
    fb_edges = measure.edges(time, fb, vdd / 2)
    if ref_edges.size != planned.size or fb_edges.size != planned.size:
        raise sim.SimError(f"{ref_edges.size} ref and {fb_edges.size} fb edges at the pins, "
                           f"the schedule has {planned.size} cycles")
    late = measure.lock_offsets(ref_edges, fb_edges)
    wrong = np.flatnonzero(np.abs(late - planned) > LATENESS_TOLERANCE_PS * 1e-12)
    if wrong.size:
        k = wrong[0]
        raise sim.SimError(f"cycle {k + 1}: fb {late[k] * 1e12:+.1f} ps from ref at the pins, "
                           f"scheduled {planned[k] * 1e12:+.0f} ps")
    return late


def lock_window(time, ld, vdd):
    """ld after each lateness, and the smallest lateness of each sign from which ld stays asserted.

    ld is read 0.9 periods after the reference edge that follows each cycle
    of a lateness, at which edge the pfd's flop latches that cycle.
    Returns ({lateness in ps: asserted}, lag, lead); lag or lead is None
    where ld is not asserted even at the largest lateness of that sign.
    """
    # cycle k (from 1) has its ref edge at k periods
    def ld_at(cycle):
        return np.interp((cycle + 1) * PERIOD + PERIOD * 0.9, time, ld) > vdd / 2

    asserted = {}
    cycle = WARMUP_CYCLES
    for offset in OFFSETS_PS:
        cycles = range(cycle + 1, cycle + 1 + CYCLES_PER_OFFSET)
        levels = [ld_at(k) for k in cycles]
        asserted[offset] = all(levels)
        log(f"offset {offset:+4d} ps: ld {''.join('1' if level else '0' for level in levels)}")
        cycle += CYCLES_PER_OFFSET

    def window(sign):
        offsets = sorted((o for o in OFFSETS_PS if o * sign > 0), key=abs)
        edge = None
        for offset in reversed(offsets):
            if not asserted[offset]:
                break
            edge = abs(offset)
        return edge

    return asserted, window(+1), window(-1)


def pulses(time, data, vdd):
    """up and dn widths (s) in the last zero-lateness cycle of the warm-up, and how far the
    switch gates stop short of their rails there (V, negative where they overshoot)."""
    half = vdd / 2
    start = WARMUP_CYCLES * PERIOD - PERIOD / 4
    inside = (time > start) & (time < start + PERIOD / 2)
    widths = []
    for name in ("up", "dn"):
        wave, t = data[name][inside], time[inside]
        above = wave > half
        rises = np.flatnonzero(~above[:-1] & above[1:])
        falls = np.flatnonzero(above[:-1] & ~above[1:])
        if len(rises) == 0 or len(falls) == 0:
            raise sim.SimError(f"no {name} pulse at zero offset")

        def cross(index):
            level0, level1 = wave[index], wave[index + 1]
            return t[index] + (half - level0) * (t[index + 1] - t[index]) / (level1 - level0)
        ends = falls[falls > rises[0]]
        if len(ends) == 0:
            raise sim.SimError(f"{name} pulse at zero offset has no end")
        widths.append(cross(ends[0]) - cross(rises[0]))

    # the switch gates must reach their rails within the overlap (no dead zone)
    shortfall = max(vdd - data["up"][inside].max(), vdd - data["dn"][inside].max(),
                    data["upb"][inside].min(), data["dnb"][inside].min())
    return widths[0], widths[1], shortfall


def main():
    folder = runlog.folder()
    vdd = runlog.vdd()
    text = runlog.read(folder / "run.log")
    runlog.reached(text)
    data = sim.read_wrdata(folder / "pfd_window.txt", COLUMNS)
    time = data["time"]
    if time[-1] < len(schedule()) * PERIOD + PERIOD * 0.9:
        raise sim.SimError(f"pfd_window.txt ends at {time[-1]:.4g} s, before the last reading")
    check_schedule(time, data["ref"], data["fb"], vdd)

    asserted, lag, lead = lock_window(time, data["ld"], vdd)
    if lag is None or lead is None:
        raise sim.SimError("ld was not asserted steadily at the largest offsets")

    up_width, dn_width, shortfall = pulses(time, data, vdd)
    log(f"zero offset: up {up_width * 1e12:.2f} ps, dn {dn_width * 1e12:.2f} ps, "
        f"rails missed by {100 * shortfall / vdd:.1f}% of vdd at most")

    sim.figure("window_lag_ps", lag)
    sim.figure("window_lead_ps", lead)
    sim.figure("inlock_ld", float(asserted[0]))
    sim.figure("overlap_ps", max(up_width, dn_width) * 1e12, 4)
    sim.figure("width_skew_ps", abs(dn_width - up_width) * 1e12, 3)
    sim.figure("rail_miss_pct", max(100 * shortfall / vdd, 0.0), 3)
    sim.figure("cpu_s", runlog.analysis_seconds(text), 3)


if __name__ == "__main__":
    try:
        main()
    except (sim.SimError, ValueError, OSError) as error:
        print(f"pfd_window: {error}", file=sys.stderr)
        sys.exit(1)
