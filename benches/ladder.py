#!/usr/bin/env python3
"""Reference ladder bench"""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from qclk import sim  # noqa: E402

PERIOD = 3.2e-9
EDGE = 20e-12
# Ramp the supplies from zero and skip the operating point, because Newton meets singular
# matrices on the kit cells' internal nodes there.
RAMP = 500e-12
HOLD = 4e-9
STEPS = (0, 63, 0)                         # clock stopped, comparator in reset
CODES = (63, 0, 1, 62, 31, 32, 33, 16, 48, 15, 47)
CODE_DELAY = 100e-12                       # code moves this long after a rising edge
SOURCE_N = 5e3
SOURCE_R = 100


def pwl(points):
    return "PWL(" + " ".join(f"{t:.6e} {v:.6e}" for t, v in points) + ")"


def code_times():
    """Times at which each code of STEPS and then CODES is applied."""
    times = [HOLD * k for k in range(len(STEPS))]
    clock_start = HOLD * len(STEPS)
    times += [clock_start + PERIOD * k + CODE_DELAY for k in range(len(CODES))]
    return times, clock_start


def deck(vdd, stop):
    times, clock_start = code_times()
    codes = STEPS + CODES
    sources = []
    for bit in range(6):
        level = vdd * ((codes[0] >> bit) & 1)
        points = [(0.0, level)]
        for t, code in zip(times[1:], codes[1:]):
            value = vdd * ((code >> bit) & 1)
            points += [(t, level), (t + EDGE, value)]
            level = value
        sources.append(f"Vcode{bit} code_source{bit} 0 {pwl(points)}")
        sources.append(f"Rcode{bit} code_source{bit} code_drive{bit} {SOURCE_R}")
        sources.append(f"xcode{bit} 0 drive code_drive{bit} c{bit} BUFx2_ASAP7_75t_R")
    bits = "\n".join(sources)
    return f"""
.option method=trap klu
Vdd vdd 0 PWL(0 0 {RAMP} {{vdd}})
Vcompare compare 0 PWL(0 0 {RAMP} {{vdd}})
Vdrive drive 0 PWL(0 0 {RAMP} {{vdd}})

* code bits through kit buffers
{bits}

xdut c0 c1 c2 c3 c4 c5 vref vdd 0 ref_ladder

* comparator load, clock stopped until the clocked codes begin
Vclk clock_source 0 PULSE(0 {{vdd}} {clock_start:.6e} {EDGE} {EDGE} {PERIOD / 2 - EDGE} {PERIOD})
Rclk clock_source clock_drive {SOURCE_R}
xclock 0 drive clock_drive clk BUFx2_ASAP7_75t_R
Vswap swap_source 0 0
Rswap swap_source swap_drive {SOURCE_R}
xswap 0 drive swap_drive swap BUFx2_ASAP7_75t_R
Vminus minus_source 0 {{vdd / 2}}
Rminus minus_source inn {SOURCE_N}
xcompare vref inn swap clk out compare 0 chop_cmp
.ic v(out)=0
xload 0 drive out load INVx1_ASAP7_75t_R

.control
* Cap the step at 2 ps, because at 5 ps trap stops converging at ff_cold on the kit buffers.
tran 1p {stop:.6e} 0 2p uic
wrdata ladder.dat v(vref) v(c5) i(Vdd)
{sim.MARK_END}
.endc
"""


def settling(time, vref, start, end, band):
    """Time from start until vref stays within band of its value at end."""
    window = (time >= start) & (time <= end)
    final = np.interp(end, time, vref)
    outside = np.nonzero(window & (np.abs(vref - final) > band))[0]
    if len(outside) == 0:
        return 0.0
    return time[outside[-1]] - start


def main():
    env = sim.environment()
    vdd = float(env["vdd"])
    folder = Path(env["dir"])
    step = vdd / 360
    times, clock_start = code_times()
    stop = clock_start + PERIOD * len(CODES) + 0.2e-9
    print(f"ladder {env['corner']}: {len(STEPS)} steps, {len(CODES)} clocked codes", file=sys.stderr, flush=True)
    sim.run("ladder", deck(vdd, stop), folder, stop, includes=(env["header"], env["netlist"]))
    wave = sim.read_wrdata(folder / "ladder.dat", ["vref", "c5", "supply"])
    time, vref = wave["time"], wave["vref"]

    # measure full-scale settling from the buffered MSB edge
    settle = []
    for k in range(1, len(STEPS)):
        if abs(STEPS[k] - STEPS[k - 1]) != 63:
            continue
        start, end = times[k], times[k] + HOLD - 0.1e-9
        after = np.searchsorted(time, start)
        c5 = wave["c5"][after:]
        edge = after + np.nonzero((c5 > vdd / 2) != (c5[0] > vdd / 2))[0][0]
        settle.append(settling(time, vref, time[edge], end, step / 2))
        print(f"ladder: {STEPS[k - 1]} to {STEPS[k]} settles in {settle[-1] * 1e9:.3f} ns", file=sys.stderr)

    # sample the tap at each decision instant, one cycle after the code moved
    samples = {}
    for k, code in enumerate(CODES):
        instant = clock_start + PERIOD * (k + 1)
        samples.setdefault(code, []).append(np.interp(instant, time, vref))
    error = []
    for code, values in sorted(samples.items()):
        ideal = vdd * (0.5 + (code - 32) / 360)
        worst = max(values, key=lambda v: abs(v - ideal))
        error.append((worst - ideal) / step)
        print(f"ladder: code {code:2d} at {worst * 1e3:.3f} mV, {error[-1]:+.3f} steps", file=sys.stderr)
    step_mv = (np.mean(samples[63]) - np.mean(samples[0])) / 63 * 1e3

    # integrate the ladder supply after power-up
    settled = time > HOLD / 2
    power = -vdd * np.trapezoid(wave["supply"][settled], time[settled]) / (time[-1] - HOLD / 2)

    sim.figure("step_mv", step_mv)
    sim.figure("inl_lsb", max(abs(e) for e in error))
    sim.figure("mid_ratio", np.mean(samples[32]) / vdd)
    sim.figure("settle_ns", max(settle) * 1e9)
    sim.figure("power_uw", power * 1e6)
    sim.figure("cpu_s", sim.cpu_seconds())


if __name__ == "__main__":
    try:
        main()
    except sim.SimError as error:
        sys.exit(f"ladder: {error}")
