# Monitor: accuracy bench

The monitor reads the duty of each output and the rising-edge I/Q error into
the registers duty (0x8) and qerr (0x9). It is the transistor detector, ladder
and comparator of `design/monitor.spice` (quad_det, ref_ladder, chop_cmp),
sequenced by the controller's monitor and chop_search modules. The rows
monitor_accuracy and monitor_accuracy_wires judge the qerr register against
the rising-edge error that the bench measures at the monitor's inputs.

## Bench

`benches/monitor.py` (a command bench of signoff/qclk.toml, run in CI at every
corner and its doubled-load twin, and alone by `make monitor`; a command bench
since ASAP7 has no mismatch models and the bench draws delvtrand into every
transistor, kit cells included) takes the nominal die and the corner's
mismatch_seeds drawn dies. A qerr of I/Q needs three ladder readings (the
duties of I and Q and the I/Q XOR), each in four chop states: the comparator
swap and the detector's pol, and for the XOR the exchange of its two inputs
(sel 000 and 001) that rides with the swap. The bench splits the work into two
kinds of run:

| Run | On transistors | Stand-ins | Reads |
|---|---|---|---|
| Detector, `benches/monitor_detector.sp`, one a die | four phase_buf, I loaded by the divider's first tspc_div2 and Q, Ib, Qb by a dummy one, quad_det, chop_cmp held in reset as its load, sel and pol through kit BUFx2, cwire on every net as in the top level | ring: ring-like 5 GHz waves (0 to 0.55 V, 25 ps edges) in quadrature through 1 kOhm, their swing growing from the mean over 100 ps; ladder at mid-scale: two resistors of its output; trim bits: sources through 1.2 kOhm | at the skew read first (0 deg) the eight states of its reading (duties of I and Q, XOR of I/Q and of Q/I, each in both pol states), at -6 and +6 deg the XOR's four; one period skipped and three read a state (14 ns); each state's settled level from the line that the per-period means of the XOR output x and the filter node f1 follow (mean(x) = a + b f1, one slope b a run, level = a / (1 - b)); the rising-edge I to Q error over the XOR states of each skew (the truth) |
| Controller, `benches/monitor.sp`, one a die | ref_ladder and chop_cmp of the die | detector: a behavioural source at the held level of the skew and state that the buffered sel and pol bits select, behind copies of quad_det's filter passives (R1, C1, R2, C2 at rscale and cscale, cwire); the skew steps with two bench sources while the monitor rests; monitor bits: dac_bridges with 20 ps edges through 1.2 kOhm, the kit buffer's output resistance; the logic's input flop: cmp_out copied and sampled 50 ps before each reference edge | qclk_ctrl under d_cosim (Icarus) reads I/Q three times with enable low: a qerr-alone reading (ctrl bit 6) at 0 deg, after which the bus reads qerr, the duties of I and Q and status, then at -6 and +6 deg a reading that keeps those duties (window bit 7) and reads the XOR alone, then qerr and status |

The skews are set by the Q and Qb trim codes. The nominal die is read first at
codes 0, 16 and 31 (the calibration run, the XOR's four states a code), and the
codes nearest -6, 0 and +6 deg on the line through those three readings serve
every die. A run of the nominal die held in one state (the XNOR at 0 deg,
farthest from the filter's start at vdd/2) for 30 ns, at the step of that die's
detector run, checks the fitted levels against a settled detector: figures
held_level_error_deg (row monitor_held_levels) and held_level_drift_deg.

The readings at -6 and +6 deg keep the duties read at 0 deg, as the
controller's trim does between its trial codes; the error that this leaves
(the trim code moves the duty of Q a little) is in the figure.

The comparator's draw in the controller run comes from the die's seed in that
run's own device order, so it differs from the comparator that loads the
detector run; there the comparator is only a load, held in reset.

The bench fails when a run stops early or its log holds an error, when the
fit's slope lies outside 0 to 0.9, when a register bit reads between 20% and
80% of vdd, when status does not show a reading finished, when the bus reads
qerr a number of times other than the skews, and when the nominal die is left
out.

Figures: error_deg (worst |qerr - measured| of the I/Q pair over dies and
skews), signed_error_deg, worst_seed, worst_skew_deg, the three skew codes,
held_level_error_deg, held_level_drift_deg, devices, runs, cpu_s, detector_s,
controller_s. monitor.csv and levels.csv in the run folder hold every reading
and every held level.

## BIST cases

After the controller runs, the bench runs the BIST of qclk_ctrl in Icarus
(`tb/tb_bist_replay.sv`, built by `make logic-compile`) on the readings that
its own runs produced, and counts the runs whose BIST fail flag is wrong
(figure bist_misflags, row bist_flags). A reading set is one die at one skew:

| Reading | From |
|---|---|
| duty of I and Q | the controller run's duty registers of that die, read at 0 deg and kept for -6 and +6 deg |
| qerr of I/Q | the controller run's qerr register at that skew |
| duty of Ib and Qb, qerr of Ib/Qb | the I/Q pair's, since the bench reads that pair alone (monitor_ibqb in the open items) |
| count | the controller's own freq_count over the BIST's 32-cycle window, counting a /4 clock at a quarter of I's mean frequency on the die's detector run, rounded to the ps, against the controller runs' 312.5 MHz reference |

The count is the one thing the co-simulation does not read: its /4 clock is a
stand-in with the reference's edges, and the ring is a 5 GHz stand-in, so I's
measured frequency is 5 GHz within the run's resolution and the count is 128,
a locked loop's by construction. It checks the BIST's own window and count in
the RTL, not the ring or the divider on transistors.

For each set, a probe run at limits 255 reads the count, then five runs set
the limits about the set's distances f = |count - 128|, d = largest |duty| and
q = largest |qerr|:

| Case | lim_freq, lim_duty, lim_qerr | Flag |
|---|---|---|
| inside | f + 1, d + 1, q + 1 | no |
| freq_outside | f - 1, d + 1, q + 1 | yes |
| duty_outside | f + 1, d - 1, q + 1 | yes |
| qerr_outside | f + 1, d + 1, q - 1 | yes |
| at | f, d, q | no |

A case whose limit would fall under 0 (a distance of 0) has no register value
and is not run; the bench counts these in bist_undefined. Since every count is
128, freq_outside is one of them on every set, as is qerr_outside where qerr
reads 0; the logic bench holds the frequency's outside case (the loop opened,
count 124). qclk/bist.py judges every run, the probes included, against its
own reading of the rule (doc/qclk_ctrl.md, BIST): a run whose BIST is not done
within 2000 reference cycles counts as misflagged, and the bench fails when
the replay prints a garbled line or another count of runs, when the BIST read
other duties, qerrs or limits than given, when the window register moved, or
when a case's count no longer gives the flag its kind asks for. bist.csv in the
run folder holds every run. Figures: bist_misflags, bist_cases (runs judged,
probes included), bist_undefined, bist_count_min, bist_count_max.

## Time step

The controller run places a breakpoint every 12 ps for 120 ps after every
reference edge (a dummy source), which holds the step under about 5 ps there,
and runs again on an 8 ps grid where that still stops. Without it every run
stopped with "timestep too small" at a comparator clock edge; the stop was
narrowed to the comparator's StrongARM core (see the failure notes). A detector
run that stops at a 4 ps step runs again at 2 ps. About 90 points a reference
cycle at every edge: the grid's eleven breakpoints take about 55 of them (each
breakpoint restarts the step at a tenth of the grid's spacing) and the
sampling pulse's four corners about 20.

The schedule comes from the controller's logic alone (`benches/monitor_schedule.sp`:
qclk_ctrl under d_cosim on the controller runs' bus and clocks, the same
bridges into resistors, the comparator's input held low; under a second of
CPU): the small step after the edges at which a monitor bit (the comparator
clock, sel, pol, swap, the ladder code) moves and at each search's start, the
sampling pulse before the edges at which the comparator clock falls, where
chop_search reads cmp_out. chop_search's timing does not depend on its
decisions, so every die run on the same bus moves its bits at the same edges
(the small step after 246 of 338 and the sampling before 120); the logic's
schedule is edge for edge the one that the nominal die's run at every edge
gave (tt's doubled-load twin, 25 Dec 2026), and every die's controller run,
the nominal die's included, takes it. After an edge at which the comparator clock falls (the
comparator resets and the ladder code moves; no decision) the grid spans 48 ps
in place of 120: with none there the run stopped 21 ps after such an edge, at
the end of the bridges' ramps (see the failure notes). Each die's own waveform
is checked against the schedule after its run; a die whose run stops
(timestep too small) runs again on the 8 ps grid on the schedule, then on the
8 ps grid at every edge, and a die whose bits moved at another edge runs again
at every edge with the full grid. At ff_cold three dies stopped on the 12 ps
grid both on the schedule and at every edge before their 8 ps run at every
edge (monitor bench, schematic, 25 Dec 2026), so the 12 ps grid at every edge
is no longer tried after a stop on the schedule.

## Cost

At tt, alone on the machine, two runs side by side (monitor bench, schematic,
23 Dec 2026): a detector run 25 to 30 CPU s a die at 4 ps and about 55 at
2 ps, the 30 ns check 95 s at 2 ps, a controller run 97 to 117 s (1.04 us,
three readings); 19.5 CPU minutes at tt and 16.5 at its twin, against the
plan's 15. The one controller run a die in place of three (the readings that
keep the duties take 66 cycles against 178) and the coarser grid cut the
controller's share from 38 to 12.6 CPU minutes a corner.

With the schedule (monitor bench at tt, schematic, 24 Dec 2026, on a machine
loaded by other work, so the seconds are long against a run alone): the
controller runs after the nominal die took 21 321 to 21 487 points and about
53 000 iterations against 30 660 to 30 828 and 72 000 at every edge, the
nominal die's 30 603; controller_s 1240 s against 1695, detector_s 1071
against 1086, cpu_s 2287 against 2738 (-16%). Every register the controller
runs read, every held level and every BIST case came out the same as at every
edge; no die left the schedule, at tt or its twin.

With the logic's schedule for every die and the 48 ps grid after the falling
comparator clock (monitor bench alone at tt and its twin side by side,
schematic, 25 Dec 2026, against the same bench on the commit before it the
same morning): every register that the controller runs read, every held level,
every measured error and every BIST case came out the same, so every figure is
unchanged; no die left the schedule and no controller run stopped.

| Figure | tt before | tt after | twin before | twin after |
|---|---|---|---|---|
| error_deg (worst die, skew) | 1.65652 (die 2, +6 deg) | 1.65652 (die 2, +6 deg) | 1.62565 (die 6, -6 deg) | 1.62565 (die 6, -6 deg) |
| held_level_error_deg | 0.051123 | 0.051123 | 0.0779483 | 0.0779483 |
| bist_misflags, bist_cases, bist_undefined | 0, 104, 22 | 0, 104, 22 | 0, 103, 23 | 0, 103, 23 |
| skew codes | 10, 15, 21 | 10, 15, 21 | 10, 15, 21 | 10, 15, 21 |
| controller runs' Newton iterations | 389 475 | 326 058 | 388 426 | 325 210 |
| detector runs' Newton iterations (last run of each) | 249 523 | 249 523 | 155 255 | 155 255 |
| cpu_s | 1248 | 1010 | 957 | 792 |
| detector_s, controller_s | 607, 704 | 472, 552 | 313, 699 | 271, 535 |

The controller runs take 16% fewer iterations (the nominal die's from about
72 000 to 46 000, the drawn dies' from about 52 800 to 46 500). The cpu_s
cut (-19% and -17%) is larger than the work's, since the machine was less
loaded on the second run: the detector runs, the same decks to the iteration,
took 0.78 and 0.86 of their first seconds. At the first run's seconds an
iteration, the cut is about 9% at tt and 11% at its twin, short of the 35%
that design review J7 asks for. The detector runs (half of tt's CPU) and the
controller's grid after the decisions did not come down without moving a
figure (see the failure notes).

At ff_cold and its twin (the same two commits, run after tt, schematic, 25 Dec
2026) every register, held level, measured error and BIST case came out the
same too: error_deg 0.688003 (die 6, +6 deg) and 0.9727 (die 5, -6 deg),
held_level_error_deg 0.0220518 and 0.162421, skew codes 6, 16, 25 and 7, 15,
24, bist_misflags 0, bist_cases 104 and 104, bist_undefined 22 and 22, before
and after. Dies 2, 3 and 5 at ff_cold stopped on the 12 ps grid on the
schedule in both runs; before, each stopped again on the 12 ps grid at every
edge and read at 8 ps at every edge (265, 191 and 303 s), after, each read at
8 ps on the schedule (147, 115 and 154 s) with the same registers. cpu_s 1799
to 1262 at ff_cold (-30%; controller_s 1196 to 718) and 1280 to 1047 at its
twin (-18%), on a machine again lighter the second time (the same detector
runs took 0.80 and 0.77 of their first seconds): about 16% and 8% less work.

## Figures

CI run of 23 Dec 2026 (commit 1b30787, schematic), the nominal die and six
drawn dies a corner:

| Corner | error_deg (worst die, skew) | held_level_error_deg | cpu_s | runs again finer (controller, detector) |
|---|---|---|---|---|
| tt | 1.657 (die 2, +6 deg) | 0.051 | 1393 | 0, 5 |
| ss_hot | 0.936 (die 6, 0 deg) | 0.027 | 1200 | 0, 0 |
| ff_cold | 0.688 (die 6, +6 deg) | 0.022 | 1765 | 3, 8 |
| tt, cwire 0.30 fF | 1.626 (die 6, -6 deg) | 0.078 | 1243 | 0, 0 |
| ss_hot, cwire 0.30 fF | 1.352 (die 6, -6 deg) | 0.037 | 1358 | 1, 0 |
| ff_cold, cwire 0.30 fF | 0.973 (die 5, -6 deg) | 0.162 | 1316 | 0, 8 |

The runs below are of the bench alone.

Monitor bench at tt, schematic, 23 Dec 2026 (this design: the detector's
inputs exchanged with the swap, one controller run a die), the nominal die and
six drawn dies at the skew codes 10, 15 and 21 (-6, 0 and +6 deg on the
nominal die):

| Figure | tt | tt, cwire 0.30 fF |
|---|---|---|
| error_deg (rows monitor_accuracy and its twin, at most 1 deg) | 1.66 (die 2 at +6 deg: reads +7.5 against +5.84 measured) | 1.63 (die 6 at -6 deg: reads -7.5 against -5.87) |
| nominal die's worst error | 0.53 deg (at +6 deg) | 0.95 deg (at -6 deg) |
| held_level_error_deg (row monitor_held_levels, at most 0.25) | 0.051 | 0.078 |
| cpu_s | 1172 (detector runs 427, controller runs 754) | 988 (239, 759) |

The same dies before the exchange (one controller run a die, keeping the
duties), tt: 2.70 deg (die 2 at +6 deg, +2.24 at 0 deg); after it die 2 reads
+1.20 at 0 deg and +1.66 at +6 deg. The errors at 0 deg, where the duties are
read fresh, reach 1.59 deg (die 4), so the kept duties are not the main part.
Split from levels.csv and monitor.csv of that run: the reading that the held
levels give with an ideal ladder and comparator (the chopped XOR less 180 deg
times the chopped duty difference) departs from the measured error by up to
1.48 deg (1.69 at the doubled load), and the register departs from that by at
most 0.37 deg (0.43), the register's 0.5 deg step included.

The nominal die alone at ss_hot (monitor bench alone, schematic, 23 Dec 2026): 0.43 deg, 0.60 at
the doubled load, held_level_error_deg 0.027 and 0.037.

Monitor bench at tt and its twin, schematic, 23 Dec 2026, commit 07793d0 (the
BIST cases added; the transistor runs are those above, the same dies at the
same skew codes 10, 15 and 21), both corners side by side on a machine that
other work loaded to 4 to 6 processes:

| Figure | tt | tt, cwire 0.30 fF |
|---|---|---|
| error_deg (rows monitor_accuracy and its twin, at most 1 deg) | 1.657 (die 2 at +6 deg) | 1.626 (die 6 at -6 deg) |
| bist_misflags (row bist_flags, at most 0) | 0 | 0 |
| bist_cases (runs judged: 21 probes and the cases) | 104 | 103 |
| bist_undefined | 22 (21 freq_outside, 1 qerr_outside) | 23 |
| bist_count_min, bist_count_max | 128, 128 | 128, 128 |
| held_level_error_deg | 0.051 | 0.078 |
| cpu_s | 1487 (detector runs 560, controller runs 943) | 1253 (330, 940) |

The readings that the BIST took at tt: duty codes of I and Q from -1 to +5
(0.28% a step), qerr from -16 to +18 (0.5 deg a step), every BIST done 388
reference cycles after its start. The BIST replay itself takes about 1 CPU s
(0.23 s for the probes and 0.80 s for the cases, vvp run again on that run's
case files); the rest of the rise over the earlier run (1172 s) is in the
ngspice runs, which the BIST does not change, on the loaded machine.

### Earlier runs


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
