"""Oscillator bench"""

import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from qclk import measure, sim  # noqa: E402

BANDS = range(8)
SETTLE = 0.7e-9
STOP = 2.4e-9
STEP = 2.5e-12
VCTRL_LOW = 0.2
TARGET = 5.0e9
PUSH_STEP = 0.01
RAMP = 100e-9
RAMP_STOP = 110e-9
RAMP_STEP = 100e-12
START_EN = 0.3e-9
START_STOP = 4.0e-9

# Relax the current tolerance to 100 pA, since the kit cells' parasitic nodes keep Newton
# from meeting the default 1 pA and stall the runs.
OPTIONS = ".options method=trap abstol=1e-10"


def supplies(vdd_expr, level):
    """Bench around one vco: bias, control bits through BUFx2 and the ring load.

    level(x) is the source value of a static bit x (a parameter, 0 or 1).
    """
    lines = [
        f"Vsup vdd 0 {vdd_expr}",
        f"Vring_sup vddr 0 {vdd_expr}",
        "Vctl vset 0 {vc}",
        "Rctl vset vctrl 10k",
        "Cw_vctrl vctrl 0 {cwire}",
        "",
        "* control bits",
        f"Vbit0 bit0 0 {level('b0')}",
        f"Vbit1 bit1 0 {level('b1')}",
        f"Vbit2 bit2 0 {level('b2')}",
        "xbuf_b0 0 vdd bit0 band0 BUFx2_ASAP7_75t_R",
        "xbuf_b1 0 vdd bit1 band1 BUFx2_ASAP7_75t_R",
        "xbuf_b2 0 vdd bit2 band2 BUFx2_ASAP7_75t_R",
        "xbuf_bias 0 vdd bias_in bias_en BUFx2_ASAP7_75t_R",
        "xbuf_ring 0 vdd ring_in ring_en BUFx2_ASAP7_75t_R",
        "",
        "* blocks",
        "xbias bias_en icp ivco vpreset vdd 0 bias",
        "Vicp ibias_cp icp 0",
        "Vivco ibias_vco ivco 0",
        "xvco vctrl ibias_vco ring_en band0 band1 band2 p0 p90 p180 p270 vddr 0 vco",
        "",
        "* pump reference input as the bias sees it",
        "NPR1 pr1 ibias_cp vdd vdd pmos_lvt l=20n nfin=8",
        "NPR2 pr2 ibias_cp pr1 vdd pmos_lvt l=20n nfin=8",
        "NPR3 ibias_cp ibias_cp pr2 vdd pmos_lvt l=20n nfin=8",
        "Cw_vpreset vpreset 0 {cwire}",
        "",
    ]
    nodes = ("p0", "p90", "p180", "p270")
    lines += ["* phase buffers at mid-scale trim",
              "Vtrim_lo trim_lo_in 0 0",
              f"Vtrim_hi trim_hi_in 0 {level('1')}",
              "xbuf_t0 0 vdd trim_lo_in trim_lo BUFx2_ASAP7_75t_R",
              "xbuf_t4 0 vdd trim_hi_in trim_hi BUFx2_ASAP7_75t_R"]
    for node in nodes:
        lines += [f"xpb_{node} {node} out_{node} trim_lo trim_lo trim_lo trim_lo trim_hi vdd 0 phase_buf",
                  f"Cload_{node} out_{node} 0 20f"]
    return "\n".join(lines)


def frequency(data, label):
    diff = data["v(p0)"] - data["v(p180)"]
    late = data["time"] >= SETTLE
    edges = measure.edges(data["time"][late], diff[late], 0.0)
    if len(edges) < 3 or np.ptp(diff[late]) < 0.1:
        raise sim.SimError(f"{label}: the ring does not oscillate")
    if data["time"][-1] < STOP * (1 - 1e-6):
        raise sim.SimError(f"{label}: the run stopped at {data['time'][-1]:.4g} s")
    return (len(edges) - 1) / (edges[-1] - edges[0])


COLUMNS = ["v(p0)", "v(p180)", "v(p90)", "v(xvco.vring)", "i(Vring_sup)", "i(Vicp)", "i(Vivco)"]


def sweep(env, name, cases):
    """Run one transient per case in one ngspice process; return the waveforms."""
    folder = Path(env["dir"])
    control = [".control", "set num_threads=1"]
    for k, case in enumerate(cases):
        for key, value in case.items():
            control.append(f"alterparam {key}={value}")
        control += ["reset", f"tran {STEP} {STOP} 0 {STEP}",
                    f"wrdata {name}_{k}.txt " + " ".join(COLUMNS)]
    control += [sim.MARK_END, ".endc"]
    body = "\n".join([
        OPTIONS,
        ".param vc=0.2 b0=0 b1=0 b2=0 vsup={vdd}",
        "Vbias_in bias_in 0 {vsup}",
        "Vring_in ring_in 0 {vsup}",
        supplies("{vsup}", lambda bit: f"{{{bit}*vsup}}"),
        "* start the ring off its metastable point",
        ".ic v(p0)=0.3 v(p180)=0 v(p90)=0.15 v(p270)=0.15",
        "\n".join(control),
    ])
    sim.run(name, body, folder, STOP, includes=(env["header"], env["netlist"], ROOT / "design/vco.spice"))
    return [sim.read_wrdata(folder / f"{name}_{k}.txt", COLUMNS) for k in range(len(cases))]


def band_case(band, vctrl, vsup):
    return {"b0": band & 1, "b1": (band >> 1) & 1, "b2": (band >> 2) & 1, "vc": f"{vctrl:.6g}",
            "vsup": f"{vsup:.6g}"}


def power_up(env):
    """Ramp vdd from zero with the bias enabled and the ring held off; return the pump bias current."""
    folder = Path(env["dir"])
    vdd = float(env["vdd"])
    body = "\n".join([
        OPTIONS,
        ".param vc=0.2 b0=1 b1=1 b2=1 vsup={vdd}",
        f"Vbias_in bias_in 0 pwl(0 0 {RAMP} {vdd})",
        "Vring_in ring_in 0 0",
        supplies(f"pwl(0 0 {RAMP} {vdd})", lambda bit: f"pwl(0 0 {RAMP} {{{bit}*vdd}})"),
        ".control",
        "set num_threads=1",
        f"tran {RAMP_STEP} {RAMP_STOP} 0 {RAMP_STEP} uic",
        "wrdata power_up.txt v(xbias.ng) i(Vicp)",
        sim.MARK_END,
        ".endc",
    ])
    sim.run("power_up", body, folder, RAMP_STOP, includes=(env["header"], env["netlist"], ROOT / "design/vco.spice"))
    data = sim.read_wrdata(folder / "power_up.txt", ["v(xbias.ng)", "i(Vicp)"])
    current = float(data["i(Vicp)"][-1])
    print(f"power_up: bias gate {data['v(xbias.ng)'][-1]:.3f} V, pump bias {current * 1e6:.2f} uA",
          file=sys.stderr, flush=True)
    return current


def startup(env):
    """Raise en through its buffer with the bias running and every ring node at vss."""
    folder = Path(env["dir"])
    vdd = float(env["vdd"])
    body = "\n".join([
        OPTIONS,
        ".param vc=0.2 b0=1 b1=1 b2=1 vsup={vdd}",
        "Vbias_in bias_in 0 {vsup}",
        f"Vring_in ring_in 0 pwl(0 0 {START_EN} 0 {START_EN + 20e-12} {vdd})",
        supplies("{vsup}", lambda bit: f"{{{bit}*vsup}}"),
        # hold vring at vss through the en-low pull-down alone, since an .ic on vring beside it
        # leaves the operating point singular at ss_hot and ff_cold
        ".ic v(p0)=0 v(p90)=0 v(p180)=0 v(p270)=0",
        ".control",
        "set num_threads=1",
        f"tran {STEP} {START_STOP} 0 {STEP}",
        "wrdata startup.txt " + " ".join(COLUMNS),
        sim.MARK_END,
        ".endc",
    ])
    sim.run("startup", body, folder, START_STOP, includes=(env["header"], env["netlist"], ROOT / "design/vco.spice"))
    data = sim.read_wrdata(folder / "startup.txt", COLUMNS)
    time = data["time"]
    diff = data["v(p0)"] - data["v(p180)"]
    tail = time >= START_STOP - 1.5e-9
    late = time >= START_STOP - 1.5e-9
    edges = measure.edges(time[late], diff[late], 0.0)
    level = 0.5 * np.max(data["v(xvco.vring)"][tail])
    running = len(edges) >= 3 and np.ptp(diff[tail]) > level
    grown = np.nonzero((time > START_EN) & (np.abs(diff) > level))[0]
    start_ns = (time[grown[0]] - START_EN) * 1e9 if running and len(grown) else np.nan
    print(f"startup: ring {'runs' if running else 'stuck'}", file=sys.stderr, flush=True)
    return running, start_ns


def main():
    env = sim.environment()
    vdd = float(env["vdd"])
    vhigh = vdd - 0.2
    window = vhigh - VCTRL_LOW

    # sweep every band at both window ends
    cases = [band_case(band, v, vdd) for band in BANDS for v in (VCTRL_LOW, vhigh)]
    waves = sweep(env, "bands", cases)
    low, high = {}, {}
    for k, band in enumerate(BANDS):
        low[band] = frequency(waves[2 * k], f"band {band} at {VCTRL_LOW} V")
        high[band] = frequency(waves[2 * k + 1], f"band {band} at {vhigh:.3f} V")
        print(f"band {band}: {low[band] / 1e9:.3f} to {high[band] / 1e9:.3f} GHz",
              file=sys.stderr, flush=True)

    sim.figure("f_min_ghz", min(low.values()) / 1e9)
    sim.figure("f_max_ghz", max(high.values()) / 1e9)
    sim.figure("overlap_pct", measure.band_overlap_pct([low[b] / 1e9 for b in BANDS], [high[b] / 1e9 for b in BANDS]))
    np.savetxt(Path(env["dir"]) / "bands.csv", [(b, VCTRL_LOW, vhigh, low[b], high[b]) for b in BANDS], delimiter=",",
               header="band,vctrl_low_v,vctrl_high_v,f_low_hz,f_high_hz", comments="")
    relative = []
    for band in BANDS:
        kvco = (high[band] - low[band]) / window
        relative.append(kvco / (0.5 * (high[band] + low[band])))
        sim.figure(f"kvco_b{band}", kvco / 1e9)
    sim.figure("kvco_per_f_min", min(relative))

    # pick the band that holds 5 GHz nearest the window centre
    best = None
    for band in BANDS:
        if low[band] <= TARGET <= high[band]:
            v = VCTRL_LOW + (TARGET - low[band]) / (high[band] - low[band]) * window
            if best is None or abs(v - VCTRL_LOW - window / 2) < abs(best[1] - VCTRL_LOW - window / 2):
                best = (band, v)
    if best is None:
        print("osc: no band holds 5 GHz, supply figures skipped", file=sys.stderr, flush=True)
    else:
        band, v = best
        runs = sweep(env, "push", [band_case(band, v, vdd + step) for step in (0, PUSH_STEP, -PUSH_STEP)])
        f_nom, f_up, f_down = (frequency(run, "supply step") for run in runs)
        nominal = runs[0]
        late = nominal["time"] >= SETTLE
        sim.figure("band_5g", band)
        sim.figure("vctrl_5g", v)
        sim.figure("f_5g_ghz", f_nom / 1e9)
        sim.figure("swing_min_v", float(np.min(nominal["v(p0)"][late])))
        sim.figure("swing_max_v", float(np.max(nominal["v(p0)"][late])))
        sim.figure("vring_v", float(np.mean(nominal["v(xvco.vring)"][late])))
        power = -np.trapezoid(nominal["i(Vring_sup)"][late], nominal["time"][late]) * vdd
        sim.figure("ring_mw", power / np.ptp(nominal["time"][late]) * 1e3)
        sim.figure("icp_ua", float(np.mean(nominal["i(Vicp)"][late])) * 1e6)
        sim.figure("ivco_ua", float(np.mean(nominal["i(Vivco)"][late])) * 1e6)
        sim.figure("kpush_ghz_per_v", (f_up - f_down) / (2 * PUSH_STEP) / 1e9)

    # start the bias on a vdd ramp, then the ring from vss
    bias = power_up(env)
    sim.figure("bias_start_ua", bias * 1e6)
    running, start_ns = startup(env)
    sim.figure("startup_ok", 1 if running else 0)
    if running:
        sim.figure("startup_ns", start_ns)
    sim.figure("cpu_s", sim.cpu_seconds())
    if bias < 5e-6:
        raise sim.SimError("the bias did not start on the vdd ramp")
    if not running:
        raise sim.SimError("the ring did not start from vss")


if __name__ == "__main__":
    try:
        main()
    except sim.SimError as error:
        print(f"osc: {error}", file=sys.stderr)
        sys.exit(1)
