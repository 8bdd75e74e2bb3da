"""Phase buffer testbench"""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from qclk import measure, sim  # noqa: E402

PERIOD = 200e-12
EDGE = 25e-12
SWING = 0.55
SOURCE_OHMS = 1e3
LOAD = 20e-15
STEP = 1e-12
SETTLE_CYCLES = 6
CYCLES_PER_CODE = 2
BITS = 5
MID_CODE = 16


def ring_source(high):
    """Ring-like clock, starting at its mean so the coupling capacitor begins charged."""
    half = PERIOD / 2
    points = [(0, high / 2), (EDGE / 2, high), (EDGE, high), (half, high), (half + EDGE, 0),
              (PERIOD, 0), (PERIOD + EDGE, high)]
    text = " ".join(f"{t * 1e12:.4g}p {v:.4g}" for t, v in points)
    return f"vring src 0 pwl({text}) r={EDGE * 1e12:.4g}p"


def bit_sources(schedule, vdd):
    """PWL drivers for the trim bits; schedule is a list of (time, code)."""
    lines = []
    for bit in range(BITS):
        points = []
        level = None
        for time, code in schedule:
            new = vdd * ((code >> bit) & 1)
            if level is None:
                points.append((0.0, new))
            elif new != level:
                points += [(time, level), (time + 10e-12, new)]
            level = new
        text = " ".join(f"{t * 1e12:.6g}p {v:.4g}" for t, v in points)
        lines.append(f"vbit{bit} code{bit} 0 pwl({text})")
        lines.append(f"xbit{bit} 0 vaux code{bit} t{bit} BUFx2_ASAP7_75t_R")
    return lines


def deck(name, high, schedule, stop, vdd):
    lines = [f"vdut vbuf 0 {vdd}", f"vaux vaux 0 {vdd}"]
    lines += [ring_source(high), f"rring src ring {SOURCE_OHMS:g}"]
    lines += bit_sources(schedule, vdd)
    lines += ["xdut ring out t0 t1 t2 t3 t4 vbuf 0 phase_buf",
              f"cload out 0 {LOAD:g}",
              "xnext 0 vaux out next INVx2_ASAP7_75t_R"]
    lines += [".control",
              "set num_threads=1",
              f"tran {STEP:g} {stop:g}",
              sim.MARK_END,
              f"wrdata {name}.dat v(ring) v(out) i(vring) i(vdut)",
              ".endc"]
    return "\n".join(lines)


def edge_after(edges, start, span):
    found = edges[(edges > start) & (edges < start + span)]
    if len(found) == 0:
        raise sim.SimError(f"no output edge within {span * 1e12:.0f} ps of {start * 1e12:.0f} ps")
    return found[-1]


class Waves:
    def __init__(self, path, high, vdd):
        data = sim.read_wrdata(path, ["ring", "out", "isource", "isupply"])
        self.data = data
        self.vdd = vdd
        time = data["time"]
        self.ring_rise = measure.edges(time, data["ring"], high / 2, rising=True)
        self.ring_fall = measure.edges(time, data["ring"], high / 2, rising=False)
        self.out_rise = measure.edges(time, data["out"], vdd / 2, rising=True)
        self.out_fall = measure.edges(time, data["out"], vdd / 2, rising=False)

    def cycle(self, start):
        """Delays and duty of the output cycle launched by the first input rise after start."""
        ring_rise = self.ring_rise[self.ring_rise > start][0]
        ring_fall = self.ring_fall[self.ring_fall > ring_rise][0]
        ring_next = self.ring_rise[self.ring_rise > ring_rise][0]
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
        """Charge into the buffer input over the half cycle that follows an input rise."""
        time = self.data["time"]
        ring_rise = self.ring_rise[self.ring_rise > start][0]
        begin = ring_rise - EDGE
        end = ring_rise + PERIOD / 2 - EDGE
        keep = (time >= begin) & (time <= end)
        # the source current is negative while it charges the node
        charge = -np.trapezoid(self.data["isource"][keep], time[keep])
        swing = np.interp(end, time, self.data["ring"]) - np.interp(begin, time, self.data["ring"])
        return charge / swing


def main():
    env = sim.environment()
    folder = Path(env["dir"])
    vdd = float(env["vdd"])
    includes = [env["header"], env["netlist"]]
    settle = SETTLE_CYCLES * PERIOD
    window = CYCLES_PER_CODE * PERIOD
    codes = list(range(2 ** BITS))

    # sweep every trim code after settling at mid-scale
    print(f"buf {env['corner']}: trim sweep of {len(codes)} codes", file=sys.stderr, flush=True)
    # codes change between output edges, half a cycle into each window
    schedule = [(0.0, MID_CODE)] + [(settle + window * k + PERIOD / 2, code) for k, code in enumerate(codes)]
    stop = settle + window * len(codes) + PERIOD
    sim.run("buf_trim", deck("buf_trim", SWING, schedule, stop, vdd), folder, stop, includes)
    waves = Waves(folder / "buf_trim.dat", SWING, vdd)
    delays = []
    duties = []
    for k in range(len(codes)):
        cycle = waves.cycle(settle + window * k + PERIOD * (CYCLES_PER_CODE - 1))
        delays.append(cycle["rise"])
        duties.append(cycle["duty"])
    delays = np.array(delays)
    table = ["code,delay_ps,duty_pct"] + [f"{code},{d * 1e12:.3f},{u * 100:.3f}" for code, d, u in zip(codes, delays, duties)]
    (folder / "buf_trim.csv").write_text("\n".join(table) + "\n")
    steps = np.diff(delays)
    mid = waves.cycle(settle - 2 * PERIOD)
    power = -vdd * waves.average("isupply", settle - 3 * PERIOD, settle - PERIOD)
    in_cap = np.mean([waves.edge_charge(settle - n * PERIOD) for n in (3, 2)])

    # move the swing and its mean at mid-scale
    swing_duty = {}
    for label, high in (("low", 0.50), ("high", 0.60)):
        name = f"buf_swing_{label}"
        print(f"buf {env['corner']}: swing to {high:g} V", file=sys.stderr, flush=True)
        stop = settle + 2 * PERIOD
        sim.run(name, deck(name, high, [(0.0, MID_CODE)], stop, vdd), folder, stop, includes)
        swing_duty[label] = Waves(folder / f"{name}.dat", high, vdd).cycle(settle - 2 * PERIOD)["duty"]

    sim.figure("delay_code0_ps", delays[0] * 1e12)
    sim.figure("delay_code16_ps", delays[MID_CODE] * 1e12)
    sim.figure("delay_code31_ps", delays[-1] * 1e12)
    sim.figure("range_ps", (delays[-1] - delays[0]) * 1e12)
    sim.figure("step_ps", (delays[-1] - delays[0]) / (len(codes) - 1) * 1e12)
    sim.figure("step_min_ps", steps.min() * 1e12)
    sim.figure("step_max_ps", steps.max() * 1e12)
    sim.figure("duty_pct", mid["duty"] * 100)
    sim.figure("duty_code0_pct", duties[0] * 100)
    sim.figure("duty_code31_pct", duties[-1] * 100)
    sim.figure("duty_swing_low_pct", swing_duty["low"] * 100)
    sim.figure("duty_swing_high_pct", swing_duty["high"] * 100)
    sim.figure("power_uw", power * 1e6)
    sim.figure("in_cap_ff", in_cap * 1e15)
    sim.figure("cpu_s", sim.cpu_seconds(), 4)


if __name__ == "__main__":
    try:
        main()
    except sim.SimError as error:
        print(f"buf: {error}", file=sys.stderr)
        sys.exit(1)
