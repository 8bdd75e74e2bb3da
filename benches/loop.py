#!/usr/bin/env python3
"""Closed loop at one corner"""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from qclk import measure, sim  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
LEVELS = ["design/vco.spice", "design/divider.spice", "design/monitor.spice", "design/qclk.spice"]
BLOCKS = ["pfd", "cpump", "lpf", "bias", "vco", "phase_buf", "divider", "tspc_div2", "monitor"]
N = 16
FREF = 312.5e6
TARGET = N * FREF
LOCK_TOLERANCE = 20e-12
SETTLED_CYCLES = 10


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


def top(vdd, band, pump_on, driven=(), extra=""):
    """The qclk instance with its control bits set, as the logic leaves them in lock."""
    bits = {"en_bias": 1, "en_ring": 1, "en_cp": int(pump_on), "preset": 0,
            "b0": band & 1, "b1": band >> 1 & 1, "b2": band >> 2 & 1,
            "tq0": 0, "tq1": 0, "tq2": 0, "tq3": 0, "tq4": 1,
            "tqb0": 0, "tqb1": 0, "tqb2": 0, "tqb3": 0, "tqb4": 1,
            "sel0": 0, "sel1": 0, "sel2": 0, "pol": 0, "swap": 0, "cmp_clk": 0,
            "c0": 0, "c1": 0, "c2": 0, "c3": 0, "c4": 0, "c5": 1}
    lines = [f"Vdd vdd 0 {vdd}", "Vss vss 0 0"]
    lines += [f"V{name} {name} 0 {vdd * value}" for name, value in bits.items() if name not in driven]
    ports = ["ref", *bits, "i", "q", "ib", "qb", "fb", "div4", "ld", "cmp_out", "vdd", "vss"]
    lines.append("xtop " + " ".join(ports) + " qclk")
    return "\n".join(lines + [extra])


def ring_start():
    # one pair high and one low, so that the ring leaves its balanced point at once
    return ".ic v(xtop.p0)=0.5 v(xtop.p180)=0 v(xtop.p90)=0.25 v(xtop.p270)=0.25"


def transient(stop, step, saves, data):
    return "\n".join([
        ".option method=trap",
        f".save {' '.join(saves)}",
        # start from zero with the given initial conditions, since the TSPC divider's
        # dynamic nodes give the operating point no unique solution
        f".tran {step} {stop} 0 {step} uic",
        ".control",
        "run",
        sim.MARK_END,
        f"wrdata {data} {' '.join(saves)}",
        ".endc"])


def frequencies(time, volts, windows, level):
    found = []
    for start, stop in windows:
        keep = (time >= start) & (time <= stop)
        found.append(measure.frequency(time[keep], volts[keep], level))
    return np.array(found)


def tune(env, folder, vdd):
    """Band and control voltage for the target, from two open-loop runs of the whole top level."""
    hold = 2e-9
    settle = 2e-9
    source = "Rref ref 0 1k\nRtune vctrl_drive xtop.vctrl 100\n"

    # sweep the band at mid-window
    pwl = [(band, settle + band * hold) for band in range(8)]
    bits = ""
    for bit in range(3):
        points = " ".join(f"{t + (1e-12 if k else -settle):.6g} {vdd * (band >> bit & 1)} {t + hold:.6g} {vdd * (band >> bit & 1)}"
                          for k, (band, t) in enumerate(pwl))
        bits += f"Vb{bit} b{bit} 0 PWL({points})\n"
    mid = vdd / 2
    deck = top(vdd, 0, False, driven=("b0", "b1", "b2"), extra=source + bits + f"Vtune vctrl_drive 0 {mid}\n" + ring_start())
    stop = settle + 8 * hold
    sim.run("tune_band", deck + "\n" + transient(stop, "4p", ["v(i)"], "tune_band.dat"), folder, stop, includes(env))
    wave = sim.read_wrdata(folder / "tune_band.dat", ["i"])
    windows = [(settle + band * hold + 0.8e-9, settle + (band + 1) * hold - 0.05e-9) for band in range(8)]
    f_mid = frequencies(wave["time"], wave["i"], windows, vdd / 2)
    for band, freq in enumerate(f_mid):
        print(f"loop: band {band} at {mid:.3f} V runs at {freq / 1e9:.3f} GHz", file=sys.stderr)
    band = int(np.argmin(abs(f_mid - TARGET)))

    # sweep the control voltage in that band
    levels = np.linspace(0.2, vdd - 0.2, 5)
    points = " ".join(f"{settle + k * hold + (1e-12 if k else -settle):.6g} {v:.4f} {settle + (k + 1) * hold:.6g} {v:.4f}"
                      for k, v in enumerate(levels))
    deck = top(vdd, band, False, extra=source + f"Vtune vctrl_drive 0 PWL({points})\n" + ring_start())
    stop = settle + len(levels) * hold
    sim.run("tune_vctrl", deck + "\n" + transient(stop, "4p", ["v(i)"], "tune_vctrl.dat"), folder, stop, includes(env))
    wave = sim.read_wrdata(folder / "tune_vctrl.dat", ["i"])
    windows = [(settle + k * hold + 0.8e-9, settle + (k + 1) * hold - 0.05e-9) for k in range(len(levels))]
    f_curve = frequencies(wave["time"], wave["i"], windows, vdd / 2)
    for v, freq in zip(levels, f_curve):
        print(f"loop: band {band} at {v:.3f} V runs at {freq / 1e9:.3f} GHz", file=sys.stderr)
    if not (f_curve.min() <= TARGET <= f_curve.max()):
        raise sim.SimError(f"band {band} spans {f_curve.min() / 1e9:.3f} to {f_curve.max() / 1e9:.3f} GHz, without {TARGET / 1e9:.3f} GHz")
    order = np.argsort(f_curve)
    vctrl = float(np.interp(TARGET, f_curve[order], levels[order]))
    return band, vctrl


def reference(vdd, delay):
    # the reference arrives through 50 ohm and a pad with 30 ps edges
    period = 1 / FREF
    return "\n".join([
        f"Vref_source ref_source 0 PULSE(0 {vdd} {delay:.6g} 30p 30p {period / 2 - 30e-12:.6g} {period:.6g})",
        "Rref_source ref_source ref 50",
        "Cref_pad ref 0 20f"])


def main():
    env = sim.environment()
    vdd = float(env["vdd"])
    folder = Path(env["dir"])
    start = sim.cpu_seconds()
    print(f"loop: corner {env['corner']}", file=sys.stderr)

    band, vctrl = tune(env, folder, vdd)
    print(f"loop: preset band {band}, vctrl {vctrl:.4f} V", file=sys.stderr)
    preset = ring_start() + f"\n.ic v(xtop.vctrl)={vctrl:.5f} v(xtop.xlpf.zero)={vctrl:.5f}"

    # find the first divider edge of the free-running ring
    probe = 8e-9
    deck = top(vdd, band, True, extra="Vref ref 0 0\n" + preset)
    sim.run("first_edge", deck + "\n" + transient(probe, "4p", ["v(fb)"], "first_edge.dat"), folder, probe, includes(env))
    wave = sim.read_wrdata(folder / "first_edge.dat", ["fb"])
    edges = measure.edges(wave["time"], wave["fb"], vdd / 2)
    edges = edges[edges > 2e-9]
    if not len(edges):
        raise sim.SimError("the divider gave no edge from 2 to 8 ns")
    period = 1 / FREF
    delay = edges[0] + period / 8

    # close the loop a reference period after the first divider edge, fb leading by 1/8
    cycles = int(os.environ.get("QCLK_LOOP_CYCLES", "45"))
    stop = delay + cycles * period
    deck = top(vdd, band, True, extra=reference(vdd, delay) + "\n" + preset)
    saves = ["v(ref)", "v(fb)", "v(xtop.vctrl)"]
    sim.run("loop", deck + "\n" + transient(stop, "4p", saves, "loop.dat"), folder, stop, includes(env))
    wave = sim.read_wrdata(folder / "loop.dat", ["ref", "fb", "vctrl"])
    ref_edges = measure.edges(wave["time"], wave["ref"], vdd / 2)
    fb_edges = measure.edges(wave["time"], wave["fb"], vdd / 2)
    offsets = measure.lock_offsets(ref_edges, fb_edges)
    np.savetxt(folder / "offsets.csv", np.column_stack([ref_edges[:len(offsets)], offsets]), delimiter=",",
               header="ref_edge_s,offset_s", comments="")
    settled = measure.settled_index(offsets, LOCK_TOLERANCE)
    if len(offsets) - settled < SETTLED_CYCLES:
        raise sim.SimError(f"the phase error settled at cycle {settled} of {len(offsets)}, "
                           f"without {SETTLED_CYCLES} more cycles before the end")

    sim.figure("lock_ps", measure.lock_ps(ref_edges, fb_edges, SETTLED_CYCLES))
    sim.figure("initial_error_ps", abs(offsets[0]) * 1e12)
    sim.figure("settle_ns", (ref_edges[settled] - ref_edges[0]) * 1e9)
    sim.figure("preset_vctrl", vctrl)
    sim.figure("lock_vctrl", float(np.mean(wave["vctrl"][wave["time"] > ref_edges[-SETTLED_CYCLES]])))
    sim.figure("band", band)
    sim.figure("cpu_s", sim.cpu_seconds() - start)


if __name__ == "__main__":
    try:
        main()
    except (sim.SimError, ValueError) as error:
        print(f"loop: {error}", file=sys.stderr)
        sys.exit(1)
