#!/usr/bin/env python3
"""Behavioural loop model at one corner: the supply and temperature ramp after lock"""

import json
from concurrent.futures import ThreadPoolExecutor
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from qclk import model, sim  # noqa: E402

# both ends of the reference range; the drift runs sit at the lock point for the last
REFS = (250e6, 312.5e6)


def main():
    env = sim.environment()
    folder = Path(env["dir"])
    start = sim.cpu_seconds()
    model.log(f"corner {env['corner']}")

    # the band search runs from reset, so every band, and the pushing and temperature runs
    fit = model.fit_corner(env, REFS[-1])
    fitted = sim.cpu_seconds()
    (folder / "fit.json").write_text(json.dumps(fit.__dict__, indent=1))
    sim.figure("icp_ua", fit.icp * 1e6)
    sim.figure("kpush_ghz_per_v", fit.kpush / 1e9)
    sim.figure("ktemp_mhz_per_k", fit.ktemp / 1e6)

    # from reset, held to RAMP_START, then the ramp; lock must hold through it
    # both runs at once, each an ngspice process of its own
    failed = []
    with ThreadPoolExecutor(max_workers=2) as pool:
        waves = list(pool.map(lambda fref: model.loop_from_reset(fit, fref, folder, ramp=True)[0], REFS))
    for fref, wave in zip(REFS, waves):
        time = wave["time"]
        try:
            locked = model.lock_time(time, wave["v(lock)"], model.RELEASE)
        except ValueError as error:
            failed.append(f"{fref / 1e6:.1f} MHz: {error}")
            continue
        model.log(f"{fref / 1e6:.3f} MHz: lock {locked * 1e6:.3f} us in band {model.final_band(wave)}")
        sim.figure("lock_time_us", locked * 1e6)
        held = locked + model.RELEASE < model.RAMP_START and model.lock_held(time, wave["v(lock)"], model.RAMP_START)
        margin = model.window_margin(time, wave["v(vctrl)"], wave["v(vdd)"], model.RAMP_START)
        sim.figure("ramp_lock", int(held and margin > 0))
        sim.figure("ramp_margin_mv", margin * 1e3)

    sim.figure("cpu_fit_s", fitted - start)
    sim.figure("cpu_s", sim.cpu_seconds() - start)
    if failed:
        raise sim.SimError("no lock: " + "; ".join(failed))


if __name__ == "__main__":
    try:
        main()
    except (sim.SimError, ValueError) as error:
        print(f"model_ramp: {error}", file=sys.stderr)
        sys.exit(1)
