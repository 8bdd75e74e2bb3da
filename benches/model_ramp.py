#!/usr/bin/env python3
"""Behavioural loop model at one corner: the supply and temperature ramp after lock"""

import json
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
    locks, failed = model.locks_from_reset(fit, REFS, folder, ramp=True)
    for _, wave, locked in locks:
        time = wave["time"]
        held = locked + model.RELEASE < model.RAMP_START and model.lock_held(time, wave["v(lock)"], model.RAMP_START)
        margin = model.window_margin(time, wave["v(vctrl)"], wave["v(vdd)"], model.RAMP_START)
        sim.figure("ramp_lock", int(held and margin > 0))
        sim.figure("ramp_margin_mv", margin * 1e3)
    model.bench_end(start, fitted, failed)


if __name__ == "__main__":
    try:
        main()
    except (sim.SimError, ValueError) as error:
        print(f"model_ramp: {error}", file=sys.stderr)
        sys.exit(1)
