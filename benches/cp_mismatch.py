"""Charge pump zero crossing under threshold mismatch"""

import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from qclk import cp_transfer, mismatch, sim  # noqa: E402

PERIOD = 3.2e-9
# cycles at zero, the last of which is measured, then two at each other point;
# the 50 ps points hold the crossing of a die whose offset passes 10 ps, and
# give the line a crossing beyond them is extrapolated on
SETTLE_CYCLES = 5
POINTS_PS = (0, 10, -10, 50, -50)


def log(text):
    print(f"cp_mismatch: {text}", file=sys.stderr, flush=True)


def circuit():
    """The transfer deck's circuit, between its circuit marks."""
    text = (ROOT / "benches/cp_transfer.sp").read_text()
    found = re.search(r"^\* circuit\n(.*?)^\* end of circuit\n", text, re.M | re.S)
    if not found:
        raise sim.SimError("the transfer deck has no circuit marks")
    return found.group(1)


def schedule():
    """PWL of the fb lateness in ps, stepped a quarter period after a ref edge, and the stop time."""
    points = [0.0] * SETTLE_CYCLES + [float(p) for p in POINTS_PS[1:] for _ in range(2)]
    pwl = ["0 0"]
    for k in range(1, len(points)):
        if points[k] != points[k - 1]:
            pwl += [f"{(k + 0.25) * PERIOD:.6e} {points[k - 1]:g}", f"{(k + 0.26) * PERIOD:.6e} {points[k]:g}"]
    stop = (len(points) + 0.75) * PERIOD
    return " ".join(pwl), stop


def seeded(header, seed):
    """The corner's header with its seed set to seed: a second .option seed
    later in the deck leaves the draws as the first one made them."""
    text, count = re.subn(r"(?im)^(\.options?\b.*?\bseed\s*=\s*)\d+", rf"\g<1>{seed}", header)
    if count != 1:
        raise sim.SimError(f"the header sets its seed {count} times, expected once")
    return text


def main():
    env = sim.environment()
    vdd = float(env["vdd"])
    folder = Path(env["dir"])
    count = os.environ.get("SIGNOFF_MISMATCH_SEEDS")
    if count is None:
        raise sim.SimError("SIGNOFF_MISMATCH_SEEDS unset")
    seeds = mismatch.seeds(count)

    # one drawn netlist serves every seed, each run draws its own die
    drawn, devices = mismatch.draw(Path(env["netlist"]).read_text())
    netlist = folder / "netlist_drawn.spice"
    netlist.write_text(drawn)
    log(f"{devices} transistors drawn, seeds 1 to {len(seeds)}, vctrl {vdd / 2:.3f} V")

    pwl, stop = schedule()
    header_text = Path(env["header"]).read_text()
    zeros = {}
    for seed in seeds:
        name = f"cp_mismatch_{seed}"
        header = folder / f"header_{seed}.spice"
        header.write_text(seeded(header_text, seed))
        body = f"""
.param per={PERIOD:g} edge=25p
vdd vdd 0 pwl(0 0 300p {{vdd}})
vss vss 0 0
vdt dt 0 pwl({pwl})
{circuit()}
vctl vctrl 0 {{vdd/2}}
.option method=trap klu
.tran 3p {stop:.6e} 0 3p uic
.control
set num_threads=1
save v(ref) v(fb) i(vctl) v(vctrl)
run
wrdata {name}.txt v(ref) v(fb) i(vctl) v(vctrl)
{sim.MARK_END}
.endc
"""
        sim.run(name, body, folder, stop, includes=(header, netlist))
        data = sim.read_wrdata(folder / f"{name}.txt", ["ref", "fb", "i", "vctrl"])
        rows = cp_transfer.cycle_charges(data["time"], data["ref"], data["fb"], data["i"], data["vctrl"], vdd)
        table, settle = cp_transfer.settled_points(rows, POINTS_PS)
        if len(table) != 1:
            raise sim.SimError(f"seed {seed}: {len(table)} held levels, expected 1")
        points = next(iter(table.values()))
        zeros[seed], outside = cp_transfer.zero_estimate(points)
        log(f"seed {seed}: zero {zeros[seed]:+.2f} ps{' (extrapolated)' if outside else ''}, "
            f"charge at 0 {points[0][1] * 1e15:+.3f} fC, settle {settle * 1e15:.3f} fC")

    seed, worst = cp_transfer.worst_seed(zeros)
    sim.figure("zero_ps", abs(worst), 4)
    sim.figure("worst_seed", seed)
    sim.figure("cpu_s", sim.cpu_seconds(), 4)


if __name__ == "__main__":
    try:
        main()
    except (sim.SimError, cp_transfer.TransferError, ValueError, OSError) as error:
        print(f"cp_mismatch: {error}", file=sys.stderr)
        sys.exit(1)
