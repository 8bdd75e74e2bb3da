"""Charge pump transfer figures"""

import os
import re
import sys
from pathlib import Path

import numpy as np

from qclk import measure

# fb lateness of the bench's points, in ps
POINTS_PS = (0, 2, -2, 5, -5, 10, -10, 20, -20, 50, -50, 100, -100)
# a measured lateness is taken as a point within this of its nominal value
POINT_TOLERANCE_PS = 1.0
# a held level is told apart from another by more than this
LEVEL_TOLERANCE = 0.01


class TransferError(RuntimeError):
    pass


def cycle_charges(time, ref, fb, current, vctrl, vdd):
    """One row a whole reference cycle: ref edge (s), fb lateness (s), vctrl (V), charge (C).

    The cycle runs from half a period before its ref edge to half a period
    after, so that both pump pulses fall inside it; the charge is the
    integral of the current into vctrl over it.
    """
    time = measure._increasing("time", time, 2)
    arrays = [measure._samples(name, values, 2) for name, values in
              (("ref", ref), ("fb", fb), ("current", current), ("vctrl", vctrl))]
    if any(array.size != time.size for array in arrays):
        raise TransferError("the waveforms differ in length")
    ref, fb, current, vctrl = arrays
    ref_edges = measure.edges(time, ref, vdd / 2)
    fb_edges = measure.edges(time, fb, vdd / 2)
    if ref_edges.size < 3 or fb_edges.size < 1:
        raise TransferError(f"{ref_edges.size} ref and {fb_edges.size} fb edges, too few for a cycle")
    period = float(np.median(np.diff(ref_edges)))

    # running charge, so that each window is a difference
    charge = np.concatenate([[0.0], np.cumsum(np.diff(time) * (current[1:] + current[:-1]) / 2)])
    rows = []
    for edge in ref_edges:
        start, stop = edge - period / 2, edge + period / 2
        if start < time[0] or stop > time[-1]:
            continue
        late = measure.lock_offsets([edge], fb_edges)[0]
        if abs(late) >= period / 4:
            raise TransferError(f"the fb edge nearest the ref edge at {edge:.6g} s is {late:.3g} s away")
        q = np.interp(stop, time, charge) - np.interp(start, time, charge)
        rows.append((edge, late, float(np.interp(edge, time, vctrl)), q))
    if not rows:
        raise TransferError("no whole reference cycle in the run")
    return np.array(rows)


def settled_points(rows, points_ps=POINTS_PS):
    """Charge of each point at each level, from the last of two or more like cycles.

    Returns {level: {point_ps: (lateness, charge)}}, lateness as measured at
    the pfd pins, and the worst change of charge between the last two cycles
    of a point, which shows how well it settled.
    """
    rows = np.asarray(rows, dtype=float)
    if rows.ndim != 2 or rows.shape[1] != 4 or rows.shape[0] < 2:
        raise TransferError("the cycle table must hold rows of edge, lateness, level and charge")
    nominal = np.array(points_ps, dtype=float)

    # name each cycle by its point, or none
    late_ps = rows[:, 1] * 1e12
    nearest = nominal[np.argmin(np.abs(late_ps[:, None] - nominal[None, :]), axis=1)]
    named = np.abs(late_ps - nearest) <= POINT_TOLERANCE_PS

    table, settle = {}, 0.0
    for k in range(1, rows.shape[0]):
        same = (named[k] and named[k - 1] and nearest[k] == nearest[k - 1]
                and abs(rows[k, 2] - rows[k - 1, 2]) <= LEVEL_TOLERANCE)
        last = k == rows.shape[0] - 1 or not (named[k + 1] and nearest[k + 1] == nearest[k]
                                               and abs(rows[k + 1, 2] - rows[k, 2]) <= LEVEL_TOLERANCE)
        if not (same and last):
            continue
        level = next((held for held in table if abs(held - rows[k, 2]) <= LEVEL_TOLERANCE), rows[k, 2])
        points = table.setdefault(level, {})
        point = float(nearest[k])
        if point in points:
            raise TransferError(f"point {point:+g} ps appears twice at {level:.3f} V")
        points[point] = (rows[k, 1], rows[k, 3])
        settle = max(settle, abs(rows[k, 3] - rows[k - 1, 3]))
    if not table:
        raise TransferError("no point was held for two cycles")
    for level, points in table.items():
        missing = [p for p in nominal if p not in points]
        if missing:
            raise TransferError(f"at {level:.3f} V no settled cycle at {', '.join(f'{p:+g}' for p in missing)} ps")
    return table, settle


def zero_crossing_ps(points):
    """Lateness where the charge crosses zero, interpolated; the farthest from zero if several."""
    order = sorted(points)
    lateness = np.array([points[p][0] for p in order]) * 1e12
    charge = np.array([points[p][1] for p in order])
    crossings = [float(lateness[k]) for k in range(lateness.size) if charge[k] == 0]
    for k in range(lateness.size - 1):
        q0, q1 = charge[k], charge[k + 1]
        if q0 * q1 < 0:
            crossings.append(float(lateness[k] - q0 * (lateness[k + 1] - lateness[k]) / (q1 - q0)))
    if not crossings:
        raise TransferError(f"the charge does not cross zero between {lateness[0]:+g} and {lateness[-1]:+g} ps")
    return max(crossings, key=abs)


def zero_estimate(points):
    """(crossing in ps, extrapolated): interpolated where the charge crosses zero,
    else on the line through the two outermost points."""
    try:
        return zero_crossing_ps(points), False
    except TransferError:
        pass
    order = sorted(points)
    if len(order) < 2:
        raise TransferError("fewer than two points for a zero crossing")
    (late0, q0), (late1, q1) = points[order[0]], points[order[-1]]
    slope = (q1 - q0) / (late1 - late0)
    if not np.isfinite(slope) or slope <= 0:
        raise TransferError(f"the charge does not rise with lateness ({slope:.3g} A)")
    return float((late0 - q0 / slope) * 1e12), True


def icp(points, span_ps=100):
    """Pump current from the slope between -span and +span."""
    if span_ps not in points or -span_ps not in points:
        raise TransferError(f"no point at +-{span_ps} ps for the pump current")
    (late_up, q_up), (late_dn, q_dn) = points[span_ps], points[-span_ps]
    current = (q_up - q_dn) / (late_up - late_dn)
    if current <= 0:
        raise TransferError(f"the slope over +-{span_ps} ps is {current:.3g} A, not positive")
    return current


def gain_ratios(points, current):
    """(Q(dt) - Q(0)) / (Icp dt) at every point but zero."""
    if 0 not in points:
        raise TransferError("no point at zero")
    late0, q0 = points[0]
    return {p: (q - q0) / (current * (late - late0)) for p, (late, q) in points.items() if p != 0}


def figures(table):
    """Worst figures over the levels."""
    zero, low, high, offset, currents = 0.0, np.inf, -np.inf, 0.0, []
    for level in sorted(table):
        points = table[level]
        current = icp(points)
        ratios = gain_ratios(points, current)
        crossing = zero_crossing_ps(points)
        zero = max(zero, abs(crossing))
        low, high = min(low, min(ratios.values())), max(high, max(ratios.values()))
        offset = max(offset, abs(points[0][1]))
        currents.append(current)
    return {"zero_ps": zero, "gain_ratio_min": low, "gain_ratio_max": high,
            "offset_fc": offset * 1e15, "icp_ua": float(np.mean(currents)) * 1e6}


def worst_seed(zeros):
    """(seed, zero crossing) of the farthest crossing from zero over {seed: crossing in ps}."""
    if not zeros:
        raise TransferError("no seed ran")
    values = {seed: float(value) for seed, value in zeros.items()}
    bad = [seed for seed, value in values.items() if not np.isfinite(value)]
    if bad:
        raise TransferError(f"seed {bad[0]} has no finite zero crossing")
    seed = max(values, key=lambda k: abs(values[k]))
    return seed, values[seed]


def report(table):
    """One line a level and point, for the log."""
    lines = []
    for level in sorted(table):
        points = table[level]
        current = icp(points)
        ratios = gain_ratios(points, current)
        lines.append(f"vctrl {level:.3f} V: Icp {current * 1e6:.2f} uA, zero {zero_crossing_ps(points):+.2f} ps")
        lines.append("  " + "  ".join(f"{p:+g}:{points[p][1] * 1e15:+.3f}fC"
                                      + (f"/{ratios[p]:.3f}" if p in ratios else "") for p in sorted(points)))
    return "\n".join(lines)


def reached_end(log):
    """Check that the transient reached its stop time, as the deck prints both."""
    reached = re.findall(r"^reached_end\s*=\s*(\S+)", log, re.M)
    stop = re.findall(r"^stop\s*=\s*(\S+)", log, re.M)
    if not reached or not stop:
        raise TransferError("the run printed no end time; it may have aborted")
    if float(reached[-1]) < float(stop[-1]) * (1 - 1e-6):
        raise TransferError(f"the run stopped at {float(reached[-1]):.4g} s, before {float(stop[-1]):.4g} s")


def cpu_seconds(log):
    found = re.findall(r"^Total analysis time \(seconds\)\s*=\s*(\S+)", log, re.M)
    if not found:
        raise TransferError("the run printed no analysis time")
    return float(found[-1])


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"])
    log = (folder / "run.log").read_text()
    data = np.loadtxt(folder / "cp_transfer.txt", ndmin=2)
    if data.shape[1] != 8 or data.shape[0] < 2:
        raise TransferError(f"cp_transfer.txt has shape {data.shape}, expected 8 columns")
    reached_end(log)
    time = data[:, 0]
    keep = np.concatenate([[True], np.diff(time) > 0])
    data = data[keep]
    rows = cycle_charges(data[:, 0], data[:, 1], data[:, 3], data[:, 5], data[:, 7], vdd)
    table, settle = settled_points(rows)
    if len(table) != 3:
        raise TransferError(f"{len(table)} held levels, expected 3")
    print(report(table), file=sys.stderr)
    for name, value in figures(table).items():
        print(f"{name} = {value:.5g}")
    print(f"settle_fc = {settle * 1e15:.4g}")
    try:
        print(f"cpu_s = {cpu_seconds(log):.4g}")
    except TransferError as error:
        print(f"cp_transfer: no cpu_s: {error}", file=sys.stderr)


if __name__ == "__main__":
    try:
        main()
    except (TransferError, ValueError, OSError, KeyError) as error:
        print(f"cp_transfer: {error}", file=sys.stderr)
        sys.exit(1)
