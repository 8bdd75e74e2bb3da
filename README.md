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

Every figure below comes from the sign-off run of CI_RUN on a fresh clone
(`make check`, signoff SIGNOFF_VERSION), from the schematic netlists with junction areas and
wire loads (cwire 0.15 fF on every net), and none from an extracted layout. The
corners are tt (0.70 V, 25 C), ss_hot (0.665 V, 105 C, passives +20%) and
ff_cold (0.735 V, -20 C, passives -20%).

RESULTS_ROWS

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

RESULTS_BLOCKS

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
