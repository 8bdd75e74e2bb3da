#!/usr/bin/env python3
"""Ring ISF testbench"""

import datetime
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from qclk import isf, measure, sim  # noqa: E402

TARGET = 5.0e9
TOLERANCE = 0.003
VCTRL_LOW = 0.2
TUNE_STEP = 4e-12
TUNE_STOP = 2.5e-9
SETTLE = 1.0e-9
STEP = 1e-12
KICKS = 48
SETTLE_CYCLES = 1
READ_CYCLES = 3
# The kick is about 2.5% of qmax (8 fC at tt), so each step stands far above the few fs of edge timing noise.
KICK_CHARGE = 0.2e-15
KICK_WIDTH = 1.0e-12
KICK_EDGE = 0.2e-12
KICK_NODE = "p0"


def circuit(vdd, vctrl=VCTRL_LOW, band=0):
    """The ring with its bias, loads and control bits; vc and b0 to b2 are parameters."""
    # The kit cells' parasitic nodes keep Newton from meeting the default 1 pA abstol, which made a
    # 3 ns run take minutes, so the current tolerance is 100 pA.
    settings = " ".join(f"{key}={value}" for key, value in bits(band).items())
    return f"""
.options method=trap abstol=1e-10
.param vc={vctrl:.6f} {settings}

* supplies
vsup vdd 0 {vdd}
vbench vbench 0 {vdd}

* control bits through kit buffers
ven en_in 0 {vdd}
vb0 b0_in 0 {{b0*{vdd}}}
vb1 b1_in 0 {{b1*{vdd}}}
vb2 b2_in 0 {{b2*{vdd}}}
xbuf_en 0 vbench en_in en BUFx2_ASAP7_75t_R
xbuf_b0 0 vbench b0_in band0 BUFx2_ASAP7_75t_R
xbuf_b1 0 vbench b1_in band1 BUFx2_ASAP7_75t_R
xbuf_b2 0 vbench b2_in band2 BUFx2_ASAP7_75t_R

* control voltage through 10 kohm, standing in for the loop filter
vctl vset 0 {{vc}}
rctl vset vctrl 10k
cw_vctrl vctrl 0 {{cwire}}

* blocks
xbias en ibias_cp ibias_vco vpreset vdd 0 bias
xvco vctrl ibias_vco en band0 band1 band2 p0 p90 p180 p270 vdd 0 vco
cw_vpreset vpreset 0 {{cwire}}

* pump reference input as the bias sees it; the whole pump made each step a third slower
npr1 pr1 ibias_cp vdd vdd pmos_lvt l=20n nfin=8
npr2 pr2 ibias_cp pr1 vdd pmos_lvt l=20n nfin=8
npr3 ibias_cp ibias_cp pr2 vdd pmos_lvt l=20n nfin=8

* INVx2 inputs stand in for the phase buffers
xload0 0 vbench p0 load0 INVx2_ASAP7_75t_R
xload90 0 vbench p90 load90 INVx2_ASAP7_75t_R
xload180 0 vbench p180 load180 INVx2_ASAP7_75t_R
xload270 0 vbench p270 load270 INVx2_ASAP7_75t_R

* start the ring off its metastable point
.ic v(p0)=0.3 v(p180)=0 v(p90)=0.15 v(p270)=0.15
"""


def kick_source(kicks):
    level = KICK_CHARGE / (KICK_WIDTH + KICK_EDGE)
    points = ["0 0"]
    for t in kicks:
        points += [f"{t:.6e} 0", f"{t + KICK_EDGE:.6e} {level:.6e}",
                   f"{t + KICK_WIDTH:.6e} {level:.6e}", f"{t + KICK_WIDTH + KICK_EDGE:.6e} 0"]
    return f"* measurement kick into {KICK_NODE}, not part of the IP\nikick 0 {KICK_NODE} pwl(\n+ " + "\n+ ".join(points) + ")"


def bits(band):
    return {"b0": band & 1, "b1": band >> 1 & 1, "b2": band >> 2 & 1}


def frequency(env, name, band, vctrl, step=None):
    """Free-running frequency of one short transient, from rising zero crossings of p0 - p180."""
    folder = Path(env["dir"])
    step = step or TUNE_STEP
    body = "\n".join([circuit(float(env["vdd"]), vctrl, band), ".control", "set num_threads=1",
                      f"tran {step:.4g} {TUNE_STOP:.4g} 0 {step:.4g}", f"wrdata {name}.dat v(p0) v(p180)",
                      sim.MARK_END, ".endc"])
    sim.run(name, body, folder, TUNE_STOP, (env["header"], env["netlist"], ROOT / "design/vco.spice"))
    data = sim.read_wrdata(folder / f"{name}.dat", ["p0", "p180"])
    late = data["time"] > SETTLE
    difference = data["p0"][late] - data["p180"][late]
    rising = measure.edges(data["time"][late], difference, 0.0)
    found = (len(rising) - 1) / (rising[-1] - rising[0]) if len(rising) >= 4 and np.ptp(difference) > 0.05 else 0.0
    print(f"noise: band {band} at {vctrl:.4f} V, step {step * 1e12:g} ps: {found / 1e9:.4f} GHz",
          file=sys.stderr, flush=True)
    return found


def tune(env):
    """Band and control voltage for TARGET; band 0 is the fastest."""
    vdd = float(env["vdd"])
    low, high = VCTRL_LOW, vdd - 0.2
    middle = (low + high) / 2

    # bisect for the band nearest TARGET at the window centre
    seen = {}
    first, last = 0, 7
    while first < last:
        band = (first + last) // 2
        seen[band] = frequency(env, "band", band, middle)
        if seen[band] > TARGET:
            first = band + 1
        else:
            last = band
    if first not in seen:
        seen[first] = frequency(env, "band", first, middle)
    band = min((b for b in (first - 1, first) if b in seen), key=lambda b: abs(seen[b] - TARGET))

    # secant on the control voltage
    points = [(middle, seen[band])]
    vctrl = middle + (0.05 if seen[band] < TARGET else -0.05)
    for attempt in range(6):
        points.append((vctrl, frequency(env, "vctrl", band, vctrl)))
        if abs(points[-1][1] / TARGET - 1) < TOLERANCE:
            return band, vctrl
        (v1, f1), (v2, f2) = points[-2:]
        if f1 == 0 or (f2 - f1) / (v2 - v1) <= 0:
            break
        vctrl = float(np.clip(v2 + (TARGET - f2) * (v2 - v1) / (f2 - f1), low, high))
        if vctrl in (v1, v2):
            break
    raise sim.SimError(f"no control voltage from {low:.2f} to {high:.2f} V brings band {band} to "
                       f"{TARGET / 1e9:g} GHz: " + ", ".join(f"{v:.3f} V {f / 1e9:.3f} GHz" for v, f in points))


def node_charge(time, wave, kicks, period):
    """C_node from the step each kick leaves against the cycle before, and the swing."""
    ends = kicks + KICK_WIDTH + KICK_EDGE
    step = np.interp(ends, time, wave) - np.interp(ends - period, time, wave)
    before = (time > kicks[0] - 2 * period) & (time < kicks[0])
    return KICK_CHARGE / step, np.ptp(wave[before])


def main():
    env = sim.environment()
    vdd = float(env["vdd"])
    folder = Path(env["dir"])
    print(f"noise: corner {env['corner']}", file=sys.stderr, flush=True)

    band, vctrl = tune(env)
    # Place the kicks by the period at the kicked run's own step, since the tuning step reads the frequency 0.1% off.
    period = 1 / frequency(env, "plan", band, vctrl, STEP)

    # kick every SETTLE_CYCLES + READ_CYCLES, one 48th of a period later each time
    first = SETTLE + 2 * READ_CYCLES * period
    kicks = first + (SETTLE_CYCLES + READ_CYCLES + 1 / KICKS) * period * np.arange(KICKS)
    stop = np.ceil((kicks[-1] + (SETTLE_CYCLES + READ_CYCLES + 1) * period) / STEP) * STEP
    print(f"noise: {KICKS} kicks of {KICK_CHARGE * 1e15:.3g} fC into {KICK_NODE} over {stop * 1e9:.1f} ns",
          file=sys.stderr, flush=True)
    body = "\n".join([circuit(vdd, vctrl, band), kick_source(kicks), ".control", "set num_threads=1",
                      f"tran {STEP:.4g} {stop:.9g} 0 {STEP:.4g}",
                      "wrdata kicked.dat v(p0) v(p180)", sim.MARK_END, ".endc"])
    sim.run("kicked", body, folder, stop, (env["header"], env["netlist"], ROOT / "design/vco.spice"))
    data = sim.read_wrdata(folder / "kicked.dat", ["p0", "p180"])
    time = data["time"]
    edges = measure.edges(time, data["p0"] - data["p180"], 0.0)
    edges = edges[edges > kicks[0] - (READ_CYCLES + 0.5) * period]

    capacitance, swing = node_charge(time, data["p0"], kicks, period)
    qmax = float(np.mean(capacitance)) * swing
    print(f"noise: C_node {np.mean(capacitance) * 1e15:.1f} fF (kicks give {np.min(capacitance) * 1e15:.1f} to "
          f"{np.max(capacitance) * 1e15:.1f} fF), swing {swing:.3f} V, qmax {qmax * 1e15:.2f} fC",
          file=sys.stderr, flush=True)

    result = isf.extract(edges, kicks, KICK_CHARGE, qmax, settle_cycles=SETTLE_CYCLES)
    print(f"noise: {1e-9 / result.period:.4f} GHz kicked, c0 {result.c0:.4f}, "
          + ", ".join(f"c{n} {result.coefficients[n]:.4f}" for n in range(1, 5)),
          file=sys.stderr, flush=True)

    # write the samples
    note = (f"noise bench, corner {env['corner']}, {datetime.date.today().isoformat()}, schematic, "
            f"{1e-9 / result.period:.4f} GHz, band {band}, vctrl {vctrl:.4f} V, kick {KICK_CHARGE * 1e15:.3g} fC "
            f"into {KICK_NODE}, qmax {qmax * 1e15:.3f} fC, c0 {result.c0:.5f}, c1 {result.c1:.5f}, "
            f"gamma_rms {result.rms:.5f}\nphase_rad,gamma,shift_rad")
    np.savetxt(folder / "isf.csv", np.column_stack((result.phase, result.gamma, result.shift)),
               delimiter=",", header=note, fmt="%.6e")

    sim.figure("c0_ratio", result.c0_ratio, 4)
    sim.figure("gamma_rms", result.rms, 4)
    sim.figure("cpu_s", sim.cpu_seconds(), 3)


if __name__ == "__main__":
    try:
        main()
    except (sim.SimError, ValueError) as error:
        print(f"noise: {error}", file=sys.stderr)
        sys.exit(1)
