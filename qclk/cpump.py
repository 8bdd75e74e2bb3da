"""Charge pump current figures, from the sweeps of the cpump deck"""

import sys

import numpy as np

from qclk import runlog, sim

# the deck's sweep: 0.2 V to vdd - 0.2 V in 5 mV steps
STEP = 0.005
MARGIN = 0.2
STATES = ("up", "dn", "leak_up", "leak_dn")
# Icp codes the deck runs: 0, which the loop is designed for, and 2
CODES = (0, 2)


def log(text):
    print(f"cpump: {text}", file=sys.stderr, flush=True)


def sweeps(folder, code, vdd):
    """vctrl and i(vctrl) of each state at one code; the current is what the pump pushes out of vctrl."""
    high = vdd - MARGIN
    current = {}
    vctrl = None
    for name in STATES:
        data = sim.read_wrdata(folder / f"cpump_{name}_{code}.txt", ["i"])
        if len(data["time"]) < 2 or data["time"][-1] < high - STEP / 2:
            raise sim.SimError(f"sweep {name} at code {code} stopped at {data['time'][-1]:.3f} V")
        if vctrl is not None and (len(data["time"]) != len(vctrl) or np.any(data["time"] != vctrl)):
            raise sim.SimError(f"sweep {name} at code {code} has other vctrl points than sweep {STATES[0]}")
        vctrl = data["time"]
        current[name] = data["i"]
    return vctrl, current


def figures(vctrl, current, vdd):
    """Worst mismatch over the sweep, the currents at vdd/2 and the worst leakage."""
    iup, idn = current["up"], -current["dn"]
    if np.any(iup <= 0) or np.any(idn <= 0):
        raise sim.SimError("the pump does not source on up and sink on dn over the whole sweep")
    mismatch = np.abs(iup - idn) / ((iup + idn) / 2)
    worst = int(np.argmax(mismatch))
    leak = max(np.max(np.abs(current["leak_up"])), np.max(np.abs(current["leak_dn"])))
    return {"mismatch": mismatch[worst], "worst_v": vctrl[worst],
            "iup": np.interp(vdd / 2, vctrl, iup), "idn": np.interp(vdd / 2, vctrl, idn), "leak": leak}


def main():
    folder = runlog.folder()
    vdd = runlog.vdd()
    low, high = MARGIN, vdd - MARGIN
    text = runlog.read(folder / "run.log")
    for code in CODES:
        vctrl, current = sweeps(folder, code, vdd)
        found = figures(vctrl, current, vdd)
        log(f"code {code}: worst mismatch at vctrl = {found['worst_v']:.3f} V")
        iup, idn = current["up"], -current["dn"]
        for level in (low, vdd / 2, high):
            log(f"code {code}: vctrl {level:.3f} V: iup {np.interp(level, vctrl, iup) * 1e6:.2f} uA, "
                f"idn {np.interp(level, vctrl, idn) * 1e6:.2f} uA")

        # code 0 names the figures the rows read
        tag = "" if code == 0 else f"_code{code}"
        sim.figure(f"mismatch_pct{tag}", found["mismatch"] * 100, 4)
        sim.figure(f"iup_ua{tag}", found["iup"] * 1e6, 4)
        sim.figure(f"idn_ua{tag}", found["idn"] * 1e6, 4)
        sim.figure(f"leak_na{tag}", found["leak"] * 1e9, 4)
    sim.figure("cpu_s", runlog.analysis_seconds(text), 3)


if __name__ == "__main__":
    try:
        main()
    except (sim.SimError, ValueError, OSError) as error:
        print(f"cpump: {error}", file=sys.stderr)
        sys.exit(1)
