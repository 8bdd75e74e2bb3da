#!/usr/bin/env python3
"""Behavioural loop model at one corner"""

import json
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from qclk import model, sim  # noqa: E402

REFS = (250e6, 312.5e6)
SWEEP = (265.625e6, 281.25e6, 296.875e6)
RELEASE = 5e-9
RAMP_START = 2.5e-6
RAMP_FIRST = 0.8e-6
RAMP_SECOND = 1.6e-6
RAMP_HOLD = 0.2e-6
SWEEP_STOP = 2.6e-6
COLUMNS = ["v(lock)", "v(vctrl)", "v(vdd)", "v(b0)", "v(b1)", "v(b2)"]


def controls(fit, fref, ramp):
    """Supply, temperature, reference and reset for a run from reset; ramp after RAMP_START if asked."""
    lines = ["Vss vss 0 0", f"Vvpreset vpreset 0 {fit.vpreset:.6g}",
             model.reference_source(fref, 1e-9, fit.vdd),
             f"Vrst rst_n 0 PWL(0 0 {RELEASE:.6g} 0 {RELEASE + 20e-12:.6g} 1)"]
    if not ramp:
        return lines + [f"Vdd vdd 0 {fit.vdd:.6g}", "Vdtemp dtemp 0 0"], None

    # first to the corner that slows the ring most, then to the one that speeds it most
    slow = (model.SUPPLY_RANGE[0] if fit.kpush > 0 else model.SUPPLY_RANGE[1],
            model.TEMP_RANGE[0] if fit.ktemp > 0 else model.TEMP_RANGE[1])
    fast = (model.SUPPLY_RANGE[1] if fit.kpush > 0 else model.SUPPLY_RANGE[0],
            model.TEMP_RANGE[1] if fit.ktemp > 0 else model.TEMP_RANGE[0])
    times = [0, RAMP_START, RAMP_START + RAMP_FIRST, RAMP_START + RAMP_FIRST + RAMP_SECOND,
             RAMP_START + RAMP_FIRST + RAMP_SECOND + RAMP_HOLD]
    supply = [fit.vdd, fit.vdd, slow[0], fast[0], fast[0]]
    kelvin = [0, 0, slow[1] - fit.temp, fast[1] - fit.temp, fast[1] - fit.temp]
    pwl = lambda values, scale: " ".join(f"{t:.6g} {v * scale:.6g}" for t, v in zip(times, values))
    lines += [f"Vdd vdd 0 PWL({pwl(supply, 1)})", f"Vdtemp dtemp 0 PWL({pwl(kelvin, 1 / model.KELVIN_PER_VOLT)})"]
    return lines, times[-1]


def loop_from_reset(fit, fref, folder, ramp):
    """The model loop with the logic from reset; returns the waveforms and the planned end."""
    spent = sim.cpu_seconds()
    lines, end = controls(fit, fref, ramp)
    stop = end if ramp else SWEEP_STOP
    body = "\n".join(lines + [
        "xpll ref vctrl zero fb div4 ld cp_en preset vpreset b0 b1 b2 icp0 icp1 vdd dtemp vss qclk_pll",
        "xlogic ref rst_n div4 ld bias_en ring_en preset cp_en b0 b1 b2 icp0 icp1 lock vdd vss qclk_logic",
        ".ic v(vctrl)=0 v(zero)=0 v(xpll.i)=1 v(xpll.q)=0"])
    name = f"lock_{fref / 1e6:.3f}".replace(".", "p")
    wave = model.run_model(name, fit, folder, stop, body, COLUMNS, until=None if ramp else "v(lock) > 0.5")
    model.log(f"cpu {name} {sim.cpu_seconds() - spent:.1f} s")
    return wave, stop


def main():
    env = sim.environment()
    folder = Path(env["dir"])
    start = sim.cpu_seconds()
    model.log(f"corner {env['corner']}")

    fit = model.fit_corner(env, REFS[-1])
    fitted = sim.cpu_seconds()
    (folder / "fit.json").write_text(json.dumps(fit.__dict__, indent=1))
    sim.figure("fit_error_pct", fit.fit_error * 100)
    sim.figure("icp_ua", fit.icp * 1e6)
    sim.figure("vpreset_v", fit.vpreset)
    sim.figure("kpush_ghz_per_v", fit.kpush / 1e9)
    sim.figure("ktemp_mhz_per_k", fit.ktemp / 1e6)

    # bandwidth and margin at every band the search can pick
    for case in model.loop_cases(fit, REFS):
        model.log(f"{case['fref'] / 1e6:.1f} MHz band {case['band']}: vctrl {case['vctrl']:.4f} V, "
                  f"Kvco {case['kvco'] / 1e9:.3f} GHz/V, bandwidth {case['bw'] / 1e6:.2f} MHz, "
                  f"margin {case['pm']:.1f} deg")
        sim.figure("bw_mhz", case["bw"] / 1e6)
        sim.figure("pm_deg", case["pm"])

    # from reset at both ends of the reference range, then the supply and temperature ramp
    failed = []
    for fref in REFS:
        wave, stop = loop_from_reset(fit, fref, folder, ramp=True)
        time = wave["time"]
        try:
            locked = model.lock_time(time, wave["v(lock)"], RELEASE)
        except ValueError as error:
            failed.append(f"{fref / 1e6:.1f} MHz: {error}")
            continue
        band = int(round(wave["v(b0)"][-1] + 2 * wave["v(b1)"][-1] + 4 * wave["v(b2)"][-1]))
        model.log(f"{fref / 1e6:.3f} MHz: lock {locked * 1e6:.3f} us in band {band}")
        sim.figure("lock_time_us", locked * 1e6)
        held = locked + RELEASE < RAMP_START and model.lock_held(time, wave["v(lock)"], RAMP_START)
        margin = model.window_margin(time, wave["v(vctrl)"], wave["v(vdd)"], RAMP_START)
        sim.figure("ramp_lock", int(held and margin > 0))
        sim.figure("ramp_margin_mv", margin * 1e3)

    # a sweep between them, each run ended at its lock
    for fref in SWEEP:
        wave, _ = loop_from_reset(fit, fref, folder, ramp=False)
        try:
            locked = model.lock_time(wave["time"], wave["v(lock)"], RELEASE)
        except ValueError as error:
            failed.append(f"{fref / 1e6:.3f} MHz: {error}")
            continue
        model.log(f"{fref / 1e6:.3f} MHz: lock {locked * 1e6:.3f} us")
        sim.figure("lock_time_us", locked * 1e6)

    sim.figure("cpu_fit_s", fitted - start)
    sim.figure("cpu_s", sim.cpu_seconds() - start)
    if failed:
        raise sim.SimError("no lock: " + "; ".join(failed))


if __name__ == "__main__":
    try:
        main()
    except (sim.SimError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
