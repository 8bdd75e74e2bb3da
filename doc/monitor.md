# Monitor: accuracy bench

The monitor reads the duty of each output and the rising-edge I/Q error into
the registers duty (0x8) and qerr (0x9). It is the transistor detector, ladder
and comparator of `design/monitor.spice` (quad_det, ref_ladder, chop_cmp),
sequenced by the controller's monitor and chop_search modules. The rows
monitor_accuracy and monitor_accuracy_wires judge the qerr register against
the rising-edge error that the bench measures at the monitor's inputs.

## Bench

`benches/monitor.py` (a command bench in benches/monitor.toml, run by `make monitor`
outside CI for its CPU time, and a command bench since ASAP7 has no
mismatch models and the bench draws delvtrand into every transistor, kit cells
included) takes the nominal die and the corner's mismatch_seeds drawn dies. A
qerr of I/Q needs three ladder readings (the duties of I and Q and the I/Q
XOR), each in two detector states (pol 0 and 1), so the bench splits the work
into two kinds of run:

| Run | On transistors | Stand-ins | Reads |
|---|---|---|---|
| Detector, `benches/monitor_detector.sp`, one a die | four phase_buf, I loaded by the divider's first tspc_div2 and Q, Ib, Qb by a dummy one, quad_det, chop_cmp held in reset as its load, sel and pol through kit BUFx2, cwire on every net as in the top level | ring: ring-like 5 GHz waves (0 to 0.55 V, 25 ps edges) in quadrature through 1 kOhm, their swing growing from the mean over 100 ps; ladder at mid-scale: two resistors of its output; trim bits: sources through 1.2 kOhm | the six detector states of I/Q at each of the three skew codes, one period skipped and three read a state (15.6 ns); each state's settled level from the line that the per-period means of the XOR output x and the filter node f1 follow (mean(x) = a + b f1, one slope b a run, level = a / (1 - b)); the rising-edge I to Q error over the XOR states of each skew (the truth) |
| Controller, `benches/monitor.sp`, one a die and skew | ref_ladder and chop_cmp of the die | detector: a behavioural source at the held level of the state that the buffered sel and pol bits select, behind copies of quad_det's filter passives (3.5 kOhm, 200 fF, 40 kOhm, 27.5 fF at rscale and cscale, cwire); monitor bits: dac_bridges with 20 ps edges through 1.2 kOhm, the kit buffer's output resistance; the logic's input flop: cmp_out copied and sampled 50 ps before each reference edge | qclk_ctrl under d_cosim (Icarus) runs one qerr-alone reading (ctrl bit 6) of I/Q with enable low; the bus then reads qerr, the duties of I and Q and status |

The skews are set by the Q and Qb trim codes. The nominal die is read first at
codes 0, 16 and 31 (the calibration run), and the codes nearest -6, 0 and +6
deg on the line through those three readings serve every die. A run of the
nominal die held in one state (the XNOR at 0 deg, farthest from the filter's
start at vdd/2) for 30 ns checks the fitted levels against a settled detector:
figures held_level_error_deg and held_level_drift_deg.

The comparator's draw in the controller run comes from the die's seed in that
run's own device order, so it differs from the comparator that loads the
detector run; there the comparator is only a load, held in reset.

The bench fails when a run stops early or its log holds an error, when the
fit's slope lies outside 0 to 0.9, when a register bit reads between 20% and
80% of vdd, when status does not show the monitor finished, when the nominal
die is left out, and when a controller run clocks its comparator off the first
run's schedule.

Figures: error_deg (worst |qerr - measured| of the I/Q pair over dies and
skews), signed_error_deg, worst_seed, worst_skew_deg, the three skew codes,
held_level_error_deg, held_level_drift_deg, devices, runs, cpu_s, detector_s,
controller_s. monitor.csv and levels.csv in the run folder hold every reading
and every held level.

## Time step

The controller run keeps its step under 4 ps for 120 ps after every reference
edge (breakpoints of a dummy source). With a longer step there, every run
stopped with "timestep too small" (a step of 1e-22 s) 10 to 70 ps after an
edge where a monitor bit changes: at the comparator's first decision, with
trap or gear, KLU or not, and with a constant source in place of the held
level; at a pol change and at a comparator reset where the breakpoints were
at the decisions alone; at 60 to 70 ps where they spanned 60 ps. The cause is
not found. The breakpoints cost about 180 points a reference cycle.

## Cost

At tt on this shared machine: a detector run about 45 CPU s a die (1.6 to 2.9
CPU s a simulated ns, two runs side by side), a controller run 110 to 150 CPU
s (600 ns, about 34 000 points with breakpoints after every edge), 42 to 43
CPU minutes a corner against the plan's 15. Six such runs (three corners and
their doubled-load twins) would take CI past its 120-minute limit, so the bench
runs outside CI. See the figures below for the corner totals.

What would bring it in, largest first:

- The step at the comparator's decision: without the breakpoints a controller
  run takes about 11 points a cycle, some 10 times fewer. The cause of the stop
  at the decision is not found.
- A decision each reference cycle: the comparator clocked on the reference's
  falling edge through a clock gate, the ladder settling in the high half.
  This halves the reading in silicon as well (about 48 of its 56 cycles are
  decisions).
- A qerr-alone reading of Ib/Qb is a second run a die and skew; the bench
  reads I/Q, the pair of the row.

## Figures

Monitor bench at tt, schematic, 22 Dec 2026, commit 9177c71 (the symmetric
quad_det of main 7a36c91), cwire 0.15 fF, the nominal die and six drawn dies
at the skew codes 3, 14 and 26 (-6, 0 and +6 deg on the nominal die):

| Figure | tt |
|---|---|
| error_deg (row monitor_accuracy, at most 1 deg) | 1.30 (die 2 at -6 deg: reads -5.5 against -6.80 measured) |
| signed_error_deg | +1.30 |
| nominal die's worst error | 0.39 deg (at +6 deg) |
| held_level_error_deg (row monitor_held_levels, at most 0.25) | 0.066 |
| held_level_drift_deg | 0.038 |
| cpu_s | 2591 (detector runs 352, controller runs 2280, 21 of 100 to 123 s) |

ss_hot, the same bench and commit as tt (9177c71: its settled check was
still 14 ns long), skew codes 9, 16 and 23: error_deg 1.88 (die 2 at +6 deg:
reads +8.0 against +6.12 measured), nominal die at most 0.23 deg,
held_level_error_deg 0.35 (row monitor_held_levels missed, but its 14 ns
reference had not settled: vdet still moved 0.145 deg over its last 2 ns; the
check now holds 30 ns), cpu_s 2529 (detector 305, controller 2254). The
held levels depart from the measured error by up to 1.67 deg there, and the
controller's reading from the held levels by up to 0.50 deg.

Split of the error, from levels.csv and monitor.csv of that run: the qerr
that the held levels give with an ideal ladder and comparator (the chopped
XOR less 180 deg times the chopped duty difference) departs from the measured
rising-edge error by up to 1.25 deg (die 4 at +6 deg), and the controller's
reading departs from that by at most 0.33 deg (the register's 0.5 deg step).
The detector under mismatch, with the duty correction that it reads itself,
carries the error; on the nominal die it is at most 0.29 deg. On several dies
the error moves with the skew code by up to 1 deg over 12 deg of skew, so it
is not an offset alone.

Before (main's design, the whole transistor run, die 1 at tt, 22 Dec 2026):
1.42 deg at -6 deg and 0.99 deg at +6 deg, about 105 CPU minutes a run.
