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

RESULTS_TABLE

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

`make` alone netlists every schematic into `build/`. CI (`.ci/run`) installs
what it uses, builds from source, runs `make check` and prints
`signoff/pending`.

## Layout of the tree

| Folder | Contents |
|---|---|
| design/ | leaf schematics, the SPICE levels above them, project symbols, and the scripts that drew the larger schematics |
| benches/ | the benches, as Python scripts that write and run ngspice decks |
| model/ | behavioural stand-ins of every block, used to close the loop before each block was swapped for transistors |
| qclk/ | the Python package (ngspice runs, measurements, ISF, noise budget) with its tests |
| doc/ | the design review table, the failure notes and plots |
| signoff/ | the sign-off configuration, the locked limits and the open items |
