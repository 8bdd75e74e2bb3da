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
STEPS = ["4p", "2.5p", "1.5p"]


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


def simulate(name, deck, stop, saves, folder, files):
    """Run a transient, with a finer step limit where the kit cells' parasitic nets stall ngspice."""
    for step in STEPS:
        try:
            return sim.run(name, deck + "\n" + transient(stop, step, saves, f"{name}.dat"), folder, stop, files)
        except sim.SimError as error:
            if "Timestep too small" not in str(error) or step == STEPS[-1]:
                raise
            print(f"loop: {name} stalled at a {step} step limit, running it again finer", file=sys.stderr)


def frequencies(time, volts, windows, level):
    found = []
    for start, stop in windows:
        keep = (time >= start) & (time <= stop)
        found.append(measure.frequency(time[keep], volts[keep], level))
    return np.array(found)


def plateaus(settle, hold, count):
    """Measurement windows of a run that steps a setting every hold after settle."""
    return [(settle + k * hold + 0.7e-9, settle + (k + 1) * hold - 0.05e-9) for k in range(count)]


def stepped(name, node, values, settle, hold):
    """A PWL source that holds each value for hold, the first one from time zero."""
    points = " ".join(f"{settle + k * hold + (1e-12 if k else -settle):.6g} {v:.5f} {settle + (k + 1) * hold:.6g} {v:.5f}"
                      for k, v in enumerate(values))
    return f"V{name} {node} 0 PWL({points})"


def integrator(volts):
    # C1 charging from zero through R1 would pull vctrl 3 mV under the source's
    # setting through the 100 ohm drive, and the preset would then run 0.2% fast
    return f".ic v(xtop.xlpf.zero)={volts:.5f}"


def open_loop(env, folder, name, vdd, band, levels, settle, hold):
    """Frequency of I at each control voltage, the pump off and vctrl driven through 100 ohm."""
    extra = "\n".join(["Rref ref 0 1k", "Rtune vctrl_drive xtop.vctrl 100",
                        stepped("tune", "vctrl_drive", levels, settle, hold), ring_start(), integrator(np.mean(levels))])
    deck = top(vdd, band, False, extra=extra)
    stop = settle + len(levels) * hold
    simulate(name, deck, stop, ["v(i)"], folder, includes(env))
    wave = sim.read_wrdata(folder / f"{name}.dat", ["i"])
    found = frequencies(wave["time"], wave["i"], plateaus(settle, hold, len(levels)), vdd / 2)
    for v, freq in zip(levels, found):
        print(f"loop: band {band} at {v:.4f} V runs at {freq / 1e9:.4f} GHz", file=sys.stderr)
    return found


def tune(env, folder, vdd):
    """Band, control voltage and the oscillator's fit for the target, from open-loop runs of the whole top level."""
    settle, hold = 1.5e-9, 2e-9
    mid = vdd / 2

    # sweep the band at mid-window
    bits = ""
    for bit in range(3):
        bits += stepped(f"b{bit}", f"b{bit}", [vdd * (band >> bit & 1) for band in range(8)], settle, hold) + "\n"
    extra = "\n".join(["Rref ref 0 1k", "Rtune vctrl_drive xtop.vctrl 100", f"Vtune vctrl_drive 0 {mid}", bits, ring_start(),
                        integrator(mid)])
    deck = top(vdd, 0, False, driven=("b0", "b1", "b2"), extra=extra)
    stop = settle + 8 * hold
    simulate("tune_band", deck, stop, ["v(i)"], folder, includes(env))
    wave = sim.read_wrdata(folder / "tune_band.dat", ["i"])
    f_mid = frequencies(wave["time"], wave["i"], plateaus(settle, hold, 8), vdd / 2)
    for band, freq in enumerate(f_mid):
        print(f"loop: band {band} at {mid:.3f} V runs at {freq / 1e9:.3f} GHz", file=sys.stderr)
    band = int(np.argmin(abs(f_mid - TARGET)))

    # fit the control curve of that band
    levels = np.linspace(0.2, vdd - 0.2, 5)
    curve = open_loop(env, folder, "tune_vctrl", vdd, band, levels, settle, hold)
    if not (curve.min() <= TARGET <= curve.max()):
        raise sim.SimError(f"band {band} spans {curve.min() / 1e9:.3f} to {curve.max() / 1e9:.3f} GHz, without {TARGET / 1e9:.3f} GHz")
    f2, f1, f0 = np.polyfit(levels - mid, curve, 2)
    roots = [r.real + mid for r in np.roots([f2, f1, f0 - TARGET]) if abs(r.imag) < 1e-12 and 0.2 <= r.real + mid <= vdd - 0.2]
    if not roots:
        raise sim.SimError(f"the fit of band {band} has no root for {TARGET / 1e9:.3f} GHz in the window")
    vctrl = roots[0]

    # refine on a narrow step about the root
    near = np.array([vctrl - 0.005, vctrl + 0.005])
    local = open_loop(env, folder, "tune_fine", vdd, band, near, settle, hold)
    slope = (local[1] - local[0]) / 0.01
    vctrl = float(near.mean() + (TARGET - local.mean()) / slope)
    return band, vctrl, {"f0": f0, "f1": f1, "f2": f2, "v0": mid}


def reference(vdd, delay):
    # the reference arrives through 50 ohm and a pad with 30 ps edges
    period = 1 / FREF
    return "\n".join([
        f"Vref_source ref_source 0 PULSE(0 {vdd} {delay:.6g} 30p 30p {period / 2 - 30e-12:.6g} {period:.6g})",
        "Rref_source ref_source ref 50",
        "Cref_pad ref 0 20f"])


def settling(env, folder, vdd, fit, vctrl, cycles):
    """Acquisition from 1/8 of a period: pfd, pump, filter and bias on transistors, oscillator and divider fitted."""
    period = 1 / FREF
    params = " ".join(f"{name}={value:.6g}" for name, value in fit.items())
    lines = [f"Vdd vdd 0 {vdd}", "Vss vss 0 0",
             f"Ven_bias en_bias 0 {vdd}", f"Ven_cp en_cp 0 {vdd}", "Vpreset preset 0 0",
             "xbuf_en_bias vss vdd en_bias bias_en BUFx2_ASAP7_75t_R",
             "xbuf_en_cp vss vdd en_cp cp_en BUFx2_ASAP7_75t_R",
             "xbuf_preset vss vdd preset lpf_preset BUFx2_ASAP7_75t_R",
             "xpfd ref fb up upb dn dnb ld vdd vss pfd",
             "xcpump up upb dn dnb ibias_cp vctrl cp_en vdd vss cpump",
             "xlpf vctrl vpreset lpf_preset vdd vss lpf",
             "xbias bias_en ibias_cp ibias_vco vpreset vdd vss bias",
             # ring_tune's mirror input, as the bias sees it
             "Rmirror ibias_vco vdd 24k",
             f"xosc vctrl fb vdd vss osc_div {params}",
             *[f"Cw_{net} {net} vss {{cwire}}" for net in ("up", "upb", "dn", "dnb", "vctrl", "fb", "ld", "ibias_cp", "vpreset")],
             # fb rises at every 16 cycles of the fitted phase, the first at time zero
             reference(vdd, 16 / TARGET + period / 8),
             f".ic v(vctrl)={vctrl:.5f} v(xlpf.zero)={vctrl:.5f}"]
    stop = 16 / TARGET + period / 8 + cycles * period
    saves = ["v(ref)", "v(fb)", "v(vctrl)"]
    files = [env["header"], ROOT / "model/behavioural/osc_div.spice", env["netlist"]]
    simulate("settling", "\n".join(lines), stop, saves, folder, files)
    wave = sim.read_wrdata(folder / "settling.dat", ["ref", "fb", "vctrl"])
    return measure.edges(wave["time"], wave["ref"], vdd / 2), measure.edges(wave["time"], wave["fb"], vdd / 2)


def holding(env, folder, vdd, band, vctrl, lead):
    """Ten reference cycles of the whole top level on transistors, started in lock with fb early by lead."""
    period = 1 / FREF
    preset = ring_start() + f"\n.ic v(xtop.vctrl)={vctrl:.5f} v(xtop.xlpf.zero)={vctrl:.5f}"

    # find the first divider edge of the free-running ring, and the reference's latency
    probe, trial = 8e-9, 1e-9
    deck = top(vdd, band, False, extra=reference(vdd, trial) + "\n" + preset)
    simulate("first_edge", deck, probe, ["v(fb)", "v(ref)"], folder, includes(env))
    wave = sim.read_wrdata(folder / "first_edge.dat", ["fb", "ref"])
    edges = measure.edges(wave["time"], wave["fb"], vdd / 2)
    edges = edges[edges > 2e-9]
    if not len(edges):
        raise sim.SimError("the divider gave no edge from 2 to 8 ns")
    latency = measure.edges(wave["time"], wave["ref"], vdd / 2)[0] - trial

    # Let fb lead, so that every pair starts with fb whatever state the PFD
    # woke in, and enable the pump only once the first pair has reset it.
    delay = edges[0] + lead - latency
    enable = delay + latency + 0.25e-9
    stop = delay + (SETTLED_CYCLES + 1) * period
    pump = f"Ven_cp en_cp 0 PWL(0 0 {enable:.6g} 0 {enable + 20e-12:.6g} {vdd})"
    deck = top(vdd, band, False, driven=("en_cp",), extra=reference(vdd, delay) + "\n" + pump + "\n" + preset)
    saves = ["v(ref)", "v(fb)", "v(i)", "v(xtop.xlpf.zero)"]
    simulate("holding", deck, stop, saves, folder, includes(env))
    return delay, sim.read_wrdata(folder / "holding.dat", ["ref", "fb", "i", "zero"])


def main():
    env = sim.environment()
    vdd = float(env["vdd"])
    folder = Path(env["dir"])
    start = sim.cpu_seconds()
    period = 1 / FREF
    print(f"loop: corner {env['corner']}", file=sys.stderr)

    band, vctrl, fit = tune(env, folder, vdd)
    print(f"loop: preset band {band}, vctrl {vctrl:.4f} V; fit " + ", ".join(f"{k} {v:.4g}" for k, v in fit.items()),
          file=sys.stderr)

    # settling run
    cycles = int(os.environ.get("QCLK_LOOP_CYCLES", "40"))
    ref_edges, fb_edges = settling(env, folder, vdd, fit, vctrl, cycles)
    offsets = measure.lock_offsets(ref_edges, fb_edges)
    np.savetxt(folder / "settling.csv", np.column_stack([ref_edges[:len(offsets)], offsets]), delimiter=",",
               header="ref_edge_s,offset_s", comments="")
    settle_lock = measure.lock_ps(ref_edges, fb_edges, SETTLED_CYCLES)
    sim.figure("settling_lock_ps", settle_lock)
    sim.figure("initial_error_ps", abs(offsets[0]) * 1e12)
    if settle_lock <= LOCK_TOLERANCE * 1e12:
        settled = measure.settled_index(offsets, LOCK_TOLERANCE)
        sim.figure("settle_ns", (ref_edges[settled] - ref_edges[0]) * 1e9)
    else:
        print(f"loop: the settling run did not settle within {LOCK_TOLERANCE * 1e12:.0f} ps", file=sys.stderr)

    # transistor run, started in lock with fb a little early
    lead = 10e-12
    delay, wave = holding(env, folder, vdd, band, vctrl, lead)
    ref_edges = measure.edges(wave["time"], wave["ref"], vdd / 2)
    fb_edges = measure.edges(wave["time"], wave["fb"], vdd / 2)
    fb_edges = fb_edges[fb_edges > delay - period / 2]
    i_edges = measure.edges(wave["time"], wave["i"], vdd / 2)
    offsets = measure.lock_offsets(ref_edges, fb_edges)
    np.savetxt(folder / "holding.csv", np.column_stack([ref_edges[:len(offsets)], offsets]), delimiter=",",
               header="ref_edge_s,offset_s", comments="")
    hold_lock = measure.lock_ps(ref_edges, fb_edges, SETTLED_CYCLES)
    sim.figure("holding_lock_ps", hold_lock)

    # count I edges in every divider period
    counts = [int(np.count_nonzero((i_edges > a) & (i_edges <= b))) for a, b in zip(fb_edges[:-1], fb_edges[1:])]
    print(f"loop: I edges per divider period {counts}", file=sys.stderr)
    sim.figure("count_ok", int(len(counts) >= SETTLED_CYCLES - 1 and all(count == N for count in counts)))

    # an early fb must discharge the filter's integrating node in the first pumped cycle
    before = np.interp(ref_edges[1] - 50e-12, wave["time"], wave["zero"])
    after = np.interp(ref_edges[2] - 50e-12, wave["time"], wave["zero"])
    print(f"loop: first pumped cycle moves the filter by {(after - before) * 1e6:.1f} uV for fb {lead * 1e12:.0f} ps early",
          file=sys.stderr)
    sim.figure("correction_ok", int(after < before))

    sim.figure("lock_ps", max(settle_lock, hold_lock))
    sim.figure("preset_vctrl", vctrl)
    sim.figure("band", band)
    sim.figure("cpu_s", sim.cpu_seconds() - start)


if __name__ == "__main__":
    try:
        main()
    except (sim.SimError, ValueError) as error:
        print(f"loop: {error}", file=sys.stderr)
        sys.exit(1)
