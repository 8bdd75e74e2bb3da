# qclk

qclk is a 4.0 to 5.0 GHz quadrature clock generator for the receive clock of an
8 to 10 Gb/s half-rate serial link, designed at transistor level on the ASAP7
0.7 V predictive FinFET models. A charge-pump PLL multiplies a 250 to 312.5 MHz
reference by 16. Its oscillator is a two-stage pseudo-differential ring, so the
four outputs I, Q, Ib and Qb come straight from the ring nodes, 90 degrees
apart. A controller in SystemVerilog brings the loop up from reset, chooses the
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
| cpump | up upb dn dnb ibias vctrl en icp0 icp1 vdd vss |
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

## The controller

`rtl/` holds the controller, qclk_ctrl, in synthesisable SystemVerilog, one
module a file: startup, band_search, lock_detect, watchdog, regs, quad_trim and
monitor, with their helpers. It runs on the reference after the pfd's input
inverters and on the divider's /4 tap, which reaches the reference domain only
through two-flop synchronisers. After reset it enables the bias and the ring
with vctrl held at vpreset, waits for the ring's filtered current and the
preset to settle, searches for the fastest band whose /4 count over 32
reference cycles is at most 127, enables the pump, waits for 32 clean cycles of
the pfd's two-sided lock window, and trims the Q and Qb skew on four-state
chopped ladder searches with the duty correction. Its ports, states and
registers are in `doc/qclk_ctrl.md`. The pump's current code (register 0x1,
bits 5:4) resets to 0, 30 uA, the loop's design point.

`tb/tb_qclk_ctrl.sv` closes the controller's loops around behavioural models of
the oscillator, lock window, detector and comparator and names each check as it
runs (96 checks: every review case of the controller, a calibration that cannot
succeed, register writes and reads, a restart from loss of lock, a reference
that moves from 250 to 312.5 MHz). `tb/tb_reset.sv` drives every input to X
through reset. The `logic` bench runs both in Icarus and prints
`logic.failures` and `logic.unknown_outputs`.

## The loop model

The model (`model/`, guide in `doc/model.md`) is the loop in ngspice with a
Verilog-A limit-cycle oscillator and a Verilog-A filter compiled by OpenVAF,
XSPICE PFD, pump and dividers, and the controller's own SystemVerilog
co-simulated under Icarus through d_cosim. At each corner the `model` bench
fits the oscillator's tuning curve in every band, its supply and temperature
sensitivity, Icp and vpreset from transistor runs of the blocks, and reads R1,
C1 and C2 from the filter's netlist. It then locks from reset at five
references from 250 to 312.5 MHz (lock_time), ramps the supply over 0.665 to
0.735 V and the temperature over -20 to 105 C after lock (drift_lock), and
gives the closed-loop bandwidth and the phase margin with the PFD's sampling
delay at every band the search picks (loop_bandwidth, loop_margin). Every
figure of this bench is from the model.

## The noise budget

Random jitter and phase noise are estimates: ngspice has no periodic noise
analysis and its devices are silent in transient. The `noise` bench tunes the
ring to 5 GHz, measures Kvco, takes the ISF of p0 from 48 charge kicks in one
transient, and runs .noise of the ring held at 48 phases of its cycle. The
ring's phase noise follows the cyclostationary form of Hajimiri and Lee
("A general theory of phase noise in electrical oscillators"). The tune source
and bias enter through Kvco over the tune's transconductance, read from their
.noise table at each offset; the pump's noise is gated by its on-time in lock;
R1 adds its thermal noise. Each source reaches the phase of I through the
loop's transfer function, and the sum is integrated from 1 to 100 MHz. The
estimate leaves out the reference input, PFD, divider and phase buffers, which
the plan allots 0.3 ps. `doc/plots/phase_noise.png` shows the sources at the
worst corner.

## Results

Unless a figure names another run, it comes from the sign-off run of the CI
script on a fresh clone (FILL_CI_RUN). All are from the schematic netlists with
the kit's device models, the kit cells' extracted parasitics and estimated wire
loads (cwire 0.15 fF on every net); none is from an extracted layout of the IP.
The corners are tt (0.70 V, 25 C), ss_hot (0.665 V, 105 C, passives +20%) and
ff_cold (0.735 V, -20 C, passives -20%). The mismatch benches draw a 10 mV sigma
threshold offset on every transistor over six fixed seeds and print the worst
die. `make plots RUN=... LABEL=...` rewrote the table below and the plots from
that run's folder.

<!-- results table: written by benches/results.py from a run's spec/values.csv -->
<!-- end of results table -->

Rows that are not met, and parts that are not built, are listed with their
figures, reasons and attempts in `signoff/pending`, which CI prints.

### The closed loop

The loop bench runs the whole loop on transistors at each corner. Its deck
(`benches/loop_core.spice`) holds the top level's pfd, pump, filter, bias,
oscillator, the four phase buffers, the divider on I and the quadrature
detector as the buffers' load. The static control bits come from sources
through the kit buffer's output resistance (1.2 kOhm). The monitor's ladder and
comparator and the dummy dividers on Q, Ib and Qb, which do not reach the loop,
are left out. The bench first finds its own preset as the controller does: it
reads every band with vctrl held at vpreset, takes the fastest band at or under
16 fref x 127/128, and refines vctrl on that band over windows of 23 periods.
Then it starts the loop from that preset with the reference 1/8 of a period
after the divider's first edge (fb early by 400 ps at 312.5 MHz), enables the
pump once the first pair has reset the PFD, and runs until the linear loop's
response has settled within 5 ps, 15% longer, and 10 more reference cycles.
`loop.lock_ps` is the worst reference-to-feedback offset at the pins over the
last 10 cycles, and `loop.drift_ps_per_cycle` the slope over them. The same
bench then fits the model at the corner, runs it from the same preset and
step, and prints the largest per-cycle difference as a share of the step
(`loop.model_error_pct`), each response read from its first correction.

<!-- loop table: written by benches/results.py from a run's loop logs -->
<!-- end of loop table -->

### CPU time

<!-- cpu table: written by benches/results.py from a run's logs -->
<!-- end of cpu table -->

## Running it

You need the tools of the `chip` machine (ngspice 45 with OSDI and XSPICE,
xschem, OpenVAF, Icarus Verilog, the ASAP7 kit under `$PDK_ROOT`) and signoff,
the project's sign-off tool, which is installed on that machine and is not part
of this tree. Only a run whose last line is SIGNOFF PASS is signed off;
SIGNOFF OPEN means that everything that failed is on the list of open items,
`signoff/pending`.

```
make          # netlists every schematic, builds the model's OSDI and the controller's image
make check    # pytest, then signoff run on each configuration in signoff/ (the test command)
make loop     # the closed loop at typical, on transistors
```

`make check` installs the Python packages the benches and tests import (numpy,
scipy, matplotlib, pytest) if they are missing. CI (`.ci/run`) installs what it
uses, builds from source, runs `make check` and prints `signoff/pending`.

A single bench runs at one corner with
`signoff sim signoff/qclk.toml BENCH --corner CORNER`; its decks and logs stay in
`build/signoff/qclk.sim.BENCH/`. Other targets, outside CI:

| Target | What it runs |
|---|---|
| `make loop-250` | the loop bench at tt with a 250 MHz reference (4 GHz) |
| `make logic-bench` | the controller's two Icarus benches |
| `make logic-synth` | Yosys on the controller (read_slang), with a check for latches |
| `make cosim-smoke` | the controller through d_cosim in a small ngspice deck |
| `make monitor`, `make monitor-one` | the monitor bench (benches/monitor.toml), all dies and skews or one die at +/-6 deg; about 105 CPU minutes a run |
| `make plots RUN=folder LABEL=text` | every plot in `doc/plots/` and the results table above, from a sign-off run's folder |

## Layout of the tree

| Folder | Contents |
|---|---|
| design/ | leaf schematics, the SPICE levels above them, project symbols, and the scripts that drew the leaves not yet redrawn by hand (ring_stage, band_cap, phase_buf, quad_det, ref_ladder, chop_cmp) |
| rtl/, tb/ | the controller in SystemVerilog, and its Icarus benches and co-simulation smoke deck |
| model/ | the loop model: Verilog-A oscillator and filter, behavioural PFD, pump and dividers, the controller's d_cosim element |
| benches/ | the benches: plain decks (cp_transfer, duty, supply, quad, monitor), the scripts that run the others, the loop's netlist, and the plot and table scripts |
| qclk/ | the Python package (ngspice runs, measurements, fitting, mismatch draws, the noise budget) with its tests |
| doc/ | the controller's datasheet, the model guide, the monitor bench's notes, the design review table, the failure notes and plots |
| signoff/ | the sign-off configuration, the locked limits and the open items |
