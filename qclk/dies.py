"""Runs of the dies bench's decks on the nominal die and on drawn dies"""

import os
import re
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from qclk import bands, clocks, measure, mismatch, quadtrim, ring, sim

# ngspice processes at once: signoff gives a command bench one core and runs
# eight at once, so two here put more processes than cores on CI's machine
PARALLEL = int(os.environ.get("QCLK_PARALLEL", "1"))
# settling added before a die that must start from zero
UIC_START = 2e-9
# step of a run made again after it stalled, as a share of its own
FINER = 0.625
# A deck's edge agrees with the waveform's to 1 ps, its error to 0.5 deg and its frequency to
# 1e-3. meas and the written waveform mostly differ by under a femtosecond, but by 0.18 ps at
# one edge of one run (seed 6, 4 GHz, tt); a wrong edge or cycle is off by a quarter period.
EDGE_TOLERANCE = 1e-12
ERROR_TOLERANCE = 0.5
FREQUENCY_TOLERANCE = 1e-3


def deck_body(path):
    """A plain deck without its title line and .end, for sim.run to wrap."""
    lines = Path(path).read_text().splitlines()
    if not lines or lines[0].startswith("."):
        raise sim.SimError(f"{path} does not open with a title line")
    body = [line for line in lines[1:] if line.strip().lower() != ".end"]
    return "\n".join(body)


def number_text(value):
    return f"{value:.10g}" if isinstance(value, float) else str(int(value))


class Dies:
    """The nominal die and the drawn dies of one corner, for the bench's decks."""

    def __init__(self, env, includes):
        self.env = env
        self.folder = Path(env["dir"])
        self.includes = [str(path) for path in includes]
        self.seeds = mismatch.seeds(sim.param("mismatch_seeds"))
        text, self.devices = mismatch.draw(Path(env["netlist"]).read_text())
        self.drawn = self.folder / "cells_drawn.spice"
        self.drawn.write_text(text)
        self._gate = None
        self._gate_lock = threading.Lock()
        # dies (seed, None for the nominal) whose operating point failed in an earlier run
        self.no_operating_point = set()
        # the step of each run's last attempt, by run name
        self.steps = {}

    def run(self, name, deck, params, plan, seed=None, output="out.txt", columns=()):
        """Run deck in its own folder; seed None is the nominal die.

        params are the circuit's .param values; plan(start) gives more of them
        and the control block's .csparam values, as two dicts, for a run whose
        events start at start (0, or UIC_START where the die has no operating
        point and starts from zero). Returns the waveform and the log.
        """
        folder = self.folder / name
        folder.mkdir(parents=True, exist_ok=True)
        includes = []
        netlist = self.env["netlist"]
        if seed is not None:
            # the first .option seed wins, and the header sets seed=1
            (folder / "seed.sp").write_text(f".option seed={int(seed)}\n")
            includes.append(folder / "seed.sp")
            netlist = self.drawn
        includes += [self.env["header"], netlist] + self.includes
        gate = self.gate()
        body = deck_body(deck)

        def attempt(start, uic, finer=1.0):
            timed, controls = plan(start)
            controls = dict(controls, uic=int(uic), tstart=float(start))
            controls["tstep"] = controls["tstep"] * finer
            self.steps[name] = controls["tstep"]
            values = " ".join(f"{key}={number_text(value)}" for key, value in dict(params, **timed).items())
            lines = [f".param {values}"]
            lines += [f".csparam {key}={number_text(value)}" for key, value in controls.items()]
            if uic:
                vdd = float(self.env["vdd"])
                lines += [ring.settled_ics("xvco.xtune", gate, vdd), f".ic v(ibias_vco)={gate:.5f}"]
            else:
                lines.append(ring.gate_ic("xvco.xtune.pg", gate, 0.0, uic=False))
            log = sim.run(name, "\n".join(lines + [body]), folder, 0.0, includes=includes)
            return sim.read_wrdata(folder / output, columns), log

        log_path = folder / f"{name}.log"

        def either_step(start, uic):
            try:
                return attempt(start, uic)
            except sim.SimError:
                if failure(log_path) != "stall":
                    raise
            # The kit buffers' extracted nodes stop some runs at the step limit within a
            # nanosecond of a change, so such a run is made again at a finer step.
            log(f"{name}: timestep too small, running it again at {FINER:g} of the step")
            return attempt(start, uic, FINER)

        # A die with no operating point in one run has none in the next: its devices set it, and
        # a finer step or another code does not help (seed 6 at tt, dies of 24 Dec 2026: the
        # tune run at 4 and 2.5 ps, the 5 GHz run at 2 and 1.25 ps, each 26 to 30 CPU s).
        if seed not in self.no_operating_point:
            try:
                return either_step(0.0, False)
            except sim.SimError:
                if failure(log_path) != "operating point":
                    raise
            with self._gate_lock:
                self.no_operating_point.add(seed)
        # Newton misses the operating point of some dies at the kit cells' extracted nodes, and
        # a transient operating point leaves the ring's filtered gate far from its DC value, so
        # such a die starts from zero with that gate and the diode node set, and its events later.
        log(f"{name}: no operating point, running it from zero, {UIC_START * 1e9:.1f} ns longer")
        return either_step(UIC_START, True)

    def gate(self):
        """The filtered gate's operating point on the nominal die. A drawn die keeps it, since a
        deck of other instances would draw other offsets, and its 8 us filter holds it through
        every run."""
        with self._gate_lock:
            if self._gate is None:
                folder = self.folder / "gate"
                folder.mkdir(parents=True, exist_ok=True)
                self._gate = ring.filter_gate("gate", folder, float(self.env["vdd"]),
                                              [self.env["header"], self.env["netlist"]])
                log(f"ring filter gate at {self._gate:.4f} V")
        return self._gate

    def many(self, jobs):
        """Run jobs (keyword arguments of run), PARALLEL at once; results in order."""
        with ThreadPoolExecutor(max_workers=PARALLEL) as pool:
            futures = [pool.submit(lambda job: self.run(**job), job) for job in jobs]
            return [future.result() for future in futures]


def failure(log_path):
    """Why a run's log says it stopped: "operating point" where ngspice found none (its
    transient operating point also reports a too small step), "stall" where the transient
    stopped at the step limit, None otherwise or without a log."""
    path = Path(log_path)
    if not path.exists():
        return None
    text = path.read_text()
    if "operating point could not be simulated" in text or "Transient op failed" in text:
        return "operating point"
    if "Timestep too small" in text:
        return "stall"
    return None


def log(text):
    print(text, file=sys.stderr, flush=True)


RECORD = re.compile(r"^(probe|search|tuned|decision|final) ((?:-?\d+ ?)+)$")
VALUE = re.compile(r"^(?:\w+\.)?([a-z_]+) = (\S+)$")


def records(text, kind):
    """The records a deck printed: a line 'KIND N ...' and the 'name = value' lines under it.

    Returns a list of (labels, {name: value}). Raises SimError on a value that
    does not parse.
    """
    found = []
    current = None
    for line in text.splitlines():
        line = line.strip()
        head = RECORD.match(line)
        if head:
            current = None
            if head.group(1) == kind:
                current = {}
                found.append(([int(label) for label in head.group(2).split()], current))
            continue
        value = VALUE.match(line)
        if value and current is not None:
            try:
                number = float(value.group(2))
            except ValueError:
                raise sim.SimError(f"{kind} record: {line!r} does not parse") from None
            if not np.isfinite(number):
                raise sim.SimError(f"{kind} record: {line!r} is not finite")
            current[value.group(1)] = number
        elif current is not None and line and not line.startswith(("Doing", "Note", "Warning")):
            current = None
    return found


def need(record, names, kind):
    missing = [name for name in names if name not in record]
    if missing:
        raise sim.SimError(f"{kind} record lacks {', '.join(missing)}")
    return [record[name] for name in names]


def tuning(log_text, wave, targets, step):
    """Check the tune deck's probes against its waveform and the controller's band search.

    Returns {target: dict(band, no_band, vctrl, f, vpreset, probes)}.
    """
    probes = [need(fields, ["band", "preset", "vc_read", "ts", "te", "f", "vpre", "edge_first", "edge_last"], "probe")
              for _, fields in records(log_text, "probe")]
    probes = [tuple(probe) for probe in probes]
    if not probes:
        raise sim.SimError("the tune deck printed no probe")
    rising = measure.edges(wave["time"], wave["v(p0)"] - wave["v(p180)"], 0.0)
    if wave["time"][-1] < probes[-1][4]:
        raise sim.SimError(f"the tune run ended at {wave['time'][-1]:.4g} s, before its last probe")
    at_preset = {}
    order = []
    for band, preset, vc, start, stop, f, _, first, last in probes:
        # meas may pass over a crossing within a step of either end
        if not (start - step <= first <= start + 2 * step + 1 / f and stop - 2 * step - 1 / f <= last <= stop + step):
            raise sim.SimError(f"probe of band {band:.0f}: the deck's edges {first:.6g} and {last:.6g} s are not "
                               f"the first and last in {start:.6g} to {stop:.6g} s")
        ours = clocks.window_frequency(rising, first - EDGE_TOLERANCE, last + EDGE_TOLERANCE)
        if abs(ours / f - 1) > FREQUENCY_TOLERANCE:
            raise sim.SimError(f"probe of band {band:.0f} from {start:.4g} s: the deck read {f:.7g} Hz, "
                               f"the waveform {ours:.7g} Hz")
        if preset > 0:
            if int(band) in at_preset:
                raise sim.SimError(f"band {band:.0f} was counted twice at the preset")
            at_preset[int(band)] = f
            order.append(int(band))

    # the controller's search for each target in turn, counting each band once
    expected = []
    picked = {}
    for target in targets:
        def frequency_of(band):
            if band not in at_preset:
                raise sim.SimError(f"the search counts band {band}, which the deck did not probe")
            return at_preset[band]
        visited, band, no_band = bands.search(frequency_of, bands.limit(target))
        expected += [b for b in visited if b not in expected]
        picked[target] = (band, no_band)
    if order != expected:
        raise sim.SimError(f"the deck counted bands {order}, the controller's search counts {expected}")
    searches = [fields for _, fields in records(log_text, "search")]
    tuned = [fields for _, fields in records(log_text, "tuned")]
    if len(searches) != len(targets) or len(tuned) != len(targets):
        raise sim.SimError(f"the tune deck printed {len(searches)} searches and {len(tuned)} tunings "
                           f"for {len(targets)} targets")
    vpreset = probes[-1][6]
    out = {}
    for target, search_fields, tuned_fields in zip(targets, searches, tuned):
        band, no_band = picked[target]
        deck_target, deck_band = need(search_fields, ["target", "search_band"], "search")
        tuned_band, vctrl, f = need(tuned_fields, ["band", "tuned_v", "tuned_f"], "tuned")
        if deck_target != target or int(deck_band) != band or int(tuned_band) != band:
            raise sim.SimError(f"the deck chose band {deck_band:.0f} for {deck_target:.4g} Hz and tuned band "
                               f"{tuned_band:.0f}; the controller's search keeps band {band} for {target:.4g} Hz")
        # the tuned point is a probe of that band off the preset, or the preset itself
        tuned_probes = [p for p in probes if int(p[0]) == band and p[2] == vctrl and p[5] == f]
        if not tuned_probes:
            raise sim.SimError(f"the tuned point {vctrl:.4f} V, {f:.6g} Hz of band {band} is no probe's")
        out[target] = dict(band=band, no_band=no_band, vctrl=vctrl, f=f, vpreset=vpreset,
                           probes=sum(1 for p in probes if int(p[0]) == band and p[1] == 0))
    return out


def deck_spacing(lead, lag, start, step, deck, label):
    """The spacing of the edges a deck read from start, once they are checked against the waveform.

    meas may take a crossing that it interpolates up to a step before its start, or pass over
    one less than a step after it, so the deck's first leading edge may lie up to two steps
    before start, or be the second after start when the first lies within two steps of it.
    """
    lead = np.asarray(lead, dtype=float)
    lag = np.asarray(lag, dtype=float)
    e1, e2, l1, l2 = deck
    index = int(np.argmin(np.abs(lead - e1))) if lead.size else -1
    if index < 0 or abs(lead[index] - e1) > EDGE_TOLERANCE or index + 1 >= lead.size:
        raise sim.SimError(f"{label}: the deck's leading edge {e1:.6g} s is not the waveform's")
    skipped = lead[(lead >= start) & (lead < lead[index] - EDGE_TOLERANCE)]
    if lead[index] < start - 2 * step or np.any(skipped > start + 2 * step):
        raise sim.SimError(f"{label}: the deck read from {e1:.6g} s, not the first edge after {start:.6g} s")
    leading = [lead[index], lead[index + 1]]
    expected = list(leading)
    for edge in leading:
        after = lag[lag > edge]
        if after.size == 0:
            raise sim.SimError(f"{label}: no lagging edge after {edge:.6g} s")
        expected.append(after[0])
    if np.max(np.abs(np.array(deck) - np.array(expected))) > EDGE_TOLERANCE:
        raise sim.SimError(f"{label}: the deck's edges {list(deck)} are not the waveform's {expected}")
    return clocks.pair_spacing(lead, lag, lead[index], 2)[0]


def trim_decisions(log_text, wave, vdd, skip, first, window, period_hint, step):
    """Check the measure deck's trim decisions against its waveform and the controller's search.

    Returns [(final, fail, [(trial, error)])] for Q and Qb.
    """
    edges = {name: measure.edges(wave["time"], wave[f"v({name})"], vdd / 2) for name in ("i", "q", "ib", "qb")}
    decisions = records(log_text, "decision")
    finals = records(log_text, "final")
    if len(decisions) != 2 * quadtrim.BITS or len(finals) != 2:
        raise sim.SimError(f"the measure deck printed {len(decisions)} decisions and {len(finals)} results, "
                           f"expected {2 * quadtrim.BITS} and 2")
    out = []
    for pair, (lead, lag) in enumerate((("i", "q"), ("ib", "qb"))):
        readings = []
        for k in range(quadtrim.BITS):
            labels, fields = decisions[pair * quadtrim.BITS + k]
            if labels != [pair, k]:
                raise sim.SimError(f"decision {labels} printed where decision {[pair, k]} belongs")
            trial, start, e1, e2, l1, l2, error = need(
                fields, ["trial", "read_from", "lead_first", "lead_second", "lag_first", "lag_second", "error"],
                "decision")
            expected_start = first + (quadtrim.BITS * pair + k) * window + skip
            if abs(start - expected_start) > EDGE_TOLERANCE:
                raise sim.SimError(f"decision {pair} {k} read from {start:.6g} s, its window from "
                                   f"{expected_start:.6g} s")
            ours = deck_spacing(edges[lead], edges[lag], start, step, (e1, e2, l1, l2), f"decision {pair} {k}")
            if abs((ours - 90.0) - error) > ERROR_TOLERANCE:
                raise sim.SimError(f"decision {pair} {k}: the deck's error {error:.6f} deg, the waveform's "
                                   f"{ours - 90:.6f} deg")
            if not 0.5 * period_hint < e2 - e1 < 1.5 * period_hint:
                raise sim.SimError(f"decision {pair} {k}: a period of {e2 - e1:.4g} s, far from {period_hint:.4g} s")
            readings.append((int(trial), error))
        final, fail = quadtrim.replay(readings)
        labels, fields = finals[pair]
        (deck_final,) = need(fields, ["final"], "final")
        if labels != [pair] or int(deck_final) != final:
            raise sim.SimError(f"the deck kept code {deck_final:.0f} for pair {pair}; the controller keeps {final}")
        out.append((final, fail, readings))
    return out
