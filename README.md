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
analog block comes through a kit buffer (BUFx2_ASAP7_75t_R) in the top level.
The benches that hold those blocks drive their static bits from sources through
the buffer's output resistance (1.2 kOhm) or through the kit buffer itself,
each as its bench table below says; the loop bench's deck is kept equal to the
top level, block for block and net for net, by a test (qclk/tests/test_loop_deck.py).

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
so that the dies bench can put ripple on the rail that a block sees.

The top level (`design/qclk.spice`) has one supply pin a block of the power
budget, all at vdd and joined outside the IP: vdd_ring (the ring and its tune
source, the pin that the planned ring regulator feeds), vdd_buf (the four phase
buffers), vdd_div (the divider on I and the dummy dividers on Q, Ib and Qb),
vdd_loop (pfd, pump, filter and bias), vdd_mon (detector, ladder and
comparator) and vdd_ctl (the kit buffers and tie cells of the control bits),
then vss. The power bench reads each block's power at its pin. The loop deck
feeds its blocks from one source, which the loop deck test allows for those
pins and for no other net.

## The controller

`rtl/` holds the controller, qclk_ctrl, in synthesisable SystemVerilog, one
module a file: startup, band_search, lock_detect, watchdog, regs, quad_trim,
monitor and bist, with their helpers. It runs on the reference after the pfd's input
inverters and on the divider's /4 tap, which reaches the reference domain only
through two-flop synchronisers. After reset it enables the bias and the ring
with vctrl held at vpreset, waits for the ring's filtered current and the
preset to settle, searches for the fastest band whose /4 count over 32
reference cycles is at most 127, enables the pump, waits for 32 clean cycles of
the pfd's two-sided lock window, and trims the Q and Qb skew on four-state
chopped ladder searches with the duty correction. On request its BIST (ctrl
bit 5) takes a monitor reading over its own 32-cycle window and flags any
reading outside its limit register (status bit 5, done in bit 7). Its ports,
states and registers, and what each BIST limit means, are in `doc/qclk_ctrl.md`. The pump's current code (register 0x1,
bits 5:4) resets to 0, 30 uA, the loop's design point.

`tb/tb_qclk_ctrl.sv` closes the controller's loops around behavioural models of
the oscillator, lock window, detector and comparator and names each check as it
runs (132 checks: every review case of the controller, a calibration that cannot
succeed, register writes and reads, a restart from loss of lock, a reference
that moves from 250 to 312.5 MHz, and the BIST's cases). `tb/tb_reset.sv` drives every input to X
through reset. The `logic` bench runs both in Icarus and prints
`logic.failures` and `logic.unknown_outputs`.

## The controller's layout

The flow bench (`benches/flow.py`, row flow_setup, flow_hold and
flow_violations) runs the kit's stock OpenROAD flow scripts for asap7 on
qclk_ctrl from source: `make -f $FLOW_HOME/Makefile DESIGN_CONFIG=flow/config.mk`
in an emptied `build/flow` (`make flow` runs the same incrementally). Synthesis
reads the files of `rtl/qclk_ctrl.f` with read_slang at the slow corner
(CORNER = WC); floorplan, placement, the clock tree, repair and routing time
the slow (0.63 V, 100 C) and fast (0.77 V, 25 C) Liberty corners together.
The SDC (`flow/qclk_ctrl.sdc`, ps and fF) sets the reference at 3000 ps
(333 MHz, 6.7% over 312.5 MHz) and the /4 tap at 488 ps, the ring's largest
recorded frequency (osc.f_max_ghz 7.798 GHz at ff_cold, at the window's top,
faster than any band at its bottom where the band search counts) plus 5% over
four, at both corners; the two clocks are asynchronous, the ports take a fifth
of the reference period outside, and every cell and net has a 5% derate. Hold
is repaired to 20 ps, after the tree with the clocks propagated
(`flow/post_cts.tcl`). The bench reads the final metrics
(`6_report.json`), the router's DRC count (`5_2_route.json`) and each corner's
worst slack and the final antenna check, which `flow/final_report.tcl` writes
after the final report (`qclk/flow.py`).

Flow bench alone on one core, 23 Dec 2026, commit 31e7e97 (routed layout with
extracted parasitics):

| Figure | Value |
|---|---|
| worst setup slack (slow; fast) | 23.7 ps (272.5 ps) |
| worst hold slack (fast; slow) | 22.0 ps (62.8 ps) |
| routing DRC errors, antenna nets | 0, 0 |
| cells (taps, ties and buffers, no fill) | 3504 |
| cell area, die area | 412.6 um^2, 1042.6 um^2 (32.3 x 32.3 um, 40% core utilisation) |
| CPU | 551 s (9.2 minutes) alone; 716 s (11.9 minutes) under `signoff sim signoff/qclk.toml flow --corner tt` the same day, which gave the same figures; over the plan's 6 (flow_cpu in the open items) |

To meet the /4 tap's period at the slow corner, freq_count counts in nibbles
whose carries are registered (doc/failures.md, Controller flow).
`doc/plots/ctrl_layout.png` is the routed layout of the run under signoff sim
(23 Dec 2026, commit 31e7e97), drawn by `make ctrl-layout`.

## The loop model

The model (`model/`, guide in `doc/model.md`) is the loop in ngspice with a
Verilog-A limit-cycle oscillator and a Verilog-A filter compiled by OpenVAF,
XSPICE PFD, pump and dividers, and the controller's own SystemVerilog
co-simulated under Icarus through d_cosim. At each corner the `model` bench
fits the oscillator's tuning curve in every band, its supply and temperature
sensitivity, vpreset and the preset switch's resistance from transistor runs of
the blocks, and reads R1, C1 and C2 from the filter's netlist. The pump's gain
is its charge slope near lock, from a short run of the pfd, pump and bias on
transistors at mid-window with fb 0, +/-10 and +/-20 ps late, not its DC
current: the two differ wherever the pfd's pulses do not grow one for one with
the lateness (cp_transfer, design review H1). It then locks from reset at five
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

## Benches

Every row of the sign-off configuration reads one figure that a bench prints,
named BENCH.FIGURE. A deck is a plain ngspice deck in `benches/` that signoff
runs at each corner, after which its post script in `qclk/` measures the
figures. A command bench is a Python script in `benches/` that writes and runs
its own decks. The CPU minutes are those of each corner in the CPU table under
Results (CI run of 22 Dec 2026, commit 1f71afc, schematic), and a twin is the
same bench at the doubled wire load of 0.30 fF, which feeds the rows ending in
`_wires`.

| Bench | Form | Cases | Figures | Rows | CPU minutes a corner |
|---|---|---|---|---|---|
| osc | deck, post qclk.osc | every band at vctrl 0.2 V and vdd - 0.2 V; the band that holds 5 GHz nearest the window's centre at vdd and vdd +/- 10 mV; the slowest band at vpreset at vdd +/- 10 mV and the corner's temperature +/- 5 K; vdd ramped from zero over 100 ns with the ring held off; the ring enabled with every node at vss | f_min_ghz, f_max_ghz, overlap_pct, vpreset_v, f_preset_slow_ghz, startup_ok; also each band's Kvco, the 5 GHz point and its pushing, the preset's margins and cover, the bias and ring currents, power, swing and start-up time | range_low, range_high, band_overlap and their twins, preset_window, preset_reach, ring_start | 2.8 to 3.5, twin 2.8 to 3.5 |
| noise | deck, post qclk.noise_post | the ring tuned to 5 GHz; Kvco from 20 mV either side; 48 kicks of 0.2 fC on p0 in one transient for the ISF; .noise of the ring held at 48 phases; .noise of the tune source with its bias and of the pump with up and dn on | rj_ps, c0_ratio, rj_ring_ps, rj_tune_ps, rj_pump_ps, rj_r1_ps, pn_total_1mhz_dbc, pn_total_10mhz_dbc; also gamma_rms, Kvco and each source's phase noise | random_jitter, isf_dc and their twins, rj_ring, rj_tune, rj_pump, rj_r1, phase_noise_1mhz, phase_noise_10mhz | 2.8 to 4.7, twin 3.0 to 3.9 |
| buf | deck, post qclk.buf | one phase buffer fed a 5 GHz ring-like clock, at code 16 and then every code from 0 to 31; the clock's swing at 0.50 and 0.60 V | duty_pct, step_min_ps; also trim_early_ps and trim_late_ps (the reach from code 16 to 0 and to 31), the delay at codes 0, 16 and 31, the range and mean and largest step, the duty at codes 0 and 31 and at each swing, power and input capacitance | buffer_duty, trim_monotonic | 0.3 to 0.4 |
| div | deck, post qclk.div | the divider level clocked at 4, 5 and 6 GHz for 42 input cycles each | div_ok, f_max_ok_6ghz; also the clk to fb delay and its spread at 5 GHz, power and the last stage's droop at 4 GHz | divider_ratio, divider_speed | 0.6 to 0.7 |
| pfd_window | deck, post qclk.pfd_window | the pfd with the pump as its load at 312.5 MHz, fb late and then early by 20 to 200 ps, two cycles at each offset | inlock_ld, overlap_ps, width_skew_ps; also the lock window's edges and how far the switch gates miss their rails | pfd_in_lock, pfd_overlap, pfd_skew | 3.6 to 4.2 |
| cpump | deck, post qclk.cpump | vctrl swept from 0.2 V to vdd - 0.2 V with up or dn on, with en high and low, at Icp codes 0 and 2 | mismatch_pct; also the up and down currents at vdd/2 and the leakage, and the same at code 2 | pump_match | 0.1 |
| cp_transfer | deck, post qclk.cp_transfer | pfd, pump and bias with vctrl held at 0.2 V, mid-window and vdd - 0.2 V, a level after another; each level opens at -100 ps for four or five cycles, then -50, -20, -10, -5, -2, 0 (three cycles), +2, +5, +10, +20, +50 and +100 ps, a cycle each (56 cycles in all); trap, reltol 5e-4, chgtol 1e-17, a 1 ps step free up to 100 ps between the pulses, landing on every corner of ref (a PULSE) and fb (vfbmark), rshunt 1 TOhm | zero_ps, gain_ratio_min, gain_ratio_max, resolution_ps (the widest spread of Q(0) over a level's three zero cycles, over its Icp); also zero_spread_fc, the charge offset, Icp and the settling charge at -100 ps | cp_zero, cp_gain_low, cp_gain_high, cp_resolution | 6.4 / 5.5 / 7.8 at tt / ss_hot / ff_cold (ngspice's analysis time, runs of the bench alone on a machine loaded by other work, 25 Dec 2026; 15.4 to 15.7 at the 3 ps step it replaced) |
| cp_mismatch | command, benches/cp_mismatch.py | the circuit and settings of cp_transfer (read between its marks) with every transistor drawn, six seeds, vctrl at vdd/2; one cycle at zero, fb late by -50 ps for four cycles, then -10, 0 (two cycles), +10 and +50 ps, a cycle each; a crossing past +/-50 ps extrapolated on the line through them | zero_ps, worst_seed | cp_zero_mismatch | 7.1 at tt, 7.1 at ss_hot, six seeds (user CPU of the ngspice runs, runs of the bench alone, 25 Dec 2026; 15.2 at ff_cold at the 3 ps step it replaced) |
| start | command, benches/start.py with qclk/start.py | the osc deck's circuit (read between its circuit marks) in its startup case, the ring enabled at 0.3 ns with every ring node at vss, on the nominal die and six seeds with every transistor drawn: band 7 at vctrl 0.2 V run to 3.3 ns and band 0 at vdd - 0.2 V run to 2.55 ns, at 2.5 ps; each judged as the osc bench judges its startup case (three rising crossings of p0 - p180 and a swing over half of vring's peak in the last 1.5 ns) | failures, worst_start_ns; also runs, worst_seed (0 the nominal die), worst_band | ring_start_mismatch | 1.6 at tt, 1.3 at ss_hot, 1.7 at ff_cold (runs of the bench alone, 23 Dec 2026, commit ef56c2c) |
| qdet | deck, post qclk.qdet | the detector with chop_cmp as its load: six 0.8 ns readings at 90 deg (sel 000 and 001 in both pol states, sel 100 in both); eight 0.8 ns readings at 84, 87, 93 and 96 deg in both pol states; one pol step at 96 deg with 12.8 ns of settling, then one comparator decision | settle_ns, linearity_deg, linearity_slope; also the offset, the true and complement skew, the chopped error, the XOR and duty ratios, ripple, pol step, the comparator's kick, power | detector_settling, detector_linearity, detector_gain | 1.2 to 1.5 |
| ladder | deck, post qclk.ladder | codes 0, 63 and 0 held 4 ns each for the full-scale settling, then 11 codes read at the comparator's decisions | inl_lsb; also the mean step, the mid-scale ratio, the settling time and power | ladder_linearity | 1.7 to 1.8 |
| cmp | deck, post qclk.cmp | 94 decisions at 312.5 MHz in each swap state: warm-up, differences of +/-0.5, 1, 2, 5 and 10 mV, and the switching point in 0.25 mV steps | resolution_mv, swap_ok; also each swap state's switching point, the clock to output delay and power | comparator_resolution, comparator_swap | 1.2 to 1.4 |
| loop | command, benches/loop.py | the preset found as the controller does (band search by bisection at vpreset, then vctrl refined in two passes, the second over windows of about 20 periods); the loop on transistors from that preset after a 400 ps phase step at 312.5 MHz until settled and 10 cycles more, every run under Gear with KLU from a 4 ps step limit, 2.5 ps where a run stalls (ff_cold); and, beside the lock run on a second process, the model fitted on the picked band at the corner, from the same preset and step | lock_ps, drift_ps_per_cycle, model_error_pct, model_error_near_lock_pct; also the band, preset, Kvco, settling and run times, and the CPU of the search and of the lock and model runs together (cpu_tune_s, cpu_lock_model_s) | lock_typical (tt), lock_corners, lock_drift, model_agreement, model_agreement_near_lock, lock_typical_wires (tt) | 26.1 to 44.3 (runs of 22 Dec 2026 after the search was cut) |
| model | command, benches/model.py | the model fitted from transistor runs of the blocks: each band at four control voltages, and beside them on a second process the pump's DC currents and vpreset, the preset switch's resistance from a DC run of lpf at vpreset +/- 20 mV, and the pump's gain as its charge slope near lock (pfd, pump and bias on cp_transfer's circuit at mid-window at reltol 5e-4 and chgtol 1e-17, a 1 ps step free up to 100 ps between the pulses, five settling cycles, then fb late by -20, -10, 0, 0, 0, +10 and +20 ps, a cycle each, a line through the charges and the spread of Q(0) over its three zero cycles printed as its resolution); lock from reset at five references from 250 to 312.5 MHz, two runs at a time, each ended at its lock; bandwidth and margin at every band the search picks | lock_time_us, bw_mhz, pm_deg; also the fit's error, Icp, vpreset, slope_spread_fc and slope_spread_ps | lock_time, loop_bandwidth, loop_margin | 8.8 at tt, 10.7 at ff_cold, parts in sequence (24 Dec 2026, before the pump ran beside the bands) |
| model_ramp | command, benches/model_ramp.py | its own fit as the model bench's, with the supply and temperature runs at the 5 GHz lock point; from reset at 250 and 312.5 MHz at once, held to 2.5 us, then vdd and the temperature ramped to the corner that slows the ring most and then to the one that speeds it most | ramp_lock, ramp_margin_mv; also lock_time_us, Icp, Kpush, Ktemp | drift_lock | 13.3 at tt on a loaded machine (24 Dec 2026) |
| logic | command, benches/logic.py | tb_qclk_ctrl (132 checks) and tb_reset in Icarus, once, without corners; among the checks, the BIST in lock with every reading inside the reset limits (no flag), every limit at its reading (no flag), the duty of I, Q, Ib and Qb in turn 9.3 steps off 50% (flag), the skew of Q and of Qb 3.3 deg past the trim (flag), the loop opened in lock with the oscillator 3% slow, count 124 (flag), each limit at the reading (no flag) and one step under it (flag), the window register kept, a BIST cut short by a restart | failures, unknown_outputs | logic_bench, logic_reset | no record (3 CPU s alone) |
| flow | command, benches/flow.py | qclk_ctrl from rtl/qclk_ctrl.f through the kit's stock ORFS flow for asap7 (flow/config.mk) in an emptied build/flow, once, without corners: synthesis at the slow corner, repair and timing at the slow and fast Liberty corners together with a 5% derate, routed | setup_slack_ns, hold_slack_ns, violations; also each corner's slack, the DRC errors and antenna nets, cells, cell and die area, cpu_s | flow_setup, flow_hold, flow_violations | 9.2 alone, 11.9 under signoff sim (one thread, 23 Dec 2026, commit 31e7e97); on four threads 10.7 CPU minutes in 4.7 of wall time (24 Dec 2026) |
| power | command, benches/power.py with tb/tb_power_activity.sv | the logic: rtl/ synthesised by yosys (read_slang, abc) onto the kit's TT RVT cells merged into one liberty, every input through a kit BUFx2, simulated at gate level in Icarus from reset through the band search, lock and trim in the logic bench's behavioural loop at 312.5 MHz, its VCD over 64 reference cycles in lock read by OpenSTA's report_power (clocks 312.5 MHz and 1.25 GHz, every pin annotated). The analog: the loop bench's band search and tuning on its deck, then design/qclk.spice's qclk itself on transistors, each supply pin from its own source, each control pin at the controller's level in lock (the band from the search), 20 fF on each output, the reference through 50 ohm and a pad with 30 ps edges, aligned on the divider's first edge of a first-edge run of the same deck, the pump enabled after the first pair, one reference cycle to settle and 10 read, under Gear from a 4 ps step, as the loop bench's search and tuning (25 Dec 2026; trap from 2.5 ps before) | total_mw (the six pins over the 10 cycles plus the logic), lock_ps (worst offset over every cycle after the enable), drift_ps_per_cycle; also ring_mw, buf_mw, div_mw, loop_mw, mon_mw, ctl_mw, logic_mw, analog_mw, cycle_spread_pct, count_ok, f_i_ghz, band, preset_vctrl and the CPU of the logic, the tuning and the top level | power, power_wires (tt) | 21.6 at tt, 20.9 at its twin (23 Dec 2026, the two run side by side) |
| dies | command, benches/dies.py with benches/dies.spice, dies_tune.sp and dies_measure.sp | the nominal die and six seeds; on each, the controller's band search at the die's vpreset and vctrl tuned to 4.0 and 5.0 GHz (one run a die at 80 steps a cycle, 2.5 ps, from its start; a die with no operating point starts its runs from zero); at each target (one run at 2 ps) the duty and spacings at code 16, the controller's Q then Qb trim search from code 16 (five decisions each, taken in the run), the error at the final codes; at 4.0 GHz Q and Qb forced to 0 and 31; at 5.0 GHz 5 mV peak of 100 MHz ripple on vdd for 21.5 ns | duty_error_pct, quad_pre_trim_deg, quad_error_deg, supply_jitter_pp_ps, trim_margin_pct; also each worst's sign, die, target and output or pair, the nominal die's duty and jitter, the codes' extremes and trim failures, the least reach, Kpush, the frequency reached, the band and vctrl chosen | duty_cycle, quad_error, quad_error_stretch, quad_pre_trim, supply_jitter, supply_jitter_stretch, quad_trim_range and the twins of duty_cycle, quad_error, quad_pre_trim and supply_jitter | 27.0 at tt, 28.7 at ss_hot (runs of 22 Dec 2026) |
| monitor | command, benches/monitor.py with monitor_detector.sp, monitor.sp and monitor_schedule.sp | the nominal die and six seeds. A detector run a die: four phase_buf, the divider and dummy loads, quad_det and chop_cmp (held in reset as a load) on transistors, fed by a bench stand-in for the ring (ring-like 5 GHz waves through 1 kOhm) and a stand-in for the ladder (two resistors at mid-scale), stepped through the detector states that the controller reads (eight at 0 deg, the XOR's four at -6 and +6 deg), each state's settled level fitted from its per-period means. A controller run a die, on the edges at which the logic alone moves the monitor's bits: ref_ladder and chop_cmp of that die on transistors, qclk_ctrl under d_cosim reading I/Q at the three skews (qerr alone at 0 deg, then the XOR alone keeping those duties, window bit 7), with a bench stand-in for the detector (a source at the held level of the selected skew and state behind copies of quad_det's filter passives), the monitor bits through bridges and 1.2 kOhm in place of the kit buffers, and cmp_out sampled 50 ps before each reference edge. Skew codes from the nominal die's readings at codes 0, 16 and 31. A 30 ns run of the nominal die held in one state checks the fitted levels. Then the BIST of qclk_ctrl in Icarus (tb/tb_bist_replay.sv) on each die's readings at each skew (the duties of I and Q, the qerr of I/Q at that skew, Ib and Qb taking I and Q's; the controller's own count over 32 cycles of a /4 clock at a quarter of I's measured frequency, 128 with the 5 GHz stand-in): a probe at limits 255, then limits one step over every reading, each of frequency, duty and qerr one step under its reading in turn, and every limit at its reading (doc/monitor.md, BIST cases) | error_deg, bist_misflags; also the signed error, the worst die and skew, the skew codes, held_level_error_deg, the detector's and controller's CPU, bist_cases, bist_undefined (cases that no limit value makes, as a count of 128 under any lim_freq), bist_count_min and _max | monitor_accuracy and its twin, monitor_held_levels, bist_flags | 19.5 at tt, 16.5 at its twin (alone, 23 Dec 2026); 24.8 at tt and 20.9 at its twin with the BIST cases, on a machine loaded by other work (23 Dec 2026, commit 07793d0), the BIST replay about 1 CPU s of it; 16.8 at tt and 13.2 at its twin against 20.8 and 16.0 the same morning with every controller run on the logic's schedule and a 48 ps grid after the falling comparator clock, every figure the same (alone, 25 Dec 2026; about 9% and 11% less work, the rest a lighter machine); 21.0 at ff_cold and 17.5 at its twin against 30.0 and 21.3, about 16% and 8% less work (Monitor: accuracy bench, Cost) |

dies, cp_mismatch and start are command benches because ASAP7 has no mismatch models.
Each writes delvtrand into every transistor line of the netlist, kit cells
included, once a die, which a deck cannot do, since signoff supplies a deck's
cells; this is the method the tool notes give. dies also takes the controller's
band search, tuning and trim decisions inside its own decks (stop, meas, alter
and resume), and its post script checks each decision against the waveform and
replays it against the controller's rules. The monitor bench is a command
bench for the same reason, and because it runs the controller under d_cosim
against detector levels that its own transistor runs give. The power bench is a
command bench because it synthesises and simulates the logic and finds its own
lock point before its run of the top level. The planted logic fault `tests/faults/band_search_first.patch`
(a [[fault]] of signoff/qclk.toml: the band search keeps the first band that
qualifies, not the fastest) must fail the logic_bench row; on a copy of the
tree the logic bench reads 2 failures with it (band 4 counting 126.5 read as
band 5, band 0 at the top edge as band 3; 23 Dec 2026).

The start bench runs the osc deck's own circuit lines, between the marks
`* circuit` and `* end of circuit` there, and judges each run by the osc post
script's own start-up function, so the two benches hold one circuit and one
judgement. In its runs alone at tt, ss_hot and ff_cold (23 Dec 2026, commit
ef56c2c, schematic) every one of the 14 runs a corner started (failures 0):
the latest start after enable is the nominal die's at band 7, 0.961 / 1.286 /
0.716 ns at tt / ss_hot / ff_cold, 0.431 / 0.514 / 0.341 ns at band 0. The
nominal die starts last because it leaves its symmetric common-mode state
through round-off alone; every drawn die starts within 0.43 ns at band 7 and
0.19 ns at band 0 (seeds 2 and 5 at ss_hot the latest).

## Results

Unless a figure names another run, it comes from the sign-off run of the CI
script on a fresh clone with an empty HOME (CI run of 25 Dec 2026 on commit
bbc782c: 5865 s of wall time on 8 cores and 665 CPU minutes, ending SIGNOFF
OPEN with every failed row in the open items). All are from the schematic netlists with
the kit's device models, the kit cells' extracted parasitics and estimated wire
loads (cwire 0.15 fF on every net); none is from an extracted layout of the IP.
The corners are tt (0.70 V, 25 C), ss_hot (0.665 V, 105 C, passives +20%) and
ff_cold (0.735 V, -20 C, passives -20%). The mismatch benches draw a 10 mV sigma
threshold offset on every transistor over six fixed seeds and print the worst
die. `make plots RUN=... LABEL=...` rewrote the table below and the plots from
that run's folder.

quad_error, quad_error_stretch and quad_error_wires are read after a trim that
decides on the measured rising-edge spacing, not on the IP's own detector (open
item quad_trim_on_detector). With the IP's own detector deciding the trim, the
1 deg stretch row fails on a die at ss_hot and 5.0 GHz.

<!-- results table: written by benches/results.py from a run's spec/values.csv -->

Figures of the CI run of 25 Dec 2026 (commit bbc782c, schematic). Several figures in one cell are the values that the bench printed under that row (one a reference, band or seed group); a row ending in _wires is at cwire 0.30 fF.

| Row | Limit | tt | ss_hot | ff_cold | Figure |
|---|---|---|---|---|---|
| lock_typical | at most 20 ps | 11.06 |  |  | loop.lock_ps |
| lock_corners | at most 20 ps | 11.06 | 10.24 | 8.357 | loop.lock_ps |
| lock_typical_wires | at most 20 ps | 9.564 |  |  | loop.lock_ps |
| model_agreement | at most 20 % | 2.557 | 4.949 | 5.712 | loop.model_error_pct |
| quad_error | at most 2.0 deg | 0.6429 | 0.7792 | 0.3686 | dies.quad_error_deg |
| quad_error_stretch | at most 1.0 deg, stretch | 0.6429 | 0.7792 | 0.3686 | dies.quad_error_deg |
| quad_pre_trim | stated, stretch | 5.819 | 6.015 | 6.651 | dies.quad_pre_trim_deg |
| duty_cycle | at most 2.0 % | 2.566 | 1.915 | 2.396 | dies.duty_error_pct |
| supply_jitter | at most 12 ps | 5.684 | 6.481 | 5.982 | dies.supply_jitter_pp_ps |
| supply_jitter_stretch | at most 6 ps, stretch | 5.684 | 6.481 | 5.982 | dies.supply_jitter_pp_ps |
| quad_error_wires | at most 2.0 deg | 0.6469 | 0.8326 | 0.4855 | dies.quad_error_deg |
| quad_pre_trim_wires | stated, stretch | 5.958 | 6.175 | 6.486 | dies.quad_pre_trim_deg |
| duty_cycle_wires | at most 2.0 % | 2.391 | 2.161 | 2.335 | dies.duty_error_pct |
| supply_jitter_wires | at most 12 ps | 5.888 | 7.51 | 6.319 | dies.supply_jitter_pp_ps |
| monitor_accuracy | at most 1.0 deg | 1.657 | 0.9364 | 0.688 | monitor.error_deg |
| bist_flags | at most 0 | 0 | 0 | 0 | monitor.bist_misflags |
| monitor_accuracy_wires | at most 1.0 deg | 1.626 | 1.352 | 0.9727 | monitor.error_deg |
| power | at most 16 mW | 1.094 |  |  | power.total_mw |
| power_wires | at most 16 mW | 1.134 |  |  | power.total_mw |
| range_low | at most 4.0 GHz | 2.842 | 2.321 | 3.619 | osc.f_min_ghz |
| range_high | at least 5.0 GHz | 6.527 | 5.398 | 7.798 | osc.f_max_ghz |
| band_overlap | at least 30 % | 66.24 | 45.17 | 78.65 | osc.overlap_pct |
| lock_time | at most 2.0 us | 1.437, 1.382, 1.334 ... | 1.521, 1.458, 1.366 ... | 1.641, 1.36, 1.281 ... | model.lock_time_us |
| loop_bandwidth | 10 to 20 MHz | 14.53, 17.14, 15.9 | 13.42, 15.1 | 16.21, 19.36, 18.31 | model.bw_mhz |
| random_jitter | at most 5.0 ps | 2.898 | 3.212 | 2.77 | noise.rj_ps |
| isf_dc | stated, stretch | 0.09012 | 0.03343 | 0.15 | noise.c0_ratio |
| logic_bench | at most 0 | 0 (configured) |  |  | logic.failures |
| logic_reset | at most 0 | 0 (configured) |  |  | logic.unknown_outputs |
| flow_setup | at least 0 ns | 0.0225 (configured) |  |  | flow.setup_slack_ns |
| flow_hold | at least 0 ns | 0.02036 (configured) |  |  | flow.hold_slack_ns |
| flow_violations | at most 0 | 0 (configured) |  |  | flow.violations |
| range_low_wires | at most 4.0 GHz | 2.83 | 2.312 | 3.602 | osc.f_min_ghz |
| range_high_wires | at least 5.0 GHz | 6.336 | 5.238 | 7.593 | osc.f_max_ghz |
| band_overlap_wires | at least 30 % | 68.74 | 48.56 | 80.49 | osc.overlap_pct |
| isf_dc_wires | stated, stretch | 0.09286 | 0.02782 | 0.1546 | noise.c0_ratio |
| random_jitter_wires | at most 5.0 ps | 2.982 | 3.16 | 2.825 | noise.rj_ps |
| drift_lock | at least 1 | 1 | 1 | 1 | model_ramp.ramp_lock |
| cp_zero_mismatch | at most 5 ps | 110.2 | 67.28 | 118.4 | cp_mismatch.zero_ps |
| cp_zero | at most 5 ps | 7.061 | 9.243 | 5.745 | cp_transfer.zero_ps |
| cp_gain_low | at least 0.8 | 0.9892 | 0.9908 | 0.9796 | cp_transfer.gain_ratio_min |
| cp_gain_high | at most 1.2 | 1.129 | 1.122 | 1.144 | cp_transfer.gain_ratio_max |
| cp_resolution | at most 0.5 ps | 0.0562 | 0.03807 | 0.06815 | cp_transfer.resolution_ps |
| lock_drift | at most 0.5 ps | 0.133 | 0.1621 | 0.1167 | loop.drift_ps_per_cycle |
| model_agreement_near_lock | at most 20 % | 14.41 | 6.682 | 11.57 | loop.model_error_near_lock_pct |
| ring_start | at least 1 | 1 | 1 | 1 | osc.startup_ok |
| ring_start_mismatch | at most 0 | 0 | 0 | 0 | start.failures |
| pfd_in_lock | at most 0 | 0 | 0 | 0 | pfd_window.inlock_ld |
| pfd_overlap | at most 80 ps | 55.67 | 78.08 | 40.87 | pfd_window.overlap_ps |
| pfd_skew | at most 1 ps | 0.194 | 0.223 | 0.352 | pfd_window.width_skew_ps |
| pump_match | at most 10 % | 1.898 | 1.641 | 3.251 | cpump.mismatch_pct |
| divider_ratio | at least 1 | 1 | 1 | 1 | div.div_ok |
| divider_speed | at least 1 | 1 | 1 | 1 | div.f_max_ok_6ghz |
| buffer_duty | 48 to 52 % | 50.26 | 49.28 | 50.43 | buf.duty_pct |
| detector_settling | at most 12.8 ns | 11.48 | 12.51 | 8.873 | qdet.settle_ns |
| detector_linearity | at most 0.3 deg | 0.07967 | 0.089 | 0.03599 | qdet.linearity_deg |
| detector_gain | 0.97 to 1.03 | 1.037 | 1.057 | 1 | qdet.linearity_slope |
| ladder_linearity | at most 0.5 | 0.01996 | 0.07629 | 0.006995 | ladder.inl_lsb |
| comparator_resolution | at most 1 mV | 0.5 | 0.5 | 0.5 | cmp.resolution_mv |
| comparator_swap | at least 1 | 1 | 1 | 1 | cmp.swap_ok |
| loop_margin | at least 45 deg | 55.85, 57.84, 57.66 | 58.79, 59.88 | 49.97, 53.29, 52.86 | model.pm_deg |
| preset_window | 0.24 to 0.275 V | 0.2546 | 0.2609 | 0.2532 | osc.vpreset_v |
| preset_reach | at most 3.95 GHz | 2.999 | 2.438 | 3.836 | osc.f_preset_slow_ghz |
| preset_window_ss_cold | 0.24 to 0.275 V |  | 0.2632 |  | osc.vpreset_v |
| preset_reach_ss_cold | at most 3.95 GHz |  | 2.222 |  | osc.f_preset_slow_ghz |
| preset_window_ff_hot_low | 0.24 to 0.275 V |  |  | 0.249 | osc.vpreset_v |
| preset_reach_ff_hot_low | at most 3.95 GHz |  |  | 4.059 | osc.f_preset_slow_ghz |
| rj_ring | stated, stretch | 2.187 | 2.651 | 1.972 | noise.rj_ring_ps |
| rj_tune | stated, stretch | 1.52 | 1.469 | 1.542 | noise.rj_tune_ps |
| rj_pump | stated, stretch | 0.9432 | 0.8516 | 1.002 | noise.rj_pump_ps |
| rj_r1 | stated, stretch | 0.6434 | 0.6389 | 0.6331 | noise.rj_r1_ps |
| phase_noise_1mhz | stated, stretch | -104 | -101.8 | -105.1 | noise.pn_total_1mhz_dbc |
| phase_noise_10mhz | stated, stretch | -96.81 | -96.16 | -96.52 | noise.pn_total_10mhz_dbc |
| monitor_held_levels | at most 0.25 deg | 0.05112 | 0.02665 | 0.02205 | monitor.held_level_error_deg |
| quad_trim_range | at least 30 % | 102.3 | 223.3 | 5.618 | dies.trim_margin_pct |
| trim_monotonic | at least 0.1 ps | 0.4464 | 0.612 | 0.1774 | buf.step_min_ps |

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
reads bands with vctrl held at vpreset by bisection (band 3 first, band 7 only
to check that it qualifies), keeps the fastest band at or under 16 fref x
127/128, and refines vctrl on that band in two passes of +/-20 mV and +/-4 mV,
the second over windows of about 20 periods.
Then it starts the loop from that preset with the reference 1/8 of a period
after the divider's first edge (fb early by 400 ps at 312.5 MHz), enables the
pump once the first pair has reset the PFD, and runs until the linear loop's
response has settled within 5 ps, 15% longer, and 10 more reference cycles.
`loop.lock_ps` is the worst reference-to-feedback offset at the pins over the
last 10 cycles, and `loop.drift_ps_per_cycle` the slope over them. The run ends
when the linear model has settled within 5 ps, not when the transistors reach
their static offset: in the CI run of commit 1b30787 (schematic) the offset was
still moving by 0.10 to 0.11 ps a cycle over the last 10 cycles at every corner,
while the static offset that it settles to is set mainly by the pump's zero
crossing (cp_zero, 6.1 to 8.5 ps in cp_transfer). So
`loop.lock_ps` reads the static offset plus what is left of the step response
at the run's end; it is not the static offset itself, and it bounds the offset
in lock only while that remainder keeps shrinking, which `loop.drift_ps_per_cycle`
(row lock_drift) watches. `loop.model_error_near_lock_pct` (own row
model_agreement_near_lock) compares the model with the transistors over the part
of the response that stays inside +/-50 ps, as a share of 50 ps, from the same
runs, since the 20% of `loop.model_error_pct` is 80 ps of the 400 ps step. The same
bench then fits the model at the corner, runs it from the same preset and
step, and prints the largest per-cycle difference as a share of the step
(`loop.model_error_pct`), each response read from its first correction. The
model is fitted on the picked band alone, at the corner's supply and
temperature, since its step response holds both. At ff_cold every transient of
the loop deck stops at a 4 ps step (the failure notes), so the bench runs it
again at 2.5 ps and the ff_cold figures come from the finer step.

<!-- loop table: written by benches/results.py from a run's loop logs -->

The loop bench in the CI run of 25 Dec 2026 (commit bbc782c, schematic), from the figures it printed:

| Corner | lock (ps) | drift (ps a cycle) | model error (%) | step (ps) | settled (ns) | count /16 | band | preset vctrl (V) | Kvco (GHz/V) | run (ns) | CPU (s) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| ff_cold | 8.357 | 0.1167 | 5.712 | 395.5 | 99.2 | 1 | 4 | 0.3109 | 5.092 | 214.4 | 3430 |
| ss_hot | 10.24 | 0.1621 | 4.949 | 393.2 | 166.4 | 1 | 0 | 0.3532 | 3.271 | 265.6 | 2436 |
| tt | 11.06 | 0.133 | 2.557 | 394.3 | 134.4 | 1 | 1 | 0.2796 | 4.45 | 201.6 | 2182 |
| tt_cwire_3e-16 | 9.564 | 0.2047 | 4.469 | 393.8 | 131.2 | 1 | 1 | 0.3125 | 4.368 | 201.6 | 2021 |

<!-- end of loop table -->

### Power by block

The power bench runs the top level itself in lock at 5 GHz (312.5 MHz, /16) and
reads each block's power at its own supply pin over 10 reference cycles; the
logic's power is OpenSTA's from its synthesised netlist, switched as its
gate-level run in lock switched it. Run of 23 Dec 2026 on commit 23cd3bb
(`signoff sim signoff/qclk.toml power --corner tt`, which runs tt and its
doubled-load twin), schematic netlists, tt (0.70 V, 25 C), band 1, vctrl preset
0.2763 V (0.3090 V at the doubled load); the logic from its netlist, not from a
layout, with no clock tree and no wire capacitance beyond the pins':

| Block (pin) | Budget (mW) | tt (mW) | tt, cwire 0.30 fF (mW) |
|---|---|---|---|
| ring and tune (vdd_ring) | 2.0 | 0.216 | 0.229 |
| phase buffers, 20 fF each (vdd_buf) | 2.5 | 0.395 | 0.404 |
| divider and the three dummy dividers (vdd_div) | 0.4 | 0.015 | 0.023 |
| pfd, pump, filter and bias (vdd_loop) | 0.3 | 0.110 | 0.111 |
| monitor, held in lock (vdd_mon) | 0.2 | 0.071 | 0.081 |
| control bits' kit buffers and ties, static (vdd_ctl) | | 0.000003 | 0.000003 |
| logic, 2387 cells of which 411 flops (OpenSTA) | 0.6 | 0.271 | 0.271 |
| total (power.total_mw) | 16 (limit), near 6 planned | 1.080 | 1.119 |

The total is 6.7% of the limit and under a fifth of the plan's estimate: the
ring runs on 0.31 mA, the buffers' 20 fF loads take about half of theirs (20 fF at 5 GHz
and 0.7 V is 49 uW a buffer), and the
logic's power is the clock pins of its 411 flops (0.225 mW of sequential power)
and its clock nets (0.039 mW), the rest static in lock. The analog power of each
cycle stays within 0.26% of its mean over the 10 cycles. The
reference-to-feedback offset starts at 4.2 ps, swings to -7.4 ps and ends at
+6.2 ps (1.45 ps a cycle over the 10 cycles, moving toward the pump's static
offset as in the loop bench, whose lock_ps read 10.4 ps), so `power.lock_ps` is
7.4 ps at tt and 10.5 ps at the doubled load, with 16 I edges in every divider
period. The bench took 21.6 CPU minutes at tt (tuning 4.8, the top level 16.6,
the logic 0.1) against the plan's 10: the top level holds about 1300
transistors (the 31 kit buffers and the ladder among them), and it runs from a
2.5 ps step because at 4 ps trap stalls on a kit buffer's parasitic net
(doc/failures.md, Power bench); the overrun is in the open items. Since 25 Dec
2026 it runs under Gear from 4 ps, as the loop bench does (doc/failures.md,
The loop and power benches under Gear at 4 ps).

### CPU time

<!-- cpu table: written by benches/results.py from a run's logs -->

CPU minutes of each bench in the CI run of 25 Dec 2026 (commit bbc782c, schematic), from each run's own record (a command bench's cpu_s, a deck's ngspice rusage):

| Bench | tt | tt_cwire_3e-16 | ss_hot | ss_hot_cwire_3e-16 | ff_cold | ff_cold_cwire_3e-16 | ff_cold_temp_105_vdd_0.665 | ss_hot_temp_-20 | Sum |
|---|---|---|---|---|---|---|---|---|---|
| loop | 36.4 | 33.7 | 40.6 |  | 57.2 |  |  |  | 167.8 |
| power | 16.4 | 15.1 |  |  |  |  |  |  | 31.5 |
| div | 0.6 |  | 0.6 |  | 0.6 |  |  |  | 1.8 |
| buf | 0.3 |  | 0.3 |  | 0.3 |  |  |  | 0.9 |
| qdet | 1.3 |  | 1.3 |  | 1.4 |  |  |  | 4.0 |
| pfd_window | 4.6 |  | 4.8 |  | 4.5 |  |  |  | 13.9 |
| cpump | 0.1 |  | 0.1 |  | 0.1 |  |  |  | 0.3 |
| cp_transfer | 8.4 |  | 7.4 |  | 9.4 |  |  |  | 25.2 |
| noise | 2.9 | 4.6 | 2.9 | 4.5 | 3.4 | 4.7 |  |  | 23.0 |
| osc | 2.5 | 2.3 | 2.3 | 1.9 | 3.9 | 3.5 | 2.3 | 2.0 | 20.6 |
| ladder | 1.7 |  | 1.6 |  | 1.7 |  |  |  | 5.0 |
| cmp | 1.1 |  | 1.2 |  | 1.1 |  |  |  | 3.5 |
| cp_mismatch | 8.5 |  | 7.3 |  | 10.1 |  |  |  | 26.0 |
| start | 1.8 |  | 1.6 |  | 2.0 |  |  |  | 5.4 |
| model | 4.7 |  | 3.9 |  | 4.5 |  |  |  | 13.1 |
| model_ramp | 5.2 |  | 4.4 |  | 5.4 |  |  |  | 14.9 |
| logic | no record |  |  |  |  |  |  |  | 0.0 |
| flow | 13.0 |  |  |  |  |  |  |  | 13.0 |
| monitor | 18.5 | 14.1 | 14.4 | 15.0 | 22.7 | 19.8 |  |  | 104.5 |
| dies | 31.2 | 29.4 | 29.0 | 30.8 | 33.7 | 36.5 |  |  | 190.7 |
| all |  |  |  |  |  |  |  |  | 665.0 |

<!-- end of cpu table -->

CI took 5865 s of wall time in that run (97.8 minutes, on a fresh clone with an
empty HOME, a machine that nothing else loaded), over CI's 80 minutes (ci_time
in the open items): the spec check 5093 s (54 of 63 items passed, every failed
item in the open items), the faults check 754 s (4 of 4 faults caught; the pump
fault's model bench the longest, 361 to 591 CPU s a corner), the builds and the
project's tests the other 18 s. The longest single run is the loop at ff_cold
(57.2 CPU minutes: at ff_cold every run of the bench stalls at a 4 ps step
under Gear, as under trap, and runs at 2.5 ps); it started first and ended 57
minutes into CI. The spec check ended with the osc bench's crossing runs and
the project's short block benches, started 79 to 83 minutes in; its longest
tail was the dies bench at ff_cold's doubled-load twin (31 to 70 minutes) and
the monitor at ff_cold's twin (48 to 70), then model_ramp (68 to 74) and
cp_mismatch (70 to 83). File times of that run's folder give these minutes,
counted from the start of CI.

The CI run of commit 091cf81 (25 Dec 2026, fresh clone, empty HOME, idle
machine) ran the same benches at the same settings, with every row's figure
the same, in 4698 s (78.3 minutes: spec 4321 s, faults 359 s) and 564 CPU
minutes. This run took 18% more CPU for that work: the loop 24% more, the dies
17%, the monitor 14%, cp_transfer and cp_mismatch about 31 and 35%, the noise
and model_ramp benches about the same. The margin that 091cf81 left under the
80 minutes, 1.7 minutes, does not cover that spread, and the dies bench (190.7
CPU minutes here) is the largest part of the run. The cuts
of 25 Dec 2026 against the CI run of c4ad7b6 (102.2 minutes): the transfer and
mismatch benches at resolving settings on fewer cycles (19.3 and 19.2 CPU
minutes in the run of 091cf81, against 42.6 and about 36), the model's charge
slope at those settings (the model bench 12.0 CPU minutes in all there), the
loop and power benches under Gear from 4 ps (the loop 135.0 CPU minutes there
against 143.1), and the monitor's controller runs on the logic's schedule (91.6
there against about 101 to 138).

#### Earlier CI runs

The CI run of commit 1b30787 (23 Dec 2026) took 5370 s of wall time, 89.5 minutes against CI's budget of
80 minutes with the monitor bench, and under the 100 that the budget allows
once the flow, power and faults come in (ci_time in the open items). The monitor bench added 138 CPU minutes (20 to 29 a corner in CI,
16.5 to 19.5 alone). The longest single run is the loop at ff_cold (49.3 CPU
minutes, its lock at a 2.5 ps step because every run there stalls at 4 ps): it
started first and ended 85 minutes in, with the loop's doubled-load twin at tt,
and cp_mismatch at ff_cold, which started 77 minutes in, ended CI (file times of
that run's folder). The CPU minutes of a run grow when the machine is full: the
loop at tt took 26.1 CPU minutes alone and 47.2 in CI.

Since that run, the dies and monitor benches run one ngspice process at a time
(`QCLK_PARALLEL`, default 1), since signoff gives a command bench one core and
starts eight at once: with two each, the machine held up to twice as many
processes as cores, and each run waited for a core (ngspice's analysis time,
which the monitor's detector_s and controller_s read, is elapsed time). signoff
starts the runs in the order of the rows, the specification's first, so the
project's longest own benches (cp_mismatch, cp_transfer) now come first among
its own. The loop at ff_cold is the longest run, and starts once the first of
the dies, monitor and loop runs that the specification's rows start before it
has ended.

The CI runs on fresh clones after those changes (23 Dec 2026, commits fb31b58
and 78d3ccd, schematic; figures from their own records, read from the run's
folder before it was removed) took 4109 s and 4088 s of wall time (68.5 and
68.1 minutes, inside the 80 minutes of CI's budget with the monitor bench) and
508 CPU minutes: dies 152, loop 128, monitor 101 (tt 17.4, its twin 14.3,
ss_hot 14.7, its twin 15.9, ff_cold 21.1, its twin 17.8), cp_transfer 37,
cp_mismatch 21, model 18, the other benches under 20 together. The longest
single run was the loop at ff_cold, 39.5 CPU minutes. The table above is still
that of commit 1b30787, since the folder of the later runs was not kept for
`make plots`. The monitor bench is over the plan's 15 CPU minutes a corner at
tt and ff_cold (ci_time in the open items).

The CI run of commit 5de0c2d (23 Dec 2026), with the power, start and fault
benches, took 8754 s and failed: work in other clones loaded the machine (load
9 to 13 on 8 cores), its spec check took 7575 s, and the dies bench at tt and
at ff_cold's doubled-load twin passed signoff's time-out of 40 wall minutes,
now 60. Its faults check caught all three of its faults in 1162 s.

The CI run of commit fefa7df (23 Dec 2026), on a machine that nothing else
loaded, did not end within CI's 120 minutes: its spec check was still running
107 minutes in, and its faults check had not started. signoff starts a check's
runs in the order of its rows, one (bench, corner, condition) at a time on eight
cores, so the doubled-load twins follow every plain corner and the project's own
rows come last; its faults check runs after the spec check, every fault at
once. The longest runs are the loop's at ff_cold (46.2 CPU minutes alone: the
search 4.4, the lock run 39.2, the model 2.6) and at tt, whose lock runs
stop at a 4 ps step and run at 2.5 ps (doc/failures.md, CI's time). Two changes of 24 Dec 2026
shorten CI without changing what a figure reads: the loop bench fits its model
beside its lock run, and the flow bench gives the flow's tools four threads
(4.7 minutes of wall time, the same slack, cells and violations). With the
model beside its lock run, the loop bench at tt's doubled-load twin read
lock_ps 9.63 ps, as in the CI run of fb31b58, in 23.5 CPU minutes (run of the
bench, 24 Dec 2026, schematic). Eight copies
of one ngspice deck at once ran 1.03 to 1.15 times their time alone here; an
estimate from the runs' CPU (not a run) put the spec check at about 85 minutes
with each run slowed 1.2 times and 107 at 1.5.

The CI run of commit c4ad7b6 (24 Dec 2026, schematic, on a fresh clone with an empty HOME,
a machine that nothing else loaded) took 6132 s (102.2 minutes) and ended
SIGNOFF OPEN: its spec check 4953 s (51 of 62 items passed, every failed item
in the open items), its faults check 1166 s (4 of 4 faults caught). The loop's
runs took 43.6 CPU minutes at ff_cold, 39.1 at tt, 32.0 at ss_hot and 28.4 at
tt's twin; the spec check ended with the project's cp_transfer runs, started 63
to 68 minutes in. In the faults check signoff gives each of the four faults two
cores, so the pump fault's model bench ran its three corners in two rounds of
about 9 to 10 minutes, the check's longest run; the flow fault, on four
threads, ended well before. CI is 2.2 minutes over its budget of 100 (ci_time
in the open items).

The CI run of commit c299ca3 (24 Dec 2026, schematic, fresh clone, empty
HOME) did not end within the session that started it. Eighty minutes in it had
finished the six dies runs (3627 to 4288 CPU s each, 60 to 71 CPU minutes,
against 25 to 44 in earlier CI runs) and the loop at ss_hot (4258 CPU s, its
lock run at a 4 ps step) and at tt's doubled-load twin (3698 CPU s), the loop
at tt ended 90 minutes in (5071 CPU s, lock_ps 11.13 ps), ff_cold's lock run
was still running, and the monitor runs had just
started. Its figures so far match the earlier runs: dies duty_error_pct 2.566 /
1.915 / 2.396% and quad_error_deg 0.643 / 0.779 / 0.369 at tt / ss_hot /
ff_cold, loop lock_ps 10.27 ps at ss_hot and 9.63 ps at tt's twin. The same
decks took two to two and a half times the CPU they take alone, so this run
was on course for well over CI's 120 minutes (ci_time in the open items).
Changes of 24 Dec 2026 for CI's time, each measured on its bench at tt: the
monitor's controller runs after the nominal die take their small step only at
the edges where its bits move (cpu_s 2287 against 2738, the figures identical;
doc/monitor.md), the dies bench tunes at 2.5 ps from its start and starts a die
with no operating point from zero at once (about 320 CPU s less of about 3950,
the headline figures unchanged), the loop's lock run starts at the step of its
first-edge run, and the model bench runs without the ramps (model_ramp), its
pump runs beside its band runs and its runs from reset two at a time (544 CPU s
at ss_hot and 737 at ff_cold with the charge slope at reltol 1e-4 and chgtol
1e-17, about 6 and 9 minutes of wall time on a shared machine; runs of the bench, 24 Dec 2026).

## Figures before and after the Monte Carlo bench and the trim

This section records every figure that the changes of 22 Dec 2026 moved, each
from runs of one bench at tt, ss_hot and ff_cold on the schematic at cwire
0.15 fF. "Before" is the CI run of 22 Dec 2026 (commit 1f71afc) unless a run is
named. The results table above comes from the later CI run and supersedes
these figures where the two differ.

### dies against duty, supply and quad

dies draws the same instances in the same order as the old duty and supply
decks, so on the old circuit its seeds are their dies; the old quad deck held
the whole monitor, so its seeds were other dies. The old benches ran every die
at the nominal die's band and vctrl (duty did not retune at all), while dies
runs each die on its own band search and within 0.1% of each target, and its
worst includes the nominal die. The new quad_det and the doubled trim change
the buffers' devices, so every seed is another die after them.

| Figure (row) | tt before | tt, old circuit (dies, commit 234fb49) | ss_hot before | ss_hot, new detector, gate-capacitor trim (dies, commit 7f69943) | ff_cold before | tt / ff_cold, this design (dies, commit f77baeb) |
|---|---|---|---|---|---|---|
| dies.duty_error_pct (duty_cycle) | 2.198 | 2.408 | 1.574 | 2.504 | 2.386 | 2.566 / 2.396 |
| dies.quad_pre_trim_deg (quad_pre_trim) | 4.448 | 4.935 | 4.516 | 7.843 | 6.075 | 5.820 / 6.651 |
| dies.quad_error_deg (quad_error) | 0.4765 | 0.307 | 0.8092 | 0.675 | 0.3611 | 0.643 / 0.369 |
| dies.supply_jitter_pp_ps (supply_jitter) | 5.894 | 5.639 | 6.952 | 6.400 | 6.3 | 5.609 / 5.982 |
| dies.trim_margin_pct (quad_trim_range) | none | 22.2 | none | 117.0 | none | 102.3 / 5.6 |
| CPU minutes (duty + supply + quad before) | 53.1 | 27.0 | 42.8 | 28.7 | 60.6 | 26.8 / 34.1 |

Duty rose on its own band search (seed 6's Q at 4 GHz reads 2.41% where the
nominal die's band gave 2.20%), and the pre-trim error with it. quad_error fell
because the controller's final-code rule keeps the closer of the two codes about
zero, read over four cycles at the final codes. The supply jitter fell on the
tuned dies. At ss_hot the new detector's load and other draws moved every
figure. In this design (the new detector and the doubled fixed-capacitor trim)
the nominal die alone reads +1.31% of duty at tt, and at ff_cold the trim's
reach at 4 GHz (7.02 deg on the weakest die) covers the worst pre-trim error
(6.65 deg) with 5.6% of margin, under the 30% that quad_trim_range asks.

### The phase buffer's trim (buf bench)

Before: commit f758a62. After: commit 2a8e6c1, every trim bit's switch, keeper
and capacitor at twice the first cut's weight (buf, 22 Dec 2026). The reach and
steps doubled with the load; the code-16 delay grew by the sixteen units of
load now on the trimmed node; the duty at code 16 moved by under 0.25 points.

| Figure | tt before | tt after | ss_hot before | ss_hot after | ff_cold before | ff_cold after |
|---|---|---|---|---|---|---|
| trim_early_ps | 4.99 | 9.27 | 8.11 | 15.60 | 3.41 | 6.04 |
| trim_late_ps | 4.55 | 8.43 | 7.17 | 13.02 | 3.02 | 5.43 |
| step_min_ps (trim_monotonic) | 0.241 | 0.446 | 0.408 | 0.612 | 0.070 | 0.177 |
| step_max_ps | 0.340 | 0.631 | 0.674 | 1.348 | 0.257 | 0.458 |
| duty_pct (buffer_duty) | 50.10 | 50.26 | 49.53 | 49.28 | 50.29 | 50.43 |
| delay_code16_ps | 41.58 | 46.80 | 56.73 | 65.35 | 31.04 | 34.41 |
| power_uw | 82.1 | 96.9 | 73.6 | 88.0 | 92.4 | 107.6 |

### The quadrature detector (qdet bench)

Before: main's detector on the new bench. After: commit 707a14f (qdet, 22 Dec
2026). The slope fell with the buffer ahead of the output stage and the larger
R1, and the settling grew with R1's larger share of the filter.

| Figure | tt before | tt after | ss_hot before | ss_hot after | ff_cold before | ff_cold after |
|---|---|---|---|---|---|---|
| linearity_deg (detector_linearity) | 0.017 | 0.080 | 0.015 | 0.089 | 0.002 | 0.036 |
| linearity_slope (detector_gain) | 1.127 | 1.037 | 1.259 | 1.057 | 1.088 | 1.000 |
| reading error at -6 / +6 deg | -0.88 / +0.66 | -0.27 / +0.25 | -1.99 / +1.12 | -0.31 / +0.29 | -0.57 / +0.49 | +0.02 / -0.01 |
| settle_ns (detector_settling) | 9.68 | 11.48 | 11.69 | 12.51 | 7.46 | 8.87 |
| true and complement skew (ps) | -7.59 | +1.66 | -9.92 | +1.93 | -6.07 | +1.51 |
| power_uw | 46.8 | 41.0 | 36.0 | 34.1 | 62.5 | 51.8 |

### The loop, osc and model benches

The loop's figures moved by the refinement's first pass on shorter windows,
which centres the second pass a fraction of a millivolt elsewhere (loop,
commit d9de0f5 at ss_hot and ff_cold, c7baedf at tt, 22 Dec 2026). osc and the
model's fit read their slow bands at about 52 steps a cycle where they had 90
to 170, which reads a ring up to 0.07% slow (osc and model, commit c7baedf).
cp_transfer keeps its 87 cycles and 3 ps step: the 48 cycles that it does not
read are the settling of the 39 it reads (each point's two cycles differ by up
to 0.036 fC), and a 4 ps step moved the gain ratios by up to 40%.

| Figure | tt before | tt after | ss_hot before | ss_hot after | ff_cold before | ff_cold after |
|---|---|---|---|---|---|---|
| loop.lock_ps | 10.99 | 10.992 | 9.745 | 9.7505 | 7.697 | 7.6968 |
| loop.model_error_pct | 1.58 | 1.536 | 5.509 | 5.541 | 7.417 | 7.394 |
| loop CPU minutes | 36.0 | 26.1 | 41.4 | 32.6 | 54.8 | 44.3 |
| osc.f_min_ghz | 2.844 | 2.8426 | 2.323 | 2.3214 | 3.621 | 3.6196 |
| osc.overlap_pct | 66.34 | 66.23 | 45.31 | 45.13 | 78.69 | 78.65 |
| osc.f_preset_slow_ghz | 3.001 | 2.9995 | 2.439 | 2.4377 | 3.837 | 3.8358 |
| osc CPU s | 168 | 128 | 174 | 99 | 210 | 149 |
| model.pm_deg, least | 55.705 | 55.701 | 58.79 | 58.789 | 49.66 | 49.654 |
| model.lock_time_us, most | 1.489 | 1.489 | 1.461 | 1.453 | 1.641 | 1.641 |
| model CPU s | 351 | 269 | 312 | 277 | 342 | 298 |

### The monitor bench (23 Dec 2026)

The monitor bench came into CI with three changes, each in doc/monitor.md and
the failure notes: one controller run a die reads the three skews, the second
and third keeping the duties (window bit 7, 62 reference cycles against 174);
the detector runs read only the states that the controller reads; and every
XOR reading exchanges the detector's inputs with the comparator swap. The
controller's breakpoint grid went from 4 ps to 12 ps, and the held-level check
runs at the nominal die's step. Runs of the monitor bench alone at tt,
schematic; "before" is the run of 22 Dec 2026 (commit 9177c71, before the wider
trim, so its dies were other draws):

| Figure (row) | tt before | tt, one controller run a die (same dies as after) | tt after | tt_cwire_3e-16 after |
|---|---|---|---|---|
| monitor.error_deg (monitor_accuracy, twin) | 1.30 | 2.70 | 1.66 | 1.63 |
| monitor.held_level_error_deg (monitor_held_levels) | 0.066 | 0.050 | 0.051 | 0.078 |
| CPU minutes | 43.2 | 17.8 | 19.5 | 16.5 |

The error fell where the exchange cancels the delay difference of the
detector's input paths (die 2 at 0 deg from +2.24 to +1.20 deg); what is left
is the detector under mismatch (monitor_accuracy in the open items). The
held-level check fell from 0.53 deg where its reference had run at another step
than the fitted levels.

## The loop near lock and at the crossings (23 Dec 2026)

The design review of the corners (H1, H2, H5, H7) changed these parts; each
figure below comes from a run of one bench on the schematic, 23 Dec 2026, the
"before" column from the CI run of commit 1b30787.

- The pfd is the buffered-flop pfd: each flop's QN reaches its pulse OR through
  two INVx1 and the reset NAND2 through a third, and the mask that ends the
  pulses is five inverters long. cp_transfer holds zero lateness for eight
  cycles a level, so that Q(0) is read from a settled cycle.
- The model's pump gain is the pump's charge slope near lock, from the model
  bench's own short run (`pump_slope`), and its preset switch is the lpf's
  switch fitted from a DC run at each corner.
- The loop bench prints the model's agreement over the part of the response
  inside +/-50 ps (own row model_agreement_near_lock), and a test keeps the loop
  deck equal to the top level (qclk/tests/test_loop_deck.py).
- The osc bench has rows at the two crossings that signoff can set (ss at -20 C,
  ff at 0.665 V and 105 C), and `make crossings` runs each block's shortest
  bench at all four (doc/crossings.md).

| Figure | tt before | tt after | ss_hot before | ss_hot after | ff_cold before | ff_cold after |
|---|---|---|---|---|---|---|
| pfd_window.overlap_ps (pfd_overlap) | 53.04 | 55.67 | 75.83 | 78.08 | 38.51 | 40.87 |
| pfd_window.width_skew_ps (pfd_skew) | 0.0808 | 0.194 | 0.177 | 0.223 | 0.28 | 0.352 |
| cp_transfer.zero_ps (cp_zero) | 6.703 | 7.199 | 8.521 | 9.293 | 6.142 | 6.631 |
| cp_transfer.gain_ratio_min (cp_gain_low) | 0.7821 | 0.8870 | -0.3406 | 0.9928 | 0.5432 | 0.5035 |
| cp_transfer.gain_ratio_max (cp_gain_high) | 1.296 | 1.334 | 2.725 | 1.085 | 1.799 | 1.733 |
| model.icp_ua (DC current before, charge slope after) | 28.90 | 29.73 | 29.55 | 30.77 | 32.59 | 33.24 |
| model.bw_mhz (loop_bandwidth) | 14.07 to 16.59 | 14.48 to 17.09 | 13.11 to 14.74 | 13.70 to 15.42 | 15.72 to 18.74 | 16.01 to 19.10 |
| model.pm_deg (loop_margin) | 55.70 to 57.78 | 55.84 to 57.84 | 58.79 to 59.92 | 58.78 to 59.83 | 49.66 to 53.05 | 49.85 to 53.19 |
| model.lock_time_us, most (lock_time) | 1.489 | 1.437 | 1.453 | 1.521 | 1.645 | 1.641 |

The overlap grew by the two inverters of delay that the buffers put before each
pulse's start, which the longer mask covers. At ss_hot the gain ratio is now
met: the first pfd's flops drove their pulse OR and the reset OR from one
output, and cp_transfer's Q(0) was read before the first cycles had settled
(0.24 fC between a point's two cycles, 0.06 now). At tt and ff_cold the extreme
ratios fall at +/-2 ps, where Q(dt) - Q(0) is 0.06 fC, about what two cycles of
one point differ by (0.04 to 0.08 fC) at a 3 ps step; over +/-20 ps the charge
slope is 1.03 / 1.04 / 1.02 times the DC current, so the model's bandwidth rose
by 2 to 5% and its margin moved by under 0.2 deg. The zero crossing moved by 0.5
to 0.8 ps, with the pulses' longer start. lock_time rose at ss_hot, where the
fitted preset switch is 5.0 kOhm against the model's former 1 kOhm (3.5 kOhm at
tt).

## The one layout step: doubled wire loads, drawn leaves, plain decks

On ASAP7 nothing analog is drawn, so the layout step doubles the wire loads
(the plan, "Views and the one layout step"). Every local net of every leaf, and
every net of the levels above them, carries `{cwire}` to vss: 0.15 fF at each
corner. Each row that a parasitic moves has a twin in `signoff/qclk.toml`
whose name ends in `_wires`, with the same figure and limit and
`at = {cwire = [3e-16]}`: range_low, range_high, band_overlap, isf_dc,
random_jitter, duty_cycle, quad_error, quad_pre_trim, supply_jitter,
monitor_accuracy, power, and lock_typical at tt. `doc/wire_loads.md`, written
by `benches/wire_loads.py` from a run's `spec/values.csv` (`make plots` runs
it), gives each twin's limit, both figures, both margins and how far the
margin moves. The phase-noise plot shows the ring and the total at both loads.

### Drawn leaves

Every leaf in `design/` is an xschem schematic drawn by hand and edited as the
source: devices placed by function, wires, vdd (or vring) along the top and vss
along the bottom, inputs at the left edge and outputs at the right, and the
reason for each size beside its device. Repeated cells are vectored instances
on buses (the ladder's taps and its selection tree, the bias's vpreset
fingers, the phase buffer's trim complements). `make views` writes a PNG of
each leaf into `build/views/`; `doc/plots/ring_stage.png` is one.

When each leaf was redrawn, its netlist was compared with the one before by
`python3 -m qclk.netcmp OLD NEW` (device for device by name, model and
parameters; net for net through the devices' terminals, ports by name and
order). Every leaf matched; no circuit changed. The redrawn schematics list
their devices in another order, which has two effects. The mismatch benches
draw each transistor's offset with agauss in the order the netlist lists the
devices, so a seed now gives another die: quad at tt read 4.45 deg before trim
and 0.48 deg after (quad, schematic, 22 Dec 2026, after the redraw) against
6.15 and 0.51 deg in the CI run of 22 Dec 2026 at commit 0e5405e. And the
sparse solver's pivots change: the osc deck and the model's band runs lost an
operating point until they were given rshunt of 1 TOhm (doc/failures.md).

| Leaf | netcmp | Renamed |
|---|---|---|
| ring_stage | 24 devices, 14 nets: match | none |
| band_cap | 24 devices, 14 nets: match | none |
| tspc_div2 | 21 devices, 11 nets: match | none |
| phase_buf | 54 devices, 23 nets: match | none (xschem's NPB[0..4] keeps NPB0 to NPB4) |
| chop_cmp | 33 devices, 16 nets: match | none |
| quad_det | 109 devices, 44 nets: match | devices of a vector take their index in brackets (NNa0 to NNa[0], x5 to x[5], Cw5 to Cw[5]), 48 in all |
| ref_ladder | 457 devices, 142 nets: match | devices and nets of a vector take their index in brackets (R12 to R[12], t12 to t[12], n1_3 to n1[3]) |
| lpf | 8 devices, 7 nets: match | internal net presetb to net1 |
| bias | 49 devices, 21 nets: match | the vpreset fingers NPV1 to NPV8 and NNV1 to NNV4 to NPV[1] to NPV[8] and NNV[1] to NNV[4]; xschem's own net numbers |
| ring_tune | 47 devices, 25 nets: match | xschem's own net numbers |
| pfd | 71 devices, 41 nets: match | none |
| cpump | 138 devices, 62 nets: match | xschem's own net numbers |

### Benches as plain decks

A bench is a plain ngspice deck, `benches/NAME.sp`, that signoff runs at each
corner with a `post =` measurement in `qclk/` where it can be. A level above
the leaves is reached with `.include $ROOT/design/vco.spice`, which signoff
expands and whose cells it supplies. Each deck opens with its title line
alone, since its cases and rows are in the table under Benches. It prints where
each transient ended, so that a run that stopped early fails its post script.

Each bench made a deck was run before and after at tt, ss_hot and ff_cold with
`signoff sim` on the schematic (22 Dec 2026, on the branches that made the
decks). The figures at tt, and the CPU seconds at tt (a command bench's own
count, then the deck's):

| Bench | Form | Figures at tt, before and after | CPU s at tt |
|---|---|---|---|
| buf | deck | all 14 equal (duty 50.0962%); at ff_cold two move in the 5th digit (device order) | 17.3, 16.0 |
| div | deck | all equal but clk_to_fb_spread_ps 0.000987 to 0.000988 | 29.1, 30.2 |
| cmp | deck | all equal (resolution 0.5 mV, swap 1) | 67.4, 65.9 |
| ladder | deck | inl_lsb 0.0199653 to 0.0199654 (a PWL corner one ulp off) | 73.0, 73.1 |
| cpump | deck | all equal (mismatch 1.898%) | 5.6, 5.6 |
| pfd_window | deck | all equal (overlap 53.04 ps, skew 0.0808 ps) | 160, 161 |
| qdet | deck | settle_ns 9.67733 equal; ripple_deg and chop_error_deg in the 6th digit | 43.8, 41.4 |
| osc | deck | f_min 2.84429 to 2.84428 GHz, f_max 6.5279 equal, overlap 66.3386 to 66.3392%, startup_ns 1.00875 to 0.96625 (the .ic as a parameter, point order) | 143.4, 144.1 |
| cp_transfer | deck | a deck before this step | |
| noise | deck | rj_ps 2.898 equal, rj by source equal, pn at 1 and 10 MHz equal to 0.001 dB; c0_ratio 0.09002 to 0.09012 and gamma_rms 0.5129 to 0.5125 (kicks now at their exact times, where the script rounded them to 7 digits) | 138, 134 |
| loop, model | command | run the fitted model beside the transistors (kept by the plan) | |
| dies | command | the controller's band search, tuning and trim decided inside its decks and checked in Python, and a mismatch draw written into every transistor, kit cells included | |
| monitor | command | a mismatch draw into every transistor, detector runs and controller runs under d_cosim | |
| cp_mismatch | command | a mismatch draw written into every transistor, kit cells included, for each seed: a deck that signoff supplies with the cells cannot draw it | |
| logic | command | the controller's Icarus benches (no corners) | |
| flow | command | the kit's stock ORFS flow on the controller (no corners), read from the flow's own reports | |

Three decks keep ngspice's default sparse solver, where KLU found no operating
point (buf and osc at the kit buffers' internal nodes, cpump's en-low sweeps
and qdet's sel 100 run at ff_cold); each says so in a comment.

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
| `make power` | the power bench at tt and its doubled-load twin: the logic synthesised and simulated at gate level, the top level in lock on transistors; about 21 CPU minutes each |
| `make logic-bench` | the controller's two Icarus benches |
| `make logic-synth` | Yosys on the controller (read_slang), with a check for latches |
| `make flow` | the controller through the kit's stock ORFS flow (flow/config.mk), into build/flow; the flow bench runs the same from an emptied build/flow |
| `make ctrl-layout LABEL=text` | `doc/plots/ctrl_layout.png` from the flow's final GDS (klayout under `$PYTHON_EXE`); also a step of `make plots` |
| `make cosim-smoke` | the controller through d_cosim in a small ngspice deck |
| `make monitor`, `make monitor-one` | the monitor bench alone at tt and its twin, all dies or the nominal die alone, at skews of -6, 0 and +6 deg; about 20 CPU minutes a corner for all dies |
| `make crossings` | each block's shortest bench (pfd_window, cpump, osc, buf, div, qdet, ladder, cmp) at the four crossings of the ranges; writes doc/crossings.md (generated by benches/crossings.py); about 40 minutes on 8 cores |
| `make plots RUN=folder LABEL=text` | every plot in `doc/plots/`, the results, loop and CPU tables above, `doc/wire_loads.md` and the datasheet `doc/datasheet.md` (generated by benches/datasheet.py from the run's spec/table.md and spec/values.csv), from a sign-off run's folder |
| `make seeds` | the dies and monitor benches over 30 seeds at tt, ss_hot and ff_cold and their twins (`signoff sim ... --at mismatch_seeds=30`); writes doc/seeds.md (generated by benches/seeds.py); about 19 CPU hours, estimated from the CPU of a die in CI |
| `make release` | `signoff run signoff/qclk.toml --release`: the release bars, under which nothing may be open |
| `make views` | a PNG of each leaf schematic in `build/views/` (needs rsvg-convert, Debian's librsvg2-bin) |

## Planted faults

Each fault is a patch under tests/faults/ whose first lines say that it is a
deliberate test bug. signoff applies it to a copy of the project, runs the
patch's `build`, and reruns the row that it names at every corner: the row
must turn from passing to failing. Each was run once on a copy at tt with
`signoff sim` on the schematic (23 Dec 2026):

| Patch | Slip | Row | Figure with the fault at tt |
|---|---|---|---|
| pump_half_sources.patch | the pump's output sources (NPU1-3, NNU1-3) drawn at half their fins against an unchanged replica | loop_bandwidth (model bench) | 7.82 to 8.98 MHz against 10 to 20 |
| band_cap_c3_double.patch | the band bank's b2 leg capacitor at 25.2 fF, twice its value | band_overlap (osc bench) | -17.7% against at least 30 |
| band_search_first.patch | the band search keeps the first band that qualifies, not the fastest | logic_bench | 2 failures |
| flow_period_half.patch | the /4 tap's period halved in the flow's SDC (488 to 244 ps) | flow_setup | -154.7 ps of setup slack (flow bench on a patched copy, commit 31e7e97) |

signoff's faults check caught the first three in the CI run of commit 5de0c2d
(23 Dec 2026: 3 of 3 items passed, 1162 s); the flow's fault came in after
that run.

A switch of a band leg left open, the first choice, floats the leg's inner
node: the osc deck then finds no operating point at tt, which signoff counts
as a crash rather than a catch, so the capacitor's value is the planted slip.

## Layout of the tree

| Folder | Contents |
|---|---|
| design/ | the leaf schematics, drawn by hand, the SPICE levels above them, and the script that writes the kit cells' symbols into build/sym |
| rtl/, tb/ | the controller in SystemVerilog, and its Icarus benches and co-simulation smoke deck |
| flow/ | the controller's ORFS configuration, its SDC and the flow's two hooks (after the clock tree, after the final report) |
| model/ | the loop model: Verilog-A oscillator and filter, behavioural PFD, pump and dividers, the controller's d_cosim element |
| benches/ | the benches of the table under Benches, the decks that the command benches run, the loop's netlist, and the plot, table and report scripts |
| qclk/ | the Python package (ngspice runs, measurements, fitting, mismatch draws, the noise budget) with its tests |
| doc/ | the controller's datasheet, the model guide, the monitor bench's notes, the design review table, the wire-load report, the failure notes and plots |
| signoff/ | the sign-off configuration, the locked limits and the open items |
