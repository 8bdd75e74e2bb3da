# qclk

qclk is a 4.0 to 5.0 GHz quadrature clock generator for the receive clock of an
8 to 10 Gb/s half-rate serial link, designed at transistor level on the ASAP7
0.7 V predictive FinFET models. A charge-pump PLL multiplies a 250 to 312.5 MHz
reference by 16. Its oscillator is a two-stage pseudo-differential ring, so the
four outputs I, Q, Ib and Qb come straight from the ring nodes, 90 degrees
apart. A controller (not yet built) brings the loop up from reset, chooses the
band, trims the I/Q skew once the loop is locked, and reads frequency, duty
cycle and I/Q phase error back into registers.

The ring's stages are sized from their impulse sensitivity function (ISF). The
noise bench kicks the transistor ring with a small charge at 48 phases in one
transient, extracts the ISF, and the stages' rise and fall are balanced to null
its DC term c0, which sets flicker upconversion and the conversion of correlated
supply noise.

## Block diagram

```
 ref --> [pfd] --up/dn--> [cpump] --vctrl--> [lpf]           [bias]: ibias_cp, ibias_vco, vpreset
           ^   \--ld                  |
           |                          v
       fb (/16)                 [ring_tune] --vring--> 2 x [ring_stage] + 4 x [band_cap]
           |                                             p0   p90   p180   p270
    [divider: 4 x tspc_div2] <-- I                        |     |     |      |
           \-- div4 (/4 tap)                         4 x [phase_buf] (skew trim t0..t4)
                                                          |     |     |      |
                                                          I     Q     Ib     Qb
 [quad_det] --vdet--> [chop_cmp] <--vref-- [ref_ladder]          (the monitor)
```

Every leaf is an xschem schematic in `design/`. The SPICE levels above them
(`design/vco.spice`, `design/divider.spice`, `design/monitor.spice` and the top
level `design/qclk.spice`) instantiate leaves only. Every control bit of an
analog block comes through a kit buffer (BUFx2_ASAP7_75t_R), in benches and in
the top level alike.

| Leaf | Ports |
|---|---|
| pfd | ref fb up upb dn dnb ld vdd vss |
| cpump | up upb dn dnb ibias vctrl en vdd vss |
| lpf | vctrl vpreset preset vdd vss |
| bias | en ibias_cp ibias_vco vpreset vdd vss |
| ring_tune | vctrl ibias_vco en vring vdd vss |
| ring_stage | inp inn outp outn vring vss |
| band_cap | node b0 b1 b2 vss |
| tspc_div2 | clk q qb vdd vss |
| phase_buf | in out t0 t1 t2 t3 t4 vdd vss |
| quad_det | i q ib qb sel0 sel1 sel2 pol vdet vdd vss |
| ref_ladder | c0 c1 c2 c3 c4 c5 vref vdd vss |
| chop_cmp | inp inn swap clk out vdd vss |

The supplies are ports of every leaf (vdd, then vss), after the signal ports,
so that the supply bench can put ripple on the rail that a block sees.

## Results

Every figure below comes from the sign-off run of the CI script on a fresh
clone of 2026-12-22 (`make check`, started 02:15 UTC, 45 minutes on 8 cores) unless it names another run. All
are from the schematic netlists with the kit's device models, the kit cells'
extracted parasitics and estimated wire loads (cwire 0.15 fF on every net);
none is from an extracted layout of the IP. The corners are tt (0.70 V, 25 C),
ss_hot (0.665 V, 105 C, passives +20%) and ff_cold (0.735 V, -20 C, passives
-20%).

| Row | Limit | tt | ss_hot | ff_cold | From |
|---|---|---|---|---|---|
| range_low: lowest frequency, vctrl 0.2 V (GHz) | 4.0 or less | 3.08 | 2.50 | 3.93 | osc bench, schematic |
| range_high: highest frequency, vctrl vdd - 0.2 V (GHz) | 5.0 or more | 6.79 | 5.58 | 8.11 | osc bench, schematic |
| band_overlap: worst adjacent overlap (%) | 30 or more | 62.0 | 34.4 | 76.2 | osc bench, schematic |
| lock_typical: worst ref-to-fb offset, last 10 cycles (ps) | 20 or less | 10.6 | | | loop bench, whole transistor deck |
| lock_corners: the same at every corner (ps) | 20 or less | 10.6 | 15.3 | 5.10 | loop bench, whole transistor deck |
| lock_drift: drift over the last 10 cycles (ps a cycle) | 0.5 or less | 0.146 | 0.274 | 0.041 | loop bench, whole transistor deck |
| isf_dc (stated): ISF c0 over c1 at 5 GHz | none | +0.083 | +0.021 | +0.135 | noise bench, schematic |
| ring_start: ring starts from every node at vss | 1 | 1 | 1 | 1 | osc bench, schematic |
| pfd_in_lock: ld with aligned edges | 0 | 0 | 0 | 0 | pfd_window bench, schematic |
| pfd_overlap: up/dn overlap at zero offset (ps) | 80 or less | 53.0 | 75.8 | 38.5 | pfd_window bench, schematic |
| pfd_skew: up and dn widths at zero offset (ps) | 1 or less | 0.01 | 0.29 | 0.24 | pfd_window bench, schematic |
| pump_match: worst up/down mismatch over the window (%) | 10 or less | 1.25 | 2.18 | 1.90 | cpump bench, schematic |
| cp_zero: worst zero crossing of the pump's charge (ps) | 5 or less | 4.84 | 5.42, unmet | 3.89 | cp_transfer bench, schematic |
| cp_gain_low: least charge slope over Icp, 2 to 100 ps | 0.8 or more | 0.987 | 0.991 | 0.805 | cp_transfer bench, schematic |
| cp_gain_high: greatest charge slope over Icp, 2 to 100 ps | 1.2 or less | 1.25, unmet | 1.24, unmet | 1.79, unmet | cp_transfer bench, schematic |
| divider_ratio and divider_speed (6 GHz) | 1 | 1, 1 | 1, 1 | 1, 1 | div bench, schematic |
| buffer_duty: one buffer, mid-scale trim (%) | 48 to 52 | 50.10 | 49.53 | 50.29 | buf bench, schematic |
| detector_settling: to 0.1 deg (ns) | 12.8 or less | 9.7 | 11.7 | 7.5 | qdet bench, schematic |
| ladder_linearity: worst tap error (steps) | 0.5 or less | 0.020 | 0.076 | 0.007 | ladder bench, schematic |
| comparator_resolution (mV) and comparator_swap | 1 or less, 1 | 0.5, 1 | 0.5, 1 | 0.5, 1 | cmp bench, schematic, no noise |

The rows lock_time, loop_bandwidth, random_jitter, quad_error, duty_cycle,
supply_jitter, monitor_accuracy, bist_flags, power, model_agreement and the
logic and flow rows have no figure yet: their benches, the model, the noise
budget and the logic are not built. The stretch rows (quad_error_stretch,
quad_pre_trim, supply_jitter_stretch) have no figure for the same reason.
cp_zero at ss_hot and cp_gain_high at every corner are not met; they are listed
in `signoff/pending` with their figures.

### The closed loop

The loop bench runs the whole loop on transistors at each corner. Its deck
(`benches/loop_core.spice`) holds the top level's pfd, pump, filter, bias,
oscillator, the four phase buffers, the divider with the dummy loads on Q, Ib
and Qb, and the quadrature detector as the buffers' load. The static control
bits come from sources through the kit buffer's output resistance (1.2 kOhm),
and the monitor's ladder and comparator, which the loop does not load, are
left out. First the bench finds its own preset: it runs the deck open loop with
the pump off and vctrl driven through 100 ohm, reads every band's frequency at
the window's ends from the fastest band down, takes the band whose window holds
5 GHz nearest its middle, and refines vctrl by two narrow steps read over 20
periods each. Then it starts the loop from that preset with the reference 1/8
of a 312.5 MHz period (400 ps) after the divider's first edge, enables the pump
once the first pair of edges has reset the PFD, and runs 48 reference cycles.
`loop.lock_ps` is the worst reference-to-feedback offset at the pins over the
last 10 cycles, and `loop.drift_ps_per_cycle` the slope of the offset over
them. The bench also checks that every divider period of those cycles holds 16
edges of I.

| Loop bench | tt | ss_hot | ff_cold |
|---|---|---|---|
| preset band, vctrl (V) | 2, 0.3036 | 0, 0.2687 | 6, 0.3928 |
| first offset after the step (ps) | -392.0 | -392.7 | -392.1 |
| settled within 20 ps after (ns) | 73.6 | 92.8 | 54.4 |
| overshoot, largest offset of the other sign (ps) | +93.0 | +101.6 | +92.0 |
| offset at the last cycle (ps) | +8.9 | +12.8 | +4.7 |
| I edges in every divider period, last 10 cycles | 16 | 16 | 16 |

The loop overshoots by about a quarter of the step and then settles on the
slow tail of its filter zero (R1 C1 is 42 ns at tt), to a static offset with fb
late. The same bench with a 250 MHz reference (4 GHz, `make loop-250`, tt,
run alone on 2026-12-22, schematic) preset band 5 at 0.322 V, settled within 20 ps after
88 ns and read lock_ps 8.98 ps with a drift of 0.085 ps a cycle. `doc/plots/lock.png`
shows the offset at each corner from the CI run.

The block benches give these figures as well (same run, schematic).

| Bench | Figure | tt | ss_hot | ff_cold |
|---|---|---|---|---|
| osc | Kvco at the 5 GHz band (GHz/V) | 3.87 (band 2) | 2.87 (band 0) | 4.19 (band 6) |
| osc | Kvco over the bands (GHz/V) | 2.81 to 4.33 | 1.74 to 2.87 | 3.99 to 5.53 |
| osc | Kvco/f, worst band (per V) | 0.71 | 0.55 | 0.77 |
| osc | Kpush at 5 GHz (GHz/V) | 1.42 | 1.63 | 1.49 |
| osc | ring and tune power at 5 GHz (mW) | 0.24 | 0.21 | 0.34 |
| osc | start-up from all nodes at vss (ns) | 1.18 | 1.50 | 0.90 |
| noise | gamma_rms of the ISF | 0.50 | 0.48 | 0.52 |
| pfd_window | smallest offset that sets ld, either sign (ps) | 60 to 80 | 100 to 200 | 40 to 60 |
| pfd_window | up and dn pulse at zero offset (ps) | 53.0 | 75.8 | 38.5 |
| cpump | up / down current at mid-window, ideal 10 uA bias (uA) | 60.0 / 60.1 | 59.6 / 59.5 | 60.4 / 60.6 |
| cpump | leakage with en low (nA) | 20 | 130 | 5.2 |
| cp_transfer | Icp from the bias block (uA) | 62.4 | 63.7 | 69.9 |
| cp_transfer | worst charge at zero offset (fC) | 0.35 | 0.39 | 0.27 |
| div | clk to fb at 5 GHz (ps) | 81.8 | 107.8 | 64.6 |
| div | power at 5 GHz (uW) | 7.7 | 6.7 | 9.0 |
| buf | trim step, mean (ps) | 0.31 | 0.49 | 0.21 |
| buf | trim range, code 0 to 31 (ps) | 9.5 | 15.3 | 6.4 |
| buf | duty at swings of 0.5 V and 0.6 V (%) | 50.11, 50.08 | 49.52, 49.54 | 50.33, 50.26 |
| buf | power at 5 GHz, one buffer (uW) | 82 | 74 | 92 |
| qdet | XOR reading at 90 deg, in ratio to vdd | 0.5209 | 0.5274 | 0.5194 |
| qdet | slope (mV/deg) | 4.35 | 4.61 | 4.43 |
| qdet | four-state error against the pins (deg) | -0.12 | -0.31 | -0.11 |
| qdet | ripple, peak to peak (deg) | 0.07 | 0.07 | 0.14 |
| ladder | step (mV) | 1.944 | 1.845 | 2.042 |
| ladder | settling after a full-scale step (ns) | 1.44 | 2.02 | 1.06 |
| cmp | clock to output (ps) | 61 | 83 | 46 |

CPU seconds a corner, as each bench prints them (cpu_s) in the same run. The
benches ran side by side on 8 cores, which makes each slower than alone: the
loop bench alone took 1231, 1106 and 2311 s at tt, ss_hot and ff_cold.

| Bench | tt | ss_hot | ff_cold |
|---|---|---|---|
| loop (of which the preset search) | 1684 (428) | 1457 (308) | 2590 (909), 2.5 ps step after stalls at 4 ps |
| osc | 148 | 132 | 144 |
| noise | 119 | 143 | 128 |
| pfd_window | 244 | 247 | 235 |
| cpump | 2.8 | 2.7 | 2.4 |
| cp_transfer | 892 | 896 | 839 |
| div | 45 | 42 | 39 |
| buf | 33 | 21 | 20 |
| qdet | 47 | 43 | 59 |
| ladder | 105 | 117 | 109 |
| cmp | 78 | 76 | 70 |

The whole CI run took 45 minutes on 8 cores (the sign-off's spec group 2718 s),
over the 30 minutes it aims at, because of the loop bench at ff_cold.

Rows that are not met yet, and parts not built, are listed with their reasons in
`signoff/pending`, which CI prints. Random jitter has no figure yet, because the
noise budget that turns the ISF and device noise into an estimate is not
written; a noiseless transient is never given as random jitter.

## Running it

You need the tools of the `chip` machine (ngspice 45 with OSDI, xschem, the
ASAP7 kit under `$PDK_ROOT`) and signoff, the project's sign-off tool, which
is installed on that machine and is not part of this tree. Only a run whose last
line is SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that
failed is on the list of open items, `signoff/pending`.

Two commands do all the set-up and the work:

```
make loop     # the closed loop at typical, on transistors, printing lock_ps
make check    # pytest, then signoff run on each configuration in signoff/
```

Both install the Python packages the benches and tests import (numpy, scipy,
matplotlib, pytest) if they are missing. `make` alone netlists every schematic
into `build/`. CI (`.ci/run`) installs what it uses, builds from source, runs
`make check` and prints `signoff/pending`.

A single bench runs at one corner with
`signoff sim signoff/qclk.toml BENCH --corner CORNER`; its decks and logs stay in
`build/signoff/qclk.sim.BENCH/`. `make loop-250` runs the loop bench at tt with a
250 MHz reference (4 GHz), which CI does not run. `make swaps` repeats the swap of each
behavioural block for its transistors at tt, one more block each run, and logs
the figures in `build/swaps.log`. The plots in `doc/plots/` are drawn by
`benches/plot_isf.py` and `benches/plot_runs.py` from a run's folder, and each
names the run that made it.

## Layout of the tree

| Folder | Contents |
|---|---|
| design/ | leaf schematics, the SPICE levels above them, project symbols, and the scripts that drew the schematics not yet redrawn by hand (every leaf but pfd and cpump) |
| benches/ | the benches: Python scripts that write and run ngspice decks, the plain deck cp_transfer.sp, and the loop's netlist loop_core.spice |
| model/ | behavioural stand-ins of every block, used to close the loop before each block was swapped for transistors |
| qclk/ | the Python package (ngspice runs, measurements, the cp_transfer post script, ISF, noise budget) with its tests |
| doc/ | the design review table, the failure notes and plots |
| signoff/ | the sign-off configuration, the locked limits and the open items |
