#!/usr/bin/env python3
"""Behavioural loop model at one corner: fit, bandwidth, margin and lock from reset"""

import json
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from qclk import model, sim  # noqa: E402

# both ends of the reference range, and a sweep between them
REFS = (250e6, 312.5e6)
SWEEP = (265.625e6, 281.25e6, 296.875e6)


def main():
    env = sim.environment()
    folder = Path(env["dir"])
    start = sim.cpu_seconds()
    model.log(f"corner {env['corner']}")

    # vdd and temperature held: the drift runs are the model_ramp bench's
    fit = model.fit_corner(env, REFS[-1], drift=False)
    fitted = sim.cpu_seconds()
    (folder / "fit.json").write_text(json.dumps(fit.__dict__, indent=1))
    sim.figure("fit_error_pct", fit.fit_error * 100)
    sim.figure("icp_ua", fit.icp * 1e6)
    sim.figure("vpreset_v", fit.vpreset)
    sim.figure("slope_spread_fc", fit.extra["slope_spread"] * 1e15)
    sim.figure("slope_spread_ps", fit.extra["slope_spread"] / fit.icp * 1e12)

    # bandwidth and margin at every band the search can pick
    for case in model.loop_cases(fit, REFS):
        model.log(f"{case['fref'] / 1e6:.1f} MHz band {case['band']}: vctrl {case['vctrl']:.4f} V, "
                  f"Kvco {case['kvco'] / 1e9:.3f} GHz/V, bandwidth {case['bw'] / 1e6:.2f} MHz, "
                  f"margin {case['pm']:.1f} deg")
        sim.figure("bw_mhz", case["bw"] / 1e6)
        sim.figure("pm_deg", case["pm"])

    # from reset over the reference range, each run ended at its lock
    _, failed = model.locks_from_reset(fit, sorted(REFS + SWEEP), folder, ramp=False)
    model.bench_end(start, fitted, failed)


if __name__ == "__main__":
    try:
        main()
    except (sim.SimError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
