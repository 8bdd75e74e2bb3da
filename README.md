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
clone of 2026-12-21 (`make check`) unless it names another run, from the schematic netlists with the kit's device models, the
kit cells' extracted parasitics and estimated wire loads (cwire 0.15 fF on every
net), and none from an extracted layout of the IP. The
corners are tt (0.70 V, 25 C), ss_hot (0.665 V, 105 C, passives +20%) and
ff_cold (0.735 V, -20 C, passives -20%).

| Row | Limit | tt | ss_hot | ff_cold | From |
|---|---|---|---|---|---|
| range_low: lowest frequency, vctrl 0.2 V | 4.0 GHz or less | 3.08 | 2.50 | 3.93 | osc bench, schematic |
| range_high: highest frequency, vctrl vdd - 0.2 V | 5.0 GHz or more | 6.79 | 5.58 | 8.11 | osc bench, schematic |
| band_overlap: worst adjacent overlap | 30% or more | 62.0 | 34.4 | 76.2 | osc bench, schematic |
| lock_typical: worst ref-to-fb offset, last 10 cycles | 20 ps or less | 56.1, unmet | | | loop bench, two runs (below) |
| lock_corners: the same at every corner | 20 ps or less | 56.1 | 65.5 | 46.7 | loop bench, two runs (below), unmet |
| isf_dc (stated): ISF c0 over c1 at 5 GHz | none | +0.083 | +0.021 | +0.135 | noise bench, schematic |
| ring_start: ring starts from every node at vss | 1 | 1 | 1 | 1 | osc bench, schematic |
| pfd_in_lock: ld with aligned edges | 0 | 0 | 0 | 0 | pfd_window bench, schematic |
| pump_match: worst up/down mismatch over the window | 10% or less | 6.8 | 8.9 | 9.3 | cpump bench, schematic |
| divider_ratio and divider_speed (6 GHz) | 1 | 1, 1 | 1, 1 | 1, 1 | div bench, schematic |
| buffer_duty: one buffer, mid-scale trim | 48 to 52% | 50.10 | 49.53 | 50.29 | buf bench, schematic |
| detector_settling: to 0.1 deg | 12.8 ns or less | 9.7 | 11.7 | 7.5 | qdet bench, schematic |
| ladder_linearity: worst tap error | 0.5 step or less | 0.020 | 0.076 | 0.007 | ladder bench, schematic |
| comparator_resolution and comparator_swap | 1 mV or less, 1 | 0.5, 1 | 0.5, 1 | 0.5, 1 | cmp bench, schematic, no noise |

The rows lock_time, random_jitter, quad_error, duty_cycle, supply_jitter,
monitor_accuracy, bist_flags, power, model_agreement and the logic and flow rows
have no figure yet: their benches, the model, the noise budget and the logic
are not built. The stretch rows (quad_error_stretch, quad_pre_trim,
supply_jitter_stretch) have no figure for the same reason.

The loop bench takes the specification's two-run form, because the whole top
level on transistors (about 1,200 devices) needs well over 30 minutes a corner
to settle from 1/8 of a period. It first runs the transistor top level open
loop to find the band and control voltage for 5 GHz and to fit the oscillator's
control curve at the corner. The settling run then starts from a phase error of
1/8 of a 312.5 MHz period with the pfd, pump, filter and bias on transistors and
the oscillator and divider as that fit. Last, ten reference cycles of the whole
top level on transistors, started in lock with fb 10 ps early, must show 16 I
edges in every divider period and a first correction of the right sign.
`loop.lock_ps` is the worse of the two runs' worst offset over their last 10
cycles.

The loop does not meet its rows yet. In the settling run the phase error comes
down from 420 ps to about 50 ps in 15 cycles, then drifts at about 3.5 ps a
cycle with no visible correction: at tt it read 17.9 ps over its last 10 cycles
in the CI run and 20.9 ps in a later run of the loop bench alone, after the
open-loop runs started preset their filter node (both 2026-12-21). The same
settling run with the behavioural pump settles to 1 ps, so the transistor pump
is the cause (its two sources share one unbuffered dump node), as
`doc/failures.md` records. In the CI run the holding run, whose reference was
then placed without its measured latency and from a preset 0.2% fast, drifted
from -26 ps to -56 ps at tt and to -65 ps at ss_hot; it showed 16 I edges in
every divider period at each corner, and a first correction of the right sign
at tt and ff_cold but not at ss_hot. With both fixed, the loop bench alone at tt
(a later run the same day, 1693 CPU seconds) gave lock_ps 23.0 ps: 20.9 ps in the
settling run, and in the ten-cycle run an offset that moved from -10.6 to
-23.0 ps, with 16 I edges in every divider period and a first correction of the
wrong sign, which again points at the pump. `doc/plots/lock.png` shows both runs at tt
from the CI run, and `doc/plots/tuning.png` the bands at each corner from the
same run.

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
| pfd_window | up and dn pulse at zero offset (ps) | 183 | 257 | 134 |
| cpump | up / down current at mid-window (uA) | 60.0 / 60.6 | 59.6 / 59.5 | 60.4 / 61.9 |
| cpump | leakage with en low (nA) | 2.1 | 61.0 | 0.26 |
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

CPU seconds a corner, as each bench prints them (cpu_s) in the same run:

| Bench | tt | ss_hot | ff_cold |
|---|---|---|---|
| loop | 1766 | 1659 | 2816 (finer steps) |
| osc | 104 | 90 | 11 (as printed, not checked) |
| noise | 99 | 97 | 98 |
| pfd_window | 130 | 133 | 225 |
| cpump | 0.8 | 0.8 | 1.1 |
| div | 33 | 35 | 33 |
| buf | 20 | 19 | 18 |
| qdet | 57 | 48 | 79 |
| ladder | 117 | 119 | 128 |
| cmp | 74 | 74 | 75 |

The whole CI run took about 60 (the sign-off's spec group alone 2913 s) minutes on 8 cores, over the 30 minutes it aims
at, because of the loop bench.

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
`build/signoff/qclk.sim.BENCH/`. `make swaps` repeats the swap of each
behavioural block for its transistors at tt, one more block each run, and logs
the figures in `build/swaps.log`. The plots in `doc/plots/` are drawn by
`benches/plot_isf.py` and `benches/plot_runs.py` from a run's folder, and each
names the run that made it.

## Layout of the tree

| Folder | Contents |
|---|---|
| design/ | leaf schematics, the SPICE levels above them, project symbols, and the scripts that drew the larger schematics |
| benches/ | the benches, as Python scripts that write and run ngspice decks |
| model/ | behavioural stand-ins of every block, used to close the loop before each block was swapped for transistors |
| qclk/ | the Python package (ngspice runs, measurements, ISF, noise budget) with its tests |
| doc/ | the design review table, the failure notes and plots |
| signoff/ | the sign-off configuration, the locked limits and the open items |
