#!/usr/bin/env python3
"""Quadrature detector testbench"""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from qclk import measure, sim  # noqa: E402

PERIOD = 200e-12
EDGE = 15e-12
STEP = 2e-12
SKEW_DEG = 6.0
# select settling, then an average over two whole periods
READ_WAIT = 0.4e-9
READ_SPAN = 2 * PERIOD
READ = READ_WAIT + READ_SPAN
SETTLE_RUN = 12.8e-9
SETTLE_DEG = 0.1
FINAL_SPAN = 5 * PERIOD
KICK_SPAN = 1e-9
CMP_PERIOD = 4e-9
NODES = ["vdet", "i", "q", "ib", "qb", "xdet.x", "xdet.f1"]

# sel code, pol
I_Q, Q_I, DUTY_I = 0, 1, 4
PHASE_READS = [(I_Q, 0), (Q_I, 0), (Q_I, 1), (I_Q, 1), (DUTY_I, 0), (DUTY_I, 1)]


def sources(vdd, skew_deg):
    """Phase buffer stand-ins: pulse through 100 ohm into a kit inverter."""
    shift = skew_deg / 360 * PERIOD
    phases = {"i": 0.0, "q": PERIOD / 4 + shift, "ib": PERIOD / 2, "qb": 3 * PERIOD / 4 + shift}
    lines = []
    for net, delay in phases.items():
        # start every source mid-cycle at its own level, so the XOR is right from t = 0
        rise, fall = (delay + PERIOD / 2) % PERIOD, delay % PERIOD
        if rise < fall:
            wave = f"pulse(0 {vdd} {rise:.6e} {EDGE} {EDGE} {PERIOD / 2 - EDGE:.6e} {PERIOD:.6e})"
        else:
            wave = f"pulse({vdd} 0 {fall:.6e} {EDGE} {EDGE} {PERIOD / 2 - EDGE:.6e} {PERIOD:.6e})"
        lines += [f"vs_{net} s_{net} 0 {wave}",
                  f"rs_{net} s_{net} d_{net} {{100*rscale}}",
                  f"xphase_{net} 0 vbench d_{net} {net} INVx2_ASAP7_75t_R",
                  f"cwd_{net} d_{net} 0 {{cwire}}",
                  f"cw_{net} {net} 0 {{cwire}}"]
    return lines


def controls(vdd, plan, times):
    """sel and pol bits as PWL sources through kit buffers."""
    lines = []
    for bit, pick in (("sel0", lambda c, p: c & 1), ("sel1", lambda c, p: c >> 1 & 1),
                      ("sel2", lambda c, p: c >> 2 & 1), ("pol", lambda c, p: p)):
        levels = [pick(code, pol) * vdd for code, pol in plan]
        points = [f"0 {levels[0]}"]
        for k in range(1, len(plan)):
            points += [f"{times[k]:.6e} {levels[k - 1]}", f"{times[k] + 20e-12:.6e} {levels[k]}"]
        lines += [f"vc_{bit} c_{bit} 0 pwl({' '.join(points)})",
                  f"xbit_{bit} 0 vbench c_{bit} {bit} BUFx2_ASAP7_75t_R",
                  f"cw_{bit} {bit} 0 {{cwire}}"]
    return lines


def clock(vdd, decide):
    """Comparator clock: held in reset, or one decision at time decide."""
    if decide is None:
        return f"vs_clk s_clk 0 {vdd}"
    return f"vs_clk s_clk 0 pulse({vdd} 0 {decide - EDGE / 2:.6e} {EDGE} {EDGE} {CMP_PERIOD / 4:.6e} {CMP_PERIOD:.6e})"


def deck(vdd, skew_deg, plan, times, stop, start_ratio, out, decide=None):
    vectors = " ".join(f"v({node})" for node in NODES) + " i(vdet_supply)"
    lines = [".options method=trap abstol=1e-11",
             "",
             "* supplies",
             f"vbench vbench 0 {vdd}",
             f"vdet_supply vdd_det 0 {vdd}",
             "",
             "* phase buffer stand-ins and select bits"]
    lines += sources(vdd, skew_deg) + controls(vdd, plan, times)
    lines += ["",
              "* detector under test",
              "xdet i q ib qb sel0 sel1 sel2 pol vdet vdd_det 0 quad_det",
              "cw_vdet vdet 0 {cwire}",
              "",
              "* comparator load, with the ladder as a resistive source at mid-scale",
              clock(vdd, decide),
              "rs_clk s_clk d_clk {100*rscale}",
              "xclk 0 vbench d_clk clk INVx2_ASAP7_75t_R",
              "xswap 0 vbench 0 swap BUFx2_ASAP7_75t_R",
              "rladder_top vbench vref {36k*rscale}",
              "rladder_bottom vref 0 {36k*rscale}",
              "xcmp vdet vref swap clk cmp_out vbench 0 chop_cmp",
              "xlogic 0 vbench cmp_out logic_in INVx1_ASAP7_75t_R",
              "cw_clk clk 0 {cwire}",
              "cw_swap swap 0 {cwire}",
              "cw_vref vref 0 {cwire}",
              "cw_out cmp_out 0 {cwire}",
              "",
              "* start the filter near its reading",
              f".ic v(xdet.f1)={start_ratio * vdd:.6f} v(vdet)={start_ratio * vdd:.6f}",
              "",
              ".control",
              "set num_threads=1",
              f"tran {STEP:.3g} {stop:.6e} 0 {STEP:.3g}",
              f"wrdata {out} {vectors}",
              sim.MARK_END,
              ".endc"]
    return "\n".join(lines)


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


def phase_deg(data, lead, lag, start, stop):
    """Rising-edge spacing lead to lag at the detector pins."""
    time = data["time"]
    inside = (time >= start) & (time <= stop)
    level = 0.5 * np.max(data[lead][inside])
    lead_edges = measure.edges(time[inside], data[lead][inside], level)
    lag_edges = measure.edges(time[inside], data[lag][inside], level)
    spacing = [np.min(lag_edges[lag_edges > t] - t) for t in lead_edges if np.any(lag_edges > t)]
    return float(np.mean(spacing)) / PERIOD * 360


def duty(data, net, start, stop):
    time = data["time"]
    inside = (time >= start) & (time <= stop)
    level = 0.5 * np.max(data[net][inside])
    rising = measure.edges(time[inside], data[net][inside], level, rising=True)
    falling = measure.edges(time[inside], data[net][inside], level, rising=False)
    high = [np.min(falling[falling > t] - t) for t in rising[:-1]]
    return float(np.mean(high)) / PERIOD


def run_deck(name, env, vdd, skew_deg, plan, times, stop, start_ratio, decide=None):
    out = Path(env["dir"]) / f"{name}.dat"
    body = deck(vdd, skew_deg, plan, times, stop, start_ratio, out.name, decide)
    sim.run(name, body, env["dir"], stop, includes=(env["header"], env["netlist"]))
    return sim.read_wrdata(out, [f"v({node})" for node in NODES] + ["i(vdet_supply)"])


def renamed(data):
    return {key[2:-1] if key.startswith("v(") else key: value for key, value in data.items()}


def main():
    env = sim.environment()
    vdd = float(env["vdd"])
    step_deg = vdd / 180

    # readings at 90 deg, one deck each, the filter started at the ideal value
    values, phases = {}, {}
    duties, powers = [], []
    for code, pol in PHASE_READS:
        print(f"qdet: sel {code:03b} pol {pol} at 90 deg", file=sys.stderr, flush=True)
        data = renamed(run_deck(f"qdet_90_{code}{pol}", env, vdd, 0.0, [(code, pol)], [0.0], READ, 0.5))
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
    print("qdet: pol step at 96 deg", file=sys.stderr, flush=True)
    plan = [(I_Q, 0), (I_Q, 1)]
    start_ratio = (90 + SKEW_DEG) / 180
    decide = READ + SETTLE_RUN + FINAL_SPAN
    stop = decide + KICK_SPAN
    data = renamed(run_deck("qdet_96", env, vdd, SKEW_DEG, plan, [0.0, READ], stop, start_ratio, decide))
    time, vdet = data["time"], data["vdet"]
    high_96 = reading(data, vdd, READ_WAIT, READ)
    final = mean(time, vdet, decide - FINAL_SPAN, decide)
    tail = vdet[(time >= decide - FINAL_SPAN) & (time <= decide)]
    ripple_deg = (tail.max() - tail.min()) / step_deg
    outside = np.nonzero((time > READ) & (time <= decide) & (np.abs(vdet - final) > SETTLE_DEG * step_deg))[0]
    settle_ns = (time[outside[-1]] - READ) * 1e9 if outside.size else 0.0
    kick_deg = np.max(np.abs(vdet[time > decide] - final)) / step_deg
    low_96 = final / vdd
    phase_96 = phase_deg(data, "i", "q", READ_WAIT, decide)

    # chopped phase: both exchanges and both pol states
    chopped_90 = 45 * (values[I_Q, 0] + values[Q_I, 0] + 2 - values[I_Q, 1] - values[Q_I, 1])
    slope = (values[I_Q, 0] - high_96) * vdd / (phase_90 - phase_96) * 1e3
    duty_chopped = 0.5 * (values[DUTY_I, 0] + 1 - values[DUTY_I, 1])

    sim.figure("xor_ratio", values[I_Q, 0])
    sim.figure("slope_mv_per_deg", slope)
    sim.figure("duty_ratio", values[DUTY_I, 0])
    sim.figure("ripple_deg", ripple_deg)
    sim.figure("settle_ns", settle_ns)
    sim.figure("kick_deg", kick_deg)
    sim.figure("phase_90_deg", phase_90)
    sim.figure("chop_error_deg", chopped_90 - phase_chopped)
    sim.figure("exchange_split_deg", 180 * (values[I_Q, 0] - values[Q_I, 0]))
    sim.figure("pol_step_deg", 180 * (high_96 - low_96))
    sim.figure("duty_i_pins", duty_i)
    sim.figure("duty_error_pct", 100 * (duty_chopped - duty_i))
    sim.figure("power_uw", power_uw)
    sim.figure("cpu_s", sim.cpu_seconds())


if __name__ == "__main__":
    try:
        main()
    except sim.SimError as error:
        print(f"qdet: {error}", file=sys.stderr)
        sys.exit(1)
