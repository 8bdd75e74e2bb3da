"""Behavioural loop model: fit at the corner, decks and measurements"""

import os
from concurrent.futures import ThreadPoolExecutor
import re
import shutil
import sys
from dataclasses import dataclass, field, replace
from pathlib import Path

import numpy as np
from scipy import optimize

from . import measure, noise, sim
from .measure import _number, _samples

ROOT = Path(__file__).resolve().parents[1]
N = 16
BANDS = 8
WINDOW_LOW = 0.2
WINDOW_HEADROOM = 0.2
COUNT_LIMIT = 127
COUNT_CYCLES = 32
ICP_RATIO = (1.0, 1.5, 2.0, 3.0)
LD_WINDOW = 60e-12
SUPPLY_RANGE = (0.665, 0.735)
TEMP_RANGE = (-20.0, 105.0)
KELVIN_PER_VOLT = 100.0
OSDI = ("build/qclk_osc.osdi", "build/qclk_lpf.osdi")
VVP = "build/logic/qclk_ctrl_cosim.vvp"

SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}


def log(text):
    print(f"model: {text}", file=sys.stderr, flush=True)


# numbers and netlists

def spice_number(text):
    """A SPICE number with its scale suffix (10k, 4.2p, 1meg)."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkgt])?[a-z]*", text.strip().lower())
    if not match:
        raise ValueError(f"{text!r} is not a SPICE number")
    return float(match.group(1)) * SUFFIX.get(match.group(2), 1.0)


def filter_values(netlist):
    """R1, C1 and C2 of the lpf subcircuit, before rscale and cscale."""
    body = re.search(r"^\.subckt\s+lpf\b.*?^\.ends", netlist, re.M | re.S | re.I)
    if not body:
        raise ValueError("no .subckt lpf in the netlist")
    values = {}
    for name in ("R1", "C1", "C2"):
        line = re.search(rf"^{name}\s+\S+\s+\S+\s+\{{?\s*([^*}}\s]+)\s*\*\s*[rc]scale\s*\}}?", body.group(0), re.M | re.I)
        if not line:
            raise ValueError(f"no scaled {name} in the lpf subcircuit")
        values[name.lower()] = spice_number(line.group(1))
    if min(values.values()) <= 0:
        raise ValueError(f"filter values must be positive: {values}")
    return values


def subckt_ports(netlist, name):
    """Port names of a subcircuit, continuation lines joined."""
    text = re.sub(r"\n\+", " ", netlist)
    line = re.search(rf"^\.subckt\s+{name}\s+([^\n]*)", text, re.M | re.I)
    if not line:
        raise ValueError(f"no .subckt {name} in the netlist")
    return [port for port in line.group(1).split() if "=" not in port]


# tuning curves

@dataclass
class Fit:
    """The model's parameters at one corner."""

    vdd: float
    temp: float
    vmid: float
    bands: list                      # (f0, f1, f2) a band: f = f0 + f1 dv + f2 dv^2, dv = vctrl - vmid
    icp: float                       # A at code 0
    vpreset: float
    r1: float
    c1: float
    c2: float
    ron: float = 1e3                 # ohm, the preset switch at vctrl = vpreset
    rscale: float = 1.0
    cscale: float = 1.0
    kpush: float = 0.0               # Hz/V
    ktemp: float = 0.0               # Hz/K
    fit_error: float = 0.0           # worst |f_fit / f - 1| over the points
    extra: dict = field(default_factory=dict)

    def coefficients(self, band):
        if self.bands[band] is None:
            raise ValueError(f"band {band} was not fitted")
        return self.bands[band]

    def frequency(self, band, vctrl, vdd=None, temp=None):
        f0, f1, f2 = self.coefficients(band)
        dv = np.asarray(vctrl, dtype=float) - self.vmid
        freq = f0 + f1 * dv + f2 * dv * dv
        if vdd is not None:
            freq = freq + self.kpush * (vdd - self.vdd)
        if temp is not None:
            freq = freq + self.ktemp * (temp - self.temp)
        return freq

    def kvco(self, band, vctrl):
        _, f1, f2 = self.coefficients(band)
        return f1 + 2 * f2 * (vctrl - self.vmid)

    @property
    def window(self):
        return WINDOW_LOW, self.vdd - WINDOW_HEADROOM

    def params(self):
        """Global .param values for model/pll.spice."""
        values = {"vmid": self.vmid, "kpush": self.kpush, "ktemp": self.ktemp, "icp_a": self.icp,
                  "r1": self.r1, "c1": self.c1, "c2": self.c2, "ron": self.ron, "tau_ld": LD_WINDOW}
        # a band not fitted runs at zero, and the model never selects it
        for band, coefficients in enumerate(self.bands):
            f0, f1, f2 = coefficients or (0.0, 0.0, 0.0)
            values.update({f"f0_{band}": f0, f"f1_{band}": f1, f"f2_{band}": f2})
        return values


def fit_band(vctrl, freq, vmid):
    """Least-squares quadratic about vmid; returns (f0, f1, f2) and the worst relative error."""
    volts = _samples("vctrl", vctrl, 3)
    hertz = _samples("freq", freq, 3)
    if volts.size != hertz.size:
        raise ValueError(f"vctrl holds {volts.size} points but freq holds {hertz.size}")
    if np.any(hertz <= 0):
        raise ValueError("every frequency must be positive")
    if np.unique(volts).size < 3:
        raise ValueError("a quadratic needs three distinct control voltages")
    f2, f1, f0 = np.polyfit(volts - _number("vmid", vmid), hertz, 2)
    error = np.max(np.abs((f0 + f1 * (volts - vmid) + f2 * (volts - vmid) ** 2) / hertz - 1))
    if f1 <= 0:
        raise ValueError(f"frequency falls with vctrl (slope {f1:.4g} Hz/V)")
    return (float(f0), float(f1), float(f2)), float(error)


def lock_point(fit, band, target):
    """Control voltage where the band runs at target, with Kvco there; None outside the window."""
    low, high = fit.window
    f_low, f_high = fit.frequency(band, low), fit.frequency(band, high)
    if not f_low <= target <= f_high:
        return None
    vctrl = optimize.brentq(lambda v: fit.frequency(band, v) - target, low, high, xtol=1e-9)
    return float(vctrl), float(fit.kvco(band, vctrl))


def search_count(fit, band, fref):
    """The band search's /4 count over 32 reference cycles with vctrl at vpreset."""
    return COUNT_CYCLES * fit.frequency(band, fit.vpreset) / (4 * _number("fref", fref))


def search_bands(fit, fref):
    """Bands the search can pick: the fastest with count at most 127, and its neighbour when a count
    sits within one of the limit, so that the count's own +/-1 can move the choice."""
    counts = [search_count(fit, band, fref) for band in range(BANDS)]
    allowed = [band for band in range(BANDS) if counts[band] < COUNT_LIMIT + 1]
    if not allowed:
        raise ValueError(f"no band counts {COUNT_LIMIT} or less at {fref / 1e6:.2f} MHz")
    picked = min(allowed)
    cases = {picked}
    if counts[picked] > COUNT_LIMIT - 1 and picked + 1 < BANDS:
        cases.add(picked + 1)
    if picked > 0 and counts[picked - 1] < COUNT_LIMIT + 2:
        cases.add(picked - 1)
    return picked, sorted(cases)


# loop dynamics

def closed_loop_bandwidth(icp, r1, c1, c2, kvco, n, delay):
    """Highest frequency where the closed-loop phase transfer falls through -3 dB."""
    def excess(log_f):
        return noise.closed_loop(np.exp(log_f), icp, r1, c1, c2, kvco, n, delay) - 1 / np.sqrt(2)

    grid = np.linspace(np.log(1e4), np.log(1e10), 1200)
    values = excess(grid)
    crossings = np.flatnonzero((values[:-1] >= 0) & (values[1:] < 0))
    if not crossings.size:
        raise ValueError("the closed loop never falls through -3 dB between 10 kHz and 10 GHz")
    k = crossings[-1]
    return float(np.exp(optimize.brentq(excess, grid[k], grid[k + 1], xtol=1e-12)))


def loop_cases(fit, refs, code=0):
    """Bandwidth and margin at the lock point of every band the search can pick at each reference."""
    icp = fit.icp * ICP_RATIO[code]
    r1, c1, c2 = fit.r1 * fit.rscale, fit.c1 * fit.cscale, fit.c2 * fit.cscale
    cases = []
    for fref in refs:
        _, bands = search_bands(fit, fref)
        for band in bands:
            point = lock_point(fit, band, N * fref)
            if point is None:
                continue
            vctrl, kvco = point
            delay = 0.5 / fref
            cases.append({"fref": fref, "band": band, "vctrl": vctrl, "kvco": kvco,
                          "bw": closed_loop_bandwidth(icp, r1, c1, c2, kvco, N, delay),
                          "pm": noise.phase_margin_deg(icp, r1, c1, c2, kvco, N, delay)})
    if not cases:
        raise ValueError("no band the search can pick reaches the target in the window")
    return cases


# measurements on model runs

def lock_time(time, lock, release, level=0.5):
    """Seconds from the reset's release to the lock flag's first rise after it."""
    rises = measure.edges(time, lock, level)
    rises = rises[rises > _number("release", release)]
    if not rises.size:
        raise ValueError("the lock flag never rises after reset")
    return float(rises[0] - release)


def window_margin(time, vctrl, vdd, start, low=WINDOW_LOW, headroom=WINDOW_HEADROOM):
    """Least distance of vctrl from the window (low to vdd - headroom) after start; negative outside."""
    time = _samples("time", time, 2)
    vctrl = _samples("vctrl", vctrl, 2)
    vdd = _samples("vdd", vdd, 2)
    if not time.size == vctrl.size == vdd.size:
        raise ValueError("time, vctrl and vdd differ in length")
    after = time >= _number("start", start)
    if not np.any(after):
        raise ValueError(f"no sample after {start:.6g} s")
    return float(min(np.min(vctrl[after] - low), np.min(vdd[after] - headroom - vctrl[after])))


def lock_held(time, lock, start):
    """True when the lock flag stays high from start to the end."""
    time = _samples("time", time, 2)
    lock = _samples("lock", lock, 2)
    after = time >= _number("start", start)
    if not np.any(after):
        raise ValueError(f"no sample after {start:.6g} s")
    return bool(np.all(lock[after] > 0.5))


def reference_source(fref, first_edge, vdd, name="ref"):
    """A smooth square reference of 30 ps edges, low before first_edge, crossing vdd/2 there."""
    sharpness = 2 * np.arctanh(0.8) / (2 * np.pi * fref * 30e-12)
    start = first_edge - 0.25 / fref
    wave = f"{vdd / 2}*(1+tanh({sharpness:.4f}*sin(2*pi*{fref:.9g}*(time-{first_edge:.9g}))))"
    return f"B{name} {name} 0 V={{time < {start:.9g} ? 0 : {wave}}}"


def step_reference_edge(fb_edge, fref, sign=+1):
    """Time of the first reference edge for a phase step of 1/8 of a period; sign +1 puts fb early."""
    if sign not in (+1, -1):
        raise ValueError(f"sign must be +1 or -1, got {sign!r}")
    return float(fb_edge + sign / (8 * _number("fref", fref)))


# runs from reset

RELEASE = 5e-9
# the supply and temperature ramp: held to RAMP_START, then to the pair that
# slows the ring most over RAMP_FIRST, to the pair that speeds it most over
# RAMP_SECOND, held for RAMP_HOLD
RAMP_START = 2.5e-6
RAMP_FIRST = 0.8e-6
RAMP_SECOND = 1.6e-6
RAMP_HOLD = 0.2e-6
# a run without the ramp ends at its lock, or here
SWEEP_STOP = 2.6e-6
RESET_COLUMNS = ["v(lock)", "v(vctrl)", "v(vdd)", "v(b0)", "v(b1)", "v(b2)"]


def ramp_corners(fit):
    """((vdd, temp) that slows the ring most, (vdd, temp) that speeds it most), from the fit's signs."""
    slow = (SUPPLY_RANGE[0] if fit.kpush > 0 else SUPPLY_RANGE[1],
            TEMP_RANGE[0] if fit.ktemp > 0 else TEMP_RANGE[1])
    fast = (SUPPLY_RANGE[1] if fit.kpush > 0 else SUPPLY_RANGE[0],
            TEMP_RANGE[1] if fit.ktemp > 0 else TEMP_RANGE[0])
    return slow, fast


def reset_controls(fit, fref, ramp):
    """Supply, temperature, reference and reset for a run from reset, the ramp
    after RAMP_START if asked; returns the lines and the ramp's end (None without)."""
    lines = ["Vss vss 0 0", f"Vvpreset vpreset 0 {fit.vpreset:.6g}",
             reference_source(fref, 1e-9, fit.vdd),
             f"Vrst rst_n 0 PWL(0 0 {RELEASE:.6g} 0 {RELEASE + 20e-12:.6g} 1)"]
    if not ramp:
        return lines + [f"Vdd vdd 0 {fit.vdd:.6g}", "Vdtemp dtemp 0 0"], None
    slow, fast = ramp_corners(fit)
    times = [0, RAMP_START, RAMP_START + RAMP_FIRST, RAMP_START + RAMP_FIRST + RAMP_SECOND,
             RAMP_START + RAMP_FIRST + RAMP_SECOND + RAMP_HOLD]
    supply = [fit.vdd, fit.vdd, slow[0], fast[0], fast[0]]
    kelvin = [0, 0, slow[1] - fit.temp, fast[1] - fit.temp, fast[1] - fit.temp]

    def pwl(values, scale):
        return " ".join(f"{t:.6g} {v * scale:.6g}" for t, v in zip(times, values))

    lines += [f"Vdd vdd 0 PWL({pwl(supply, 1)})", f"Vdtemp dtemp 0 PWL({pwl(kelvin, 1 / KELVIN_PER_VOLT)})"]
    return lines, times[-1]


def loop_from_reset(fit, fref, folder, ramp):
    """The model loop with the logic from reset: to the ramp's end with it, else
    to the lock flag's rise (or SWEEP_STOP). Returns the waveforms and the planned end."""
    spent = sim.cpu_seconds()
    lines, end = reset_controls(fit, fref, ramp)
    stop = end if ramp else SWEEP_STOP
    body = "\n".join(lines + [
        "xpll ref vctrl zero fb div4 ld cp_en preset vpreset b0 b1 b2 icp0 icp1 vdd dtemp vss qclk_pll",
        "xlogic ref rst_n div4 ld bias_en ring_en preset cp_en b0 b1 b2 icp0 icp1 lock vdd vss qclk_logic",
        ".ic v(vctrl)=0 v(zero)=0 v(xpll.i)=1 v(xpll.q)=0"])
    name = f"lock_{fref / 1e6:.3f}".replace(".", "p")
    wave = run_model(name, fit, folder, stop, body, RESET_COLUMNS, until=None if ramp else "v(lock) > 0.5")
    log(f"cpu {name} {sim.cpu_seconds() - spent:.1f} s")
    return wave, stop


def final_band(wave):
    return int(round(wave["v(b0)"][-1] + 2 * wave["v(b1)"][-1] + 4 * wave["v(b2)"][-1]))


# decks

def header_lines(fit):
    lines = [f".param {key}={value:.9g}" for key, value in fit.params().items()]
    return lines + [f'.include "{ROOT / "model/pll.spice"}"', f'.include "{ROOT / "model/logic.spice"}"']


def osdi_preloaded():
    """True when signoff's start-up file already loads the model's OSDI files."""
    folder = os.environ.get("SPICE_USERINIT_DIR")
    init = Path(folder, ".spiceinit") if folder else None
    if not init or not init.exists():
        return False
    text = init.read_text()
    return all(str(ROOT / path) in text for path in OSDI)


def control_block(stop, step, data, columns, osdi=True, until=None):
    lines = [".control", "set num_threads=1", "option klu method=trap"]
    if osdi:
        lines += [f"pre_osdi {ROOT / path}" for path in OSDI]
    if until:
        lines.append(f"stop when {until}")
    lines += [f"tran {step} {stop} 0 {step} uic", sim.MARK_END, f"wrdata {data} {' '.join(columns)}", ".endc"]
    return "\n".join(lines)


def bits(band):
    return [band & 1, band >> 1 & 1, band >> 2 & 1]


def run_model(name, fit, folder, stop, body, columns, header=None, osdi=None, until=None):
    """Run one model deck; header is the corner's SPICE header (models, params) if any, and osdi
    says whether the deck loads the OSDI files itself (by default unless signoff's start-up does).

    With until (an ngspice condition such as "v(lock) > 0.5") the run ends where it first holds,
    so the caller must check what it measures for itself.
    """
    folder = Path(folder)
    if osdi is None:
        osdi = not osdi_preloaded()
    vvp = ROOT / VVP
    if not vvp.exists():
        raise sim.SimError(f"{vvp} is missing: run make first")
    # a copy under another name, renamed into place, so that a run beside this one that
    # is reading the logic keeps its own whole file
    staged = folder / f"qclk_ctrl.{name}.vvp"
    shutil.copy(vvp, staged)
    os.replace(staged, folder / "qclk_ctrl.vvp")
    for path in OSDI:
        if not (ROOT / path).exists():
            raise sim.SimError(f"{ROOT / path} is missing: run make first")
    # keep only what is written and what the stop condition reads
    saved = list(dict.fromkeys(list(columns) + re.findall(r"v\([^()]*\)", until or "")))
    deck = "\n".join(header_lines(fit) + [
        f".param rscale={fit.rscale:.6g} cscale={fit.cscale:.6g} vdd={fit.vdd:.6g}",
        body, f".save {' '.join(saved)}", control_block(stop, 1e-11, f"{name}.dat", columns, osdi, until)])
    includes = (header,) if header else ()
    sim.run(name, deck, folder, 0.0 if until else stop, includes)
    return sim.read_wrdata(folder / f"{name}.dat", columns)


def locks_from_reset(fit, frefs, folder, ramp):
    """Runs from reset at each reference, two at a time, each its own ngspice process:
    the [(fref, wave, lock time)] of those that locked, and the others as text."""
    with ThreadPoolExecutor(max_workers=2) as pool:
        waves = list(pool.map(lambda fref: loop_from_reset(fit, fref, folder, ramp)[0], frefs))
    locks, failed = [], []
    for fref, wave in zip(frefs, waves):
        try:
            locked = lock_time(wave["time"], wave["v(lock)"], RELEASE)
        except ValueError as error:
            failed.append(f"{fref / 1e6:.3f} MHz: {error}")
            continue
        log(f"{fref / 1e6:.3f} MHz: lock {locked * 1e6:.3f} us in band {final_band(wave)}")
        sim.figure("lock_time_us", locked * 1e6)
        locks.append((fref, wave, locked))
    return locks, failed


def bench_end(start, fitted, failed):
    """A model bench's CPU figures; a run that did not lock fails the bench."""
    sim.figure("cpu_fit_s", fitted - start)
    sim.figure("cpu_s", sim.cpu_seconds() - start)
    if failed:
        raise sim.SimError("no lock: " + "; ".join(failed))


def anchored(fit, band, vctrl, target):
    """A copy of fit whose band runs at target at vctrl, its slope and curvature kept."""
    f0, f1, f2 = fit.coefficients(band)
    bands = list(fit.bands)
    bands[band] = (f0 + target - float(fit.frequency(band, vctrl)), f1, f2)
    return replace(fit, bands=bands)


def step_response(fit, band, vctrl, fref, folder, cycles=40, sign=+1, header=None, osdi=None, anchor=True):
    """The model loop open of the logic: band fixed, vctrl preset, fb early (sign +1) or late by
    1/8 of a reference period at the first edge, the pump enabled once that pair has passed.

    With anchor, the band's curve is shifted to run at 16 fref at vctrl, since the caller's preset
    is the transistors' own lock point and the fit's offset there would read as a frequency step.
    Returns the reference edges after the pump's enable and the offsets fb - ref there (s).
    """
    folder = Path(folder)
    period = 1 / _number("fref", fref)
    if not 0 <= band < BANDS:
        raise ValueError(f"band {band} is not 0 to {BANDS - 1}")
    if anchor:
        fit = anchored(fit, band, vctrl, N * fref)

    # the divider's first edge from the preset, reference idle
    probe = 4e-9 + period
    fixed = "\n".join([
        f"Vdd vdd 0 {fit.vdd:.6g}", "Vss vss 0 0", "Vdtemp dtemp 0 0",
        f"Vvpreset vpreset 0 {vctrl:.6g}", "Vpreset preset 0 0",
        *(f"Vb{k} b{k} 0 {bit}" for k, bit in enumerate(bits(band))),
        "Vicp0 icp0 0 0", "Vicp1 icp1 0 0",
        "xpll ref vctrl zero fb div4 ld cp_en preset vpreset b0 b1 b2 icp0 icp1 vdd dtemp vss qclk_pll",
        f".ic v(vctrl)={vctrl:.6g} v(zero)={vctrl:.6g} v(xpll.i)=1 v(xpll.q)=0"])
    wave = run_model("step_probe", fit, folder, probe, "\n".join([fixed, "Vref ref 0 0", "Vcp_en cp_en 0 0"]),
                     ["v(fb)"], header, osdi)
    edges = measure.edges(wave["time"], wave["v(fb)"], 0.5)
    # the divider's output starts high, so the bridge's rise at time zero is no edge
    edges = edges[edges > 1e-9]
    if not edges.size:
        raise sim.SimError("the model's divider gave no edge in the probe")

    # reference 1/8 period after (or before) the first fb edge, pump on after that pair; a later
    # fb edge would leave the PFD holding the earlier one and read a lead of nearly a period
    edge = edges[0]
    if edge - 0.375 / fref < 0:
        raise sim.SimError(f"the first fb edge at {edge:.4g} s leaves no room for a reference before it")
    first = step_reference_edge(edge, fref, sign)
    enable = max(first, edge) + 0.25e-9
    stop = enable + cycles * period
    body = "\n".join([fixed, reference_source(fref, first, fit.vdd),
                      f"Vcp_en cp_en 0 PWL(0 0 {enable:.9g} 0 {enable + 20e-12:.9g} 1)"])
    wave = run_model("step", fit, folder, stop, body, ["v(ref)", "v(fb)", "v(vctrl)"], header, osdi)
    ref_edges = measure.edges(wave["time"], wave["v(ref)"], fit.vdd / 2)
    fb_edges = measure.edges(wave["time"], wave["v(fb)"], 0.5)
    ref_edges = ref_edges[ref_edges > enable]
    if ref_edges.size < cycles // 2:
        raise sim.SimError(f"{ref_edges.size} reference edges after the enable, expected about {cycles}")
    return ref_edges, measure.lock_offsets(ref_edges, fb_edges)


# fitting runs on the transistor blocks at the corner

# the preset switch's resistance: its slope over 20 mV either side of vpreset,
# where the preset's last approach runs
PRESET_SPAN = 0.02

# The pump's gain near lock: the charge a reference cycle against fb lateness,
# pfd, pump and bias on transistors at mid-window, on cp_transfer's circuit and
# at its resolving settings (design review J1: at chgtol 1e-14 and a fixed 3 ps
# step the charge at 2 ps was off by up to 70%). Zero lateness for
# SLOPE_OPENING cycles from the supply's ramp (Q(0) moved 1.90, 1.52, 0.17,
# -0.055, -0.077 fC over cycles 0 to 4 at tt), then one cycle a point in rising
# order, each reached from a neighbour, with three cycles at zero between -10
# and +10 ps: Q(0) is read from the last of them and their spread is the run's
# resolution. At tt a point's second cycle moved its charge by at most 0.002 fC
# (a trial at two cycles a point, 24 Dec 2026). The slope is the least-squares
# line through the five charges.
SLOPE_POINTS_PS = (0, 10, -10, 20, -20)
SLOPE_OPENING = 5
SLOPE_SWEEP_PS = (-20, -10, 0, 0, 0, 10, 20)
SLOPE_ZEROS = 3
SLOPE_PERIOD = 3.2e-9
SLOPE_EDGE = 25e-12
# a cycle's lateness at the pfd pins is taken as its scheduled point within this
SLOPE_LATE_TOLERANCE_PS = 2.0
# the solver: cp_transfer's resolving settings, the step free up to tmax
# between the pulses and landing on every corner of ref and fb through the
# mark sources; rshunt (1 TOhm a node, under 1 pA) as there. At tt and
# mid-window, reltol 5e-4 and chgtol 1e-17 read the slope 29.81 uA against 29.83
# at reltol 1e-4, Q(0)'s spread 0.0016 fC (0.06 ps), in 70 CPU s on a loaded
# machine against 177 alone at reltol 1e-4 (hand runs of this run's deck,
# schematic, 24 and 25 Dec 2026)
SLOPE_OPTIONS = ".option method=trap klu reltol=5e-4 chgtol=1e-17 rshunt=1e12"
SLOPE_TSTEP = 1e-12
SLOPE_TMAX = 100e-12

OSC_STEP = 2.5e-12
# frequency-only runs: 52 steps a cycle of the fastest the ring can run there, 50 checked
STEPS_A_CYCLE = 52
STEPS_CHECKED = 50
DRIFT_HEADROOM = 1.05
# each control level held OSC_HOLD, read after OSC_SKIP: a window of 0.75 ns,
# 1.5 periods (three crossings) down to 2.0 GHz; at tt a 0.55 ns window read
# every band's frequency within 1.4e-4 of the 1.15 ns one it replaced, a tenth
# of the quadratic's own fit error (model, tt, 24 Dec 2026)
OSC_SETTLE = 0.6e-9
OSC_HOLD = 1.2e-9
OSC_SKIP = 0.45e-9
OSC_POINTS = 4
# The solver's settings of the fitting runs, tried in this order where an
# operating point is not found: rshunt is 1 TOhm from every node to ground
# (0.7 pA at vdd, under a thousandth of any leakage here), and noopiter goes to
# gmin stepping without a plain Newton start. Once the redrawn leaves listed
# their devices in another order, band 1's operating point at tt ran to NaN on
# every node under the plain settings and under rshunt alone, and the drift
# runs' under rshunt with noopiter (doc/failures.md, the osc deck). Only the
# solver's path changes; the circuit is the same in each.
OSC_OPTION_SETS = (".options method=trap abstol=1e-10 rshunt=1e12 noopiter",
                   ".options method=trap abstol=1e-10 rshunt=1e12",
                   ".options method=trap abstol=1e-10")
OSC_OPTIONS = OSC_OPTION_SETS[0]
# what a log holds when the operating point or the first time step was not found
NO_OPERATING_POINT = re.compile(r"operating point could not be simulated|Transient solution failed|"
                                r"Timestep too small", re.I)


def run_settled(name, body, folder, stop, includes, outputs):
    """sim.run with each of OSC_OPTION_SETS in turn while the operating point is not found.

    body holds OSC_OPTIONS, which each try replaces; outputs is a glob of the
    files the deck writes, removed before each try so that none is stale.
    """
    folder = Path(folder)
    for k, options in enumerate(OSC_OPTION_SETS):
        for stale in folder.glob(outputs):
            stale.unlink()
        try:
            log_text = sim.run(name, body.replace(OSC_OPTIONS, options, 1), folder, stop, includes)
        except sim.SimError:
            text = (folder / f"{name}.log").read_text() if (folder / f"{name}.log").exists() else ""
            if k + 1 == len(OSC_OPTION_SETS) or not NO_OPERATING_POINT.search(text):
                raise
            (folder / f"{name}.log").rename(folder / f"{name}.try{k + 1}.log")
            log(f"{name}: no operating point under '{options}', trying the next settings")
            continue
        if k:
            log(f"{name}: ran under '{options}'")
        return log_text


def oscillator_bench(vdd_source):
    """The vco with its bias, bits through kit buffers and the phase buffers as load.

    Parameters b0, b1, b2 and vsup; the control voltage is the source Vtune.
    """
    lines = [
        f"Vsup vdd 0 {vdd_source}",
        "Vbench vbench 0 {vsup}",
        "Vbit0 bit0 0 {b0*vsup}", "Vbit1 bit1 0 {b1*vsup}", "Vbit2 bit2 0 {b2*vsup}",
        "Ven en_in 0 {vsup}",
        "xbuf_b0 0 vbench bit0 band0 BUFx2_ASAP7_75t_R",
        "xbuf_b1 0 vbench bit1 band1 BUFx2_ASAP7_75t_R",
        "xbuf_b2 0 vbench bit2 band2 BUFx2_ASAP7_75t_R",
        "xbuf_en 0 vbench en_in en BUFx2_ASAP7_75t_R",
        "Rtune vtune vctrl 100",
        "Cw_vctrl vctrl 0 {cwire}",
        "xbias en ibias_cp ibias_vco vpreset vdd 0 bias",
        "Cw_vpreset vpreset 0 {cwire}",
        "xvco vctrl ibias_vco en band0 band1 band2 p0 p90 p180 p270 vdd 0 vco",
        # the pump's reference leg as the bias sees it
        "NPR1 pr1 ibias_cp vdd vdd pmos_lvt l=20n nfin=8",
        "NPR2 pr2 ibias_cp pr1 vdd pmos_lvt l=20n nfin=8",
        "NPR3 ibias_cp ibias_cp pr2 vdd pmos_lvt l=20n nfin=8",
        "Vtrim_lo trim_lo_in 0 0", "Vtrim_hi trim_hi_in 0 {vsup}",
        "xbuf_t0 0 vbench trim_lo_in trim_lo BUFx2_ASAP7_75t_R",
        "xbuf_t4 0 vbench trim_hi_in trim_hi BUFx2_ASAP7_75t_R",
    ]
    for node in ("p0", "p90", "p180", "p270"):
        lines += [f"xpb_{node} {node} out_{node} trim_lo trim_lo trim_lo trim_lo trim_hi vdd 0 phase_buf",
                  f"Cload_{node} out_{node} 0 20f"]
    return "\n".join(lines)


def plateau_windows(count):
    return [(OSC_SETTLE + k * OSC_HOLD + OSC_SKIP, OSC_SETTLE + (k + 1) * OSC_HOLD) for k in range(count)]


def plateau_source(levels):
    """PWL control voltage holding each level for OSC_HOLD after OSC_SETTLE, with 20 ps steps."""
    points = [f"0 {levels[0]:.6f}"]
    for k, level in enumerate(levels):
        start = OSC_SETTLE + k * OSC_HOLD
        if k:
            points.append(f"{start + 20e-12:.6g} {level:.6f}")
        points.append(f"{start + OSC_HOLD:.6g} {level:.6f}")
    return "Vtune vtune 0 PWL(" + " ".join(points) + ")"


def crossing_frequency(time, volts):
    """Frequency from the first zero crossing to the last one of the same direction, so that a
    window of a few periods at the slow bands still holds whole periods."""
    rising = measure.edges(time, volts, 0.0, rising=True)
    falling = measure.edges(time, volts, 0.0, rising=False)
    if rising.size + falling.size < 3:
        raise ValueError(f"{rising.size + falling.size} zero crossings, a whole period needs 3")
    same = rising if falling.size == 0 or (rising.size and rising[0] < falling[0]) else falling
    other = falling if same is rising else rising
    periods = same.size - 1
    if periods < 1:
        raise ValueError("no whole period in the window")
    points = np.count_nonzero((time >= same[0]) & (time < same[-1]))
    if points < STEPS_CHECKED * periods:
        raise ValueError(f"{points / periods:.1f} time points a cycle, under the {STEPS_CHECKED} of a frequency reading")
    # count every crossing between the two ends, as half periods, for a check
    halves = np.count_nonzero((other > same[0]) & (other < same[-1])) + periods
    if halves != 2 * periods:
        raise ValueError("rising and falling crossings do not alternate")
    return float(periods / (same[-1] - same[0]))


def plateau_frequencies(time, diff, count):
    """Frequency of the differential ring output in each plateau's window."""
    found = []
    for a, b in plateau_windows(count):
        inside = (time >= a) & (time <= b)
        found.append(crossing_frequency(time[inside], diff[inside]))
    return np.array(found)


def oscillator_runs(env, cases, name, levels, step=OSC_STEP):
    """One transient a case (band, vsup, temp) in one ngspice process, vctrl stepped over levels."""
    folder = Path(env["dir"])
    stop = OSC_SETTLE + len(levels) * OSC_HOLD
    control = [".control", "set num_threads=1"]
    for k, (band, vsup, temp) in enumerate(cases):
        b = bits(band)
        # the temperature goes after reset, which restores the deck's own
        control += [f"alterparam b0={b[0]}", f"alterparam b1={b[1]}", f"alterparam b2={b[2]}",
                    f"alterparam vsup={vsup:.6g}", "reset", f"option temp={temp:.6g}",
                    f"tran {step:.4g} {stop} 0 {step:.4g}", f"wrdata {name}_{k}.txt v(p0) v(p180)"]
    control += [sim.MARK_END, ".endc"]
    body = "\n".join([OSC_OPTIONS, f".param b0=0 b1=0 b2=0 vsup={float(env['vdd']):.6g}",
                      oscillator_bench("{vsup}"), plateau_source(levels),
                      ".ic v(p0)=0.3 v(p180)=0 v(p90)=0.15 v(p270)=0.15", "\n".join(control)])
    run_settled(name, body, folder, stop, (env["header"], env["netlist"], ROOT / "design/vco.spice"), f"{name}_*.txt")
    result = []
    for k, case in enumerate(cases):
        wave = sim.read_wrdata(folder / f"{name}_{k}.txt", ["v(p0)", "v(p180)"])
        if wave["time"][-1] < stop * (1 - 1e-6):
            raise sim.SimError(f"{name} case {k} stopped at {wave['time'][-1]:.4g} s")
        try:
            result.append(plateau_frequencies(wave["time"], wave["v(p0)"] - wave["v(p180)"], len(levels)))
        except ValueError as error:
            raise sim.SimError(f"{name} case {case}: {error}") from error
    return result


def pump_and_bias(env):
    """Icp at code 0 and vpreset from a DC sweep of vctrl over the window, bias and vco at the corner."""
    folder = Path(env["dir"])
    vdd = float(env["vdd"])
    low, high = WINDOW_LOW, vdd - WINDOW_HEADROOM
    netlist = Path(env["netlist"]).read_text()
    ports = subckt_ports(netlist, "cpump")
    wiring = {"up": "up", "upb": "upb", "dn": "dn", "dnb": "dnb", "ibias": "ibias_cp", "vctrl": "vctrl",
              "en": "cp_en", "vdd": "vdd", "vss": "0"}
    unknown = [port for port in ports if port not in wiring and not re.fullmatch(r"icp\d", port)]
    if unknown:
        raise sim.SimError(f"cpump has ports the model bench does not know: {unknown}")
    pump = "xcpump " + " ".join(wiring.get(port, "0") for port in ports) + " cpump"
    states = {"up": (1, 0), "dn": (0, 1)}
    control = [".control", "set num_threads=1"]
    for name, (up, dn) in states.items():
        control += [f"alter Vup_src dc = {up * vdd}", f"alter Vupb_src dc = {(1 - up) * vdd}",
                    f"alter Vdn_src dc = {dn * vdd}", f"alter Vdnb_src dc = {(1 - dn) * vdd}",
                    f"dc Vctrl {low:.4f} {high + 0.0025:.4f} 0.005",
                    f"wrdata pump_{name}.txt i(Vctrl) v(vpreset)"]
    control += ["let time = v(vctrl)", sim.MARK_END, ".endc"]
    body = "\n".join([
        OSC_OPTIONS,
        f"Vdd vdd 0 {vdd}", "Vbench vbench 0 {vdd}",
        "Vup_src up_src 0 0", "Vupb_src upb_src 0 0", "Vdn_src dn_src 0 0", "Vdnb_src dnb_src 0 0",
        "Ven_src en_src 0 {vdd}", "Vband_src band_src 0 0",
        *(f"xbuf_{pin} 0 vbench {pin}_src {pin} BUFx2_ASAP7_75t_R" for pin in ("up", "upb", "dn", "dnb")),
        "xbuf_en 0 vbench en_src en BUFx2_ASAP7_75t_R",
        "xbuf_cp 0 vbench en_src cp_en BUFx2_ASAP7_75t_R",
        "xbuf_band 0 vbench band_src band BUFx2_ASAP7_75t_R",
        "xbias en ibias_cp ibias_vco vpreset vdd 0 bias",
        "xvco vctrl ibias_vco en band band band p0 p90 p180 p270 vdd 0 vco",
        pump,
        f"Vctrl vctrl 0 {(low + high) / 2:.4f}",
        "\n".join(control)])
    run_settled("pump_bias", body, folder, high, (env["header"], env["netlist"], ROOT / "design/vco.spice"), "pump_*.txt")
    current = {}
    for name in states:
        data = sim.read_wrdata(folder / f"pump_{name}.txt", ["i", "vpreset"])
        current[name] = data
    vctrl = current["up"]["time"]
    iup = current["up"]["i"]
    idn = -current["dn"]["i"]
    if np.min(iup) <= 0 or np.min(idn) <= 0:
        raise sim.SimError("the pump does not source on up and sink on dn over the window")
    middle = (low + high) / 2
    icp = float(np.interp(middle, vctrl, (iup + idn) / 2))
    vpreset = float(np.mean(current["up"]["vpreset"]))
    return {"icp": icp, "vpreset": vpreset, "iup_mid": float(np.interp(middle, vctrl, iup)),
            "idn_mid": float(np.interp(middle, vctrl, idn)),
            "mismatch": float(np.max(np.abs(iup - idn) / ((iup + idn) / 2)))}


def preset_switch(env, vpreset):
    """The lpf's preset switch on transistors, preset high through a kit buffer: its
    resistance from vctrl to vpreset, the slope over vpreset +/- PRESET_SPAN."""
    folder = Path(env["dir"])
    vdd = float(env["vdd"])
    # the sweep's points as the deck writes them, so that its end is the run's stop
    low = round(vpreset - PRESET_SPAN, 5)
    high = round(low + 2 * PRESET_SPAN, 5)
    body = "\n".join([
        OSC_OPTIONS,
        f"Vdd vdd 0 {vdd}", "Vbench vbench 0 {vdd}", "Vpreset_src preset_src 0 {vdd}",
        "xbuf_preset 0 vbench preset_src preset BUFx2_ASAP7_75t_R",
        f"Vvpreset vpreset 0 {vpreset:.5f}",
        "xlpf vctrl vpreset preset vdd 0 lpf",
        f"Vctrl vctrl 0 {vpreset:.5f}",
        ".control", "set num_threads=1",
        f"dc Vctrl {low:.5f} {high + 1e-6:.6f} {PRESET_SPAN:.5f}",
        "wrdata preset_switch.txt i(Vctrl)",
        "let time = v(vctrl)", sim.MARK_END, ".endc"])
    run_settled("preset_switch", body, folder, high, (env["header"], env["netlist"]), "preset_switch.txt")
    data = sim.read_wrdata(folder / "preset_switch.txt", ["i"])
    volts, amps = data["time"], -data["i"]
    if volts.size < 3:
        raise sim.SimError(f"the preset switch run gave {volts.size} points")
    slope = (amps[-1] - amps[0]) / (volts[-1] - volts[0])
    if slope <= 0:
        raise sim.SimError("the preset switch does not conduct from vctrl to vpreset")
    return float(1 / slope)


def pump_path_circuit(deck=ROOT / "benches" / "cp_transfer.sp"):
    """The circuit of the cp_transfer bench, between its "* circuit" and "* end of circuit" lines:
    the ref and fb sources through 1 kOhm and kit inverters, pfd, pump, bias and their static bits."""
    lines = Path(deck).read_text().splitlines()
    try:
        first, last = lines.index("* circuit"), lines.index("* end of circuit")
    except ValueError:
        raise sim.SimError(f"{deck} does not mark its circuit with '* circuit' and '* end of circuit'") from None
    if last <= first + 1:
        raise sim.SimError(f"{deck} holds no circuit between its marks")
    return lines[first + 1:last]


def slope_schedule(opening=SLOPE_OPENING, sweep=SLOPE_SWEEP_PS):
    """fb lateness (ps) of each reference cycle of the charge-slope run."""
    if opening < 2:
        raise ValueError(f"an opening of {opening} cycles holds no whole cycle after the supply's ramp")
    run = max((len(list(g)) for z, g in __import__("itertools").groupby(sweep) if z == 0), default=0)
    if run < SLOPE_ZEROS:
        raise ValueError(f"the sweep holds {run} cycles at zero in a row, {SLOPE_ZEROS} needed")
    return [0.0] * opening + [float(p) for p in sweep]


def _ps(seconds):
    return f"{seconds * 1e12:.4f}".rstrip("0").rstrip(".") + "p"


def slope_sources(cycles, period=SLOPE_PERIOD, edge=SLOPE_EDGE):
    """The run's dt source (fb lateness, stepped a quarter period after the ref
    edge before the cycle that takes it) and the mark sources refmark and
    fbmark, PWL copies of ref's and fb's corners: ngspice sets no breakpoint
    for a B-source, and these let the step grow between the pulses and still
    land on every edge. Returns (lines, stop)."""
    if not cycles:
        raise ValueError("no cycles")
    if any(abs(late) * 1e-12 >= period / 4 - edge for late in cycles):
        raise ValueError("a lateness reaches the quarter period where it is stepped")
    count = len(cycles)
    dt = ["vdt dt 0 pwl(0 " + f"{cycles[0]:g}"]
    for k in range(1, count):
        if cycles[k] != cycles[k - 1]:
            at = (k - 0.75) * period
            dt.append(f"+ {_ps(at)} {cycles[k - 1]:g} {_ps(at + 0.01 * period)} {cycles[k]:g}")
    dt[-1] += ")"

    def marks(name, lateness):
        lines, last = [f"v{name} {name} 0 pwl(0 1"], 0.0
        for k in range(count):
            start = k * period + lateness[k] * 1e-12
            rise = k * period + period / 2 + lateness[min(k + 1, count - 1)] * 1e-12
            kept = [(t, v) for t, v in [(start, 1), (start + edge, 0), (rise, 0), (rise + edge, 1)] if t > last]
            if kept:
                lines.append("+ " + " ".join(f"{_ps(t)} {v}" for t, v in kept))
                last = kept[-1][0]
        lines[-1] += ")"
        return lines

    stop = (count - 0.25) * period
    return dt + marks("refmark", [0.0] * count) + marks("fbmark", list(cycles)), stop


def slope_points(rows, cycles, period=SLOPE_PERIOD, zeros=SLOPE_ZEROS, opening=SLOPE_OPENING):
    """Each cycle of the run taken as the schedule's cycle at its ref edge.

    rows are cp_transfer's (ref edge, lateness, vctrl, charge); the first
    `opening` cycles are left out. Returns (points, spread): points is
    {lateness ps: (lateness s, charge C)} from the last cycle of each point;
    spread the widest difference of charge over the last `zeros` cycles at zero.
    """
    rows = np.asarray(rows, dtype=float)
    if rows.ndim != 2 or rows.shape[1] != 4 or rows.shape[0] < 2:
        raise ValueError("the cycle table must hold rows of edge, lateness, level and charge")
    index = np.rint(rows[:, 0] / period).astype(int)
    if np.any(np.abs(rows[:, 0] - index * period) > period / 8):
        raise ValueError("a ref edge is more than an eighth of a period off its cycle")
    if np.any(np.diff(index) != 1):
        raise ValueError("the run's cycles are not one after another")
    if index[0] < 0 or index[0] > opening or index[-1] != len(cycles) - 1:
        raise ValueError(f"the run holds cycles {index[0]} to {index[-1]}, the schedule {opening} to {len(cycles) - 1}")
    held = {}
    for (_, late, _, charge), k in zip(rows, index):
        point = float(cycles[k])
        if abs(late * 1e12 - point) > SLOPE_LATE_TOLERANCE_PS:
            raise ValueError(f"cycle {k} is late by {late * 1e12:+.2f} ps, its point {point:+g} ps")
        if k >= opening:
            held.setdefault(point, []).append((k, late, charge))
    if len(held.get(0.0, [])) < zeros:
        raise ValueError(f"{len(held.get(0.0, []))} cycles at zero lateness after the opening, {zeros} needed")
    last = [charge for _, _, charge in held[0.0][-zeros:]]
    points = {point: seen[-1][1:] for point, seen in held.items()}
    return points, float(max(last) - min(last))


def pump_slope(env, vctrl, cycles=None):
    """The pump's charge slope near zero lateness (A, charge over time), the
    points {lateness ps: (lateness s, charge C)} that it is fitted on, and the
    spread of Q(0) over the run's zero cycles (C), its resolution."""
    from . import cp_transfer
    folder = Path(env["dir"])
    vdd = float(env["vdd"])
    cycles = slope_schedule() if cycles is None else cycles
    sources, stop = slope_sources(cycles)
    body = "\n".join([
        f".param per={_ps(SLOPE_PERIOD)} edge={_ps(SLOPE_EDGE)}",
        f"vdd vdd 0 pwl(0 0 300p {vdd})", "vss vss 0 0",
        *sources,
        *pump_path_circuit(),
        f"vctl vctrl 0 {vctrl:.5f}",
        SLOPE_OPTIONS,
        ".save v(ref) v(fb) i(vctl) v(vctrl)",
        f".tran {SLOPE_TSTEP:.4g} {stop:.6g} 0 {SLOPE_TMAX:.4g} uic",
        ".control", "set num_threads=1", "run", "wrdata pump_slope.txt v(ref) v(fb) i(vctl) v(vctrl)",
        sim.MARK_END, ".endc"])
    sim.run("pump_slope", body, folder, stop, (env["header"], env["netlist"]))
    data = np.loadtxt(folder / "pump_slope.txt", ndmin=2)
    keep = np.concatenate([[True], np.diff(data[:, 0]) > 0])
    data = data[keep]
    rows = cp_transfer.cycle_charges(data[:, 0], data[:, 1], data[:, 3], data[:, 5], data[:, 7], vdd)
    try:
        points, spread = slope_points(rows, cycles)
    except ValueError as error:
        raise sim.SimError(f"pump slope run: {error}") from error
    missing = [p for p in SLOPE_POINTS_PS if p not in points]
    if missing:
        raise sim.SimError(f"the pump slope run has no cycle at {missing} ps")
    late = np.array([points[p][0] for p in SLOPE_POINTS_PS])
    charge = np.array([points[p][1] for p in SLOPE_POINTS_PS])
    slope = float(np.polyfit(late, charge, 1)[0])
    if slope <= 0:
        raise sim.SimError(f"the pump's charge falls with fb lateness near zero ({slope:.3g} A)")
    return slope, {p: points[p] for p in SLOPE_POINTS_PS}, spread


def band_runs(env, chosen, levels, vmid, vdd, temp):
    """Each chosen band at the control levels, its fitted curve and the worst fit error."""
    # each band at four control voltages, one run a band: band 0, the fastest, at 2.5 ps and
    # each other one at the step of the band above it where that was run
    coefficients, worst, found = [None] * BANDS, 0.0, {}
    for band in chosen:
        above = found.get(band - 1)
        step = 1 / (STEPS_A_CYCLE * float(np.max(above))) if above is not None else OSC_STEP
        spent = sim.cpu_seconds()
        found[band] = freq = oscillator_runs(env, [(band, vdd, temp)], f"bands_{band}", levels, step)[0]
        log(f"cpu band {band} {sim.cpu_seconds() - spent:.1f} s")
        coefficients[band], error = fit_band(levels, freq, vmid)
        worst = max(worst, error)
        log(f"band {band}: " + " ".join(f"{f / 1e9:.4f}" for f in freq) + f" GHz, fit error {error * 100:.3f}%")
    # the measured points, for the tuning curves' plot
    with open(Path(env["dir"]) / "tuning.csv", "w") as handle:
        handle.write("band,vctrl_v,f_hz\n")
        for band in chosen:
            handle.writelines(f"{band},{volts:.5f},{hertz:.6g}\n" for volts, hertz in zip(levels, found[band]))

    return coefficients, worst, found


def pump_parts(env, vmid):
    """The pump's DC currents and vpreset, the preset switch and the pump's charge slope."""
    # pump, bias and filter
    spent = sim.cpu_seconds()
    pump = pump_and_bias(env)
    log(f"cpu pump_bias {sim.cpu_seconds() - spent:.1f} s")
    log(f"pump {pump['iup_mid'] * 1e6:.2f} uA up, {pump['idn_mid'] * 1e6:.2f} uA down, "
        f"vpreset {pump['vpreset']:.4f} V")
    spent = sim.cpu_seconds()
    ron = preset_switch(env, pump["vpreset"])
    log(f"cpu preset_switch {sim.cpu_seconds() - spent:.1f} s")
    log(f"preset switch {ron / 1e3:.2f} kOhm at vpreset")
    # the pump's gain is its charge slope near lock, not its DC current
    spent = sim.cpu_seconds()
    icp, points, spread = pump_slope(env, vmid)
    log(f"cpu pump_slope {sim.cpu_seconds() - spent:.1f} s")
    log(f"pump slope run: Q(0) spread {spread * 1e15:.4f} fC over {SLOPE_ZEROS} cycles ({spread / icp * 1e12:.3f} ps)")
    log(f"pump charge slope {icp * 1e6:.2f} uA near zero at {vmid:.3f} V, {icp / pump['icp']:.3f} of the DC "
        f"current; charge " + ", ".join(f"{p:+g} ps {q * 1e15:+.3f} fC" for p, (_, q) in sorted(points.items())))
    return pump, ron, (icp, points, spread)


def fit_corner(env, fref=312.5e6, bands=None, drift=True):
    """The model's parameters from transistor runs of the blocks at this corner; the pushing and
    temperature runs sit at the lock point for fref.

    bands names the bands to fit (all by default); drift=False leaves out the pushing and
    temperature runs, and kpush and ktemp stay zero, for a caller that holds vdd and temp.
    """
    vdd, temp = float(env["vdd"]), float(env["temp"])
    low, high = WINDOW_LOW, vdd - WINDOW_HEADROOM
    levels = list(np.linspace(low, high, OSC_POINTS))
    vmid = (low + high) / 2
    chosen = sorted(set(range(BANDS) if bands is None else bands))
    if not chosen or any(band not in range(BANDS) for band in chosen):
        raise ValueError(f"bands {bands} are not a choice of 0 to {BANDS - 1}")
    if drift and len(chosen) < BANDS:
        raise ValueError("the drift runs sit on the band that the search picks, so they need every band")

    # the pump, bias and filter runs need no band, so they run beside the band runs on a
    # second process; each part's "cpu" line then counts every run that ended during it
    with ThreadPoolExecutor(max_workers=1) as pool:
        pumped = pool.submit(pump_parts, env, vmid)
        coefficients, worst, found = band_runs(env, chosen, levels, vmid, vdd, temp)
        pump, ron, (icp, points, spread) = pumped.result()
    values = filter_values(Path(env["netlist"]).read_text())
    fit = Fit(vdd=vdd, temp=temp, vmid=vmid, bands=coefficients, icp=icp, vpreset=pump["vpreset"],
              ron=ron, rscale=sim.param("rscale"), cscale=sim.param("cscale"), fit_error=worst, **values)
    fit.extra = {"pump_mismatch": pump["mismatch"], "icp_dc": pump["icp"],
                 "slope_spread": spread}
    if not drift:
        return fit

    # pushing and temperature at the lock point for fref
    target = N * fref
    band, _ = search_bands(fit, fref)
    point = lock_point(fit, band, target)
    vctrl = point[0] if point else vmid
    cases = [(band, SUPPLY_RANGE[0], temp), (band, SUPPLY_RANGE[1], temp),
             (band, vdd, TEMP_RANGE[0]), (band, vdd, TEMP_RANGE[1])]
    # the fitted band there, and 5% over it for the supply and temperature steps
    step = 1 / (STEPS_A_CYCLE * DRIFT_HEADROOM * float(fit.frequency(band, vctrl)))
    spent = sim.cpu_seconds()
    edges = [freq[0] for freq in oscillator_runs(env, cases, "drift", [vctrl], step)]
    log(f"cpu drift {sim.cpu_seconds() - spent:.1f} s")
    fit.kpush = float((edges[1] - edges[0]) / (SUPPLY_RANGE[1] - SUPPLY_RANGE[0]))
    fit.ktemp = float((edges[3] - edges[2]) / (TEMP_RANGE[1] - TEMP_RANGE[0]))
    fit.extra.update({"drift_band": band, "drift_vctrl": vctrl})
    log(f"band {band} at {vctrl:.4f} V: Kpush {fit.kpush / 1e9:.3f} GHz/V, "
        f"{fit.ktemp / 1e6:.3f} MHz/K")
    return fit
