Design review
=============

The plan was read by reviewers who had no part in it, with only the
specification and the plan in hand. Each finding below held for the plan and
changed it. F1 to F12 come from the first review and R1 to R4 from a second
reading of the plan, G1 to G8 from the review of the first loop on
transistors, H1 to H7 from the review of the corners, and J1 to J8 from the
review of the quadrature path, the flow and the power. A finding whose part is not built yet names what it waits for, and stands on the list of open items (``signoff/pending``).

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 27 24

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - A lock window that samples up or dn after ref sees only one side: a
       lagging fb reads as in lock, so a VCO 1% slow at 250 MHz is flagged
       locked and loss of lock never fires.
     - Breaks lock detection
     - The pfd samples fb on ref delayed by tau and ref on fb delayed by tau,
       ORs the two and retimes to ref.
     - pfd_window bench, ld against phase error of both signs at each corner,
       and the row pfd_in_lock. The window is wider than planned at ss_hot
       (ld first set between 100 and 200 ps). Logic bench cases: fb 40 ps late
       or early locks, fb 100 ps either side and a VCO 1% slow never lock, 31
       and 32 clean cycles, 3 and 4 flags in 8 (row logic_bench).
   * - F2
     - A binary search on a count of 64 with vctrl at mid-window ends on a band
       that cannot reach the target (4.000 GHz between bands k and k+1).
     - Breaks lock
     - Preset vctrl at the window's bottom, keep the fastest band whose /4
       count over 32 reference cycles is one under the target.
     - Logic bench cases: a band counting 126.5 and 128.5, bands 0 and 7 at
       the edges, no band qualifying, a dead ring. The model bench locks from
       reset at five references from 250 to 312.5 MHz at every corner (row
       lock_time).
   * - F3
     - The two-stage ring has a static common-mode state, which neither the
       model nor a loop started from preset voltages shows.
     - No oscillation
     - The latch is sized in its window, with a common-mode restoring element
       where a corner closes it.
     - osc bench, start-up from every ring node at vss at each corner (row
       ring_start); start bench, the same case on the nominal die and six
       drawn dies at band 7 with vctrl 0.2 V and band 0 with vctrl vdd - 0.2 V
       (row ring_start_mismatch): every run starts at tt, ss_hot and ff_cold,
       the latest 1.29 ns after enable, the nominal die at ss_hot (runs of the
       bench alone, 23 Dec 2026, commit ef56c2c, schematic).
   * - F4
     - A vdd inverter after a ring that swings from vss to vring puts the duty
       at 40 to 46%.
     - Breaks duty_cycle
     - phase_buf's first stage is AC-coupled with a feedback resistor, so it
       switches at the mean of the swing.
     - buf bench (duty at 0.5 V and 0.6 V swings, each corner, row
       buffer_duty) and the duty bench over the mismatch seeds (row
       duty_cycle), which misses: the ring's halves under mismatch move the
       duty by up to 2.8%.
   * - F5
     - The XOR's mean reads the average of the rising and falling spacings, so
       a 1% duty difference reads as 1.8 deg of error.
     - Breaks quad_error
     - The rows use the rising-edge spacing; the monitor reads every output's
       duty and subtracts the correction.
     - quad_det reads each output's duty (qdet bench); the quad bench measures
       the rising-edge spacing (rows quad_error, quad_pre_trim); the logic
       bench's case with duties of 49.5 and 51.5% trims to -0.40 deg.
   * - F6
     - Swapping the comparator inputs together with the detector polarity
       leaves the comparator's offset (3.6 deg sigma) in the trim.
     - Breaks quad_error
     - Four chop states: inputs swapped every decision, polarity every second.
     - chop_cmp's swap (cmp bench), quad_det's pol (qdet bench), and the logic
       bench's case with a 6 deg comparator offset (-0.05 deg after trim). The
       quad bench decides its trim on the measured spacing, not on the
       transistor comparator's four states, which stays open.
   * - F7
     - With the reference stopped, every flop on the reference clock freezes
       and lock stays set.
     - Stale lock flag
     - A watchdog on the divider's clock drops lock and restarts.
     - Logic bench: the reference stopped and back at 312.5 MHz after 250 MHz,
       and a reference step in lock (row logic_bench).
   * - F8
     - Equal capacitor steps leave 11% overlap at ss_hot, a gap at the Kvco
       floor.
     - Breaks band_overlap
     - The bank is sized at ss_hot with cscale 1.2, with unequal steps where
       needed.
     - osc bench at every corner.
   * - F9
     - A 1024-cycle frequency count and a trim on transistors do not fit in
       CI.
     - CI overruns
     - A window register (32 cycles for the BIST), trim stepped by
       alterparam, and a CPU figure for every bench.
     - The CPU table in the README. The quad bench steps the trim codes
       through one transient a die; the monitor bench is over its budget.
   * - F10
     - Kvco 3 GHz/V with R1 at +20% gives 26.8 MHz and about 36 deg with the
       sampling delay.
     - Degrades margin
     - Kvco held to 2 to 3 GHz/V, and the bounds checked from the fitted model
       at every corner and band.
     - The model bench at every corner, from the Kvco at each band the search
       picks at 250 and 312.5 MHz, Icp measured at the corner and the filter at
       the corner's scales (rows loop_bandwidth and loop_margin). Kvco is not
       held to 2 to 3 GHz/V; the pump's code and the filter follow it (G3).
   * - F11
     - The stretch supply-jitter row needs Kpush under 0.94 GHz/V, not 1.5.
     - Stretch row misses
     - Budget corrected to 0.9 GHz/V.
     - osc bench prints Kpush; the supply bench over the mismatch seeds (rows
       supply_jitter and supply_jitter_stretch). The stretch row misses, with
       Kpush 1.6 to 2.3 GHz/V on the worst dice.
   * - F12
     - A trim range of +/-3.6 ps is only +/-5.1 deg at 4 GHz.
     - Degrades quad_error
     - 31 steps of about 0.3 ps, +/-4.5 ps.
     - buf bench (range at each corner) and the quad bench at 4 and 5 GHz. The
       range is only +/-3.2 ps at ff_cold, so the quad bench drives the I and
       Ib trims as well there; the controller trims Q and Qb alone, which
       stays open.
   * - R1
     - The band search can accept a band whose lowest frequency lies 39 MHz
       under the target, 16 mV of vctrl, so a supply rise within range after
       lock (0.665 to 0.735 V at Kpush 2.5 GHz/V) pushes vctrl 54 mV under the
       window and the loop drops lock.
     - Loss of lock in service
     - Preset vctrl for the search inside the window by a margin taken from the
       supply and temperature drift of a held band, and size the overlap to
       match; a model run ramps supply and temperature after lock.
     - osc bench (rows preset_window, preset_reach, and the margins the preset
       leaves), and the model bench's ramp of the supply over 0.665 to 0.735 V
       and the temperature over -20 to 105 C after lock (row drift_lock).
   * - R2
     - Summing one-bit decisions over the chop states turns the comparator's
       offset into a dead zone of +/-3.6 deg, so the trim holds at 3 deg.
     - Breaks quad_error and monitor_accuracy
     - A full ladder search in each chop state, the four codes averaged, the
       trim too; the ladder spans offset plus skew; mismatch in the monitor
       bench.
     - Logic bench (a 6 deg comparator offset, the monitor within 0.05 deg
       over +/-6 deg). The monitor bench with mismatch drawn is open.
   * - R3
     - A 1 ps delay between the detector's I and Q paths reads as 91.8 deg in
       the XOR and in the XNOR alike, so polarity chopping cannot remove it.
     - Breaks quad_error (1.8 deg against 0.3 deg allowed)
     - quad_det's select codes exchange I and Q between the XOR's two inputs,
       and every duty is read through the same input.
     - qdet bench (exchange split and four-state error). A 0.3 fF load on one
       input path gave a 12.9 deg split, which averaging the exchanged
       readings cancelled to 0.005 deg (run on a copy, tt).
   * - R4
     - If the ring or divider stops with fb high, both lock-window flops keep
       their in-lock values and lock stays set; a dead ring counts 0 in every
       band and the fastest band is accepted.
     - Stale lock flag, no band failure
     - In the reference domain, drop lock and restart when the /4 counter stops
       advancing; band search flags failure on a count near zero.
     - Logic bench: the divider stopped with ld unable to see it, and a dead
       ring (row logic_bench).
   * - G1
     - At tt the pump's net charge grows only 8 to 25% of Icp near lock, and
       its zero moves from -75 ps at vctrl 0.2 V to +55 ps at 0.5 V, because
       the shared dump node slews to a rail in each single-source interval.
     - Breaks lock_typical and lock_corners
     - dump carries 200 fF and an amplifier with both input pairs holds it at
       vctrl; the dump-side switch gates are made inside the pump, so each
       side reaches vctrl before it lets go of dump.
     - cp_transfer bench (charge against -100 to +100 ps at three vctrl levels,
       every corner; rows cp_zero, cp_gain_low, cp_gain_high) and the loop
       bench. At the 30 uA code the gain and zero rows are open: the pfd's
       up-minus-dn width grows 1.1 times the lateness near zero and the
       switching charge counts twice the picoseconds (``signoff/pending``).
   * - G2
     - The up/dn overlap is 183 ps at tt and 257 ps at ss_hot, so a few percent
       of pump mismatch is tens of ps of offset; dn is 2.7 ps wider than up.
     - Breaks lock_corners on most dice
     - The pfd's pulses end on a mask (three inverters, five since the
       buffered flops of H1) after the reset, before
       the flops clear; a dummy flop clock pin on fb matches ref's load; a
       quarter-size replica servos Idn to Iup at vctrl.
     - pfd_window bench (rows pfd_overlap, pfd_skew), cpump bench (pump_match)
       and cp_mismatch, the transfer deck's circuit at mid-window over the
       mismatch seeds (row cp_zero_mismatch). Under mismatch the zero crossing
       reaches tens of ps, from the dump amplifier's offset and the replica's
       mismatch; the row is open.
   * - G3
     - At the measured Kvco the closed-loop bandwidth is 31 to 38 MHz and the
       margin 25 to 31 deg with R and C spread.
     - Breaks loop_bandwidth
     - A 2-bit Icp code (about 30, 45, 60 and 90 uA) on the pump, and R1, C1,
       C2 (8 kOhm, 6 pF, 0.3 pF) sized with the reset code, 30 uA, from the
       Kvco that the osc bench measures. Icp times Kvco times R1 varies only
       1.3 times over the bands the search picks at the three corners, since
       the fast corner picks slower bands and has lower resistors.
     - model bench at every corner: bandwidth and phase margin with the
       sampling delay at every band the search picks, 250 and 312.5 MHz (rows
       loop_bandwidth and loop_margin).
   * - G4
     - The loop bench's lock figure came from a fitted oscillator and a run
       started in lock.
     - The lock rows cannot be shown
     - The loop bench runs the whole loop on transistors from its own preset
       (the band that band search picks, vctrl refined over 23-period windows)
       and a step of 1/8 of a period, until the linear loop has settled within
       5 ps, 15% more and 10 cycles, and prints the drift over the last 10. It
       runs the model from the same preset and step.
     - loop bench at every corner (rows lock_typical, lock_corners,
       lock_drift, model_agreement).
   * - G5
     - vpreset is a share of vdd, 0.19 V at ss_hot, under the window.
     - Band search can find no band at ff_cold
     - vpreset comes from the bias core's current on a diode, 0.25 to 0.26 V;
       the ring's fixed current is lowered so the slowest band reaches 3.84
       GHz at vpreset at ff_cold. The controller holds the preset through the
       start-up and waits for vctrl before each search.
     - osc bench (rows preset_window, preset_reach), the model's band search
       from reset at five references (row lock_time) and its supply and
       temperature ramp after lock (row drift_lock), and the logic bench's
       band edges.
   * - G6
     - Plots and tables did not match their runs.
     - The documents mislead
     - ``make plots`` redraws every plot and the README's results table from
       a run's folder, and each names that run.
     - ``make plots`` on the CI run's folder.
   * - G7
     - The loop was never run away from 312.5 MHz.
     - The lock rows hold at one frequency at best
     - The loop bench at 250 and 312.5 MHz at tt, the model at both.
     - ``make loop-250`` (the loop bench at 250 MHz, tt, outside CI) and the
       model bench, which locks from reset at five references from 250 to
       312.5 MHz at every corner.
   * - G8
     - Schematics drawn by scripts as labels on a grid, benches written by
       Python.
     - The design cannot be reviewed as drawn
     - Each leaf drawn by hand, benches as plain decks.
     - All twelve leaves are drawn by hand and design/draw is gone; each
       redrawn netlist was compared with its predecessor by qclk.netcmp
       (device for device, net for net; every leaf matched, README "Drawn
       leaves"). osc, noise, buf, div, cmp, ladder, cpump, pfd_window, qdet and
       cp_transfer are plain decks with post scripts, each run before and
       after at the three corners (README "Benches as plain decks"). loop
       and model stay command benches as the plan allows; dies and
       cp_mismatch stay command benches because ASAP7 has no mismatch models,
       so each writes delvtrand into every transistor of the netlist, kit
       cells included, a die at a time, which a deck whose cells signoff
       supplies cannot do (README "Benches").
   * - H1
     - The pump's charge slope near lock is 0.54 to 1.80 of Icp at ff_cold and
       -0.33 to 2.72 at ss_hot, while the model takes Icp from DC currents.
     - High
     - The buffered-flop pfd: each flop's QN through two INVx1 to its pulse
       OR and through a third to a NAND2 reset, and a mask of five inverters.
       cp_transfer holds zero lateness for eight cycles a level, so that Q(0)
       comes from a settled cycle. The model's pump gain is the charge slope
       near zero from its own short run (pfd, pump and bias on transistors at
       mid-window, fb 0, +/-10 and +/-20 ps late), not the DC current.
     - cp_transfer bench (rows cp_zero, cp_gain_low, cp_gain_high; the gain is
       met at ss_hot, and the three rows stay open at tt and ff_cold with three
       attempts); pfd_window (pfd_overlap, pfd_skew); the model bench's
       icp_ua, and loop_bandwidth and loop_margin read with it at every band
       the search can pick, at 250 and 312.5 MHz.
   * - H2
     - model_agreement divides by the 400 ps step, so it cannot see the loop
       near lock; the model's preset switch is 1 kOhm against 4.4 to 7.3 kOhm.
     - High
     - An own row, model_agreement_near_lock: the largest per-cycle difference
       over the part of the transistors' response that stays inside +/-50 ps,
       as a share of 50 ps, from the same loop runs. The model's preset switch
       is the lpf's switch on transistors, fitted at each corner from a DC run
       at vpreset +/- 20 mV (5.0 kOhm at ss_hot). The README says what
       loop.lock_ps reads while the static offset is not yet reached.
     - loop bench (row model_agreement_near_lock, at every corner);
       qclk/tests/test_measure.py (the part inside the band, a pass through
       it that leaves again, a response that ends outside); the model bench
       (the switch's resistance in its log, lock_time with it).
   * - H3
     - The Q and Qb trims (+/-3.2 ps) ran out on 9 of 24 pairs at ff_cold, so
       the quad bench trimmed I and Ib, which the top level holds at
       mid-scale.
     - Medium to high
     - The Q and Qb trims at twice the first cut's weight (fixed capacitors,
       switches and keepers doubled), 5.4 to 6.0 ps either way at ff_cold; the
       controller and the top level are unchanged. The dies bench steps only
       the Q and Qb codes, in the controller's order from code 16.
     - dies bench (row quad_trim_range, dies.trim_margin_pct at least 30%;
       rows quad_error and quad_pre_trim), whose decks take the controller's
       decisions and whose post script replays them against the RTL's rules
       (qclk/tests/test_quadtrim.py, test_dies.py); buf bench (row
       trim_monotonic, trim_early_ps and trim_late_ps).
   * - H4
     - The detector's polarity states were not mirror images; the reading was
       1.47 deg low at -6 deg and 0.04 deg low at +6 deg.
     - High
     - quad_det redrawn: true and complement two stages deep for both inputs,
       pol swapping them, a buffer before the output stage and a larger R1.
       The sweep showed that the fault was mostly the reading's slope (1.13 at
       tt, 1.26 at ss_hot), now 1.04 / 1.06 / 1.00. The monitor bench was split
       into short detector runs and controller runs under d_cosim, with a
       qerr-alone reading (174 reference cycles against 385), and then one
       controller run a die: a reading that keeps the pair's duties (window
       bit 7, 62 cycles) for the second and third skew. An XOR reading now
       exchanges the detector's inputs with the comparator swap, so that a
       delay difference between its input paths cancels.
     - qdet bench (rows detector_linearity, detector_gain, detector_settling);
       the logic bench's cases for qerr alone, for the kept duties and for a
       path offset; the monitor bench in CI at every corner and twin (rows
       monitor_accuracy and its twin, own row monitor_held_levels), about 20
       CPU minutes a corner against the plan's 15 (monitor_accuracy and
       ci_time in the open items).
   * - H5
     - vpreset follows the passives and the temperature, so at a crossing of
       the ranges band search finds no band.
     - High
     - Not made yet: a preset that holds its window and reach at the
       crossings. Made: the osc post script reads a temperature slope of
       either sign; each crossing is a pair of osc rows on the corner of its
       process; ``make crossings`` runs each block's shortest bench at the
       four crossings (doc/crossings.md); the logic bench holds a band search
       at the worst crossing.
     - osc rows preset_window_* and preset_reach_* at the four crossings (in
       the open items where missed); qclk/tests/test_osc.py (a preset band
       that slows when hot); the logic bench case "worst crossing"; ``make
       crossings``, outside CI (review_h5_preset_crossings in the open
       items).
   * - H6
     - CI took 6045 s of its 120-minute limit; duty, supply and quad searched
       and tuned the same die again and again.
     - High
     - One Monte Carlo bench, dies, tunes each die once on its own band
       search and measures duty, spacing, the controller's trim and supply
       jitter on it; frequency-only runs at 50 steps a cycle; the loop's band
       search by bisection and shorter preset windows; the model fitted on the
       picked band inside the loop bench.
     - The CI run's time by bench in the README (CPU table) and the loop's CPU
       by stage (cpu_tune_s, cpu_lock_s, cpu_model_s); the frequency readers
       refuse fewer than 50 points a cycle (qclk/tests/test_osc.py,
       test_model.py); ci_time in the open items.
   * - H7
     - No bench reads design/qclk.spice, and nothing keeps the loop deck equal
       to it.
     - Medium
     - A test compares the loop deck's blocks with the top level's, instance
       for instance and net for net (qclk.netcmp, with the monitor inlined),
       and lists the differences that the plan allows: the kit buffers and tie
       cells replaced by sources through 1.2 kOhm, the Q and Qb trims and the
       detector's selection on two static nets, and the dummy dividers, ladder
       and comparator left out. The power bench runs the top level itself
       (design/qclk.spice) in lock at 5 GHz, every control bit through its kit
       buffer, and reads each block's power at its own supply pin.
     - qclk/tests/test_loop_deck.py (the two decks as they are, and planted
       differences: the pump's inputs swapped, a wire load missing, a block
       added to the top level, a changed value, a dummy load put back, two
       nets tied, a stand-in resistor of the wrong value, a signal or a
       supply pin on the wrong net); benches/power.py with its tests
       (qclk/tests/test_power.py), rows power and power_wires; its CPU over
       the plan's is in the open items (review_h7_top_level).
   * - J1
     - The pump transfer bench ran at a fixed 3 ps step and ngspice's default
       chgtol of 1e-14 C, about 800 times the charge that 20% of 2 ps at
       30 uA is, so its gain ratios near zero lateness were the step's.
     - High
     - The model's charge-slope run at the transfer bench's reltol 5e-4 and
       chgtol 1e-17 (25 Dec 2026; reltol 1e-4 before), a 1 ps
       step free up to 100 ps between the pulses and landing on every edge of
       ref and fb, five settling cycles and then fb late by -20, -10, 0, 0, 0,
       +10 and +20 ps, printing the spread of Q(0) over its three zero cycles
       as its resolution. The transfer bench on the same plan at reltol 5e-4
       and chgtol 1e-17, 56 cycles in place of 87, three zero cycles a level,
       5.5 to 7.8 minutes a corner in place of 15.4 to 15.7; cp_mismatch at
       its settings, 7.1 CPU minutes at tt and ss_hot (25 Dec 2026, on the
       design's pump; chgtol 1e-17, not the branch's 5e-17, which stopped a
       seed in the supply's ramp, doc/failures.md).
     - The model bench's figures slope_spread_fc and slope_spread_ps at every
       corner in CI (qclk/tests/test_model.py); the own row cp_resolution
       (0.056 / 0.038 / 0.068 ps at tt / ss_hot / ff_cold against 0.5) and
       qclk/tests/test_cp_transfer.py; cp_gain_low and cp_gain_high met (0.980
       to 1.144), cp_zero and cp_zero_mismatch in the open items. The spread
       of Q(0) is the bench's repeatability: the ratio at +/-2 ps moved by up
       to 0.11 between chgtol 5e-17 and 1e-17, and by 0.031 at most between
       the bench and reltol 1e-4 at tt (doc/failures.md).
   * - J2
     - The dump switches took INVx1(upb) and INVx1(dn), so each pulse was
       make-before-break at its start and break-before-make at its end; A1
       and A2 under mismatch left the zero crossing 98 to 108 ps off.
     - High
     - Tried, not merged: both steering pairs from equal INVx1 on up/upb and
       dn/dnb, make-before-break at both edges, pfd_window's skew read on the
       pump's switch gates, A1's and A2's inputs as 16 one-fin fingers a
       device. At ff_cold that pump's DC runs find no operating point, so the
       benches that fit the pump there would give no figure.
     - doc/failures.md (The redrawn pump at ff_cold, and the pump's steering
       and matching); the rows cp_zero, cp_zero_mismatch in the open items.
   * - J3
     - The duty figure is set by phase_buf's single-ended first stage, which
       switches at the ring node's mean.
     - High
     - Not built yet: the I/Ib and Q/Qb first stages cross-coupled, fingers
       where a draw still dominates.
     - Rows duty_cycle and duty_cycle_wires (dies bench), in the open items.
   * - J4
     - The dies bench trims each die on the spacing it measures, not on the
       IP's own detector.
     - High
     - Not built yet: the trim where each die's transistor detector puts it,
       the detector's matched devices as fingers, a duty reading through each
       input path.
     - Rows quad_error, monitor_accuracy and detector_gain, and the item
       quad_trim_on_detector, in the open items.
   * - J4, replay
     - With the die's own detector deciding the trim, the 1 deg stretch row
       fails on a die at ss_hot and 5.0 GHz.
     - Medium
     - The README and datasheet say which trim the quad_error rows follow.
     - The item quad_trim_on_detector.
   * - J5
     - vpreset follows the bias resistor and the temperature; under mismatch
       band search fails at ff_cold on some dies.
     - High
     - Not built yet: a preset ratiometric to what sets the ring's frequency
       and a row that counts the dies whose band search fails.
     - The preset rows and items review_h5_preset_crossings in the open items.
   * - J6
     - The osc deck has no operating point at tt and -20 C, the qdet deck none
       at ss, 0.665 V and -20 C.
     - Medium
     - Not built yet: each cause found, and every block bench at both ends of
       the temperature range at every process corner, as a make target.
     - The item crossings in the open items.
   * - J7
     - CI took 102.2 minutes on an idle machine and 136.5 on a loaded one.
     - High
     - The model bench runs without the supply and temperature ramps (the
       own bench model_ramp, with its own fit), its pump runs beside its band
       runs and its runs from reset two at a time, so that the pump fault's
       rerun is short; the loop's lock run starts at the step limit its
       first-edge run ended at, with no stalled 4 ps attempt; the dies bench tunes at 2.5 ps from the start
       and starts a die with no operating point from zero at once; the
       monitor's controller runs after the nominal die take their small
       step only at the edges where its bits move; the own rows longest
       bench first. Since 25 Dec 2026: the transfer and mismatch benches at
       resolving settings on fewer cycles (about half their CPU, J1); the
       model's charge slope at those settings (99 against 177 CPU s, the
       model bench 260 CPU s at tt); the loop and power benches under Gear
       from a 4 ps limit, where trap stalled at tt (the loop at tt 2149 CPU s
       with lock_ps within 0.1 ps of trap's); every monitor die, the nominal
       one too, on the schedule of edges that a run of the logic alone gives,
       and a shorter grid after the comparator clock's falling edges (about
       9% of the bench's work, every figure byte for byte). Tried and not
       kept: the dies bench's ripple window, steps and methods, and the
       detector at 4 ps, each of which moved a figure past its resolution
       (doc/failures.md, Dies bench CPU and Monitor bench CPU).
     - The README's CI time by bench from the whole CI run; each bench's
       CPU figures (cpu_s and its parts); qclk/tests/test_monitor.py (the
       schedule of edges), test_dies.py (a missing operating point told from
       a stall). The CI run of 25 Dec 2026 (commit 091cf81, fresh clone,
       empty HOME, idle machine) took 4698 s (78.3 minutes: spec 4321 s,
       faults 359 s), so ci_time left the open items; the README gives its
       CPU by bench and its longest run (the loop at ff_cold, 45.7 CPU
       minutes). The CI run of commit bbc782c, the same work with the same
       figures, took 97.8 minutes and 18% more CPU, so ci_time is open
       again.
   * - J8
     - The README hides its results and open items; the datasheet is not
       generated; nothing joins qclk and qclk_ctrl pin for pin.
     - Medium
     - Not built yet.
     - The item datasheet in the open items.
