"""Noise budget from the noise deck's files"""

import datetime
import os
import re
import sys
from pathlib import Path

import numpy as np

from qclk import budget, isf, loop as linear, measure, noise, sim

KICK_NODE = "p0"
# kicked.dat holds these columns after time, and the ring nodes are held in this order
KICKED_COLUMNS = ("p0", "p180", "p90", "p270", "vring")
RING_NODES = ("p0", "p90", "p180", "p270", "vring")
HOLD_OHMS = 1.0
# White noise of the ring and the gated pump folds from the harmonics and up to 1/PUMP_ON, that of
# the tune source is read at the offset itself; flicker from the bottom of the sweep.
FOLDED_BAND = (1e8, 1e10)
OFFSET_BAND = (1e6, 1e8)
FLICKER_BELOW = 1e4

# pump design value at code 0; its legs switch in parallel, so its noise scales with Icp.
# R1, C1 and C2 come from the lpf subcircuit at the corner's scales.
ICP = 30e-6
DIVIDE = 16
F_REF = 312.5e6
# up and dn both conduct for the PFD overlap in lock (pfd_overlap row, 80 ps at most) plus the
# static offset (lock_typical row, 20 ps at most)
PUMP_ON = 100e-12
OFFSETS = np.geomspace(1e5, 1e9, 161)

# what the deck writes into noise_values.txt
VALUES = ("band", "vctrl_lock", "kvco", "f_plan", "settle_cycles", "read_cycles", "phases", "kick_charge",
          "kick_width", "kick_edge", "kick_first", "kick_period", "kick_count", "kick_stop", "held_period", "vring_mean",
          "tune_low", "tune_high", "tune_gm_step", "pump_net", "pump_up")
# the held period against the ISF fit's, relative; both fit the same edges
PERIOD_TOLERANCE = 1e-7


class NoiseError(RuntimeError):
    pass


def read_values(path):
    """{name: value} of the 'name = value' lines that the deck printed into a file."""
    path = Path(path)
    if not path.exists():
        raise NoiseError(f"{path.name} was not written; the deck stopped before its end (see run.log)")
    found = {}
    for line in path.read_text().splitlines():
        match = re.match(r"^\s*(\w+)\s*=\s*(\S+)\s*$", line)
        if match:
            found[match.group(1).lower()] = float(match.group(2))
    missing = [name for name in VALUES if name not in found]
    if missing:
        raise NoiseError(f"{path.name} holds no {', '.join(missing)}")
    bad = [name for name in VALUES if not np.isfinite(found[name])]
    if bad:
        raise NoiseError(f"{path.name}: {', '.join(bad)} not finite")
    return found


def kick_times(values):
    """The kicks as the deck placed them: the first, then one every kick_period."""
    count = int(round(values["kick_count"]))
    return values["kick_first"] + values["kick_period"] * np.arange(count)


def node_charge(time, wave, kicks, period, charge, width, edge):
    """C_node from the step each kick leaves against the cycle before, and the swing."""
    ends = kicks + width + edge
    step = np.interp(ends, time, wave) - np.interp(ends - period, time, wave)
    before = (time > kicks[0] - 2 * period) & (time < kicks[0])
    return charge / step, np.ptp(wave[before])


def kicked_isf(folder, values):
    """The ISF of p0 from the kicked run, its edges, C_node and qmax; the run checked for its end."""
    data = sim.read_wrdata(Path(folder) / "kicked.dat", list(KICKED_COLUMNS))
    time = data["time"]
    if time[-1] < values["kick_stop"] * (1 - 1e-6):
        raise NoiseError(f"the kicked run stopped at {time[-1]:.4g} s, before {values['kick_stop']:.4g} s")
    period = 1 / values["f_plan"]
    kicks = kick_times(values)
    edges = measure.edges(time, data["p0"] - data["p180"], 0.0)
    edges = edges[edges > kicks[0] - (values["read_cycles"] + 0.5) * period]

    capacitance, swing = node_charge(time, data["p0"], kicks, period, values["kick_charge"],
                                     values["kick_width"], values["kick_edge"])
    qmax = float(np.mean(capacitance)) * swing
    print(f"noise: C_node {np.mean(capacitance) * 1e15:.1f} fF (kicks give {np.min(capacitance) * 1e15:.1f} to "
          f"{np.max(capacitance) * 1e15:.1f} fF), swing {swing:.3f} V, qmax {qmax * 1e15:.2f} fC", file=sys.stderr)
    result = isf.extract(edges, kicks, values["kick_charge"], qmax,
                         settle_cycles=int(round(values["settle_cycles"])))
    print(f"noise: {1e-9 / result.period:.4f} GHz kicked, c0 {result.c0:.4f}, "
          + ", ".join(f"c{n} {result.coefficients[n]:.4f}" for n in range(1, 5)), file=sys.stderr)
    if abs(values["held_period"] / result.period - 1) > PERIOD_TOLERANCE:
        raise NoiseError(f"the deck held the ring at phases of a {values['held_period'] * 1e12:.6f} ps period, "
                         f"the ISF fit gives {result.period * 1e12:.6f} ps")
    return result, qmax


def ring_noise(folder, count):
    """Current-noise fit (W, K) into p0 at each held phase."""
    white, flicker = [], []
    for k in range(count):
        freq, density = budget.read_noise_table(Path(folder) / f"ring_p0_{k}.dat")
        try:
            w, f = budget.split_white_flicker(freq, (density / HOLD_OHMS) ** 2, FOLDED_BAND, FLICKER_BELOW)
        except budget.BudgetError as error:
            raise budget.BudgetError(f"ring_p0_{k}.dat: {error}") from error
        white.append(w)
        flicker.append(f)
    return np.array(white), np.array(flicker)


def tune_noise(folder, values):
    """Current-noise table of the tune source and bias into vring, its fit (W, K), and dI/dvctrl."""
    freq, density = budget.read_noise_table(Path(folder) / "tune.dat")
    psd = (density / HOLD_OHMS) ** 2
    white, flicker = budget.split_white_flicker(freq, psd, OFFSET_BAND, FLICKER_BELOW)
    gm = (values["tune_high"] - values["tune_low"]) / (2 * values["tune_gm_step"])
    if not gm > 0:
        raise NoiseError(f"the tune source's gain dI/dvctrl is {gm:.3g} A/V, not positive")
    return freq, psd, white, flicker, gm


def pump_noise(folder, values):
    """Current-noise fit (W, K) of the pump with up and dn on, its up current and net current."""
    up = abs(values["pump_up"])
    if not up > 1e-6:
        raise NoiseError(f"the pump's up current is {up * 1e6:.3g} uA")
    freq, density = budget.read_noise_table(Path(folder) / "pump.dat")
    white, flicker = budget.split_white_flicker(freq, (density / HOLD_OHMS) ** 2, FOLDED_BAND, FLICKER_BELOW)
    return white, flicker, up, values["pump_net"]


def cpu_seconds(log):
    """Analysis time of all the deck's circuits: the deck prints each one's total before it loads the next."""
    found = re.findall(r"^Total analysis time \(seconds\)\s*=\s*(\S+)", log, re.M)
    if not found:
        raise NoiseError("the run printed no analysis time")
    return sum(float(value) for value in found)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    corner = os.environ.get("SIGNOFF_CORNER", "?")
    values = read_values(folder / "noise_values.txt")
    band, vctrl, kvco = int(round(values["band"])), values["vctrl_lock"], values["kvco"]
    if not kvco > 0:
        raise NoiseError(f"Kvco {kvco / 1e9:.3g} GHz/V is not positive")
    print(f"noise: corner {corner}, Kvco {kvco / 1e9:.3f} GHz/V in band {band} at {vctrl:.4f} V, "
          f"{values['f_plan'] / 1e9:.4f} GHz at a 1 ps step", file=sys.stderr)

    result, qmax = kicked_isf(folder, values)

    # write the samples
    note = (f"noise bench, corner {corner}, {datetime.date.today().isoformat()}, schematic, "
            f"{1e-9 / result.period:.4f} GHz, band {band}, vctrl {vctrl:.4f} V, "
            f"kick {values['kick_charge'] * 1e15:.3g} fC into {KICK_NODE}, qmax {qmax * 1e15:.3f} fC, "
            f"c0 {result.c0:.5f}, c1 {result.c1:.5f}, gamma_rms {result.rms:.5f}\nphase_rad,gamma,shift_rad")
    np.savetxt(folder / "isf.csv", np.column_stack((result.phase, result.gamma, result.shift)),
               delimiter=",", header=note, fmt="%.6e")

    # device noise of the ring held at each phase, of the tune source, and of the pump
    phases = int(round(values["phases"]))
    f0 = 1 / result.period
    ring_white, ring_flicker = ring_noise(folder, phases)
    sensitivity = result.at(2 * np.pi * np.arange(phases) / phases) / qmax
    tune_freq, tune_psd, tune_white, tune_flicker, gm = tune_noise(folder, values)
    hz_per_amp = kvco / gm
    print(f"noise: p0 white {np.sqrt(np.mean(ring_white)) * 1e12:.2f} pA/rtHz rms over the cycle, flicker "
          f"corner {np.mean(ring_flicker) / np.mean(ring_white) / 1e6:.2f} MHz; tune white "
          f"{np.sqrt(tune_white) * 1e12:.2f} pA/rtHz, flicker corner {tune_flicker / tune_white / 1e6:.2f} MHz, "
          f"gm {gm * 1e6:.1f} uA/V, df/dI {hz_per_amp / 1e12:.3f} GHz/mA", file=sys.stderr)
    pump_white, pump_flicker, pump_up, pump_net = pump_noise(folder, values)
    scale = ICP / pump_up
    share = PUMP_ON * F_REF
    print(f"noise: pump up {pump_up * 1e6:.1f} uA, net with both on {pump_net * 1e9:.1f} nA, "
          f"white {np.sqrt(pump_white) * 1e12:.2f} pA/rtHz, flicker corner {pump_flicker / pump_white / 1e6:.2f} MHz, "
          f"scaled by {scale:.3f} to {ICP * 1e6:g} uA, on {share:.4f} of each cycle", file=sys.stderr)

    # budget through the loop
    rscale, cscale = sim.param("rscale"), sim.param("cscale")
    netlist = Path(os.environ.get("SIGNOFF_NETLIST", folder / "cells.spice"))
    filter_values = linear.filter_values(netlist.read_text(), rscale, cscale)
    loop = budget.Loop(ICP, filter_values["r1"], filter_values["c1"], filter_values["c2"], kvco, DIVIDE, 0.5 / F_REF)
    free = {"ring": budget.ring_phase_noise(OFFSETS, sensitivity, ring_white, ring_flicker, nodes=4),
            "tune": budget.table_phase_noise(OFFSETS, hz_per_amp, tune_freq, tune_psd)}
    # The ring tune source filters its fixed part's gate, so the table is read at each offset:
    # W + K / f would carry the unfiltered noise below 10 kHz up into the loop's band.
    fitted = budget.supply_phase_noise(OFFSETS, hz_per_amp, np.full(phases, tune_white),
                                       np.full(phases, tune_flicker))
    sources = {"ring": free["ring"] * loop.vco_transfer(OFFSETS) ** 2,
               "tune": free["tune"] * loop.vco_transfer(OFFSETS) ** 2,
               "pump": budget.pump_phase_noise(OFFSETS, loop, pump_white * scale, pump_flicker * scale, share),
               "r1": budget.resistor_phase_noise(OFFSETS, loop, sim.param("temp"))}
    total = sum(sources.values())
    fitted_rj = budget.jitter(OFFSETS, fitted * loop.vco_transfer(OFFSETS) ** 2, f0)
    at_1mhz = float(np.exp(np.interp(np.log(1e6), np.log(tune_freq), np.log(tune_psd))))
    print(f"noise: tune {np.sqrt(at_1mhz) * 1e12:.2f} pA/rtHz at 1 MHz from the table; W + K / f would give "
          f"{fitted_rj * 1e12:.3f} ps", file=sys.stderr)
    parts = {name: budget.jitter(OFFSETS, level, f0) for name, level in sources.items()}
    rj = budget.jitter(OFFSETS, total, f0)
    bandwidth = noise.unity_gain_hz(loop.icp, loop.r1, loop.c1, loop.c2, loop.kvco, loop.n)
    print(f"noise: loop crossing {bandwidth / 1e6:.2f} MHz, phase margin "
          f"{noise.phase_margin_deg(loop.icp, loop.r1, loop.c1, loop.c2, loop.kvco, loop.n, loop.delay):.1f} deg",
          file=sys.stderr)

    # write L(f) by source
    note = (f"noise bench, corner {corner}, {datetime.date.today().isoformat()}, schematic, estimate from "
            f"the ISF and .noise, {f0 / 1e9:.4f} GHz, Kvco {kvco / 1e9:.4f} GHz/V, Icp {ICP * 1e6:g} uA, "
            f"R1 {loop.r1:.4g}, C1 {loop.c1:.4g}, C2 {loop.c2:.4g}, N {DIVIDE}, rj {rj * 1e12:.4f} ps\n"
            "offset_hz,free_ring_dbc,free_tune_dbc," + ",".join(f"{name}_dbc" for name in sources) + ",total_dbc")
    columns = [OFFSETS, budget.dbc(free["ring"]), budget.dbc(free["tune"])]
    columns += [budget.dbc(level) for level in sources.values()] + [budget.dbc(total)]
    np.savetxt(folder / "phase_noise.csv", np.column_stack(columns), delimiter=",", header=note, fmt="%.6e")

    sim.figure("c0_ratio", result.c0_ratio, 4)
    sim.figure("gamma_rms", result.rms, 4)
    sim.figure("kvco_ghz_per_v", kvco / 1e9, 4)
    sim.figure("rj_ps", rj * 1e12, 4)
    for name in sources:
        sim.figure(f"rj_{name}_ps", parts[name] * 1e12, 4)
    for offset in (1e6, 10e6):
        for name, level in list(sources.items()) + [("total", total)]:
            value = float(np.interp(np.log(offset), np.log(OFFSETS), budget.dbc(level)))
            sim.figure(f"pn_{name}_{offset / 1e6:g}mhz_dbc", value, 5)
    free_ring = float(np.interp(np.log(1e6), np.log(OFFSETS), budget.dbc(free["ring"] + free["tune"])))
    sim.figure("pn_free_1mhz_dbc", free_ring, 5)
    sim.figure("cpu_s", cpu_seconds((folder / "run.log").read_text()), 3)


if __name__ == "__main__":
    try:
        main()
    except (NoiseError, sim.SimError, ValueError, OSError, KeyError) as error:
        print(f"noise: {error}", file=sys.stderr)
        sys.exit(1)
