"""Charge pump zero crossing under threshold mismatch"""

import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from qclk import cp_transfer, mismatch, sim  # noqa: E402

# One cycle at zero lateness from the supply's ramp, then -50 ps until the
# die has settled (the last of those four cycles is read), then -10, 0 (two
# cycles, the last read), +10 and +50 ps, a cycle each, rising so that each
# point is reached from a neighbour, as in cp_transfer's schedule. The 50 ps
# points hold the crossing of a die whose offset passes 10 ps, and give the
# line a crossing beyond them is extrapolated on. Each cycle is named by its
# place in the schedule, its lateness measured at the pfd pins, which the
# drawn driver inverters move by a picosecond or more.
POINTS_PS = (0, 10, -10, 50, -50)
OPENING = 4
SWEEP = (-10, 0, 0, 10, 50)
LEVEL = ("{vdd/2}",)


def cycles():
    """(level, lateness in ps) of each reference cycle."""
    return [(0, 0.0)] + [(0, -50.0)] * OPENING + [(0, float(p)) for p in SWEEP]


def log(text):
    print(f"cp_mismatch: {text}", file=sys.stderr, flush=True)


def transfer_deck(name):
    """The lines of the transfer deck between its "* NAME" marks (circuit, settings)."""
    try:
        return "\n".join(cp_transfer.marked((ROOT / "benches/cp_transfer.sp").read_text(), name))
    except cp_transfer.TransferError as error:
        raise sim.SimError(f"the transfer deck: {error}") from None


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

    schedule = cycles()
    block = "\n".join(cp_transfer.schedule_block(schedule, LEVEL))
    stop = (len(schedule) - 0.25) * cp_transfer.PERIOD
    header_text = Path(env["header"]).read_text()
    zeros = {}
    for seed in seeds:
        name = f"cp_mismatch_{seed}"
        header = folder / f"header_{seed}.spice"
        header.write_text(seeded(header_text, seed))
        body = f"""
{block}
vdd vdd 0 pwl(0 0 300p {{vdd}})
vss vss 0 0
{transfer_deck("circuit")}
{transfer_deck("settings")}
.tran {{tstep}} {{stop}} 0 {{tmax}} uic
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
        table, zero_cycles, settle = cp_transfer.read_schedule(rows, schedule, zero_cycles=2)
        if len(table) != 1:
            raise sim.SimError(f"seed {seed}: {len(table)} held levels, expected 1")
        level, points = next(iter(table.items()))
        if sorted(points) != sorted(POINTS_PS):
            raise sim.SimError(f"seed {seed}: points {sorted(points)}, expected {sorted(POINTS_PS)}")
        zeros[seed], outside = cp_transfer.zero_estimate(points)
        spread = np.ptp(zero_cycles[level])
        log(f"seed {seed}: zero {zeros[seed]:+.2f} ps{' (extrapolated)' if outside else ''}, "
            f"charge at 0 {points[0][1] * 1e15:+.4f} fC, fb late at its zero point {points[0][0] * 1e12:+.3f} ps, "
            f"zero cycles' spread {spread * 1e15:.4f} fC, settle at -50 ps {settle * 1e15:.4f} fC")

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
