#!/usr/bin/env python3
"""Closed loop at one corner"""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from qclk import measure, sim  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
LEVELS = ["design/vco.spice", "design/divider.spice", "benches/loop_core.spice"]
BLOCKS = ["pfd", "cpump", "lpf", "bias", "vco", "phase_buf", "divider", "tspc_div2"]
N = 16
FREF = float(os.environ.get("QCLK_FREF", "312.5e6"))
TARGET = N * FREF
LOCK_TOLERANCE = 20e-12
SETTLED_CYCLES = 10
LOOP_CYCLES = int(os.environ.get("QCLK_LOOP_CYCLES", "48"))
STEPS = ["4p", "2.5p", "1.5p"]
SAVES = ["v(ref)", "v(fb)", "v(i)", "v(vctrl)"]


def includes(env):
    # behavioural stand-ins come first, since ngspice keeps the first .subckt of a name
    chosen = [name for name in os.environ.get("QCLK_BEHAVIOURAL", "").split(",") if name]
    unknown = sorted(set(chosen) - set(BLOCKS))
    if unknown:
        raise sim.SimError(f"no behavioural model of {', '.join(unknown)}")
    if chosen:
        print(f"loop: behavioural blocks {', '.join(chosen)}", file=sys.stderr)
    files = [env["header"]] + [ROOT / "model/behavioural" / f"{name}.spice" for name in chosen]
    levels = [ROOT / level for level in LEVELS if Path(level).stem not in chosen]
    return files + [env["netlist"]] + levels


def core(vdd, band, extra):
    """The loop with its loads, the band set, and the bench's own sources in extra."""
    bits = " ".join(f"b{bit}={band >> bit & 1}" for bit in range(3))
    return "\n".join([f"Vdd vdd 0 {vdd}", "Vss vss 0 0",
                      f"xloop ref en_cp vctrl i q ib qb fb div4 ld vdd vss loop_core {bits}",
                      # one pair high and one low, so that the ring leaves its balanced point at once
                      ".ic v(xloop.p0)=0.5 v(xloop.p180)=0 v(xloop.p90)=0.25 v(xloop.p270)=0.25",
                      extra])


def transient(stop, step, data):
    return "\n".join([
        ".option method=trap klu",
        f".save {' '.join(SAVES)}",
        # start from zero with the given initial conditions, since the TSPC divider's
        # dynamic nodes give the operating point no unique solution
        f".tran {step} {stop} 0 {step} uic",
        ".control",
        "set num_threads=1",
        "run",
        sim.MARK_END,
        f"wrdata {data} {' '.join(SAVES)}",
        ".endc"])


def simulate(name, deck, stop, folder, files):
    """Run a transient, with a finer step limit where the kit cells' parasitic nets stall ngspice."""
    for step in STEPS:
        try:
            sim.run(name, deck + "\n" + transient(stop, step, f"{name}.dat"), folder, stop, files)
            return sim.read_wrdata(folder / f"{name}.dat", ["ref", "fb", "i", "vctrl"])
        except sim.SimError as error:
            if "Timestep too small" not in str(error) or step == STEPS[-1]:
                raise
            print(f"loop: {name} stalled at a {step} step limit, running it again finer", file=sys.stderr)


def plateaus(settle, hold, count):
    """Measurement windows of a run that steps a setting every hold after settle."""
    return [(settle + k * hold + 0.7e-9, settle + (k + 1) * hold - 0.05e-9) for k in range(count)]


def stepped(name, node, values, settle, hold):
    """A PWL source that holds each value for hold, the first one from time zero."""
    points = " ".join(f"{settle + k * hold + (1e-12 if k else -settle):.6g} {v:.5f} {settle + (k + 1) * hold:.6g} {v:.5f}"
                      for k, v in enumerate(values))
    return f"V{name} {node} 0 PWL({points})"


def open_loop(env, folder, name, vdd, band, levels, settle, hold):
    """Frequency of I at each control voltage, the pump off and vctrl driven through 100 ohm."""
    extra = "\n".join(["Rref ref 0 1k", "Ven_cp en_cp 0 0", "Rtune vctrl_drive vctrl 100",
                       stepped("tune", "vctrl_drive", levels, settle, hold),
                       # C1 charging through R1 would pull vctrl under its setting through the 100 ohm drive
                       f".ic v(xloop.xlpf.zero)={np.mean(levels):.5f} v(vctrl)={levels[0]:.5f}"])
    stop = settle + len(levels) * hold
    wave = simulate(name, core(vdd, band, extra), stop, folder, includes(env))
    found = np.array([measure.frequency(wave["time"][(wave["time"] >= a) & (wave["time"] <= b)],
                                        wave["i"][(wave["time"] >= a) & (wave["time"] <= b)], vdd / 2)
                      for a, b in plateaus(settle, hold, len(levels))])
    for v, freq in zip(levels, found):
        print(f"loop: band {band} at {v:.4f} V runs at {freq / 1e9:.5f} GHz", file=sys.stderr)
    return found


def tune(env, folder, vdd):
    """Band and control voltage for the target, from open-loop runs of the loop deck."""
    settle, hold = 1.5e-9, 2e-9
    low, high = 0.2, vdd - 0.2

    # every band at the window's ends, from the fastest down
    spans = []
    for band in range(8):
        spans.append(open_loop(env, folder, f"tune_band{band}", vdd, band, [low, high], settle, hold))
        if spans[-1][1] < TARGET:
            break
    inside = [band for band, (f_low, f_high) in enumerate(spans) if f_low <= TARGET <= f_high]
    if not inside:
        raise sim.SimError(f"no band reaches {TARGET / 1e9:.4f} GHz in the window")

    # the band whose window holds the target nearest its middle
    band = min(inside, key=lambda k: abs(np.mean(spans[k]) - TARGET))
    f_low, f_high = spans[band]
    vctrl = low + (TARGET - f_low) / (f_high - f_low) * (high - low)

    # refine on narrow steps about the root, over windows of 20 periods
    for step in (0.02, 0.004):
        near = np.array([vctrl - step, vctrl + step])
        local = open_loop(env, folder, f"tune_{step * 1e3:.0f}mv", vdd, band, near, settle, 4.7e-9)
        slope = (local[1] - local[0]) / (2 * step)
        vctrl = float(near.mean() + (TARGET - local.mean()) / slope)
    return band, vctrl, slope


def reference(vdd, delay):
    """The reference through 50 ohm and a pad, crossing mid-rail at delay + 15 ps with 30 ps edges (10 to 90%).

    The source is a smooth square wave with no breakpoints, since a PULSE corner
    that met a PFD transition stopped a run with "timestep too small".
    """
    period = 1 / FREF
    sharpness = 2 * np.arctanh(0.8) / (2 * np.pi * FREF * 30e-12)
    wave = f"{vdd / 2}*(1+tanh({sharpness:.4f}*sin(2*pi*{FREF:.6g}*(time-{delay + 15e-12:.6g}))))"
    return "\n".join([
        f"Bref_source ref_source 0 V={{time < {delay - period / 4:.6g} ? 0 : {wave}}}",
        "Rref_source ref_source ref 50",
        "Cref_pad ref 0 20f"])


def preset(vctrl):
    return f".ic v(vctrl)={vctrl:.5f} v(xloop.xlpf.zero)={vctrl:.5f}"


def closed_loop(env, folder, vdd, band, vctrl):
    """From the preset with fb early by 1/8 of a period, the pump enabled once the first pair has reset the PFD."""
    period = 1 / FREF

    # the first divider edge of the free-running ring, and the reference's latency
    probe, trial = 8e-9, 1e-9
    extra = "\n".join([reference(vdd, trial), "Ven_cp en_cp 0 0", preset(vctrl)])
    wave = simulate("first_edge", core(vdd, band, extra), probe, folder, includes(env))
    edges = measure.edges(wave["time"], wave["fb"], vdd / 2)
    edges = edges[edges > 2e-9]
    if not len(edges):
        raise sim.SimError("the divider gave no edge from 2 to 8 ns")
    latency = measure.edges(wave["time"], wave["ref"], vdd / 2)[0] - trial

    # place the reference 1/8 of a period after that edge
    delay = edges[0] + period / 8 - latency
    enable = delay + latency + 0.25e-9
    stop = enable + LOOP_CYCLES * period
    extra = "\n".join([reference(vdd, delay), preset(vctrl),
                       f"Ven_cp en_cp 0 PWL(0 0 {enable:.6g} 0 {enable + 20e-12:.6g} {vdd})"])
    wave = simulate("closed_loop", core(vdd, band, extra), stop, folder, includes(env))
    return enable, wave


def main():
    env = sim.environment()
    vdd = float(env["vdd"])
    folder = Path(env["dir"])
    start = sim.cpu_seconds()
    period = 1 / FREF
    print(f"loop: corner {env['corner']}, reference {FREF / 1e6:.1f} MHz", file=sys.stderr)

    band, vctrl, slope = tune(env, folder, vdd)
    print(f"loop: preset band {band}, vctrl {vctrl:.5f} V, Kvco there {slope / 1e9:.3f} GHz/V", file=sys.stderr)
    tuned = sim.cpu_seconds()

    enable, wave = closed_loop(env, folder, vdd, band, vctrl)
    ref_edges = measure.edges(wave["time"], wave["ref"], vdd / 2)
    fb_edges = measure.edges(wave["time"], wave["fb"], vdd / 2)
    ref_edges = ref_edges[ref_edges > enable]
    offsets = measure.lock_offsets(ref_edges, fb_edges)
    np.savetxt(folder / "closed_loop.csv", np.column_stack([ref_edges, offsets]), delimiter=",",
               header="ref_edge_s,offset_s", comments="")
    print("loop: offsets (ps) " + " ".join(f"{value * 1e12:.1f}" for value in offsets), file=sys.stderr)

    # 16 I edges in every divider period of the last cycles
    i_edges = measure.edges(wave["time"], wave["i"], vdd / 2)
    last = fb_edges[fb_edges > ref_edges[-SETTLED_CYCLES] - period / 2]
    counts = [int(np.count_nonzero((i_edges > a) & (i_edges <= b))) for a, b in zip(last[:-1], last[1:])]
    print(f"loop: I edges per divider period {counts}", file=sys.stderr)

    sim.figure("lock_ps", measure.lock_ps(ref_edges, fb_edges, SETTLED_CYCLES))
    sim.figure("drift_ps_per_cycle", measure.drift_ps_per_cycle(offsets, SETTLED_CYCLES))
    sim.figure("initial_error_ps", abs(offsets[0]) * 1e12)
    try:
        settled = measure.settled_index(offsets, LOCK_TOLERANCE)
        sim.figure("settle_ns", (ref_edges[settled] - ref_edges[0]) * 1e9)
    except ValueError as error:
        print(f"loop: not settled within {LOCK_TOLERANCE * 1e12:.0f} ps: {error}", file=sys.stderr)
    sim.figure("count_ok", int(len(counts) >= SETTLED_CYCLES - 1 and all(count == N for count in counts)))
    sim.figure("preset_vctrl", vctrl)
    sim.figure("band", band)
    sim.figure("cpu_tune_s", tuned - start)
    sim.figure("cpu_s", sim.cpu_seconds() - start)


if __name__ == "__main__":
    try:
        main()
    except (sim.SimError, ValueError) as error:
        print(f"loop: {error}", file=sys.stderr)
        sys.exit(1)
