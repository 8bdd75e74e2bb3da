#!/usr/bin/env python3
"""Monitor accuracy under mismatch"""

import os
import re
import shutil
import subprocess
import sys
from collections import Counter
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from qclk import bist, mismatch, monitor, sim  # noqa: E402

DETECTOR_DECK = ROOT / "benches/monitor_detector.sp"
DECK = ROOT / "benches/monitor.sp"
# the controller's logic alone on the same bus and clocks: the edges at which
# the monitor's bits move, the schedule of every die's controller run
SCHEDULE_DECK = ROOT / "benches/monitor_schedule.sp"
IMAGE = "build/logic/qclk_ctrl_cosim.vvp"
# qclk_ctrl's BIST run in Icarus on given readings (tb/tb_bist_replay.sv)
BIST_IMAGE = "build/logic/bist_replay.vvp"
# ngspice processes at once, one as signoff gives a command bench one core
PARALLEL = int(os.environ.get("QCLK_PARALLEL", "1"))
# Q and Qb trim codes of the injected skews: the nominal die is read at
# codes 0, 16 and 31 first, and the codes nearest -6, 0 and +6 deg on it
# replace these for every die
SKEW_CODES = {-6: 0, 0: 16, 6: 31}
SKEWS = [-6, 0, 6]
# the controller reads the skews in this order: the first with the duties of
# I and Q, the others keeping them (window bit 7)
READ_ORDER = [0, -6, 6]
PERIOD = 200e-12
# detector run: buffers' start, then each state skips one period and reads three
START = 1.2e-9
SKIP = PERIOD
READ = 3 * PERIOD
READ_PERIODS = 3
# fixed steps tried in turn where a detector run stops with "timestep too small"
DETECTOR_STEPS = ["4p", "2p"]
# (sel, pol): the duties of I and Q, then the XOR of I/Q and of Q/I (inputs
# exchanged), each in both pol states
XOR_STATES = [(0, 0), (0, 1), (1, 0), (1, 1)]
STATES = [(4, 0), (4, 1), (5, 0), (5, 1)] + XOR_STATES
# check of the fitted levels: the nominal die's XNOR at 0 deg held for 30 ns;
# at ss_hot vdet still moved 0.15 deg a ns after 14 ns, since the filter dips
# while the buffers start and its slow pole there is near 3 ns
SETTLED_STATE = (0, 0, 1)
SETTLED_PERIODS = 150
# controller run: reference, first bus write, cycles of a qerr-alone reading
TREF = 3.2e-9
BUS_START = 20e-9
QUICK_CYCLES = 178
KEEP_CYCLES = 66
CLOCK_HIGH = 40e-12
# grids tried in turn where a controller run stops with "timestep too small"
# (step, span): a breakpoint every step for span after each reference edge;
# 16 ps, or 12 ps over 60 ps, stopped at a comparator clock edge, and 12 ps
# over 84 ps at the doubled wire load
GRIDS = [(12e-12, 120e-12), (8e-12, 120e-12)]
# on a schedule, the grid's span after an edge at which the comparator clock
# falls (the ladder code moves, the comparator resets; no decision): with no
# grid there the run stopped 21 ps after such an edge, at the end of the
# bridges' ramps; 48 ps ran with the same registers (Monitor: accuracy bench, Time step)
FALL_SPAN = 48e-12
TMAX = "500p"
# ngspice ends a line at a $ after a blank: the kit's $x= $y= would hide the draw
KIT_COMMENT = re.compile(r"\s\$.*$", re.M)


def image():
    done = subprocess.run(["make", "-s", IMAGE, BIST_IMAGE], cwd=ROOT, capture_output=True, text=True)
    if done.returncode != 0:
        raise sim.SimError(f"make {IMAGE} {BIST_IMAGE} failed: {done.stdout}{done.stderr}")
    return ROOT / IMAGE


def standard_plan():
    """The states that the controller reads, one period skipped and three read:
    all eight at the first skew of READ_ORDER, the XOR's four at the others."""
    return [(skew, sel, pol, READ_PERIODS) for skew in SKEWS
            for sel, pol in (STATES if skew == READ_ORDER[0] else XOR_STATES)]


def calibration_plan():
    """The XOR's four states at each skew code, for the I to Q spacing alone."""
    return [(skew, sel, pol, READ_PERIODS) for skew in SKEWS for sel, pol in XOR_STATES]


def windows(plan):
    """Detector run: {(skew, sel, pol): (start, stop)} of each state's reading, and the end."""
    found, time = {}, START
    for skew, sel, pol, periods in plan:
        found[(skew, sel, pol)] = (time + SKIP, time + SKIP + periods * PERIOD)
        time += SKIP + periods * PERIOD
    return found, time


def pwl(name, plan, level_of, vdd):
    """A source stepping with the plan's states: level_of(skew, sel, pol) is 0 or 1."""
    points, previous = [], None
    time = START
    for skew, sel, pol, periods in plan:
        value = vdd * level_of(skew, sel, pol)
        if previous is None:
            points.append((0, value))
        elif value != previous:
            points += [(time - 10e-12, previous), (time + 10e-12, value)]
        previous = value
        time += SKIP + periods * PERIOD
    return f"v{name} {name} 0 pwl(" + " ".join(f"{t:.6g} {v:.6g}" for t, v in points) + ")"


def code_bit(skew, n):
    return SKEW_CODES[skew] >> n & 1


def prepare_detector(run, seed, header, cells, vdd, plan, step=DETECTOR_STEPS[0]):
    run.mkdir(parents=True, exist_ok=True)
    (run / "monitor_detector.dat").unlink(missing_ok=True)
    shutil.copyfile(DETECTOR_DECK, run / "monitor_detector.sp")
    _, stop = windows(plan)
    # the first .option seed holds, so the die's comes ahead of the header's
    lines = [f"* {run.name}", f".option seed={seed}" if seed else "* nominal die",
             f'.include "{header}"', f'.include "{cells}"', f".param tstep={step} tstop={stop:.6g}"]
    lines += [pwl("sel0", plan, lambda skew, sel, pol: sel & 1, vdd),
              pwl("sel1", plan, lambda skew, sel, pol: sel >> 1 & 1, vdd),
              pwl("sel2", plan, lambda skew, sel, pol: sel >> 2 & 1, vdd),
              pwl("pol", plan, lambda skew, sel, pol: pol, vdd)]
    # codes as levels through 1.2 kOhm in the deck
    for n in range(5):
        lines.append(pwl(f"code_q{n}", plan, lambda skew, sel, pol, n=n: code_bit(skew, n), vdd))
    (run / "monitor_detector_run.spice").write_text("\n".join(lines) + "\n")
    return stop


def ngspice(run, deck, stop):
    done = subprocess.run(["ngspice", "-b", deck], cwd=run, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (run / (Path(deck).stem + ".log")).write_text(log)
    if bad := sim.ERROR.search(log):
        raise sim.SimError(f"{run.name}: ngspice: {bad.group(0).strip()} (see {run / deck})")
    reached = re.findall(r"^reached_end = (\S+)", log, re.M)
    if not reached:
        raise sim.SimError(f"{run.name}: the run printed no end time; it may have aborted")
    if float(reached[-1]) < stop * (1 - 1e-6):
        raise sim.SimError(f"{run.name}: the run stopped at {float(reached[-1]):.4g} s, before {stop:.4g} s")
    return logged_seconds(run, deck)


def logged_seconds(run, deck):
    """The analysis seconds that a run's log records (rusage, printed after a stop too): elapsed time,
    which counts waiting for a core."""
    log = (run / (Path(deck).stem + ".log")).read_text()
    cpu = re.findall(r"^Total analysis time \(seconds\) = (\S+)", log, re.M)
    if not cpu:
        raise sim.SimError(f"{run.name}: the log of {deck} records no analysis time")
    return float(cpu[-1])


def finer(run, deck, stop, settings, prepare, describe):
    """The deck after prepare(setting), for each setting in turn until a run gets past
    "timestep too small": the setting that served and the seconds of every run."""
    seconds = 0.0
    for setting in settings:
        prepare(setting)
        try:
            return setting, seconds + ngspice(run, deck, stop)
        except sim.SimError as error:
            if "Timestep too small" not in str(error) or setting == settings[-1]:
                raise
            print(f"monitor: {run.parent.name}/{run.name}: timestep too small {describe(setting)}, "
                  f"run again on the next", file=sys.stderr, flush=True)
            seconds += logged_seconds(run, deck)


def detector_run(run, seed, header, cells, vdd, plan, steps=DETECTOR_STEPS):
    """The detector deck at the first of steps that reaches its end: its end, seconds summed and step."""
    _, stop = windows(plan)
    step, seconds = finer(run, "monitor_detector.sp", stop, steps,
                          lambda step: prepare_detector(run, seed, header, cells, vdd, plan, step),
                          lambda step: f"at a {step} step")
    return stop, seconds, step


def detector(run, seed, header, cells, vdd, plan=None):
    """Held levels {(skew, sel, pol): volts}, measured errors {skew: deg}, the run's seconds and step,
    and I's mean period after the buffers' start."""
    plan = plan or standard_plan()
    stop, seconds, step = detector_run(run, seed, header, cells, vdd, plan)
    names = ["i", "q", "ib", "qb", "x", "f1", "vdet"]
    data = sim.read_wrdata(run / "monitor_detector.dat", names)
    spans, _ = windows(plan)
    levels, slope = monitor.held_levels(data["time"], data["x"], data["f1"], spans, PERIOD)
    measured = {}
    for skew in SKEWS:
        # the selection moves the buffers' load, so the truth is read where the XOR is
        start, _ = spans[(skew, 0, 0)]
        _, stop_ = spans[(skew, 1, 1)]
        measured[skew] = monitor.rising_error_deg(data["time"], data["i"], data["q"], vdd, start, stop_)
    period = monitor.mean_period(data["time"], data["i"], vdd / 2, START, stop)
    return levels, slope, measured, seconds, step, period


def settled(run, header, cells, vdd, step):
    """vdet of the nominal die held in one state until settled, at the step of its fitted levels:
    (state, level, drift, seconds)."""
    plan = [SETTLED_STATE + (SETTLED_PERIODS,)]
    stop, seconds, _ = detector_run(run, 0, header, cells, vdd, plan, [step])
    data = sim.read_wrdata(run / "monitor_detector.dat", ["i", "q", "ib", "qb", "x", "f1", "vdet"])
    last = monitor.period_means(data["time"], data["vdet"], stop - 10 * PERIOD, stop, PERIOD)
    level = float(np.mean(last[5:]))
    drift = float(np.mean(last[5:]) - np.mean(last[:5]))
    return SETTLED_STATE, level, drift, seconds


def grid(stop, step, span, edges=None, short=()):
    """Breakpoints every step over the start and for span after each reference
    edge, or after the edges of a schedule alone (indices k, edges at 1 ns + k TREF),
    for FALL_SPAN alone after those of short."""
    points = [(k * step, 1e-3 * (k % 2)) for k in range(int(0.9e-9 / step))]
    count = int((stop - 1e-9) / TREF) + 1
    every = [k * step for k in range(int(round(span / step)) + 1)]
    fall = every[:int(round(FALL_SPAN / step)) + 1]
    short = set(short)
    for cycle in (range(count) if edges is None else [k for k in edges if k < count]):
        edge = 1e-9 + cycle * TREF - 10e-12
        offsets = fall if edges is not None and cycle in short else every
        for k, offset in enumerate(offsets):
            points.append((edge + offset, 1e-3 * (k % 2)))
    return "vgrid grid 0 pwl(" + " ".join(f"{t:.6e} {v:g}" for t, v in points) + ")"


def sampler(vdd, edges=None):
    """The sampling pulse of cmp_out, 60 to 40 ps before each reference edge or
    before the edges of a schedule alone: its four corners are breakpoints, a
    fifth of a run's points where it comes every edge."""
    if edges is None:
        return f"vsample sample 0 pulse(0 {vdd:g} {1e-9 - 60e-12:.6e} 5p 5p 10p {TREF:.6e})"
    points = ["0 0"]
    for k in edges:
        edge = 1e-9 + k * TREF
        points += [f"{edge - 60e-12:.6e} 0", f"{edge - 55e-12:.6e} {vdd:g}", f"{edge - 45e-12:.6e} {vdd:g}",
                   f"{edge - 40e-12:.6e} 0"]
    return "vsample sample 0 pwl(" + " ".join(points) + ")"


def clocks(stop):
    """d_source rows of the reference, rising at 1 ns + k TREF, and of the divided clock.

    Every digital event is an analog time point, so both clocks rise and fall
    on the same times, high for CLOCK_HIGH: the logic uses rising edges alone,
    a qerr-alone reading uses no divider count, and the watchdog is unarmed
    while the sequencer rests in OFF.
    """
    rows = ["* reference and divided clock", "0 0s 0s"]
    edge = 1e-9
    while edge < stop:
        rows += [f"{edge:.6e} 1s 1s", f"{edge + CLOCK_HIGH:.6e} 0s 0s"]
        edge += TREF
    return "\n".join(rows) + "\n"


def step_source(name, times, vdd):
    """A source at 0 V that rises to vdd at the first time of times, 20 ps edges."""
    if not times:
        return f"v{name} {name} 0 0"
    return f"v{name} {name} 0 pwl(0 0 {times[0]:.6e} 0 {times[0] + 20e-12:.6e} {vdd:g})"


def logic_schedule(run, vvp, vdd):
    """The (grid, sample) edges at which qclk_ctrl moves the monitor's bits on the
    controller runs' bus and clocks, from the logic alone (monitor_schedule.sp,
    under a second of CPU), and the run's seconds."""
    run.mkdir(parents=True, exist_ok=True)
    (run / "monitor_schedule.raw").unlink(missing_ok=True)
    shutil.copyfile(SCHEDULE_DECK, run / "monitor_schedule.sp")
    shutil.copyfile(vvp, run / "qclk_ctrl_cosim.vvp")
    bus, stop, _ = monitor.skew_bus(BUS_START, TREF, QUICK_CYCLES, KEEP_CYCLES, len(READ_ORDER))
    (run / "monitor_bus.txt").write_text(bus)
    (run / "monitor_clocks.txt").write_text(clocks(stop))
    (run / "monitor_schedule_run.spice").write_text(f"* {run.name}\n.param vdd={vdd:g} tstop={stop:.6g}\n")
    seconds = ngspice(run, "monitor_schedule.sp", stop)
    plan = monitor.schedule(monitor.read_raw(run / "monitor_schedule.raw"), vdd, 1e-9, TREF)
    (run / "monitor_schedule.raw").unlink()
    return plan, seconds


def controller(run, seed, header, cells, vvp, levels, vdd, plan=None):
    """I/Q readings at the skews of READ_ORDER against the held levels of a die.
    plan: the (grid, sample) edges of the logic's schedule, which hold the
    small step and the sampling to the edges at which the monitor's bits move;
    None for every edge. Where a run stops (timestep too small), it runs
    again on the finer grid, on the schedule first and then at every edge."""
    run.mkdir(parents=True, exist_ok=True)
    (run / "monitor.raw").unlink(missing_ok=True)
    shutil.copyfile(DECK, run / "monitor.sp")
    shutil.copyfile(vvp, run / "qclk_ctrl_cosim.vvp")
    bus, stop, switches = monitor.skew_bus(BUS_START, TREF, QUICK_CYCLES, KEEP_CYCLES, len(READ_ORDER))
    (run / "monitor_bus.txt").write_text(bus)
    (run / "monitor_clocks.txt").write_text(clocks(stop))
    lines = [f"* {run.name}", f".option seed={seed}" if seed else "* nominal die",
             f'.include "{header}"', f'.include "{cells}"', f".param tstop={stop:.6g} tstep=4p tmax={TMAX}"]
    for index, skew in enumerate(READ_ORDER):
        for sel in range(8):
            for pol in (0, 1):
                # unread states hold 0 V, which no reading could take for a level
                value = levels.get((skew, sel, pol), 0.0)
                lines.append(f".param level_{index}_{sel}_{pol}={value:.9g}")
    # sk1 and sk2 step the held levels to the second and third skew
    lines += [step_source("sk1", switches[:1], vdd), step_source("sk2", switches[1:2], vdd)]
    # on a schedule, its finer grid before every edge: at ff_cold three dies stopped on the 12 ps
    # grid at the schedule's edges and at every edge alike, and ran at 8 ps at every edge
    settings = ([grid_ + (plan,) for grid_ in GRIDS] + [GRIDS[-1] + (None,)] if plan
                else [grid_ + (None,) for grid_ in GRIDS])

    def write(setting):
        step, span, plan_ = setting
        # the sampling edges are those at which the comparator clock falls
        body = lines + [grid(stop, step, span, plan_ and plan_[0], plan_[1] if plan_ else ()),
                        sampler(vdd, plan_ and plan_[1])]
        (run / "monitor_run.spice").write_text("\n".join(body) + "\n")

    setting, seconds = finer(run, "monitor.sp", stop, settings, write,
                             lambda s: f"on a {s[0] * 1e12:.0f} ps grid over {s[1] * 1e12:.0f} ps"
                             + (" at the schedule's edges" if s[2] else " at every edge"))
    return bus, stop, seconds, setting[2] is not None


def bist_replay(folder, sets):
    """qclk_ctrl's BIST in Icarus on each reading set [(label, period_ps, duties, qerrs)]:
    a probe run a set at the widest limits reads the count, then the cases of
    bist.CASES about it. Returns the misflagged labels, the cases judged, the
    cases that no limit makes and the counts {label: count}."""
    work = folder / "bist"
    work.mkdir(parents=True, exist_ok=True)

    def replay(name, lines):
        (work / f"{name}.txt").write_text("\n".join(lines) + "\n")
        done = subprocess.run(["vvp", "-n", str(ROOT / BIST_IMAGE), f"+cases={name}.txt"],
                              cwd=work, capture_output=True, text=True)
        (work / f"{name}.log").write_text(done.stdout + done.stderr)
        if done.returncode != 0:
            raise sim.SimError(f"the BIST replay {name} ended with code {done.returncode} (see {work / name}.log)")
        return bist.parse(done.stdout)

    widest = (bist.LIMIT_MAX,) * 3
    probe_given = {bist.probe_label(label): (tuple(duties), tuple(qerrs), widest, None)
                   for label, _, duties, qerrs in sets}
    probes = replay("probe", [bist.case_line(bist.probe_label(label), period, duties, qerrs, widest)
                              for label, period, duties, qerrs in sets])
    wrong = bist.judge(probes, probe_given)
    counts = {label: probes[bist.probe_label(label)]["count"] for label, *_ in sets}
    given, lines, undefined = bist.build_cases(sets, counts)
    runs = replay("cases", lines)
    wrong += bist.judge(runs, given)
    rows = ["label,done,fail,count,duty_i,duty_q,duty_ib,duty_qb,qerr_iq,qerr_ibqb,lim_freq,lim_duty,lim_qerr,"
            "should_flag,cycles"]
    for label, run in list(probes.items()) + list(runs.items()):
        should = bist.outside(run["count"], run["duties"], run["qerrs"], run["limits"])
        rows.append(",".join(str(x) for x in (label, run["done"], run["fail"], run["count"], *run["duties"],
                                              *run["qerrs"], *run["limits"], int(should), run["cycles"])))
    (folder / "bist.csv").write_text("\n".join(rows) + "\n")
    return wrong, len(given) + len(probe_given), undefined, counts


def main():
    env = sim.environment()
    vdd = float(env["vdd"])
    folder = Path(env["dir"])
    start = sim.cpu_seconds()
    vvp = image()

    text = KIT_COMMENT.sub("", Path(env["netlist"]).read_text())
    drawn, devices = mismatch.draw(text)
    cells = folder / "cells_drawn.spice"
    cells.write_text(drawn)
    nominal = folder / "cells_nominal.spice"
    nominal.write_text(text)

    def cells_of(seed):
        return nominal if seed == 0 else cells
    dies = [0] + mismatch.seeds(sim.param("mismatch_seeds"))
    if "QCLK_MONITOR_SEEDS" in os.environ:
        dies = [int(x) for x in os.environ["QCLK_MONITOR_SEEDS"].split(",")]
    print(f"monitor: corner {env['corner']}, {devices} transistors drawn, dies {dies}, skews {list(SKEW_CODES)}",
          file=sys.stderr, flush=True)

    calibration = detector(folder / "calibration", 0, env["header"], nominal, vdd, calibration_plan())
    line = {SKEW_CODES[skew]: calibration[2][skew] for skew in SKEWS}
    SKEW_CODES.update(monitor.skew_codes(line, SKEWS))
    print(f"monitor: nominal die at codes " + ", ".join(f"{c}: {e:+.3f}" for c, e in line.items())
          + f" deg; skew codes {SKEW_CODES}", file=sys.stderr, flush=True)

    def die_detector(seed):
        return detector(folder / f"die{seed}" / "detector", seed, env["header"], cells_of(seed), vdd)

    if 0 not in dies:
        raise sim.SimError("the held levels are checked on the nominal die, which this run leaves out")
    with ThreadPoolExecutor(PARALLEL) as pool:
        found = dict(zip(dies, pool.map(die_detector, dies)))
    state, level, drift, settled_seconds = settled(folder / "settled", env["header"], nominal, vdd, found[0][4])
    step_deg = vdd / 180
    held_error = (found[0][0][state] - level) / step_deg
    print(f"monitor: nominal die, state {state}: fitted {found[0][0][state]:.5f} V, settled {level:.5f} V "
          f"({held_error:+.3f} deg, drift over the last 2 ns {drift / step_deg:+.4f} deg); {settled_seconds:.0f} s",
          file=sys.stderr, flush=True)
    for seed, (levels, slope, measured, seconds, step, _) in found.items():
        print(f"monitor: die {seed}: droop slope {slope:.3f}, measured I/Q "
              + ", ".join(f"{measured[s]:+.3f}" for s in SKEW_CODES) + f" deg; {seconds:.0f} s at a {step} step",
              file=sys.stderr, flush=True)

    def job_controller(seed, plan):
        run = folder / f"die{seed}" / "controller"
        bus, stop, seconds, planned = controller(run, seed, env["header"], cells_of(seed), vvp, found[seed][0],
                                                 vdd, plan)
        wave = monitor.read_raw(run / "monitor.raw")
        if planned:
            grid_out, sample_out = monitor.outside_schedule(wave, vdd, 1e-9, TREF, plan)
            if grid_out or sample_out:
                # the bits moved at edges that the logic's schedule did not: run at every edge
                print(f"monitor: die {seed}: bits moved outside the schedule at edges {grid_out} {sample_out}, "
                      f"run again at every edge", file=sys.stderr, flush=True)
                (run / "monitor.raw").unlink()
                *_, again, _ = controller(run, seed, env["header"], cells_of(seed), vvp, found[seed][0], vdd)
                seconds += again
                wave = monitor.read_raw(run / "monitor.raw")
        readings, duties = monitor.judge_skews(wave, bus, stop, vdd, [found[seed][2][skew] for skew in READ_ORDER])
        (run / "monitor.raw").unlink()
        return readings, duties, seconds

    # every die, the nominal one included, runs on the logic's schedule and is
    # checked against it after its run
    plan, schedule_seconds = logic_schedule(folder / "schedule", vvp, vdd)
    edges = int((monitor.skew_bus(BUS_START, TREF, QUICK_CYCLES, KEEP_CYCLES, len(READ_ORDER))[1] - 1e-9) / TREF) + 1
    print(f"monitor: the logic's schedule ({schedule_seconds:.1f} s): the small step after {len(plan[0])} of "
          f"{edges} reference edges, {FALL_SPAN * 1e12:.0f} ps of it after the {len(plan[1])} at which the "
          f"comparator clock falls, cmp_out sampled before those", file=sys.stderr, flush=True)
    with ThreadPoolExecutor(PARALLEL) as pool:
        results = dict(zip(dies, pool.map(lambda seed: job_controller(seed, plan), dies)))

    rows = ["die,skew_deg,code,duties,measured_iq_deg,qerr_iq_deg,error_iq_deg,duty_i,duty_q,detector_s,controller_s"]
    errors = {}
    for seed, (readings, duties, seconds) in results.items():
        for index, (skew, found_) in enumerate(zip(READ_ORDER, readings)):
            how = "read" if index == 0 else "kept"
            rows.append(f"{seed},{skew},{SKEW_CODES[skew]},{how},{found_['measured_iq_deg']:.4f},"
                        f"{found_['qerr_iq_deg']:.1f},{found_['error_iq_deg']:.4f},{duties['duty_i']:.5f},"
                        f"{duties['duty_q']:.5f},{found[seed][3]:.1f},{seconds:.1f}")
            print(f"monitor: die {seed} skew {skew:+d} deg: I/Q reads {found_['qerr_iq_deg']:+.1f} deg against "
                  f"{found_['measured_iq_deg']:+.3f} measured ({found_['error_iq_deg']:+.3f}), duties {how}",
                  file=sys.stderr, flush=True)
            errors[(seed, skew)] = found_["error_iq_deg"]
        print(f"monitor: die {seed}: duties {duties['duty_i'] * 100:.2f}%, {duties['duty_q'] * 100:.2f}%; "
              f"controller run {seconds:.0f} s", file=sys.stderr, flush=True)
    (folder / "monitor.csv").write_text("\n".join(rows) + "\n")
    levels_rows = ["die,skew_deg,sel,pol,level_v"]
    for seed in dies:
        for (skew, sel, pol), value in found[seed][0].items():
            levels_rows.append(f"{seed},{skew},{sel:03b},{pol},{value:.6f}")
    (folder / "levels.csv").write_text("\n".join(levels_rows) + "\n")

    # the BIST on each die's readings at each skew; the /4 clock at a quarter
    # of I's mean frequency on the die's detector run, rounded to the ps
    sets = []
    for seed, (readings, duties, _) in results.items():
        period_ps = round(4 * found[seed][5] * 1e12)
        for skew, reading in zip(READ_ORDER, readings):
            set_duties, set_qerrs = bist.reading_set(duties["duty_i_code"], duties["duty_q_code"],
                                                     reading["qerr_iq_code"])
            sets.append((f"die{seed}_skew{skew:+d}", period_ps, set_duties, set_qerrs))
    misflags, cases, undefined, counts = bist_replay(folder, sets)
    kinds = Counter(name.split("_", 2)[2] for name in undefined)
    print(f"monitor: BIST on {len(sets)} reading sets, {cases} runs judged, counts "
          f"{sorted(set(counts.values()))}; misflagged: {', '.join(misflags) or 'none'}; cases that no limit makes: "
          + (", ".join(f"{n} {kind}" for kind, n in sorted(kinds.items())) or "none"),
          file=sys.stderr, flush=True)

    (seed, skew), error = monitor.worst(errors)
    sim.figure("error_deg", abs(error))
    sim.figure("signed_error_deg", error)
    sim.figure("worst_seed", seed)
    sim.figure("worst_skew_deg", skew)
    sim.figure("devices", devices)
    for skew in SKEWS:
        sim.figure(f"code_skew_{'minus' if skew < 0 else 'plus' if skew > 0 else 'zero'}", SKEW_CODES[skew])
    sim.figure("runs", 2 + 2 * len(dies))
    sim.figure("bist_misflags", len(misflags))
    sim.figure("bist_cases", cases)
    sim.figure("bist_undefined", len(undefined))
    sim.figure("bist_count_min", min(counts.values()))
    sim.figure("bist_count_max", max(counts.values()))
    sim.figure("cpu_s", sim.cpu_seconds() - start)
    sim.figure("held_level_error_deg", abs(held_error))
    sim.figure("held_level_drift_deg", abs(drift / step_deg))
    sim.figure("detector_s", calibration[3] + settled_seconds + sum(found[seed][3] for seed in dies))
    sim.figure("controller_s", schedule_seconds + sum(seconds for _, _, seconds in results.values()))


if __name__ == "__main__":
    try:
        main()
    except (sim.SimError, monitor.MonitorError, bist.BistError, ValueError, OSError) as error:
        print(f"monitor: {error}", file=sys.stderr)
        sys.exit(1)
