"""Dies bench"""

import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from qclk import bands, clocks, dies, quadtrim, sim  # noqa: E402

TUNE_DECK = ROOT / "benches/dies_tune.sp"
MEASURE_DECK = ROOT / "benches/dies_measure.sp"
INCLUDES = [ROOT / "design/vco.spice", ROOT / "benches/dies.spice"]
TARGETS = (4.0e9, 5.0e9)
LOW, HIGH = TARGETS
OUTPUTS = ("i", "q", "ib", "qb")
PAIRS = (("i", "q"), ("ib", "qb"))
MEASURE_COLUMNS = ["v(i)", "v(q)", "v(ib)", "v(qb)", "v(p0)", "v(p180)"]

# frequency-only runs: 80 steps a cycle of the high target. At 50 (4 ps) the run stopped at
# the step limit on five of the seven dies at tt and was made again at 2.5 ps from its start.
TUNE_STEP = 1 / HIGH / 80
# each probe: the ring's start or a band's change settles in two cycles (tt, nominal die)
PROBE_FIRST = 0.4e-9
PROBE_SETTLE = 0.25e-9
PROBE_SPAN = 0.6e-9
PROBES_MAX = 24
TUNES_MAX = 4
TUNE_TOLERANCE = 1e-3
# Kvco over f near the presets, for the first secant step only
SLOPE_GUESS = 0.8
TUNE_LIMIT = 60e-9

# spacing and duty readings: the step of the benches they replace
MEASURE_STEP = 2e-12
# the buffers' coupling settles to 0.01% by 1.4 ns from the ring's start
SETTLED = 1.4e-9
DUTY_SPAN = 1.2e-9
# a new code reaches the trim switches through 1.2 kOhm within a few ps
SKIP = 0.05e-9
MARGIN = 0.02e-9
DECISION_CYCLES = 2
FINAL_CYCLES = 4

# supply ripple: the TIE of I over two ripple periods from 1.5 ns after its start
RIPPLE = 5e-3
TONE = 100e6
RIPPLE_LEAD = 1.5e-9
RIPPLE_SPAN = 2 / TONE


def window(period, cycles):
    """A window that holds cycles leading edges after SKIP and the lagging edge after the last."""
    return SKIP + (cycles + 0.4) * period + MARGIN


def tune_plan(vdd):
    controls = dict(tstep=TUNE_STEP, tstop=TUNE_LIMIT, first=PROBE_FIRST, settle=PROBE_SETTLE, span=PROBE_SPAN,
                    probes_max=PROBES_MAX, tunes_max=TUNES_MAX, tolerance=TUNE_TOLERANCE, slope_guess=SLOPE_GUESS,
                    limit_low=bands.limit(LOW), limit_high=bands.limit(HIGH), target_low=LOW, target_high=HIGH,
                    vc_min=0.0, vc_max=vdd)
    return lambda start: ({}, controls)


def measure_times(target, period, start):
    """Event times of the measure deck for one target."""
    decide = window(period, DECISION_CYCLES)
    final_span = window(period, FINAL_CYCLES)
    times = dict(duty=start + SETTLED)
    times["duty_end"] = times["duty"] + DUTY_SPAN
    # Q's first decision, at code 16, reads the duty window's last part
    times["first"] = times["duty_end"] - decide
    times["window"] = decide
    times["final"] = times["first"] + 2 * quadtrim.BITS * decide
    times["final_end"] = times["final"] + final_span
    if target == LOW:
        times["reach"] = times["final_end"]
        times["stop"] = times["reach"] + 2 * decide
    else:
        times["ripple"] = times["final_end"]
        times["stop"] = times["ripple"] + RIPPLE_LEAD + RIPPLE_SPAN
    return times


def measure_plan(target, period, vdd, store):
    def plan(start):
        times = measure_times(target, period, start)
        store.clear()
        store.update(times)
        timed = dict(t_ripple=times.get("ripple", 0.0), ripple=RIPPLE if "ripple" in times else 0.0)
        controls = dict(tstep=MEASURE_STEP, tstop=times["stop"], t_first=times["first"], window=times["window"],
                        skip=SKIP, vh=vdd / 2, reach=int("reach" in times), t_reach=times.get("reach", 0.0))
        return timed, controls
    return plan


def tag(seed):
    return "nominal" if seed is None else f"seed{seed}"


def measure_die(wave, log_text, times, vdd):
    """Every reading of one die at one target."""
    time = wave["time"]
    if time[-1] < times["stop"] - MEASURE_STEP:
        raise sim.SimError(f"the measure run ended at {time[-1]:.4g} s, before {times['stop']:.4g} s")
    edges = {name: clocks.measure.edges(time, wave[f"v({name})"], vdd / 2) for name in OUTPUTS}
    ring = clocks.measure.edges(time, wave["v(p0)"] - wave["v(p180)"], 0.0)
    start, stop = times["duty"], times["duty_end"]
    f = clocks.window_frequency(ring, start, stop)
    period = 1 / f
    out = dict(f=f)
    out["duty"] = {name: clocks.duty(time, wave[f"v({name})"], vdd / 2, start, stop) for name in OUTPUTS}
    out["pre"] = {lead: clocks.spacing_deg(edges[lead], edges[lag], start, stop - period / 2) - 90.0
                  for lead, lag in PAIRS}
    out["trim"] = dies.trim_decisions(log_text, wave, vdd, SKIP, times["first"], times["window"], period,
                                      MEASURE_STEP)
    out["post"] = {lead: clocks.pair_spacing(edges[lead], edges[lag], times["final"] + SKIP, FINAL_CYCLES)[0] - 90.0
                   for lead, lag in PAIRS}
    if "reach" in times:
        out["reach"] = {}
        for lead, lag in PAIRS:
            at0 = clocks.pair_spacing(edges[lead], edges[lag], times["reach"] + SKIP, DECISION_CYCLES)[0] - 90.0
            at31 = clocks.pair_spacing(edges[lead], edges[lag], times["reach"] + times["window"] + SKIP,
                                       DECISION_CYCLES)[0] - 90.0
            out["reach"][lead] = (out["pre"][lead] - at0, at31 - out["pre"][lead])
    if "ripple" in times:
        a = times["ripple"] + RIPPLE_LEAD
        b = a + RIPPLE_SPAN
        pp, mean_period = clocks.tie_pp(edges["i"], a, b)
        amplitude = clocks.tie_tone(edges["i"], a, b, TONE)
        out["tie_pp"] = pp
        out["kpush"] = clocks.push_hz_per_v(amplitude, 1 / mean_period, TONE, RIPPLE)
        picked = edges["i"][(edges["i"] >= a) & (edges["i"] <= b)]
        count = np.arange(picked.size)
        slope, offset = np.polyfit(count, picked, 1)
        out["tie"] = np.column_stack([picked - times["ripple"], picked - (slope * count + offset)])
    return out


def main():
    env = sim.environment()
    vdd = float(env["vdd"])
    bench = dies.Dies(env, INCLUDES)
    seeds = [None] + bench.seeds
    dies.log(f"dies {env['corner']}: {bench.devices} transistors drawn, the nominal die and seeds {bench.seeds}")

    base = dict(band=bands.FIRST, q=quadtrim.RESET, qb=quadtrim.RESET, vc=0.0, preset=1, ripple=0.0, t_ripple=0.0)
    jobs = [dict(name=f"{tag(seed)}_tune", deck=TUNE_DECK, params=base, plan=tune_plan(vdd), seed=seed,
                 output="tune.txt", columns=["v(p0)", "v(p180)", "v(vpreset)"]) for seed in seeds]
    tuned = {}
    for seed, (wave, log_text) in zip(seeds, bench.many(jobs)):
        tuned[seed] = dies.tuning(log_text, wave, TARGETS, TUNE_STEP)
        for target, point in tuned[seed].items():
            dies.log(f"{tag(seed)}: band {point['band']} at {point['vctrl']:.4f} V runs at {point['f'] / 1e9:.4f} GHz "
                     f"for {target / 1e9:.1f} GHz (vpreset {point['vpreset']:.4f} V"
                     f"{', no band under the limit' if point['no_band'] else ''})")
            if abs(point["f"] / target - 1) > TUNE_TOLERANCE:
                raise sim.SimError(f"{tag(seed)}: tuned to {point['f'] / 1e9:.4f} GHz for {target / 1e9:.1f} GHz")

    # the long ripple runs first, so that the two processes end together
    cases = [(seed, target) for target in (HIGH, LOW) for seed in seeds]
    stores = {case: {} for case in cases}
    jobs = []
    for seed, target in cases:
        point = tuned[seed][target]
        params = dict(base, band=point["band"], vc=point["vctrl"], preset=0)
        jobs.append(dict(name=f"{tag(seed)}_{target / 1e9:.0f}g", deck=MEASURE_DECK, params=params,
                         plan=measure_plan(target, 1 / point["f"], vdd, stores[(seed, target)]), seed=seed,
                         output="measure.txt", columns=MEASURE_COLUMNS))
    found = {}
    for case, (wave, log_text) in zip(cases, bench.many(jobs)):
        seed, target = case
        found[case] = measure_die(wave, log_text, stores[case], vdd)
        reading = found[case]
        dies.log(f"{tag(seed)} {target / 1e9:.0f} GHz at {reading['f'] / 1e9:.4f} GHz: duty " +
                 " ".join(f"{name} {100 * value:.2f}%" for name, value in reading["duty"].items()) +
                 "; before trim " + " ".join(f"{lead} {value:+.3f}" for lead, value in reading["pre"].items()) +
                 " deg; codes " + " ".join(str(final) for final, _, _ in reading["trim"]) +
                 "; after " + " ".join(f"{lead} {value:+.3f}" for lead, value in reading["post"].items()) + " deg" +
                 (f"; TIE {reading['tie_pp'] * 1e12:.2f} ps p-p" if "tie_pp" in reading else ""))

    report(env, seeds, tuned, found, bench)


def report(env, seeds, tuned, found, bench):
    folder = Path(env["dir"])
    number = {None: 0}
    duty, pre, post, jitter, push = {}, {}, {}, {}, {}
    rows = ["seed,f_target_ghz,band,no_band,vctrl_v,f_ghz,duty_i_pct,duty_q_pct,duty_ib_pct,duty_qb_pct,"
            "pre_iq_deg,pre_ibqb_deg,code_q,code_qb,post_iq_deg,post_ibqb_deg,reach_q_down_deg,reach_q_up_deg,"
            "reach_qb_down_deg,reach_qb_up_deg,tie_pp_ps,kpush_ghz_per_v"]
    reaches, codes, fails = [], [], 0
    for (seed, target), reading in found.items():
        key = number.get(seed, seed)
        for name, value in reading["duty"].items():
            duty[(key, target, name)] = value - 0.5
        for lead, value in reading["pre"].items():
            pre[(key, target, lead)] = value
        for lead, value in reading["post"].items():
            post[(key, target, lead)] = value
        for final, fail, _ in reading["trim"]:
            codes.append(final)
            fails += int(fail)
        reach = reading.get("reach", {})
        for lead, sides in reach.items():
            reaches += [(side, key, lead) for side in sides]
        if "tie_pp" in reading:
            jitter[key] = reading["tie_pp"]
            push[key] = reading["kpush"]
        point = tuned[seed][target]
        reach_text = ",".join(f"{value:.3f}" for lead in ("i", "ib") for value in reach.get(lead, ("", "")) if value != "")
        rows.append(",".join([str(key), f"{target / 1e9:.1f}", str(point["band"]), str(int(point["no_band"])),
                              f"{point['vctrl']:.5f}", f"{reading['f'] / 1e9:.5f}"] +
                             [f"{100 * reading['duty'][name]:.3f}" for name in OUTPUTS] +
                             [f"{reading['pre'][lead]:.4f}" for lead in ("i", "ib")] +
                             [str(final) for final, _, _ in reading["trim"]] +
                             [f"{reading['post'][lead]:.4f}" for lead in ("i", "ib")] +
                             [reach_text or ",,,"] +
                             [f"{reading['tie_pp'] * 1e12:.3f}" if "tie_pp" in reading else "",
                              f"{reading['kpush'] / 1e9:.4f}" if "kpush" in reading else ""]))
        if seed is None and "tie" in reading:
            np.savetxt(folder / "tie_nominal.csv", reading["tie"] * 1e12, delimiter=",",
                       header="t_from_ripple_ps,tie_ps", comments="", fmt="%.4f")
    (folder / "dies.csv").write_text("\n".join(rows) + "\n")

    (seed_d, target_d, name_d), worst_duty = clocks.worst(duty)
    sim.figure("duty_error_pct", abs(worst_duty) * 100)
    sim.figure("duty_signed_pct", worst_duty * 100)
    sim.figure("duty_worst_seed", seed_d)
    sim.figure("duty_worst_ghz", target_d / 1e9)
    sim.figure("duty_worst_output", OUTPUTS.index(name_d))
    sim.figure("duty_nominal_pct", 100 * clocks.worst({k: v for k, v in duty.items() if k[0] == 0})[1])

    (seed_p, target_p, lead_p), worst_pre = clocks.worst(pre)
    sim.figure("quad_pre_trim_deg", abs(worst_pre))
    sim.figure("pre_trim_signed_deg", worst_pre)
    sim.figure("pre_trim_seed", seed_p)
    sim.figure("pre_trim_ghz", target_p / 1e9)

    (seed_e, target_e, lead_e), worst_post = clocks.worst(post)
    sim.figure("quad_error_deg", abs(worst_post))
    sim.figure("quad_error_signed_deg", worst_post)
    sim.figure("quad_error_seed", seed_e)
    sim.figure("quad_error_ghz", target_e / 1e9)
    sim.figure("quad_error_pair", [lead for lead, _ in PAIRS].index(lead_e))
    sim.figure("code_min", min(codes))
    sim.figure("code_max", max(codes))
    sim.figure("trim_fail", fails)

    # the trim's reach from code 16 against the worst error before trim at 4 GHz
    pre_low = max(abs(value) for (key, target, lead), value in pre.items() if target == LOW)
    least, seed_r, lead_r = min(reaches)
    sim.figure("reach_min_deg", least)
    sim.figure("reach_min_seed", seed_r)
    sim.figure("pre_trim_4g_deg", pre_low)
    sim.figure("trim_margin_pct", 100 * (least / pre_low - 1))

    seed_j, worst_jitter = clocks.worst(jitter)
    sim.figure("supply_jitter_pp_ps", worst_jitter * 1e12)
    sim.figure("supply_worst_seed", seed_j)
    sim.figure("supply_nominal_pp_ps", jitter[0] * 1e12)
    sim.figure("kpush_ghz_per_v", push[seed_j] / 1e9)
    sim.figure("kpush_max_ghz_per_v", clocks.worst(push)[1] / 1e9)

    for target in TARGETS:
        label = f"{target / 1e9:.0f}g"
        points = [tuned[seed][target] for seed in seeds]
        reached = [found[(seed, target)]["f"] for seed in seeds]
        sim.figure(f"f_{label}_min_ghz", min(reached) / 1e9)
        sim.figure(f"f_{label}_max_ghz", max(reached) / 1e9)
        sim.figure(f"band_{label}_min", min(point["band"] for point in points))
        sim.figure(f"band_{label}_max", max(point["band"] for point in points))
        sim.figure(f"no_band_{label}", sum(int(point["no_band"]) for point in points))
        sim.figure(f"vctrl_{label}_min", min(point["vctrl"] for point in points))
        sim.figure(f"vctrl_{label}_max", max(point["vctrl"] for point in points))
    sim.figure("vpreset_v", tuned[None][LOW]["vpreset"])
    # the steps that resolve the readings: every tune run's and every measure run's largest
    tune_steps = [step for name, step in bench.steps.items() if name.endswith("_tune")]
    measure_steps = [step for name, step in bench.steps.items() if not name.endswith("_tune")]
    sim.figure("tune_step_ps", max(tune_steps) * 1e12)
    sim.figure("measure_step_ps", max(measure_steps) * 1e12)
    sim.figure("dies", len(seeds))
    sim.figure("devices", bench.devices)
    sim.figure("cpu_s", sim.cpu_seconds())


if __name__ == "__main__":
    try:
        main()
    except (sim.SimError, ValueError) as error:
        print(f"dies: {error}", file=sys.stderr)
        sys.exit(1)
