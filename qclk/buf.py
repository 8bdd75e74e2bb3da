"""Phase buffer figures, from the runs of benches/buf.sp"""

import os
import sys
from pathlib import Path

import numpy as np

from qclk import measure, runlog, sim

# as in benches/buf.sp
PERIOD = 200e-12
EDGE = 25e-12
SWING = 0.55
SETTLE_CYCLES = 6
CYCLES_PER_CODE = 2
BITS = 5
MID_CODE = 16
SWINGS = {"low": 0.50, "high": 0.60}
RUNS = ["buf_trim", "buf_swing_low", "buf_swing_high"]
COLUMNS = ["ring", "out", "isource", "isupply"]


def edge_after(edges, start, span):
    found = edges[(edges > start) & (edges < start + span)]
    if len(found) == 0:
        raise sim.SimError(f"no output edge within {span * 1e12:.0f} ps of {start * 1e12:.0f} ps")
    return found[-1]


class Waves:
    """The clock at the buffer's input, its output, and the currents of the clock source and the buffer's supply."""

    def __init__(self, path, high, vdd):
        data = sim.read_wrdata(path, COLUMNS)
        self.data = data
        self.vdd = vdd
        time = data["time"]
        self.ring_rise = measure.edges(time, data["ring"], high / 2, rising=True)
        self.ring_fall = measure.edges(time, data["ring"], high / 2, rising=False)
        self.out_rise = measure.edges(time, data["out"], vdd / 2, rising=True)
        self.out_fall = measure.edges(time, data["out"], vdd / 2, rising=False)

    def cycle(self, start):
        """Delays and duty of the output cycle launched by the first input rise after start."""
        later = self.ring_rise[self.ring_rise > start]
        if later.size < 2:
            raise sim.SimError(f"fewer than two input rises after {start * 1e12:.0f} ps")
        ring_rise, ring_next = later[0], later[1]
        falls = self.ring_fall[self.ring_fall > ring_rise]
        if falls.size == 0:
            raise sim.SimError(f"no input fall after {ring_rise * 1e12:.0f} ps")
        ring_fall = falls[0]
        rise = edge_after(self.out_rise, ring_rise, PERIOD * 0.75)
        fall = edge_after(self.out_fall, ring_fall, PERIOD * 0.75)
        next_rise = edge_after(self.out_rise, ring_next, PERIOD * 0.75)
        return {"rise": rise - ring_rise, "fall": fall - ring_fall,
                "duty": (fall - rise) / (next_rise - rise)}

    def average(self, name, start, stop):
        time = self.data["time"]
        keep = (time >= start) & (time <= stop)
        return np.trapezoid(self.data[name][keep], time[keep]) / (time[keep][-1] - time[keep][0])

    def edge_charge(self, start):
        """Charge into the buffer input over the half cycle that follows an input rise, over the swing."""
        time = self.data["time"]
        ring_rise = self.ring_rise[self.ring_rise > start][0]
        begin = ring_rise - EDGE
        end = ring_rise + PERIOD / 2 - EDGE
        keep = (time >= begin) & (time <= end)
        # the source current is negative while it charges the node
        charge = -np.trapezoid(self.data["isource"][keep], time[keep])
        swing = np.interp(end, time, self.data["ring"]) - np.interp(begin, time, self.data["ring"])
        return charge / swing


def trim_figures(waves, vdd):
    """Delay and duty of every code, and the mid-scale cycle, power and input capacitance."""
    settle = SETTLE_CYCLES * PERIOD
    window = CYCLES_PER_CODE * PERIOD
    codes = range(2 ** BITS)
    cycles = [waves.cycle(settle + window * code + PERIOD * (CYCLES_PER_CODE - 1)) for code in codes]
    delays = np.array([cycle["rise"] for cycle in cycles])
    duties = np.array([cycle["duty"] for cycle in cycles])
    steps = np.diff(delays)
    mid = waves.cycle(settle - 2 * PERIOD)
    power = -vdd * waves.average("isupply", settle - 3 * PERIOD, settle - PERIOD)
    in_cap = np.mean([waves.edge_charge(settle - n * PERIOD) for n in (3, 2)])
    figures = {
        "delay_code0_ps": delays[0] * 1e12,
        "delay_code16_ps": delays[MID_CODE] * 1e12,
        "delay_code31_ps": delays[-1] * 1e12,
        "range_ps": (delays[-1] - delays[0]) * 1e12,
        "trim_early_ps": (delays[MID_CODE] - delays[0]) * 1e12,
        "trim_late_ps": (delays[-1] - delays[MID_CODE]) * 1e12,
        "step_ps": (delays[-1] - delays[0]) / (len(codes) - 1) * 1e12,
        "step_min_ps": steps.min() * 1e12,
        "step_max_ps": steps.max() * 1e12,
        "duty_pct": mid["duty"] * 100,
        "duty_code0_pct": duties[0] * 100,
        "duty_code31_pct": duties[-1] * 100,
        "power_uw": power * 1e6,
        "in_cap_ff": in_cap * 1e15,
    }
    table = ["code,delay_ps,duty_pct"] + [f"{code},{d * 1e12:.3f},{u * 100:.3f}"
                                          for code, d, u in zip(codes, delays, duties)]
    return figures, "\n".join(table) + "\n"


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"])
    log = (folder / "run.log").read_text()
    runlog.ended(log, RUNS)

    figures, table = trim_figures(Waves(folder / "buf_trim.dat", SWING, vdd), vdd)
    (folder / "buf_trim.csv").write_text(table)
    settle = SETTLE_CYCLES * PERIOD
    for label, high in SWINGS.items():
        waves = Waves(folder / f"buf_swing_{label}.dat", high, vdd)
        figures[f"duty_swing_{label}_pct"] = waves.cycle(settle - 2 * PERIOD)["duty"] * 100

    for name in ("delay_code0_ps", "delay_code16_ps", "delay_code31_ps", "range_ps", "trim_early_ps",
                 "trim_late_ps", "step_ps", "step_min_ps", "step_max_ps", "duty_pct", "duty_code0_pct", "duty_code31_pct", "duty_swing_low_pct",
                 "duty_swing_high_pct", "power_uw", "in_cap_ff"):
        sim.figure(name, figures[name])
    sim.figure("cpu_s", runlog.cpu_seconds(log, RUNS), 4)


if __name__ == "__main__":
    try:
        main()
    except (sim.SimError, runlog.LogError, ValueError, OSError, KeyError, IndexError) as error:
        print(f"buf: {error}", file=sys.stderr)
        sys.exit(1)
