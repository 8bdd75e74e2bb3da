#!/usr/bin/env python3
"""Power of the whole IP in lock at 5 GHz: the top level on transistors, the logic from its netlist

The deck instantiates design/qclk.spice's subcircuit qclk itself. Each block of
the power budget has its own supply pin on the top level (ring, buffers,
dividers, loop, monitor, control-bit buffers), so the bench feeds each pin from
its own source at vdd and reads the block's power as that source's mean power;
no probe or copy of the top level is needed, and the pins add up to the whole.

The logic is synthesised from rtl/ onto the kit's cells at TT, simulated at gate
level from reset to lock in the logic bench's behavioural loop, and OpenSTA's
report_power reads its power over 64 reference cycles in lock from that run's
VCD, with the reference at 312.5 MHz and the /4 tap at 1.25 GHz. The same run
gives the levels on which the controller holds its outputs in lock, and the
deck drives the top level's control pins at those levels, with the band that
the transistors' own band search chose.
"""

import gzip
import importlib.util
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from qclk import measure, power, ring, sim  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]

# the loop bench's band search, tuning, reference and run helpers, used as they are
_SPEC = importlib.util.spec_from_file_location("loop_bench", ROOT / "benches/loop.py")
loop_bench = importlib.util.module_from_spec(_SPEC)
_SPEC.loader.exec_module(loop_bench)

FREF = 312.5e6
N = 16
LEVELS = ["design/vco.spice", "design/divider.spice", "design/monitor.spice", "design/qclk.spice"]
# reference cycles after the pump's enable: one to settle, then the window that the
# power and the drift are read over. From the preset every block's power is within
# 0.3% of its settled value in the first cycle and within 0.05% after it (run of
# 23 Dec 2026, tt, schematic: 0.795, 0.806, then 0.808 mW a cycle).
SETTLE_CYCLES = 1
WINDOW_CYCLES = 10
# the run ends this share of a period after the window's last reference edge, so that
# its feedback edge, about 10 ps either side of it in lock, is in the run
TAIL = 0.15
# each output's load: the link's sampler clock inputs and their wire, the load that
# phase_buf is drawn for
OUTPUT_LOAD = "20f"
OUTPUTS = ["i", "q", "ib", "qb"]
PINS = ["en_bias", "en_ring", "en_cp", "preset", "b0", "b1", "b2", "icp0", "icp1",
        "tq0", "tq1", "tq2", "tq3", "tq4", "tqb0", "tqb1", "tqb2", "tqb3", "tqb4",
        "sel0", "sel1", "sel2", "pol", "swap", "cmp_clk", "c0", "c1", "c2", "c3", "c4", "c5"]
PORTS = (["ref"] + PINS + OUTPUTS + ["fb", "div4", "ld", "cmp_out"] +
         [pin for _, pin, _ in power.BLOCKS] + ["vss"])

# the kit's TT liberty of the standard cells (RVT), from the flow platform
LIBRARY = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow")) / "platforms/asap7/lib/NLDM"
LIBERTY = ["asap7sc7p5t_SEQ_RVT_TT_nldm_220123.lib", "asap7sc7p5t_INVBUF_RVT_TT_nldm_220122.lib.gz",
           "asap7sc7p5t_SIMPLE_RVT_TT_nldm_211120.lib.gz", "asap7sc7p5t_AO_RVT_TT_nldm_211120.lib.gz",
           "asap7sc7p5t_OA_RVT_TT_nldm_211120.lib.gz"]
# cells that the flow platform does not use either: the weakest drives
DONT_USE = ["*x1p*_ASAP7*", "*xp*_ASAP7*"]
TB = ["tb/loop_model.sv", "tb/quad_model.sv", "tb/tb_power_activity.sv"]
TB_TOP = "tb_power_activity"
# periods of the logic's two clocks in the liberty's unit (ps)
CLOCKS = {"clk_ref": 1e12 / FREF, "clk_div4": 4e12 / (N * FREF)}
TOOL_LIMIT_S = 600


def tool(command, where, log):
    """Run a tool in where, keep its output in log, and fail on a non-zero exit."""
    try:
        done = subprocess.run(command, cwd=where, capture_output=True, text=True, timeout=TOOL_LIMIT_S)
    except FileNotFoundError as error:
        raise sim.SimError(f"{command[0]} is not installed: {error}") from error
    except subprocess.TimeoutExpired as error:
        raise sim.SimError(f"{command[0]} ran past {TOOL_LIMIT_S} s") from error
    text = done.stdout + done.stderr
    Path(where, log).write_text(text)
    if done.returncode != 0:
        raise sim.SimError(f"{command[0]} failed with code {done.returncode} (see {Path(where, log)})")
    return text


def logic(folder):
    """The logic's power in lock (mW) and its output levels there, from its synthesised netlist."""
    work = folder / "logic"
    work.mkdir(parents=True, exist_ok=True)
    rtl = [os.path.relpath(ROOT / line.strip(), work)
           for line in (ROOT / "rtl/qclk_ctrl.f").read_text().splitlines() if line.strip()]

    # one liberty, so that ABC maps with the inverters and buffers beside the gates
    texts = []
    for name in LIBERTY:
        path = LIBRARY / name
        if not path.exists():
            raise sim.SimError(f"the kit's liberty {path} is missing")
        texts.append((gzip.open(path, "rt") if name.endswith(".gz") else open(path)).read())
    (work / "asap7_rvt_tt.lib").write_text(power.merge_liberty(texts, "asap7_rvt_tt"))

    dont_use = " ".join(f"-dont_use {cell}" for cell in DONT_USE)
    (work / "synth.ys").write_text("\n".join([
        f"read_slang {' '.join(rtl)} --top qclk_ctrl",
        "synth -top qclk_ctrl -flatten",
        "read_liberty -lib asap7_rvt_tt.lib",
        "dfflibmap -liberty asap7_rvt_tt.lib",
        f"abc -liberty asap7_rvt_tt.lib {dont_use}",
        "hilomap -singleton -hicell TIEHIx1_ASAP7_75t_R H -locell TIELOx1_ASAP7_75t_R L",
        "opt_clean -purge",
        # each input through a kit buffer, so that the clocks' and inputs' nets are driven
        # by a cell whose switching power counts
        "iopadmap -bits -inpad BUFx2_ASAP7_75t_R Y:A",
        "opt_clean -purge",
        "check -assert",
        "tee -o synth_stat.txt stat -liberty asap7_rvt_tt.lib",
        "write_verilog -noattr qclk_ctrl_netlist.v", ""]))
    tool(["yosys", "-q", "-l", "synth.log", "-s", "synth.ys"], work, "synth.out")
    # the cells' functions from the same liberty, for the gate-level run
    tool(["yosys", "-q", "-p", "read_liberty -ignore_miss_func asap7_rvt_tt.lib; write_verilog -noattr cells.v"],
         work, "cells.out")

    tb = [os.path.relpath(ROOT / path, work) for path in TB]
    tool(["iverilog", "-g2012", "-s", TB_TOP, "-o", "activity.vvp", "qclk_ctrl_netlist.v", "cells.v"] + tb,
         work, "activity_compile.log")
    text = tool(["vvp", "-n", "activity.vvp", "+vcd=activity.vcd"], work, "activity.log")
    levels = power.parse_levels(text)
    if not (work / "activity.vcd").exists():
        raise sim.SimError("the activity run wrote no VCD")

    libraries = "\n".join(f"read_liberty {LIBRARY / name}" for name in LIBERTY)
    clocks = "\n".join(f"create_clock -name {name} -period {period:.6g} [get_ports {name}]"
                       for name, period in CLOCKS.items())
    (work / "power.tcl").write_text("\n".join([
        libraries,
        "read_verilog qclk_ctrl_netlist.v",
        "link_design qclk_ctrl",
        clocks,
        f"set_clock_groups -asynchronous {' '.join(f'-group {name}' for name in CLOCKS)}",
        f"read_vcd -scope {TB_TOP}/dut activity.vcd",
        "report_activity_annotation",
        "report_power -digits 4", ""]))
    report = tool(["sta", "-no_init", "-no_splash", "-exit", "power.tcl"], work, "power.log")
    annotated, total = power.parse_annotation(report)
    if annotated != total:
        raise sim.SimError(f"the VCD gives activity to {annotated} of the netlist's {total} pins")
    groups = power.parse_report_power(report)
    print(f"power: logic in lock, {total} pins annotated from the VCD; " + ", ".join(
        f"{group} {row['total'] * 1e6:.2f} uW" for group, row in groups.items()), file=sys.stderr)
    return groups["Total"]["total"] * 1e3, levels


def top(vdd, pins, vctrl, extra):
    """The top level with its supplies, output loads, control pins and the preset; extra adds
    the reference and the pump's enable."""
    supplies = [f"V{pin} {pin} 0 {vdd}" for _, pin, _ in power.BLOCKS]
    loads = [f"Cload_{name} {name} 0 {OUTPUT_LOAD}" for name in OUTPUTS]
    # the controller's levels in lock, straight on the pins: the kit buffers inside qclk drive the blocks
    bits = [f"Vpin_{name} {name} 0 {pins[name]:.4f}" for name in PINS if name != "en_cp"]
    return "\n".join(supplies + ["Vss vss 0 0", f"xqclk {' '.join(PORTS)} qclk"] + loads + bits + [
        # one pair high and one low, so that the ring leaves its balanced point at once
        ".ic v(xqclk.p0)=0.5 v(xqclk.p180)=0 v(xqclk.p90)=0.25 v(xqclk.p270)=0.25",
        ring.settled_ics("xqclk.xvco.xtune", loop_bench.GATE["v"], vdd),
        f".ic v(xqclk.ibias_vco)={loop_bench.GATE['v']:.5f}",
        f".ic v(xqclk.vctrl)={vctrl:.5f} v(xqclk.xlpf.zero)={vctrl:.5f}",
        extra])


# The top level's steps: the loop bench's, from 4 ps, under its Gear. At 4 ps the static
# kit buffers' parasitic nets stalled trap at tt in every run (23.1 ns, "timestep too
# small" at xqclk.xbuf_en_bias.n_m0_s); Gear ran through there, and since the search and
# tuning now run under Gear too, the preset is that of the ring the top level integrates
# (doc/failures.md, Power bench)
STEPS = loop_bench.STEPS


def simulate(name, deck, stop, folder, files, saves):
    """The loop bench's transient of the top level, finer if a run stalls."""
    columns = [save[2:-1].split(".")[-1] for save in saves]
    for step in STEPS:
        try:
            sim.run(name, deck + "\n" + loop_bench.transient(stop, step, f"{name}.dat", saves), folder, stop, files)
            return sim.read_wrdata(folder / f"{name}.dat", columns)
        except sim.SimError as error:
            if "Timestep too small" not in str(error) or step == STEPS[-1]:
                raise
            print(f"power: {name} stalled at a {step} step limit, running it again finer", file=sys.stderr)


def includes(env):
    return [env["header"], env["netlist"]] + [ROOT / level for level in LEVELS]


def in_lock(env, folder, vdd, pins, vctrl):
    """The top level from the tuned preset, the reference aligned with the divider's first
    edge and the pump enabled once that pair has reset the PFD."""
    period = 1 / FREF
    files = includes(env)

    # the divider's first edge of the free-running ring, and the reference's latency
    probe, trial = loop_bench.PROBE_SKIP + loop_bench.PROBE_PERIODS * N / (N * FREF), 1e-9
    extra = "\n".join([loop_bench.reference(vdd, trial), "Vpin_en_cp en_cp 0 0"])
    wave = simulate("top_first_edge", top(vdd, pins, vctrl, extra), probe, folder, files,
                    ["v(ref)", "v(fb)", "v(i)"])
    edges = measure.edges(wave["time"], wave["fb"], vdd / 2)
    edges = edges[edges > loop_bench.PROBE_SKIP]
    if not len(edges):
        raise sim.SimError(f"the divider gave no edge from {loop_bench.PROBE_SKIP * 1e9:g} to {probe * 1e9:.2f} ns")
    latency = measure.edges(wave["time"], wave["ref"], vdd / 2)[0] - trial

    # the reference's edge on that divider edge at the pins
    delay = edges[0] - latency
    enable = delay + latency + 0.25e-9
    stop = delay + latency + (SETTLE_CYCLES + WINDOW_CYCLES + TAIL) * period
    print(f"power: top level in lock for {SETTLE_CYCLES + WINDOW_CYCLES} reference cycles "
          f"({stop * 1e9:.1f} ns)", file=sys.stderr)
    extra = "\n".join([loop_bench.reference(vdd, delay),
                       f"Vpin_en_cp en_cp 0 PWL(0 0 {enable:.6g} 0 {enable + 20e-12:.6g} {pins['en_cp']:.4f})"])
    saves = ["v(ref)", "v(fb)", "v(i)", "v(xqclk.vctrl)"] + [f"i(v{pin})" for _, pin, _ in power.BLOCKS]
    wave = simulate("top_in_lock", top(vdd, pins, vctrl, extra), stop, folder, files, saves)
    return enable, wave


def main():
    env = sim.environment()
    vdd = float(env["vdd"])
    folder = Path(env["dir"])
    start = sim.cpu_seconds()
    period = 1 / FREF
    if loop_bench.FREF != FREF:
        raise sim.SimError(f"the loop bench's reference is {loop_bench.FREF / 1e6:g} MHz, not "
                           f"{FREF / 1e6:g} MHz (QCLK_FREF set?)")
    print(f"power: corner {env['corner']}, reference {FREF / 1e6:.1f} MHz", file=sys.stderr)

    logic_mw, levels = logic(folder)
    logic_done = sim.cpu_seconds()
    print("power: controller in lock: " + " ".join(f"{k}={v}" for k, v in levels.items()), file=sys.stderr)

    # band and preset as the loop bench finds them
    loop_bench.filter_gate(env, folder, vdd)
    band, vctrl, slope, vpreset, _ = loop_bench.tune(env, folder, vdd)
    print(f"power: band {band}, vctrl {vctrl:.5f} V, Kvco {slope / 1e9:.3f} GHz/V", file=sys.stderr)
    tuned = sim.cpu_seconds()

    pins = power.pin_levels(levels, band, vdd)
    enable, wave = in_lock(env, folder, vdd, pins, vctrl)
    ran = sim.cpu_seconds()

    # the window: the last WINDOW_CYCLES whole reference periods
    ref_edges = measure.edges(wave["time"], wave["ref"], vdd / 2)
    fb_edges = measure.edges(wave["time"], wave["fb"], vdd / 2)
    ref_edges = ref_edges[ref_edges > enable]
    if ref_edges.size < WINDOW_CYCLES + 1:
        raise sim.SimError(f"{ref_edges.size} reference edges after the enable, the window needs {WINDOW_CYCLES + 1}")
    window = ref_edges[-WINDOW_CYCLES - 1:]
    blocks = power.block_powers(wave, vdd, window[0], window[-1])
    cycles = np.array([[power.mean_power_mw(wave["time"], wave[f"v{pin}"], vdd, a, b) for _, pin, _ in power.BLOCKS]
                       for a, b in zip(window[:-1], window[1:])])
    analog = sum(blocks.values())
    np.savetxt(folder / "power_cycles.csv", np.column_stack([window[:-1], cycles]), delimiter=",",
               header="ref_edge_s," + ",".join(f"{block}_mw" for block, _, _ in power.BLOCKS), comments="")
    print("power: analog power by cycle (mW) " + " ".join(f"{value:.4f}" for value in cycles.sum(axis=1)),
          file=sys.stderr)

    offsets = measure.lock_offsets(ref_edges, fb_edges)
    np.savetxt(folder / "lock_offsets.csv", np.column_stack([ref_edges, offsets]), delimiter=",",
               header="ref_edge_s,offset_s", comments="")
    print("power: offsets (ps) " + " ".join(f"{value * 1e12:.1f}" for value in offsets), file=sys.stderr)
    i_edges = measure.edges(wave["time"], wave["i"], vdd / 2)
    last = fb_edges[fb_edges > window[0] - period / 2]
    counts = [int(np.count_nonzero((i_edges > a) & (i_edges <= b))) for a, b in zip(last[:-1], last[1:])]
    print(f"power: I edges per divider period {counts}", file=sys.stderr)
    inside = (i_edges >= window[0]) & (i_edges <= window[-1])

    for block, pin, what in power.BLOCKS:
        print(f"power: {block} ({pin}, {what}): {blocks[block]:.4f} mW", file=sys.stderr)
    sim.figure("total_mw", analog + logic_mw)
    sim.figure("analog_mw", analog)
    for block, _, _ in power.BLOCKS:
        sim.figure(f"{block}_mw", blocks[block])
    sim.figure("logic_mw", logic_mw)
    sim.figure("cycle_spread_pct", float(np.ptp(cycles.sum(axis=1)) / np.mean(cycles.sum(axis=1)) * 100))
    sim.figure("lock_ps", measure.lock_ps(ref_edges, fb_edges, ref_edges.size))
    sim.figure("drift_ps_per_cycle", measure.drift_ps_per_cycle(offsets, WINDOW_CYCLES))
    sim.figure("count_ok", int(len(counts) >= WINDOW_CYCLES and all(count == N for count in counts)))
    sim.figure("f_i_ghz", (np.count_nonzero(inside) - 1) / (i_edges[inside][-1] - i_edges[inside][0]) / 1e9)
    sim.figure("band", band)
    sim.figure("preset_vctrl", vctrl)
    sim.figure("vpreset_v", vpreset)
    sim.figure("cycles", ref_edges.size)
    sim.figure("cpu_logic_s", logic_done - start)
    sim.figure("cpu_tune_s", tuned - logic_done)
    sim.figure("cpu_top_s", ran - tuned)
    sim.figure("cpu_s", sim.cpu_seconds() - start)


if __name__ == "__main__":
    try:
        main()
    except (sim.SimError, ValueError) as error:
        print(f"power: {error}", file=sys.stderr)
        sys.exit(1)
