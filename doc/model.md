# Loop model

The model is the qclk loop in ngspice with the oscillator and the loop filter
in Verilog-A, the PFD, pump and dividers as XSPICE elements and B-sources, and
the controller's own SystemVerilog co-simulated under Icarus through d_cosim.
It gives the lock time from reset through band search, the loop's bandwidth
and phase margin, and the loop's hold on lock while the supply and the
temperature drift. Every parameter is fitted from transistor runs of the
blocks at the same corner, in the same bench. Two benches run it: `model`
(the fit without the drift runs, bandwidth, margin and lock from reset at five
references, each run ended at its lock) and `model_ramp` (its own fit with the
drift runs, and the runs from reset at 250 and 312.5 MHz with the supply and
temperature ramp after lock). The split keeps the rows that the pump's planted
fault reruns (loop_bandwidth, loop_margin, lock_time) off the ramps.

## Building

`make model` compiles `model/osc.va` and `model/lpf.va` with OpenVAF into
`build/qclk_osc.osdi` and `build/qclk_lpf.osdi`, and the controller with its
co-simulation wrapper into `build/logic/qclk_ctrl_cosim.vvp`. Under signoff,
the `[spice] osdi` key of the sign-off configuration has ngspice load the two
OSDI files at start-up; a deck run without it (the pytest cases) loads them with
`pre_osdi`. Each deck copies the image into its run folder, where d_cosim looks
for it.

## Elements

| File | Contents |
|---|---|
| `model/osc.va` | Two-state limit cycle (I and Q) at f(vctrl, band, vdd, temperature) |
| `model/lpf.va` | R1 in series with C1, C2 across, preset switch to vpreset |
| `model/pll.spice` | PFD with its reset delay, lock window, pump, /16 and /4 |
| `model/logic.spice` | The controller through one input and one output vector |

The oscillator is the Hopf normal form. Its two states are the I and Q levels
of unit amplitude, the radius relaxes to one at a fifth of the angular rate,
and the angle turns at 2 pi f. Its phase therefore never grows into a large
node voltage, and the Q state lags I by 90 degrees. In each band f is a
quadratic in vctrl about the window's middle. The band bits select the band's
coefficients through smooth switches, and f moves with vdd by Kpush and with
the temperature offset on the dtemp input (1 V for 100 K) by Ktemp. The
oscillator runs from time zero, ignoring ring_en, since the transistor ring
starts within the controller's ring wait. The I state's zero crossings drive
an adc_bridge, and the time step is held to 1/400 of a period near the rising
crossing (1/64 elsewhere), because the bridge adds up to one step of jitter.

The PFD is two flip-flops whose AND resets them through 10 ps, 35 ps and the
flops' own 15 ps, so up and dn overlap by about 60 ps. The lock window samples
fb 60 ps after ref and ref 60 ps after fb, and ld is either late, retimed to
the next reference edge. The pump is Icp (up - dn) into vctrl, gated by cp_en,
with the code's ratio 1, 1.5, 2 or 3 from icp[1:0]. Delays are 1 ps wherever
the transistors set none.

## Fitting

| Parameter | Run at the corner |
|---|---|
| f0, f1, f2 a band | vco with bias, phase buffers as load and bits through kit buffers; vctrl stepped over four points of the window (0.2 V to vdd - 0.2 V), 1.2 ns a point, read over its last 0.75 ns |
| Kpush, Ktemp | The same deck at the 5 GHz lock point, at 0.665 and 0.735 V and at -20 and 105 C (`model_ramp` only) |
| vpreset, pump mismatch | DC sweep of vctrl over the window with the pump's up, then dn, on, bias and vco at the corner; the DC current is the mean of the two at mid-window, printed for comparison only |
| Icp | The pump's charge slope near lock: pfd, pump and bias on transistors (cp_transfer's circuit) with vctrl held at mid-window, fb late by 0 for five cycles from the supply's ramp, then by -20, -10, 0, 0, 0, +10 and +20 ps, a cycle each; Q(0) from the last zero cycle, and the slope of the least-squares line through the five. The solver is cp_transfer's resolving one (reltol 5e-4, chgtol 1e-17, rshunt 1 TOhm, 1 ps step free up to 100 ps between the pulses), with PWL copies of ref's and fb's corners as breakpoints, so that the step lands on every edge; the run prints the spread of Q(0) over its three zero cycles as its resolution (`slope_spread_fc`, and in ps over Icp `slope_spread_ps`) |
| ron | The lpf's preset switch on transistors, preset high through a kit buffer: the DC slope of its current with vctrl at vpreset +/- 20 mV |
| R1, C1, C2 | Read from the lpf netlist, scaled by the corner's rscale and cscale |

The bench prints the worst departure of the quadratic from the measured
points as `fit_error_pct`.

## Figures

| Figure | Meaning |
|---|---|
| lock_time_us | Reset release to the lock flag, at 250 and 312.5 MHz and three references between |
| bw_mhz, pm_deg | Closed-loop -3 dB bandwidth and phase margin with the PFD's half-period sampling delay, at the lock point of every band the search can pick at 250 and 312.5 MHz |
| ramp_lock, ramp_margin_mv (`model_ramp`) | After lock, vdd and the temperature ramp first to the pair that slows the ring most, then to the pair that speeds it most; 1 when lock holds and vctrl stays in the window, and the least distance to its edges |
| icp_ua, vpreset_v, fit_error_pct; kpush_ghz_per_v, ktemp_mhz_per_k (`model_ramp`) | The fit |
| slope_spread_fc, slope_spread_ps | The charge-slope run's resolution |
| cpu_fit_s, cpu_s | The bench's CPU seconds for its fit and in all, from ngspice's children |

The bands the search can pick are the fastest band whose count over 32
reference cycles at vpreset is under 128, and its neighbour where a count lies
within one of the limit.

## Step response

`qclk.model.step_response(fit, band, vctrl, fref, folder)` runs the model loop
without the controller: the band is fixed, vctrl and C1 start at the preset,
the first reference edge comes 1/8 of a period after the first fb edge (or
before it, with sign = -1), and the pump is enabled 0.25 ns after that pair. It
returns the reference edges and the fb-minus-ref offsets, for comparison with
the transistor loop on the same step.

Against the transistor loop bench at tt (312.5 MHz, band 2 preset at
0.3036 V, the 8 kOhm, 6 pF, 0.3 pF filter and a pump of 63 uA with no current
code), the model fitted at tt with the same filter and pump follows the
per-cycle offsets within 14% of the step over 72 cycles: -394 against -397 ps
at the first edge, a 65 ps overshoot against 66 ps at cycle 9, and 8.4 against
4.5 ps at cycle 69. This comparison was run once outside CI on 2026-12-22; the
loop bench's model_error_pct row is the figure of record.
