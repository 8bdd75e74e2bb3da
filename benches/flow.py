#!/usr/bin/env python3
"""Flow bench: the controller through the kit's stock ORFS flow, from source

Runs `make -f $FLOW_HOME/Makefile DESIGN_CONFIG=flow/config.mk` from the
project's root in an emptied build/flow, then prints the routed layout's
figures read from the flow's own reports (qclk/flow.py): the worst setup and
hold slack over the slow and fast corners and the routing DRC and antenna
violations. A failed flow, a missing report or a line that does not parse
ends the bench with a message and a non-zero exit.
"""

import os
import resource
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from qclk import flow  # noqa: E402

# the flow's WORK_HOME (flow/config.mk), relative to the project's root
WORK = Path("build/flow")
CONFIG = "flow/config.mk"
FLOW_HOME = "/opt/orfs/flow"
# Threads of the flow's tools. signoff gives a command bench one core (OMP_NUM_THREADS=1,
# which nproc, and so NUM_CORES in flow/config.mk, follows), but the flow's detailed
# routing, two thirds of its 10 CPU minutes, runs on threads: on four it takes 4.7
# minutes of wall time in place of 10.3, with the same figures. In the faults check,
# where signoff gives each of the four faults two cores, the flow fault then ends well
# before the pump fault's model runs; in the spec check the flow shares the machine
# for a few minutes.
THREADS = min(4, os.cpu_count() or 1)


def main():
    os.chdir(ROOT)
    log_dir = Path(os.environ.get("SIGNOFF_DIR", WORK))
    env = dict(os.environ)
    env.setdefault("FLOW_HOME", FLOW_HOME)
    env["OMP_NUM_THREADS"] = str(THREADS)
    makefile = Path(env["FLOW_HOME"]) / "Makefile"
    if not makefile.is_file():
        sys.exit(f"flow: no ORFS Makefile at {makefile}")

    # from source: nothing of an earlier run may stand in for this one
    shutil.rmtree(WORK, ignore_errors=True)
    WORK.mkdir(parents=True)
    log_dir.mkdir(parents=True, exist_ok=True)
    log = log_dir / "flow.log"
    print(f"flow: running the ORFS flow on {CONFIG}, log in {log}", flush=True)
    with open(log, "w") as out:
        result = subprocess.run(["make", "-f", str(makefile), f"DESIGN_CONFIG={CONFIG}"],
                                stdout=out, stderr=subprocess.STDOUT, env=env)
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu_s = cpu.ru_utime + cpu.ru_stime
    if result.returncode != 0:
        sys.stdout.write("".join(log.read_text().splitlines(keepends=True)[-30:]))
        sys.exit(f"flow: make failed with code {result.returncode} after {cpu_s:.0f} CPU s")

    try:
        figures = flow.figures(WORK)
    except flow.FlowError as error:
        sys.exit(f"flow: {error}")

    print(f"flow: worst setup at {figures['setup_corner']}, worst hold at {figures['hold_corner']}; "
          f"{figures['drc_errors']} DRC errors, {figures['antenna_nets']} antenna nets")
    print(f"flow: {cpu_s:.1f} CPU s")
    # signoff reads the figures without the bench's prefix
    for name in ("setup_slack_ns", "hold_slack_ns", "violations",
                 "setup_slack_slow_ns", "setup_slack_fast_ns", "hold_slack_slow_ns", "hold_slack_fast_ns",
                 "drc_errors", "antenna_nets", "cells", "cell_area_um2", "die_area_um2"):
        value = figures[name]
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    print(f"cpu_s = {cpu_s:.1f}")


if __name__ == "__main__":
    main()
