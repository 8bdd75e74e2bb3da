Design review
=============

The plan was read by reviewers who had no part in it, with only the
specification and the plan in hand. Each finding below held for the plan and
changed it. F1 to F12 come from the first review and R1 to R4 from a second
reading of the plan, and G1 to G8 from the review of the first loop on
transistors. A finding whose part is not built yet names what it waits for, and stands on the list of open items (``signoff/pending``).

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
       (ld first set between 100 and 200 ps). The logic bench cases (lagging,
       leading, slow VCO) wait for the logic.
   * - F2
     - A binary search on a count of 64 with vctrl at mid-window ends on a band
       that cannot reach the target (4.000 GHz between bands k and k+1).
     - Breaks lock
     - Preset vctrl at the window's bottom, keep the fastest band whose /4
       count over 32 reference cycles is one under the target.
     - Waits for the logic and the model (sweep of the reference at each
       corner).
   * - F3
     - The two-stage ring has a static common-mode state, which neither the
       model nor a loop started from preset voltages shows.
     - No oscillation
     - The latch is sized in its window, with a common-mode restoring element
       where a corner closes it.
     - osc bench, start-up from every ring node at vss at each corner (row
       ring_start). The mismatch seeds are not drawn yet.
   * - F4
     - A vdd inverter after a ring that swings from vss to vring puts the duty
       at 40 to 46%.
     - Breaks duty_cycle
     - phase_buf's first stage is AC-coupled with a feedback resistor, so it
       switches at the mean of the swing.
     - buf bench (duty at 0.5 V and 0.6 V swings, each corner, row
       buffer_duty). The duty bench under mismatch is not built yet.
   * - F5
     - The XOR's mean reads the average of the rising and falling spacings, so
       a 1% duty difference reads as 1.8 deg of error.
     - Breaks quad_error
     - The rows use the rising-edge spacing; the monitor reads every output's
       duty and subtracts the correction.
     - quad_det reads each output's duty (qdet bench). The quad bench and the
       logic case with unequal duties are not built yet.
   * - F6
     - Swapping the comparator inputs together with the detector polarity
       leaves the comparator's offset (3.6 deg sigma) in the trim.
     - Breaks quad_error
     - Four chop states: inputs swapped every decision, polarity every second.
     - chop_cmp's swap (cmp bench) and quad_det's pol (qdet bench). The
       four-state sequence waits for the logic and the quad bench.
   * - F7
     - With the reference stopped, every flop on the reference clock freezes
       and lock stays set.
     - Stale lock flag
     - A watchdog on the divider's clock drops lock and restarts.
     - Waits for the logic.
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
     - The CPU table in the README. The quad and monitor benches are not
       built yet.
   * - F10
     - Kvco 3 GHz/V with R1 at +20% gives 26.8 MHz and about 36 deg with the
       sampling delay.
     - Degrades margin
     - Kvco held to 2 to 3 GHz/V, and the bounds checked from the fitted model
       at every corner and band.
     - ``qclk.noise`` computes bandwidth and phase margin with the sampling
       delay (tested). With the Kvco that the loop bench fitted (3.87, 2.88 and
       4.19 GHz/V at tt, ss_hot and ff_cold) and 60 uA, the unity gain is 20.1,
       17.2 and 18.8 MHz and the margin with a 312.5 MHz reference's delay 45.6,
       44.7 and 48.0 deg, 42 to 45 deg at 250 MHz (estimate). The 2-bit pump
       register and the fitted model, which would hold it at 45 deg or more,
       are not built yet.
   * - F11
     - The stretch supply-jitter row needs Kpush under 0.94 GHz/V, not 1.5.
     - Stretch row misses
     - Budget corrected to 0.9 GHz/V.
     - osc bench prints Kpush. The supply bench is not built yet.
   * - F12
     - A trim range of +/-3.6 ps is only +/-5.1 deg at 4 GHz.
     - Degrades quad_error
     - 31 steps of about 0.3 ps, +/-4.5 ps.
     - buf bench (range at each corner). The range is +/-4.8 ps at tt and
       +/-7.6 ps at ss_hot but only +/-3.2 ps at ff_cold, which stays open.
   * - R1
     - The band search can accept a band whose lowest frequency lies 39 MHz
       under the target, 16 mV of vctrl, so a supply rise within range after
       lock (0.665 to 0.735 V at Kpush 2.5 GHz/V) pushes vctrl 54 mV under the
       window and the loop drops lock.
     - Loss of lock in service
     - Preset vctrl for the search inside the window by a margin taken from the
       supply and temperature drift of a held band, and size the overlap to
       match; a model run ramps supply and temperature after lock.
     - Waits for the logic and the model.
   * - R2
     - Summing one-bit decisions over the chop states turns the comparator's
       offset into a dead zone of +/-3.6 deg, so the trim holds at 3 deg.
     - Breaks quad_error and monitor_accuracy
     - A full ladder search in each chop state, the four codes averaged, the
       trim too; the ladder spans offset plus skew; mismatch in the monitor
       bench.
     - Waits for the logic and the monitor bench.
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
     - Waits for the logic.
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
       bench. cp_gain_high (1.24 to 1.79 from 2 to 10 ps) and cp_zero at
       ss_hot (5.4 ps) stay open.
   * - G2
     - The up/dn overlap is 183 ps at tt and 257 ps at ss_hot, so a few percent
       of pump mismatch is tens of ps of offset; dn is 2.7 ps wider than up.
     - Breaks lock_corners on most dice
     - The pfd's pulses end on a mask three inverters after the reset, before
       the flops clear; a dummy flop clock pin on fb matches ref's load; a
       quarter-size replica servos Idn to Iup at vctrl.
     - pfd_window bench (rows pfd_overlap, pfd_skew), cpump bench (pump_match)
       and cp_transfer. cp_transfer over the mismatch seeds waits for the
       mismatch benches.
   * - G3
     - At the measured Kvco the closed-loop bandwidth is 31 to 38 MHz and the
       margin 25 to 31 deg with R and C spread.
     - Breaks loop_bandwidth
     - The 2-bit Icp code and R1, C1, C2 from the measured Kvco.
     - Waits for the Icp code and the fitted model (row loop_bandwidth).
   * - G4
     - The loop bench's lock figure came from a fitted oscillator and a run
       started in lock.
     - The lock rows cannot be shown
     - The loop bench runs the whole loop on transistors from its own preset
       and a step of 1/8 of a period until settled and 10 more cycles, and
       prints the drift over them.
     - loop bench at every corner (rows lock_typical, lock_corners,
       lock_drift): 10.6, 15.3 and 5.1 ps at tt, ss_hot and ff_cold in the CI
       run of 2026-12-22, at most 2590 CPU s a corner. The model run and
       model_error_pct wait for the model.
   * - G5
     - vpreset is a share of vdd, 0.19 V at ss_hot, under the window.
     - Band search can find no band at ff_cold
     - A fixed preset inside the window by the drift margin.
     - Waits for the bias block's new preset and the model's band search.
   * - G6
     - Plots and tables did not match their runs.
     - The documents mislead
     - Every plot and table redrawn from the latest run, naming it.
     - The lock and tuning plots name their run. ``make plots`` waits.
   * - G7
     - The loop was never run away from 312.5 MHz.
     - The lock rows hold at one frequency at best
     - The loop bench at 250 and 312.5 MHz at tt, the model at both.
     - ``make loop-250``, the loop bench with a 250 MHz reference at tt: 8.98 ps
       over the last 10 cycles, drifting 0.085 ps a cycle (run alone,
       2026-12-22, schematic). The model at both references waits for the
       model.
   * - G8
     - Schematics drawn by scripts as labels on a grid, benches written by
       Python.
     - The design cannot be reviewed as drawn
     - Each leaf drawn by hand, benches as plain decks.
     - pfd and cpump are drawn by hand, and cp_transfer is a plain deck. The
       other leaves and benches wait.
