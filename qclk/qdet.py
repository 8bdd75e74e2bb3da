"""Quadrature detector figures"""

import sys

import numpy as np

from qclk import measure, runlog, sim

# as in the deck: the phase period, Q's lag in the pol step run, and its times
PERIOD = 200e-12
SKEW_DEG = 6.0
# select settling, then an average over two whole periods
READ_WAIT = 0.4e-9
READ_SPAN = 2 * PERIOD
READ = READ_WAIT + READ_SPAN
SETTLE_RUN = 12.8e-9
FINAL_SPAN = 5 * PERIOD
DECIDE = READ + SETTLE_RUN + FINAL_SPAN
KICK_SPAN = 1e-9
# vdet settled within this of its final value
SETTLE_DEG = 0.1

NODES = ["vdet", "i", "q", "ib", "qb", "xdet.x", "xdet.f1", "i(vdet_supply)",
         "xdet.at", "xdet.ac", "xdet.bt", "xdet.bc"]
# sel code, pol
I_Q, Q_I, DUTY_I = 0, 1, 4
PHASE_READS = [(I_Q, 0), (Q_I, 0), (Q_I, 1), (I_Q, 1), (DUTY_I, 0), (DUTY_I, 1)]
# Q's lag beyond 90 deg in the linearity runs, each in both pol states; 0 is the 90 deg pair
LINEARITY_SKEWS = [-6, -3, 3, 6]
RUNS = len(PHASE_READS) + 2 * len(LINEARITY_SKEWS) + 1


def mean(time, wave, start, stop):
    inside = (time >= start) & (time <= stop)
    t, w = time[inside], wave[inside]
    return np.trapezoid(w, t) / (t[-1] - t[0])


def reading(data, vdd, start, stop):
    """Settled vdet / vdd from one window, before the filter has settled.

    The mean current into the filter (the drop across R1) falls linearly with
    the filter voltage, so a line through the per-period means gives the
    voltage where it is zero.
    """
    time = data["time"]
    level, drop = [], []
    for begin in np.arange(start, stop - PERIOD / 2, PERIOD):
        x_mean = mean(time, data["xdet.x"], begin, begin + PERIOD)
        f1_mean = mean(time, data["xdet.f1"], begin, begin + PERIOD)
        level.append(f1_mean)
        drop.append(x_mean - f1_mean)
    slope, offset = np.polyfit(level, drop, 1)
    return -offset / slope / vdd


def phase_deg(data, lead, lag, start, stop, rising=True):
    """Spacing of each rising (or falling) edge of lead to the next of lag at the detector pins."""
    time = data["time"]
    inside = (time >= start) & (time <= stop)
    level = 0.5 * np.max(data[lead][inside])
    lead_edges = measure.edges(time[inside], data[lead][inside], level, rising)
    lag_edges = measure.edges(time[inside], data[lag][inside], level, rising)
    spacing = [np.min(lag_edges[lag_edges > t] - t) for t in lead_edges if np.any(lag_edges > t)]
    if not spacing:
        raise sim.SimError(f"no {lead} edge with a {lag} edge after it")
    return float(np.mean(spacing)) / PERIOD * 360


def xor_phase_deg(data, lead, lag, start, stop):
    """The phase that an ideal XOR's mean reads: rising and falling spacings averaged."""
    return 0.5 * (phase_deg(data, lead, lag, start, stop, True) + phase_deg(data, lead, lag, start, stop, False))


def split_skew_ps(data, true, complement, start, stop):
    """Worst mean time from an edge of true to the opposite edge of complement nearest it, either edge."""
    time = data["time"]
    inside = (time >= start) & (time <= stop)
    t = time[inside]
    level = 0.5 * np.max(data[true][inside])
    worst = 0.0
    for rising in (True, False):
        lead = measure.edges(t, data[true][inside], level, rising)
        other = measure.edges(t, data[complement][inside], level, not rising)
        if lead.size == 0 or other.size == 0:
            raise sim.SimError(f"no {'rising' if rising else 'falling'} edge of {true} with an opposite one of {complement}")
        # pair only edges within a quarter period, so an edge cut by the window finds no partner
        nearest = [other[np.argmin(np.abs(other - edge))] - edge for edge in lead]
        gaps = [gap for gap in nearest if abs(gap) < PERIOD / 4]
        if not gaps:
            raise sim.SimError(f"no edge of {complement} within a quarter period of one of {true}")
        gap = float(np.mean(gaps))
        if abs(gap) > abs(worst):
            worst = gap
    return worst * 1e12


def chopped_deg(pol0, pol1):
    """XOR phase from the readings vdet / vdd in both pol states, as the four-state average takes them."""
    return 90 * (pol0 + 1 - pol1)


def linearity(phases, readings):
    """Largest departure of readings from the line fitted through them against phases, with its slope and offset."""
    x = np.asarray(phases, dtype=float)
    y = np.asarray(readings, dtype=float)
    if x.ndim != 1 or x.shape != y.shape:
        raise ValueError(f"{x.size} phases against {y.size} readings")
    if x.size < 3:
        raise ValueError(f"a line through {x.size} points shows no departure")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise ValueError("a phase or a reading is not finite")
    if np.ptp(x) <= 0:
        raise ValueError("the phases do not spread")
    slope, offset = np.polyfit(x, y, 1)
    departure = y - (slope * x + offset)
    return float(np.max(np.abs(departure))), float(slope), float(offset)


def duty(data, net, start, stop):
    time = data["time"]
    inside = (time >= start) & (time <= stop)
    level = 0.5 * np.max(data[net][inside])
    rising = measure.edges(time[inside], data[net][inside], level, rising=True)
    falling = measure.edges(time[inside], data[net][inside], level, rising=False)
    high = [np.min(falling[falling > t] - t) for t in rising[:-1]]
    if not high:
        raise sim.SimError(f"no whole period of {net} in the window")
    return float(np.mean(high)) / PERIOD


def read_run(folder, name, stop):
    """One run's waveforms, named by node (and i(vdet_supply)), checked to reach stop."""
    data = sim.read_wrdata(folder / f"{name}.dat", [node if node.startswith("i(") else f"v({node})" for node in NODES])
    if data["time"][-1] < stop * (1 - 1e-6):
        raise sim.SimError(f"{name}.dat ends at {data['time'][-1]:.4g} s, before {stop:.4g} s")
    return {key[2:-1] if key.startswith("v(") else key: value for key, value in data.items()}


def linearity_figures(pairs, vdd):
    """Linearity from {skew: (pol 0 run, pol 1 run)} of sel 000: figures and one row a skew."""
    rows = []
    for skew in sorted(pairs):
        low, high = pairs[skew]
        pin = 0.5 * (xor_phase_deg(low, "i", "q", READ_WAIT, READ) + xor_phase_deg(high, "i", "q", READ_WAIT, READ))
        pol0 = reading(low, vdd, READ_WAIT, READ)
        pol1 = reading(high, vdd, READ_WAIT, READ)
        rows.append((skew, pin, 180 * pol0, 180 * (1 - pol1), chopped_deg(pol0, pol1)))
    departure, slope, offset = linearity([row[1] for row in rows], [row[4] for row in rows])
    found = {"linearity_deg": departure, "linearity_slope": slope,
             "linearity_offset_deg": offset + (slope - 1) * 90}
    return found, rows


def figures(reads, step, vdd):
    """The bench's figures from the six 90 deg runs {(sel, pol): data} and the pol step run."""
    step_deg = vdd / 180

    # readings at 90 deg, the filter started at the ideal value
    values, phases = {}, {}
    duties, powers = [], []
    for code, pol in PHASE_READS:
        data = reads[code, pol]
        values[code, pol] = reading(data, vdd, READ_WAIT, READ)
        phases[code, pol] = phase_deg(data, "i", "q", READ_WAIT, READ)
        if code == DUTY_I:
            duties.append(duty(data, "i", READ_WAIT, READ))
        powers.append(-mean(data["time"], data["i(vdet_supply)"], READ_WAIT, READ) * vdd * 1e6)

    # the select code changes the load on the phase buffers, so each reading has its own pin phase
    phase_90 = phases[I_Q, 0]
    phase_chopped = np.mean([phases[key] for key in PHASE_READS if key[0] != DUTY_I])
    duty_i = float(np.mean(duties))
    power_uw = float(np.mean(powers))

    # pol step at 96 deg: reading before, settling, ripple, then one comparator decision
    time, vdet = step["time"], step["vdet"]
    high_96 = reading(step, vdd, READ_WAIT, READ)
    final = mean(time, vdet, DECIDE - FINAL_SPAN, DECIDE)
    tail = vdet[(time >= DECIDE - FINAL_SPAN) & (time <= DECIDE)]
    ripple_deg = (tail.max() - tail.min()) / step_deg
    outside = np.nonzero((time > READ) & (time <= DECIDE) & (np.abs(vdet - final) > SETTLE_DEG * step_deg))[0]
    settle_ns = (time[outside[-1]] - READ) * 1e9 if outside.size else 0.0
    kick_deg = np.max(np.abs(vdet[time > DECIDE] - final)) / step_deg
    low_96 = final / vdd
    phase_96 = phase_deg(step, "i", "q", READ_WAIT, DECIDE)

    # true and complement at the XOR's inputs, in both pol states
    skew_ps = max((split_skew_ps(reads[I_Q, pol], true, complement, READ_WAIT, READ)
                   for pol in (0, 1) for true, complement in (("xdet.at", "xdet.ac"), ("xdet.bt", "xdet.bc"))),
                  key=abs)

    # chopped phase: both exchanges and both pol states
    chopped_90 = 45 * (values[I_Q, 0] + values[Q_I, 0] + 2 - values[I_Q, 1] - values[Q_I, 1])
    slope = (values[I_Q, 0] - high_96) * vdd / (phase_90 - phase_96) * 1e3
    duty_chopped = 0.5 * (values[DUTY_I, 0] + 1 - values[DUTY_I, 1])

    return {"xor_ratio": values[I_Q, 0],
            "slope_mv_per_deg": slope,
            "duty_ratio": values[DUTY_I, 0],
            "ripple_deg": ripple_deg,
            "settle_ns": settle_ns,
            "kick_deg": kick_deg,
            "phase_90_deg": phase_90,
            "chop_error_deg": chopped_90 - phase_chopped,
            "exchange_split_deg": 180 * (values[I_Q, 0] - values[Q_I, 0]),
            "pol_step_deg": 180 * (high_96 - low_96),
            "duty_i_pins": duty_i,
            "duty_error_pct": 100 * (duty_chopped - duty_i),
            "power_uw": power_uw,
            "split_skew_ps": skew_ps}


def main():
    folder = runlog.folder()
    vdd = runlog.vdd()
    text = runlog.read(folder / "run.log")
    runlog.reached(text, RUNS)
    reads = {(code, pol): read_run(folder, f"qdet_90_{code}{pol}", READ) for code, pol in PHASE_READS}
    pairs = {0: (reads[I_Q, 0], reads[I_Q, 1])}
    for skew in LINEARITY_SKEWS:
        pairs[skew] = tuple(read_run(folder, f"qdet_lin_{90 + skew}_{pol}", READ) for pol in (0, 1))
    step = read_run(folder, "qdet_96", DECIDE + KICK_SPAN)
    found = figures(reads, step, vdd)
    found_linearity, rows = linearity_figures(pairs, vdd)
    found.update(found_linearity)
    with open(folder / "qdet_linearity.csv", "w") as table:
        table.write("skew_deg,pin_phase_deg,pol0_deg,pol1_deg,chopped_deg\n")
        for row in rows:
            table.write(",".join(f"{value:.4f}" for value in row) + "\n")
    for name, value in found.items():
        sim.figure(name, value)
    sim.figure("cpu_s", runlog.analysis_seconds(text, RUNS))


if __name__ == "__main__":
    try:
        main()
    except (sim.SimError, ValueError, OSError, np.linalg.LinAlgError) as error:
        print(f"qdet: {error}", file=sys.stderr)
        sys.exit(1)
