#!/usr/bin/env python3
"""Closed loop at one corner"""

import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from qclk import loop, measure, model, ring, sim  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
LEVELS = ["design/vco.spice", "design/divider.spice", "benches/loop_core.spice"]
N = 16
FREF = float(os.environ.get("QCLK_FREF", "312.5e6"))
TARGET = N * FREF
# band search keeps the fastest band whose /4 count over 32 reference cycles is at most 127 of 128
SEARCH_LIMIT = TARGET * 127 / 128
LOCK_TOLERANCE = 20e-12
# model agreement near lock: the part of the response inside +/-50 ps
NEAR_LOCK_BAND = 50e-12
SETTLED_CYCLES = 10
# the run lasts until the linear loop's offset stays within 5 ps, 15% longer, and 10 more cycles
SETTLE_TOLERANCE = 5e-12
RUN_MARGIN = 1.15
# the pump's current at its reset code, 30 uA, sets only the run's length
ICP_DESIGN = 30e-6
STEPS = ["4p", "2.5p", "1.5p"]
SAVES = ["v(ref)", "v(fb)", "v(i)", "v(vctrl)"]
SCAN_SETTLE, SCAN_HOLD = 1.5e-9, 2.0e-9
SCAN_GUESS = 0.25
SCAN_SLOPE = 0.7
# the refinement's first pass only centres the second, so its windows are the scan's
REFINE = ((0.02, SCAN_HOLD), (0.004, 4.7e-9))
# the probe reads the divider's first edge after 2 ns, within one divider period of the tuned ring
PROBE_SKIP = 2e-9
PROBE_PERIODS = 1.25


def includes(env):
    return [env["header"], env["netlist"]] + [ROOT / level for level in LEVELS]


# the ring current's filtered gate, set at its operating point
GATE = {}


def core(vdd, extra):
    """The loop with its loads; the bench's own sources, bits included, go in extra."""
    return "\n".join([f"Vdd vdd 0 {vdd}", "Vss vss 0 0",
                      "xloop ref en_cp preset b0 b1 b2 vctrl i q ib qb fb div4 ld vdd vss loop_core",
                      # one pair high and one low, so that the ring leaves its balanced point at once
                      ".ic v(xloop.p0)=0.5 v(xloop.p180)=0 v(xloop.p90)=0.25 v(xloop.p270)=0.25",
                      ring.settled_ics("xloop.xvco.xtune", GATE["v"], vdd),
                      f".ic v(xloop.ibias_vco)={GATE['v']:.5f}",
                      extra])


def filter_gate(env, folder, vdd):
    """Operating point of the ring current's filtered gate, from the bias and tune source alone."""
    GATE["v"] = ring.filter_gate("filter_gate", folder, vdd, [env["header"], env["netlist"]])
    print(f"loop: ring current filter gate at {GATE['v']:.4f} V", file=sys.stderr)


def band_bits(vdd, band):
    return "\n".join(f"Vb{bit} b{bit} 0 {vdd * (band >> bit & 1)}" for bit in range(3))


def transient(stop, step, data, saves):
    return "\n".join([
        # Gear: trap rings on the detector's and buffers' fast nets and stalls at a 4 ps limit
        # ("Timestep too small"); Gear runs there. The first-edge deck at tt ran the ring 0.37%
        # slow at 4 ps against trap at 1.25 ps, as trap at 2.5 ps ran it 0.36% fast, in 55 CPU s
        # against 122 (hand runs, schematic, 25 Dec 2026); the search, tuning and lock runs take
        # the same method, so the tuned preset is that of the ring the lock run integrates
        ".option method=gear klu",
        f".save {' '.join(saves)}",
        # start from zero with the given initial conditions, since the TSPC divider's
        # dynamic nodes give the operating point no unique solution
        f".tran {step} {stop} 0 {step} uic",
        ".control",
        "set num_threads=1",
        "run",
        sim.MARK_END,
        # ngspice's own record of the run: CPU, points, Newton iterations
        "rusage all",
        f"wrdata {data} {' '.join(saves)}",
        ".endc"])


# the step limit each run ended at, by run name
STEP_USED = {}


def simulate(name, deck, stop, folder, files, saves=SAVES, steps=STEPS):
    """Run a transient, with a finer step limit where trap stalls ngspice at a coarser one.

    A stalled run's log is kept as NAME.stalled_STEP.log, so its CPU stays on record.
    """
    columns = [save[2:-1].split(".")[-1] for save in saves]
    for step in steps:
        try:
            sim.run(name, deck + "\n" + transient(stop, step, f"{name}.dat", saves), folder, stop, files)
            STEP_USED[name] = step
            print(f"loop: {name} ran at a {step} step limit", file=sys.stderr)
            return sim.read_wrdata(folder / f"{name}.dat", columns)
        except sim.SimError as error:
            if "Timestep too small" not in str(error) or step == steps[-1]:
                raise
            log = folder / f"{name}.log"
            if log.exists():
                log.rename(folder / f"{name}.stalled_{step}.log")
            print(f"loop: {name} stalled at a {step} step limit, running it again finer", file=sys.stderr)


def plateaus(settle, hold, count):
    """Measurement windows of a run that steps a setting every hold after settle."""
    return [(settle + k * hold + 0.5e-9, settle + (k + 1) * hold - 0.05e-9) for k in range(count)]


def stepped(name, node, values, settle, hold):
    """A PWL source that holds each value for hold, the first one from time zero."""
    points = " ".join(f"{settle + k * hold + (1e-12 if k else -settle):.6g} {v:.5f} {settle + (k + 1) * hold:.6g} {v:.5f}"
                      for k, v in enumerate(values))
    return f"V{name} {node} 0 PWL({points})"


def frequencies(wave, vdd, windows):
    return np.array([measure.frequency(wave["time"][(wave["time"] >= a) & (wave["time"] <= b)],
                                       wave["i"][(wave["time"] >= a) & (wave["time"] <= b)], vdd / 2)
                     for a, b in windows])


def scan(env, folder, vdd, band):
    """One band's frequency with vctrl held at vpreset, as band search sees it."""
    extra = "\n".join(["Rref ref 0 1k", "Ven_cp en_cp 0 0", f"Vpreset preset 0 {vdd}",
                       f".ic v(vctrl)={SCAN_GUESS} v(xloop.xlpf.zero)={SCAN_GUESS}", band_bits(vdd, band)])
    stop = SCAN_SETTLE + SCAN_HOLD
    wave = simulate(f"band_scan_{band}", core(vdd, extra), stop, folder, includes(env),
                    SAVES + ["v(xloop.vpreset)"])
    window = plateaus(SCAN_SETTLE, SCAN_HOLD, 1)
    found = frequencies(wave, vdd, window)[0]

    # C1 holds vctrl near the guess through R1, so move the reading to vpreset at 0.7 of f a volt
    a, b = window[0]
    inside = (wave["time"] >= a) & (wave["time"] <= b)
    vctrl = float(np.mean(wave["vctrl"][inside]))
    vpreset = float(np.mean(wave["vpreset"][inside]))
    found = found * (1 + SCAN_SLOPE * (vpreset - vctrl))
    print(f"loop: band {band} at vpreset {vpreset:.4f} V runs at {found / 1e9:.5f} GHz "
          f"(read at {vctrl:.4f} V)", file=sys.stderr)
    return found, vpreset


def open_loop(env, folder, name, vdd, band, levels, settle, hold):
    """Frequency of I at each control voltage, the pump off and vctrl driven through 100 ohm."""
    extra = "\n".join(["Rref ref 0 1k", "Ven_cp en_cp 0 0", "Vpreset preset 0 0", band_bits(vdd, band),
                       "Rtune vctrl_drive vctrl 100",
                       stepped("tune", "vctrl_drive", levels, settle, hold),
                       # C1 charging through R1 would pull vctrl under its setting through the 100 ohm drive
                       f".ic v(xloop.xlpf.zero)={np.mean(levels):.5f} v(vctrl)={levels[0]:.5f}"])
    stop = settle + len(levels) * hold
    wave = simulate(name, core(vdd, extra), stop, folder, includes(env))
    found = frequencies(wave, vdd, plateaus(settle, hold, len(levels)))
    for v, freq in zip(levels, found):
        print(f"loop: band {band} at {v:.4f} V runs at {freq / 1e9:.5f} GHz", file=sys.stderr)
    return found


def tune(env, folder, vdd):
    """Band as band search picks it, and the control voltage for the target, from open-loop runs."""
    levels = {}

    def read(band):
        found, levels[band] = scan(env, folder, vdd, band)
        return found

    try:
        band, found = loop.band_search(read, SEARCH_LIMIT)
    except ValueError as error:
        raise sim.SimError(str(error)) from error
    vpreset = float(np.mean(list(levels.values())))
    print(f"loop: band search read bands {sorted(found)}, vpreset {min(levels.values()):.4f} to "
          f"{max(levels.values()):.4f} V", file=sys.stderr)

    # refine on narrow steps about the root
    vctrl = vpreset + (TARGET - found[band]) / (0.7 * found[band])
    for step, hold in REFINE:
        near = np.array([vctrl - step, vctrl + step])
        local = open_loop(env, folder, f"tune_{step * 1e3:.0f}mv", vdd, band, near, 1.5e-9, hold)
        slope = (local[1] - local[0]) / (2 * step)
        vctrl = float(near.mean() + (TARGET - local.mean()) / slope)
    return band, vctrl, slope, vpreset, found[band]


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


def run_length(env, slope):
    """Time for the linear loop to settle within SETTLE_TOLERANCE after the step, with margin."""
    netlist = Path(env["netlist"]).read_text()
    values = loop.filter_values(netlist, sim.param("rscale"), sim.param("cscale"))
    horizon = 2e-6
    time, offset = loop.phase_step(ICP_DESIGN, values["r1"], values["c1"], values["c2"], slope, N, FREF,
                                   -1 / (8 * FREF), horizon)
    return loop.settle_time(time, offset, SETTLE_TOLERANCE)


def closed_cycles(length):
    """Reference cycles of the closed-loop run after the pump's enable."""
    return int(np.ceil(length / (1 / FREF))) + SETTLED_CYCLES + 1


def model_response(env, folder, band, vctrl, cycles):
    """The model fitted on the picked band at this corner, from the same preset and step: the
    reference edges after its pump's enable and its offsets there. Its supply and temperature
    stay at the corner's, so the pushing and temperature runs are left out."""
    fit = model.fit_corner(env, FREF, bands=[band], drift=False)
    return model.step_response(fit, band, vctrl, FREF, folder, cycles=cycles, header=env["header"])


def closed_loop(env, folder, vdd, band, vctrl, length):
    """From the preset with fb early by 1/8 of a period, the pump enabled once the first pair has reset the PFD."""
    period = 1 / FREF
    static = "\n".join(["Vpreset preset 0 0", band_bits(vdd, band)])

    # the first divider edge of the free-running ring, and the reference's latency
    probe, trial = PROBE_SKIP + PROBE_PERIODS * N / TARGET, 1e-9
    extra = "\n".join([reference(vdd, trial), "Ven_cp en_cp 0 0", static, preset(vctrl)])
    wave = simulate("first_edge", core(vdd, extra), probe, folder, includes(env))
    edges = measure.edges(wave["time"], wave["fb"], vdd / 2)
    edges = edges[edges > PROBE_SKIP]
    if not len(edges):
        raise sim.SimError(f"the divider gave no edge from {PROBE_SKIP * 1e9:g} to {probe * 1e9:.2f} ns")
    latency = measure.edges(wave["time"], wave["ref"], vdd / 2)[0] - trial

    # place the reference 1/8 of a period after that edge
    delay = edges[0] + period / 8 - latency
    enable = delay + latency + 0.25e-9
    cycles = closed_cycles(length)
    stop = enable + cycles * period
    print(f"loop: closed loop for {cycles} reference cycles ({stop * 1e9:.1f} ns)", file=sys.stderr)
    extra = "\n".join([reference(vdd, delay), preset(vctrl), static,
                       f"Ven_cp en_cp 0 PWL(0 0 {enable:.6g} 0 {enable + 20e-12:.6g} {vdd})"])
    # The lock run holds the first-edge run's circuit and bits, and stalls where that did
    # (at a 4 ps limit at tt and ff_cold, 1.1 ns into the run at tt), so it starts at the
    # step limit that the first-edge run ended at and spends no CPU on a run that stops.
    steps = STEPS[STEPS.index(STEP_USED["first_edge"]):]
    wave = simulate("closed_loop", core(vdd, extra), stop, folder, includes(env), steps=steps)
    return enable, wave


def main():
    env = sim.environment()
    vdd = float(env["vdd"])
    folder = Path(env["dir"])
    start = sim.cpu_seconds()
    period = 1 / FREF
    print(f"loop: corner {env['corner']}, reference {FREF / 1e6:.1f} MHz", file=sys.stderr)
    filter_gate(env, folder, vdd)

    band, vctrl, slope, vpreset, f_preset = tune(env, folder, vdd)
    print(f"loop: preset band {band}, vctrl {vctrl:.5f} V, Kvco there {slope / 1e9:.3f} GHz/V", file=sys.stderr)
    length = RUN_MARGIN * run_length(env, slope)
    print(f"loop: the linear loop settles within {SETTLE_TOLERANCE * 1e12:.0f} ps after "
          f"{length / RUN_MARGIN * 1e9:.1f} ns", file=sys.stderr)
    tuned = sim.cpu_seconds()

    # The model's fit and step response need only the band and preset, so they run beside
    # the closed loop, the bench's longest run, on a second process. The model runs three
    # cycles past the transistors' run, which reads one cycle more or less than it plans, and
    # the comparison cuts both to their common length.
    with ThreadPoolExecutor(max_workers=1) as pool:
        modelled = pool.submit(model_response, env, folder, band, vctrl, closed_cycles(length) + 3)
        enable, wave = closed_loop(env, folder, vdd, band, vctrl, length)
        model_edges, model_offsets = modelled.result()
    locked = sim.cpu_seconds()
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

    if model_offsets.size < offsets.size:
        raise sim.SimError(f"the model gave {model_offsets.size} cycles against the transistors' {offsets.size}")
    np.savetxt(folder / "model_step.csv", np.column_stack([model_edges, model_offsets]), delimiter=",",
               header="ref_edge_s,offset_s", comments="")
    print("loop: model offsets (ps) " + " ".join(f"{value * 1e12:.1f}" for value in model_offsets[:offsets.size]),
          file=sys.stderr)
    sim.figure("model_error_pct", measure.response_error_pct(offsets, model_offsets, period / 8, offsets.size - 3))
    try:
        sim.figure("model_error_near_lock_pct", measure.near_lock_error_pct(
            offsets, model_offsets, period / 8, NEAR_LOCK_BAND, offsets.size - 3))
    except ValueError as error:
        print(f"loop: no agreement near lock: {error}", file=sys.stderr)
    sim.figure("preset_vctrl", vctrl)
    sim.figure("band", band)
    sim.figure("vpreset_v", vpreset)
    sim.figure("band_f_preset_ghz", f_preset / 1e9)
    sim.figure("kvco_ghz_per_v", slope / 1e9)
    sim.figure("run_ns", (wave["time"][-1] - enable) * 1e9)
    # the lock run's resolution: its step limit under trap
    sim.figure("lock_step_ps", float(STEP_USED["closed_loop"][:-1]))
    sim.figure("cpu_tune_s", tuned - start)
    # the lock run and the model's, which run together
    sim.figure("cpu_lock_model_s", locked - tuned)
    sim.figure("cpu_s", sim.cpu_seconds() - start)


if __name__ == "__main__":
    try:
        main()
    except (sim.SimError, ValueError) as error:
        print(f"loop: {error}", file=sys.stderr)
        sys.exit(1)
