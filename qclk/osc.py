"""Oscillator figures from the osc deck's runs"""

import os
import re
import sys
from pathlib import Path

import numpy as np

from qclk import measure, sim

BANDS = range(8)
# the deck's times and steps
SETTLE = 0.7e-9
STOP = 2.4e-9
RAMP_STOP = 110e-9
START_EN = 0.3e-9
START_STOP = 4.0e-9
# start-up is judged on the run's last 1.5 ns
START_TAIL = 1.5e-9
# the window's bottom; its top is vdd - 0.2 V
VCTRL_LOW = 0.2
TARGET = 5.0e9
PUSH_STEP = 0.01
TEMP_STEP = 5.0
PRESET_TARGETS = (4.0e9, 5.0e9)
# the deck's files: a supply step as it names it, and their columns
STEPS = {0: "0", PUSH_STEP: "0.01", -PUSH_STEP: "-0.01"}
COLUMNS = ["v(p0)", "v(p180)", "v(p90)", "v(xvco.vring)", "i(Vring_sup)", "i(Vicp)", "i(Vivco)", "v(vpreset)"]
POWER_UP = ["v(xbias.ng)", "i(Vicp)", "v(vpreset)"]
# a case's vctrl as the deck passed it (six digits) against the one measured here
CASE_TOLERANCE = 1e-6
# the fewest time points a cycle for a frequency reading
STEPS_A_CYCLE = 50


def note(text):
    print(text, file=sys.stderr, flush=True)


def read(folder, name, columns, stop):
    """The waveforms of one case, which must have reached stop."""
    data = sim.read_wrdata(Path(folder) / name, columns)
    if data["time"][-1] < stop * (1 - 1e-6):
        raise sim.SimError(f"{name}: the run stopped at {data['time'][-1]:.4g} s, before {stop:.4g} s")
    return data


def frequency(data, label):
    """Rising crossings of p0 - p180 after SETTLE, over the time between the first and the last."""
    diff = data["v(p0)"] - data["v(p180)"]
    late = data["time"] >= SETTLE
    edges = measure.edges(data["time"][late], diff[late], 0.0)
    if len(edges) < 3 or np.ptp(diff[late]) < 0.1:
        raise sim.SimError(f"{label}: the ring does not oscillate")
    points = np.count_nonzero((data["time"] >= edges[0]) & (data["time"] < edges[-1]))
    if points < STEPS_A_CYCLE * (len(edges) - 1):
        raise sim.SimError(f"{label}: {points / (len(edges) - 1):.1f} time points a cycle, "
                           f"under the {STEPS_A_CYCLE} of a frequency reading")
    return (len(edges) - 1) / (edges[-1] - edges[0])


def deck_case(log, name):
    """(band, vctrl) of the deck's push or preset case, or None where it ran none."""
    found = re.findall(rf"^{name} case: (?:band (\d+) at vctrl (\S+) V|none\b.*)$", log, re.M)
    if len(found) != 1:
        raise sim.SimError(f"the deck's log names its {name} case {len(found)} times, not once")
    band, volts = found[0]
    return (int(band), float(volts)) if band else None


# The deck chose its push and preset cases from its own crossings, so a case
# at another band or vctrl than the figures here give is an error.
def check_case(log, name, band, volts):
    """The deck's case must be the band and vctrl that the figures give."""
    ran = deck_case(log, name)
    if band is None:
        if ran is not None:
            raise sim.SimError(f"the deck ran a {name} case at band {ran[0]}, where the figures give none")
        return
    if ran is None or ran[0] != band or abs(ran[1] - volts) > CASE_TOLERANCE:
        raise sim.SimError(f"the deck ran its {name} case at {ran}, the figures give band {band} at {volts:.6g} V")


def preset_level(waves):
    """The bias block's vpreset over the band runs, which must agree."""
    levels = [float(np.mean(wave["v(vpreset)"][wave["time"] >= SETTLE])) for wave in waves]
    if np.ptp(levels) > 1e-3:
        raise sim.SimError(f"vpreset moves with the band: {min(levels):.4f} to {max(levels):.4f} V")
    return float(np.median(levels))


def nearest_5g(low, high, window):
    """(band, vctrl) of the band that holds TARGET nearest the window's centre, or None."""
    best = None
    for band in sorted(low):
        if low[band] <= TARGET <= high[band]:
            v = VCTRL_LOW + (TARGET - low[band]) / (high[band] - low[band]) * window
            if best is None or abs(v - VCTRL_LOW - window / 2) < abs(best[1] - VCTRL_LOW - window / 2):
                best = (band, v)
    return best


def push(folder, vdd, band, v, low, high, window):
    """Figures of the 5 GHz band at vdd and vdd +- PUSH_STEP; returns Kvco over Kpush there."""
    runs = [read(folder, f"push_{STEPS[step]}.txt", COLUMNS, STOP) for step in (0, PUSH_STEP, -PUSH_STEP)]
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
    kpush = (f_up - f_down) / (2 * PUSH_STEP)
    sim.figure("kpush_ghz_per_v", kpush / 1e9)
    return (high[band] - low[band]) / window / kpush


def preset_drift(folder, vpreset, low, high, window, ratio_5g):
    """Reach, supply and temperature sensitivity of the slowest band at vctrl = vpreset, and the
    drift that each side of the window covers after a band search from vpreset."""
    vhigh = VCTRL_LOW + window
    slow = min(low, key=low.get)
    names = [f"preset_vdd_{STEPS[step]}.txt" for step in (0, PUSH_STEP, -PUSH_STEP)]
    names += [f"preset_temp_{step:g}.txt" for step in (TEMP_STEP, -TEMP_STEP)]
    runs = [read(folder, name, COLUMNS, STOP) for name in names]
    f_nom, f_up, f_down, f_hot, f_cold = (frequency(run, "preset band") for run in runs)
    kpush = (f_up - f_down) / (2 * PUSH_STEP)
    tempco = (f_hot - f_cold) / (2 * TEMP_STEP)
    kvco_slow = (high[slow] - low[slow]) / window
    sim.figure("f_preset_slow_ghz", f_nom / 1e9)
    np.savetxt(Path(folder) / "preset.csv", [(slow, vpreset, f_nom)], delimiter=",",
               header="band,vpreset_v,f_hz", comments="")
    sim.figure("preset_band", slow)
    sim.figure("preset_kvco_ghz_per_v", kvco_slow / 1e9)
    sim.figure("preset_kpush_ghz_per_v", kpush / 1e9)
    sim.figure("preset_tempco_mhz_per_k", tempco / 1e6)
    if kpush <= 0:
        raise sim.SimError(f"the preset band's supply drift has an unexpected sign: Kpush {kpush:.4g} Hz/V")
    if tempco == 0:
        raise sim.SimError("the preset band's frequency does not move with temperature")

    # highest locked vctrl for a 4 to 5 GHz target
    bands = sorted(low)
    ceiling, band = measure.preset_ceiling(vpreset, VCTRL_LOW, vhigh, [low[b] for b in bands],
                                           [high[b] for b in bands], *PRESET_TARGETS)
    band = bands[band]
    margin_low = vpreset - VCTRL_LOW
    margin_high = vhigh - ceiling
    sim.figure("preset_margin_low_v", margin_low)
    sim.figure("preset_margin_high_v", margin_high)
    sim.figure("preset_ceiling_band", band)

    # A rise in f takes the locked vctrl down into the bottom margin, a fall up into the top
    # one. Supply: Kvco over Kpush, the lesser of the preset band's and the 5 GHz band's.
    # Temperature: the preset band's, the steepest measured, of either sign; the low
    # side's cover is in kelvin of heating where f rises with temperature and of
    # cooling where it falls, and the high side's the other way round.
    volts_per_volt = min([kvco_slow / kpush] + ([ratio_5g] if ratio_5g else []))
    kvco_top = (high[band] - low[band]) / window
    sim.figure("preset_cover_supply_low_mv", margin_low * volts_per_volt * 1e3)
    sim.figure("preset_cover_temp_low_k", margin_low * kvco_slow / abs(tempco))
    sim.figure("preset_cover_supply_high_mv", margin_high * volts_per_volt * 1e3)
    sim.figure("preset_cover_temp_high_k", margin_high * kvco_top / abs(tempco))


def power_up(folder):
    """The pump bias current at the end of the vdd ramp, with the ring held off."""
    data = read(folder, "power_up.txt", POWER_UP, RAMP_STOP)
    current = float(data["i(Vicp)"][-1])
    sim.figure("vpreset_ramp_v", float(data["v(vpreset)"][-1]))
    note(f"power_up: bias gate {data['v(xbias.ng)'][-1]:.3f} V, pump bias {current * 1e6:.2f} uA")
    return current


def started(time, diff, vring, enable, stop):
    """(running, start in ns) of a ring enabled at enable with every node at vss, from its
    p0 - p180 (diff) and supply (vring) up to stop: it runs where the last START_TAIL holds
    three rising crossings of diff and a swing of diff over half the supply's peak there, and
    it starts at the first time after enable that |diff| passes that half (nan where it does
    not run). The start bench judges its mismatch dies by this too."""
    time = np.asarray(time, dtype=float)
    diff = np.asarray(diff, dtype=float)
    vring = np.asarray(vring, dtype=float)
    if not time.size or time.shape != diff.shape or time.shape != vring.shape:
        raise sim.SimError("start-up: time, p0 - p180 and vring differ in length or are empty")
    if not stop - START_TAIL > enable:
        raise sim.SimError(f"start-up: a run to {stop:.4g} s leaves no {START_TAIL:.4g} s tail after enable")
    if time[-1] < stop * (1 - 1e-6):
        raise sim.SimError(f"start-up: the run stopped at {time[-1]:.4g} s, before {stop:.4g} s")
    tail = time >= stop - START_TAIL
    edges = measure.edges(time[tail], diff[tail], 0.0)
    level = 0.5 * np.max(vring[tail])
    running = len(edges) >= 3 and np.ptp(diff[tail]) > level
    grown = np.nonzero((time > enable) & (np.abs(diff) > level))[0]
    start_ns = (time[grown[0]] - enable) * 1e9 if running and len(grown) else np.nan
    return bool(running), start_ns


def startup(folder):
    """(running, start in ns) of the ring enabled with every ring node at vss."""
    data = read(folder, "startup.txt", COLUMNS, START_STOP)
    running, start_ns = started(data["time"], data["v(p0)"] - data["v(p180)"], data["v(xvco.vring)"],
                                START_EN, START_STOP)
    note(f"startup: ring {'runs' if running else 'stuck'}")
    return running, start_ns


def elapsed_seconds(log):
    """The run's time as ngspice's rusage prints it; this build reports its CPU time item as elapsed time."""
    found = re.findall(r"^Total elapsed time \(seconds\)\s*=\s*(\S+)", log, re.M)
    if not found:
        raise sim.SimError("the run printed no rusage time")
    return float(found[-1])


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"])
    log = (folder / "run.log").read_text()
    vhigh = vdd - 0.2
    window = vhigh - VCTRL_LOW

    # every band at both window ends
    low, high, lows = {}, {}, []
    for band in BANDS:
        lows.append(read(folder, f"bands_{band}_0.txt", COLUMNS, STOP))
        low[band] = frequency(lows[-1], f"band {band} at {VCTRL_LOW} V")
        high[band] = frequency(read(folder, f"bands_{band}_1.txt", COLUMNS, STOP), f"band {band} at {vhigh:.3f} V")
        note(f"band {band}: {low[band] / 1e9:.3f} to {high[band] / 1e9:.3f} GHz")

    sim.figure("f_min_ghz", min(low.values()) / 1e9)
    sim.figure("f_max_ghz", max(high.values()) / 1e9)
    sim.figure("overlap_pct", measure.band_overlap_pct([low[b] / 1e9 for b in BANDS], [high[b] / 1e9 for b in BANDS]))
    np.savetxt(folder / "bands.csv", [(b, VCTRL_LOW, vhigh, low[b], high[b]) for b in BANDS], delimiter=",",
               header="band,vctrl_low_v,vctrl_high_v,f_low_hz,f_high_hz", comments="")
    relative = []
    for band in BANDS:
        kvco = (high[band] - low[band]) / window
        relative.append(kvco / (0.5 * (high[band] + low[band])))
        sim.figure(f"kvco_b{band}", kvco / 1e9)
    sim.figure("kvco_per_f_min", min(relative))
    vpreset = preset_level(lows)
    sim.figure("vpreset_v", vpreset)

    # supply pushing on the band that holds 5 GHz nearest the window's centre
    best = nearest_5g(low, high, window)
    check_case(log, "push", *(best or (None, None)))
    ratio_5g = None
    if best is None:
        note("osc: no band holds 5 GHz, supply figures skipped")
    else:
        ratio_5g = push(folder, vdd, *best, low, high, window)

    # the band search's start; outside the window its rows find no figures
    inside = VCTRL_LOW <= vpreset <= vhigh
    check_case(log, "preset", min(low, key=low.get) if inside else None, vpreset)
    if inside:
        preset_drift(folder, vpreset, low, high, window, ratio_5g)
    else:
        note(f"osc: vpreset {vpreset:.4f} V lies outside the window, preset figures skipped")

    # start the bias on a vdd ramp, then the ring from vss
    bias = power_up(folder)
    sim.figure("bias_start_ua", bias * 1e6)
    running, start_ns = startup(folder)
    sim.figure("startup_ok", 1 if running else 0)
    if running:
        sim.figure("startup_ns", start_ns)
    sim.figure("cpu_s", elapsed_seconds(log))
    if bias < 5e-6:
        raise sim.SimError("the bias did not start on the vdd ramp")
    if not running:
        raise sim.SimError("the ring did not start from vss")


if __name__ == "__main__":
    try:
        main()
    except (sim.SimError, ValueError, OSError, KeyError) as error:
        print(f"osc: {error}", file=sys.stderr)
        sys.exit(1)
