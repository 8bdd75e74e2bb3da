"""Ring start-up from every node at vss on the nominal die and the drawn dies"""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from qclk import mismatch, sim, start  # noqa: E402

OSC_DECK = ROOT / "benches/osc.sp"
VCO = ROOT / "design/vco.spice"


def log(text):
    print(f"start: {text}", file=sys.stderr, flush=True)


def body(name, circuit, band, vdd, stop):
    """The osc deck's circuit in its startup case at band, run to stop."""
    return f"""
{start.params(band, vdd)}
{circuit}
.save {' '.join(start.COLUMNS)}
.control
set num_threads=1
tran {start.STEP:.6g} {stop:.6g} 0 {start.STEP:.6g}
wrdata {name}.txt {' '.join(start.COLUMNS)}
{sim.MARK_END}
.endc
"""


def main():
    env = sim.environment()
    vdd = float(env["vdd"])
    folder = Path(env["dir"])
    seeds = mismatch.seeds(sim.param("mismatch_seeds"))
    circuit = start.circuit(OSC_DECK.read_text())

    # one drawn netlist serves every seed; the first .option seed wins, and the header sets seed=1
    drawn, devices = mismatch.draw(Path(env["netlist"]).read_text())
    drawn_path = folder / "cells_drawn.spice"
    drawn_path.write_text(drawn)
    log(f"{devices} transistors drawn, seeds 1 to {len(seeds)}, runs to "
        + " and ".join(f"{start.stop(allowed) * 1e9:.2f} ns (band {band})" for _, band, allowed in start.CASES)
        + f" at {start.STEP * 1e12:.1f} ps, enable at {start.osc.START_EN * 1e9:.2f} ns")

    results = []
    for seed in [0] + seeds:
        includes = [env["header"], env["netlist"], VCO]
        if seed:
            seed_path = folder / f"seed_{seed}.sp"
            seed_path.write_text(f".option seed={seed}\n")
            includes = [seed_path, env["header"], drawn_path, VCO]
        for case, band, allowed in start.CASES:
            name = f"start_{seed}_{case}"
            stop = start.stop(allowed)
            sim.run(name, body(name, circuit, band, vdd, stop), folder, stop, includes=includes)
            data = sim.read_wrdata(folder / f"{name}.txt", start.COLUMNS)
            running, start_ns = start.judge(data, stop)
            results.append((seed, case, running, start_ns))
            die = f"seed {seed}" if seed else "nominal die"
            log(f"{die}, band {band} at vctrl {start.vctrl(band, vdd):.3f} V: "
                + (f"starts in {start_ns:.4f} ns" if running else "no full-swing oscillation"))

    failures, worst = start.summary(results)
    sim.figure("failures", failures)
    sim.figure("runs", len(results))
    if failures == 0:
        seed, case, start_ns = worst
        sim.figure("worst_start_ns", start_ns, 4)
        sim.figure("worst_seed", seed)
        sim.figure("worst_band", {name: band for name, band, _ in start.CASES}[case])
    else:
        log(f"{failures} of {len(results)} runs did not start, so no latest start is printed")
    sim.figure("cpu_s", sim.cpu_seconds(), 4)


if __name__ == "__main__":
    try:
        main()
    except (sim.SimError, ValueError, OSError) as error:
        print(f"start: {error}", file=sys.stderr)
        sys.exit(1)
