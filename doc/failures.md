# Design failures

Each entry gives what failed, its cause and the fix. Runs are named by bench and
corner; every figure here is from the schematic unless it says otherwise.

## Divider

**No DC operating point.** The TSPC chain's operating point diverged through gmin
and source stepping, because its dynamic nodes have no DC path. The divider
bench therefore starts from zero with `uic` and skips the first 8 clock cycles,
whose first toggles are about 5 ps fast.

**Trap at 50 steps a cycle.** At a 5 ps step the div bench stopped with
"timestep too small" at ff_cold (4 GHz input), and at 4 ps ngspice stopped
silently at 0.4 ns in the kit flops' parasitic nets. The bench uses 100 steps a
cycle with KLU, which passes at every corner.

**Load cells missing.** The first div run stopped on an unknown subcircuit for
the load flops, because kit cells used only by a bench are not in the netlist
that signoff hands it. Every kit cell a bench instantiates is now on its cell
list.

## Phase buffer

**Floating trim nodes.** With every trim switch off, the capacitor nodes floated
and the operating point failed. A keeper NMOS per bit now holds an unselected
capacitor at vss, sized with the bit's weight.

**Slow Newton on static kit buffers.** At the default abstol of 1 pA the static
BUFx2 bit drivers took about 20 Newton iterations a point (61 s for 2 ns of the
buf bench). The project sets abstol to 100 pA for every bench, and the same run
takes 4.5 s.

**Trim not binary.** Each bit's load net carries its own wire load (0.15 fF) and
the first cut had a one-fin keeper, which added a fixed 0.4 ps to every bit: the
LSB was 0.68 ps and the step from code 15 to 16 was -1.7 ps. Each capacitor is
now its weight times 0.22 fF less one wire load, the keepers are binary, the
trim node's driver grew from 4n/5p to 12n/15p fins, and bits 3 and 4 carry 5%
and 12% more capacitance. The steps at tt are now 0.24 to 0.34 ps.

**Duty low at ss_hot.** With the first stage at 2n/3p fins its switching point sat
11 mV above vdd/2 at ss_hot and cost 0.76% of duty (48.9% in all). At 3n/4p with
a 2.5 fF coupling capacitor the buf bench gives 49.5 to 50.3% over the three
corners.

**The trim ran out at ff_cold.** The Q and Qb trims reached about +/-3.2 ps at
ff_cold (about +/-4.6 deg at 4 GHz, buf bench 3.41 ps early and 3.02 ps late)
against a worst pre-trim error of 4.2 ps there, so the old quad bench trimmed I
and Ib as well, which the IP cannot do (design review H3). Cause: the fixed
capacitors follow cscale (0.8 at ff_cold) while the trim node's driver is
strongest there, so the step was smallest exactly where the mismatch error was
largest, 2.4 times smaller than at ss_hot.

**Gate capacitors as the trim load lost the operating point.** The first fix
replaced each bit's capacitor by an n-type and a p-type gate capacitor (3:5 in
fins, drain, source and bulk on their rail), whose capacitance follows the
corner's drive: the step's spread over the corners fell from 2.4 to 1.6 times
and the reach at ff_cold grew to 7.1 ps (buf bench, branch of the trim work,
22 Dec 2026). Equal n and p fins had first moved the output duty 1.25% from
code 0 to 31 at ff_cold, which the 3:5 split brought to 0.5%. But in the decks
that hold the ring, the buffers and the kit's enable buffers, every operating
point then needed gmin stepping, with ngspice warning of a singular matrix at
the capacitors' internal drain and thermal nodes, and the osc deck (tt and
ff_cold) and the dies deck (tt and ff_cold) found none, or stopped at once with
"timestep too small" at the enable buffers (osc, schematic, 22 Dec 2026, commit
c222c8b). A lone gate capacitor driven through a resistor or held by a keeper
simulated without a warning, so the cause was not isolated. Fix: the trim went
back to fixed capacitors, with every bit's switch, keeper and capacitor at
twice the first cut's weight (unit 0.44 fF less one wire load). The buf bench
gives 6.04 ps early and 5.43 ps late at ff_cold, 9.27 and 8.43 ps at tt and
15.6 and 13.0 ps at ss_hot, steps of 0.18 to 1.35 ps over the corners (0.6 to
2.4 deg at 5 GHz), and a duty of 49.3 to 50.4% at code 16 (buf, schematic,
22 Dec 2026, commit 2a8e6c1). The larger step at ss_hot is the cost.

## PFD, charge pump and filter

**Pump mismatch.** The first cut used 8 fins per PMOS mirror device and 8-fin
PMOS switches. Iup fell to 54.6 uA at vctrl = vdd - 0.2 V because the up source
ran out of headroom, which gave 10.9% mismatch at tt and 22% at ss_hot. With 16
fins per PMOS device and 16-fin PMOS switches the cpump bench gives 6.8%, 8.9%
and 9.3% at tt, ss_hot and ff_cold.

**Transients abort with "timestep too small".** With the kit flops' parasitic
netlists, transients failed erratically at step limits of 5 ps and more, and a
BUFx2 driving an INVx1 alone failed at a 20 ps limit. The pfd_window bench uses
KLU and a 4 ps limit, and retries at 3, 2.5 and 2 ps (ff_cold needed 3 ps).

**No operating point with the kit flops.** Newton on the PFD flops reports a
singular matrix, and at ff_cold gmin and source stepping fail too. The benches
that hold flops ramp vdd from 0 or start with `uic`, so no operating point is
needed.

**Long up/dn overlap and unequal input loads (design review G2).** The first
PFD reset its flops through an OR2 and four NOR2xp33 stages, and the pulses
ended only when the flops had cleared: the overlap at zero offset was 183, 257
and 134 ps at tt, ss_hot and ff_cold, which turns a few percent of pump mismatch
into a static phase offset of many ps. The flops' own reset path (OR2 to RESETN
to QN) alone still gave about 110, 155 and 80 ps, so no shorter chain could
reach 60 to 80 ps at ss_hot. dn was also 2.7 ps wider than up, because only the
ref buffer carried the ld flop's clock pin. Fix: the AND reset now clears the
flops directly, three INVx1 after it raise a mask, and an OR2 on each flop output
ends both pulses on that mask before the flops clear; a dummy DFFHQNx1 clock pin
on the fb buffer matches the ld flop on ref; the outputs end in INVx4. The
pfd_window bench (schematic, 22 Dec 2026, with the first pump as its load) gives an overlap of 52.8, 75.6 and
38.1 ps, widths equal within 0.31, 0.69 and 0.29 ps, every switch gate at its
rail, and ld setting from 60 to 80, 100 to 200 and 40 to 60 ps of offset of
either sign, low with aligned edges. With twice the present switch gates the
width skew grows to 0.9 to 1.4 ps, since the up gates are PMOS and the dn gates
NMOS and load the two drivers unequally.

**Unheld dump node (design review G1).** The first pump steered both sources'
idle currents into one shared node, dump, that nothing held. In each interval
with one source on vctrl and the other idle, dump slewed to a rail in about
10 ps and dragged the idle source's node with it, and its recharge when the
second switch closed cancelled most of the pulse's charge: near lock the net
charge per cycle followed the phase error at 8 to 25% of Icp, and its zero
moved from -75 ps at vctrl 0.2 V to +55 ps at 0.5 V. Fix: dump carries 200 fF
and an amplifier (A1) holds its level at vctrl; A1 has an NMOS and a PMOS input
pair, since neither alone covers 0.2 to 0.465 V at ss_hot. A replica of a
quarter of each source, its switches held on, feeds a node that a second
amplifier (A2) holds at vctrl by adding current to the down diode, so that Idn
matches Iup at vctrl; the cpump bench's worst mismatch fell from 6.8% to 1.3%
at tt, 2.2% at ss_hot and 1.9% at ff_cold. The cp_transfer bench measures the
charge per cycle against fb lateness at three vctrl levels: on the schematic
(22 Dec 2026, 3 ps step) its worst zero crossing is 4.84, 5.42 and 3.89 ps at
tt, ss_hot and ff_cold, and (Q(dt) - Q(0)) / (Icp dt) lies within 0.99 to
1.25, 0.99 to 1.24 and 0.81 to 1.79, with Icp 62.4, 63.7 and 69.9 uA, against
8 to 25% before. Still open: the ratio exceeds 1.2 from 2 to 10 ps at every
corner, most on the side where fb leads (1.79 at -2 ps, ff_cold, mid-window);
there the pfd's own up-minus-dn width moves 1.1 to 1.2 times the lateness, and
the switches, which commute within a few ps of each other, add the rest. The
zero crossing at ss_hot, +5.2 to +5.4 ps at every level, is the up side's
shorter effective pulse (next note).

**Break-before-make steering.** With dump held and the overlap cut, the charge
at zero offset was still +0.09 to +0.26 fC (zero crossings of -1.8 to -3.7 ps
at tt) and the gain near zero up to 1.34 Icp. The switches' sources sit near
0.4 V, so the PMOS pair switches near 0.2 V of its gates: up turned the dump
switch off a few ps before upb turned the vctrl switch on, the up source charged
its node meanwhile, and that charge went into vctrl. Fix: the dump-side gates
are made in the pump, an INVx1 late, from upb and from dn, so that both sides
steer make-before-break into vctrl whatever the skew between the pfd's true and
complementary outputs; up and dnb carry INVx1 loads, as upb and dn do. At
0.5 V (tt) the charge at zero offset went from +0.11 to -0.01 fC. What
remains is that each switch still turns on and off where its gate crosses its
source node's voltage less a threshold, and those nodes follow vctrl: at tt
the charge at zero offset is -0.35, -0.18 and 0.00 fC at the three levels, and
at ss_hot about -0.37 fC at each, the up side's pulse about 6 ps the shorter.

**No operating point at ff_cold.** A dummy switch gate on up and dnb (a MOS
with source and drain tied to its rail) left its internal drain node singular
at ff_cold, and an INVx4 as the dummy load, or nodes that float while en is
low (dump, rep and the amplifiers' tails), left the cpump bench's sweep with
en low without an operating point. The dummies are INVx1, and two NMOS hold
dump and rep at vss while en is low (without the dump clamp ff_cold still
fails). The price is leakage from vctrl through the off dump switch: with en
low the cpump bench reads 20, 130 and 5 nA at tt, ss_hot and ff_cold, against
2.1, 61 and 0.26 nA for the first pump. The cp_transfer deck stalled at ff_cold
with a 4 ps step limit, as pfd_window does; it runs at 3 ps at every corner.

**Icp code switched in the diode's channel (design review G3).** The first
code cut each segment of the ibias diode with two PMOS switches in series at
vdd, sized as their segment. The diode runs near threshold (its gate 0.27 V
below vdd at tt), where a few mV of source drop move its current by the
exponential: the cpump bench read 29.6 uA at code 0 and 61.3 uA at code 2 from
10 uA, 11% and 15% above the 26.7 and 53.3 uA of the fin ratios. Fix: each
segment is cut at its gate, a PMOS pass to ibias and a PMOS pull-up to vdd, so
nothing sits in the diode's channel; the bench then reads 27.1 and 53.5 uA.

**No operating point with en low at ff_cold.** After the code was added, the
cpump bench's sweeps with en low failed at ff_cold ("timestep too small" in the
operating point, NaN on every node). It is not the code circuit: the previous
pump failed the same way once two buffers left the bench deck, and passed
with them, so Newton lands by the order of the netlist. Fix: the bench puts
a 10 GOhm shunt on every node (rshunt), at most 70 pA a node against the 5 to
130 nA of leakage it reads; the leakage read at ff_cold is 5.5 nA.

**Repeating schedule in the mismatch bench.** The first cp_mismatch deck kept
the transfer deck's `r=0` on its lateness PWL, which there repeats the schedule
each block; with one block the schedule restarted after its last step, the
-10 ps cycles ran at 0 ps and the cycle table rejected the zero point seen
twice. Fix: no repeat on a schedule of one block. The deck also first set its seed
with a second `.option seed` after the corner's header: seeds 1 and 2 then gave
the same die to the last digit, since the draws follow the first seed. Each
seed's run now includes a copy of the header with its own seed in place.

**Zero crossing and gain near lock at 30 uA (design review G1, G2).** With
Icp cut from 62 to 30 uA the same switching charges count twice the ps: at tt
the charge at zero lateness is -0.21, -0.08 and +0.04 fC at 0.2, 0.35 and
0.5 V, which is a zero crossing of +6.7 ps at 0.2 V (cp_transfer, schematic,
22 Dec 2026), and (Q(dt) - Q(0)) / (Icp dt) lies within 0.78 to 1.30; at
ss_hot 8.5 ps and -0.33 to 2.72, with the charge changing by 0.24 fC between
the two cycles of a point (not settled); at ff_cold 6.1 ps and 0.54 to 1.80. A pfd
run at tt, 0.35 V, with the pump as its load shows where the width excess comes
from: for 20.0 ps of lateness the up-minus-dn width grows 21.95 ps. 0.92 ps is
at the pulses' starts: the leading side's OR2 passes its flop's edge 0.7 ps
sooner, since that flop output also drives the reset OR2, whose input load
depends on whether the other flop has fired. 1.03 ps is at the ends: the OR2
on the mask releases the pulse whose flop fired first about 0.8 ps later, and
the output stages add 0.2 ps. Still open: buffering each flop output before
the reset OR2 and ending both pulses through one history-free stage are the
next steps for the pfd; the pump's offset charge must fall about twofold.

**Pump offset under mismatch (design review G2).** With 10 mV threshold
mismatch on every transistor, the cp_mismatch bench (tt, mid-window, schematic,
22 Dec 2026) reads zero crossings of +27.6, +12.8, -1.7, -28.4, -15.4 and
-113 ps (the last extrapolated past the 50 ps points) over seeds 1 to 6,
against the row's 5 ps. Seed 1 shows the cause: its up and dn widths agree
within 0.2 ps and its DC currents within 4.5%, but A1 holds dump 60 mV under
vctrl, and the steered nodes' capacitance, moved between dump and vctrl at
each switching, carries -1.0 fC a cycle. Over the six seeds the replica servo
also leaves Iup and Idn 1 to 30% apart in DC (each transistor draws its own
offset whatever its fins). Still open: A1's offset must fall several times
(input devices split into the fingers a layout draws, one input pair rather
than two that fight), and the replica must match the main sources better.

**Gain near zero, third attempt (taken into the design on 23 Dec 2026).** Each pfd flop output
was buffered by two INVx1 before its pulse OR2, a separate INVx1 fed a NAND2
reset in place of the OR2, and the mask grew to five inverters; cp_transfer then
took six settled cycles at zero lateness a level. The gain ratio reached 0.79
to 1.22 at tt, 0.99 to 1.09 at ss_hot (met) and 0.56 to 1.52 at ff_cold, the
zero crossing 7.2 / 9.3 / 6.6 ps, and the overlap at ss_hot 78.1 ps against its
80 ps bound (branch runs, schematic, 22 Dec 2026). It came after the loop had
been run at every corner with the present pfd, so it was not taken then; the residue
at tt and ff_cold is near what a 3 ps step resolves at +/-2 ps. The design
review of the corners (H1) asked for it, and it is now the design's pfd, drawn
again in design/pfd.sch: pfd_window reads an overlap of 55.7 / 78.1 / 40.9 ps
and a width skew of 0.19 / 0.22 / 0.35 ps at tt / ss_hot / ff_cold, and
cp_transfer, now with eight cycles at zero lateness a level, a gain ratio of
0.887 to 1.334 at tt, 0.993 to 1.085 at ss_hot (met) and 0.503 to 1.733 at
ff_cold, the extremes at +/-2 ps, with 0.04 to 0.08 fC between a point's two
cycles, and a zero crossing of 7.20 / 9.29 / 6.63 ps (schematic runs of one
bench at a time, 23 Dec 2026). The model now takes the pump's gain from its own
short run of the charge slope near zero, 1.03 / 1.04 / 1.02 times the DC current
at tt / ss_hot / ff_cold (model bench, schematic, 23 Dec 2026).

## Oscillator

**Band overlap 16.7% at ss_hot.** Binary 3/6/12 fF capacitors put the largest
step (9.3%) at the top band, against a 10.4% span (F8). Six decoded legs, three
of them switched by series pairs, give geometric steps of about 9.5% at ss_hot
with cscale 1.2, and 40.8% overlap.

**Kvco/f 0.39 per volt at ss_hot.** The V-to-I gain scales with 1/R but the fixed
current from the reference did not, so Kvco/f spread 0.39, 0.55 and 0.62 per
volt over ss, tt and ff. The fixed part is now an slvt leg with a resistor of
the same kind, which gives 0.55, 0.69 and 0.74 per volt.

**f_min 4.35 GHz at ff_cold.** The ring drew 18% more current there and the band
capacitors shrink with cscale 0.8. A wider capacitor ratio with geometric steps
and 8% less fixed current brought f_min to 3.76 GHz.

**Kpush 2.6 to 2.9 GHz/V.** The reference's output current rose 0.9% per volt of
vdd and passed straight into the ring. The degenerated fixed leg brings it to
0.44% per volt, and Kpush to 1.5 to 1.9 GHz/V.

**Slow osc bench.** Bare output nodes on the load inverters forced sub-picosecond
steps (70 s for each 2.5 ns case). A 2 fF load on each and abstol at 100 pA
fixed it, and the phase buffers now load the ring instead.

**Singular start-up deck.** An `.ic` on vring beside ring_tune's en-low pull-down
made the operating point singular at ss_hot and ff_cold. The pull-down alone now
holds vring at vss.

**Tune source noise over the random-jitter row.** The noise bench put random
jitter of I at 7.6 ps at tt (earlier runs 8.5, 8.6 and 7.7 ps at tt, ss_hot and
ff_cold) against 5 ps, 7.2 ps of it from the tune source and bias: 65 pA/rtHz
into vring, 78% from the bias block's fixed current and 22% from ring_tune's
8-fin diode, both raised by the 1:20 mirror. That mirror's gate also carried
vctrl, so no filter could sit on it. Fix: the fixed current has its own 1:20
mirror with 2 MOhm and 4 pF (to vdd) on its gate, and the vctrl part its own
degenerated V-to-I (40 fins, 6.6 kOhm) at ratio 4. rj_ps is now 2.86 ps at
tt, 3.18 ps at ss_hot and 2.72 ps at ff_cold, the tune source's part 1.52,
1.47 and 1.54 ps (noise bench, 2026-12-22, schematic), with Kvco by band within
6% of before and Kpush at 5 GHz 1.23, 1.47 and 1.42 GHz/V (osc bench, same day).

**Ratio 2 raised Kpush.** The vctrl part at ratio 2 (80 fins, 3.3 kOhm) cut
the tune jitter by a fifth, but with the en switch NPS at 160 fins Kpush at
ff_cold rose to 1.505 GHz/V against 1.47 before. The ratio went back to 4, and
NPS to 40 fins (NPF 2), whose drop degenerates the fixed stack: dI/dvdd of the
tune source at ff_cold 198 uA/V against 205 before.

**Gate filter slow to start.** With RC on the fixed mirror's gate, the gate
slewed at 11 uA into the capacitor and then settled through RF for tens of
microseconds after en rose. A PMOS shorts RF until 400 ns after en rises (RD CD
and two inverters delay en), so the gate settles on the diode. At tt, with vdd
ramping over 100 ns and en 100 ns later, the ring current is within 1% of its
final value 200 ns after en; with everything enabled from zero, as the loop
bench starts, within 2% at 300 ns. The gate then sits within 0.1 and 0.6 mV of
the diode when the bypass opens. CF still slews at 11 uA: with vdd up, bias
en at 10 ns and ring en 35 ns later, as the controller's ten reference cycles
give, the ring current is at 34% 40 ns after bias en, 90% after 190 ns and 98%
after 290 ns, so the band search must wait about 300 ns from bias en. Open.

**Operating point lost with a larger RF.** RF at 16 MOhm with 2 pF stalled the
operating point in the osc bench's sequence of band runs at tt (band 2 at
0.5 V), and 8 MOhm with 1 pF, tried for a faster start, stalled its supply-step
run: gmin and source stepping failed. 2 MOhm with 4 pF converges at every
corner.

**Filtered noise read as flicker.** The budget fitted the tune noise as
W + K/f with K from below 10 kHz, where the gate filter still passes the bias
noise, and so carried that noise as 1/f into 1 to 100 MHz (1.93 ps against
1.52 ps read from the table at tt). The tune source is now read from its .noise
table at each offset; the bench prints the fitted figure beside it.

**Frequency reads at 50 steps a cycle read slow by up to 0.07%.** Moving the
osc deck's slow bands from 2.5 ps (90 to 170 steps a cycle) to 52 steps a cycle
lowered f_min and f_preset_slow by 0.05 to 0.07%, the phase lag of trapezoidal
integration (osc, schematic, 22 Dec 2026). Every margin is far larger, and the
post scripts refuse a reading under 50 steps a cycle.

## ISF bench

**Biased c0.** The free-running period drifts slowly after start-up (0.03 ps over
56 ns), and one period fitted over the whole run gave c0/c1 of 0.61 instead of
0.69. Line fits local to each kick fixed it.

**Wrong ISF at a 2 ps step.** A 1.2 ps kick is not resolved at 2 ps, which gave
errors of up to 0.5 in the ISF. The kicked run uses 1 ps.

**Gap in the kick phases.** A 30 deg gap appeared because the kicks were placed
from a period measured at another time step. A planning run at the kicked run's
own step fixed it.

**Stop time rounded down.** "Run stopped at 4.097e-08 s, before 4.097e-08 s" came
from a stop time printed to 6 digits. It is now rounded up to the step and
printed to 9 digits.

**c0 set by the ring supply, not by the stages' balance.** The first ring gave
c0/c1 = +0.68 at tt, and resizing the main inverters moved it no lower than
+0.46. With vring fed from an ideal source it fell to 0.05, because a kick into
a high node flows through the conducting PMOS into vring, which the tune current
source cannot take away. See the entry on the ring supply's decoupling below.

## Quadrature detector

**Kit XOR2x1 too asymmetric.** Its delay runs from 7 to 21 ps with the input that
switches, and as the polarity gate it left a 1.2% duty error that polarity
chopping does not remove. A transistor XNOR with polarity swapping true and
complement ahead of it replaced it.

**No operating point at ss and -20 C.** At the crossing of ss, 0.665 V and
-20 C the qdet deck stops at its start ("Transient op failed, timestep too
small"), so the detector rows get no figure there (`make crossings`, the run of
23 Dec 2026); at ss_hot and the other crossings it runs. Cause not found; the
deck's start from its operating point, cold and slow, is the first suspect.
Open in the list of open items (crossings).

**Filter settled too slowly.** Equal RC sections with R2 = 2 R1 split the poles to
about 0.5 and 2 ns, and the output stage's 2.4 kOhm added to R1. R2 more than 10
times R1, a stronger output stage and R1 at 3.5 kOhm fixed it.

**Output stage too weak.** With 3/3 fins into 5 kOhm the XOR node swung only 0.08
to 0.57 V and the reading was 6.5 deg low. 6/9 fins fixed it.

**Readings back to back in one deck.** When the filter started far from the new
value, readings were off by up to 2 deg. The qdet bench now runs one deck a
reading, with the filter started at vdd/2.

**Reading grew faster than the phase (design review H4).** The detector read
1.47 deg low at -6 deg of skew and 0.04 deg low at +6 deg (monitor deck, tt),
which design review H4 put down to the polarity switch taking its edges one
inverter apart. A sweep from 84 to 96 deg in both pol states (qdet, 22 Dec
2026) showed the reading straight within 0.02 deg but with a slope of 1.13 at
tt, 1.26 at ss_hot and 1.09 at ff_cold, alike in both pol states. Cause: the
output stage. Its 9/6-fin driver had a resistance, varying along the swing, of
about a third of R1 (3.5 kOhm), and the XOR's node, loaded by the driver's 15
fins, swung too slowly for 10 GHz pulses. Fix: true and complement two stages
deep for both inputs, pol swapping them so that the two states are mirror
images, an inverter (4/3 fins) between the XOR node and the driver, R1 14 kOhm
with C1 50 fF and R2 80 kOhm with C2 13.75 fF: slope 1.037 / 1.057 / 1.000 at
tt / ss_hot / ff_cold (qdet, schematic, 22 Dec 2026, commit 707a14f). A larger
driver (15/10) or R1 from 20 to 56 kOhm took ss_hot to about 1.045, but a
smaller C2 broke the settling through ripple (13.75 ns at ss_hot with R1 28k,
R2 160k, C2 6.9 fF). Unmet at tt and ss_hot against 0.97 to 1.03
(detector_gain, in the open items).

**Splitter on the switch node.** True and complement were first split straight
from the switch node (inverter half and pass-gate half, latched): the chopped
duty reading was 1.2% low at ss_hot, because the two halves met the slow edge
of the pass-switch node at two thresholds. A 3/3-fin buffer ahead of the split
fixed it.

## Closed loop

**Behavioural oscillator through the supply.** The first behavioural VCO
integrated its phase with a current of 5e9 A that returned through vss, and the
operating point failed. The phase now lives on the global ground, at 1 pA a
hertz into 1 pF.

**Parameters inside behavioural subcircuits.** With the transistor leaves in the
same deck, `.param` lines inside the behavioural pfd and pump became undefined
parameters. Their values are now written in place.

**No operating point for the whole loop.** The TSPC divider's dynamic nodes and
the kit flops left the operating point unsolved with every block on transistors
but the monitor, and with the front end alone. The loop bench starts from zero
with `uic`, with initial conditions on the ring nodes and on both filter nodes.

**Swaps from the behavioural loop.** These runs used the first form of the loop
bench (one closed-loop run from 1/8 of a period, 40 to 60 cycles, tt). With
every block behavioural the loop locked to 2.8 ps and settled in 83 ns. With the
filter on transistors it locked to 10.4 ps. With the filter, pump and PFD on
transistors the error still stood at 41 ps after 40 cycles, falling about 3.5 ps
a cycle, which is the pump's drift described below. The runs with the bias, the
divider and the buffers swapped in as well, and with every block but the monitor
on transistors, did not finish within 60 minutes, which led to the two-run
form. The behavioural stand-ins and the swap sequence were removed once the loop
ran on transistors alone.

**XSPICE stand-ins slow every run.** With the behavioural PFD or divider in the
deck, ngspice reduces trtol to 1 for the XSPICE devices, and a 128 ns loop with
the front end on transistors had not finished after 60 minutes. The fitted
oscillator and divider of the settling run are analog behavioural sources, with
no XSPICE device.

**The whole loop on transistors is too slow to settle in CI.** The top level holds
about 1,200 devices (the pfd's kit flops 242, the ladder's switch tree 264, the
29 static kit buffers 174), at about 11 us per device evaluation. 128 ns of the
loop with every block but the monitor on transistors had not finished after 60
minutes at tt (swap run with the behavioural monitor). The loop bench therefore
takes the specification's two-run form: a settling run from 1/8 of a period
with pfd, pump, filter and bias on transistors and the oscillator and divider
fitted to the bench's own open-loop runs of the transistor ring at the corner,
and ten reference cycles of the whole top level on transistors, started in lock
with fb 10 ps late, which must show 16 I edges in every divider period and a
first correction of the right sign.

**Kit buffers stop a coarse step.** The settling run, which has no 5 GHz node, hit
"timestep too small" in a kit buffer's internal node at a 10 ps step limit. It
runs at 4 ps like the others.

**Repeated time points.** ngspice can write a breakpoint's time twice in wrdata,
which the edge finder refuses as time that does not increase. The reader now
drops exact repeats and still refuses time that goes backwards.

**The two-run form did not show the lock rows (design review G4).** Its
settling run used a fitted oscillator and divider, and its ten-cycle run started
in lock. The loop bench now runs the whole loop on transistors, from its own
preset and a step of 1/8 of a reference period, for 48 reference cycles, and
prints the worst offset and the drift over the last 10. Its deck
(`benches/loop_core.spice`) holds the top level's loop, buffers, divider and
the detector (the dummy dividers on Q, Ib and Qb are left out, since they do
not reach the loop), with the static control bits as sources through the kit
buffer's output resistance and the ladder and comparator left out, and runs at
about 5.6 CPU seconds a simulated ns at a 4 ps step with KLU. With the first
pump and PFD the loop bench at tt (2026-12-22, 2.5 ps step) overshot to 67 ps,
then slid through zero at about 3 ps a cycle and ended at -24.3 ps, drifting
1.6 ps a cycle: the pump's missing gain near lock, seen on transistors alone.

**"Timestep too small" at a reference edge.** The whole-deck run stopped at the
eighth falling edge of the PULSE reference at tt, at 4 ps and again at 2.5 ps,
reporting a different node each time (a static bit, a divider node, the pfd's
input inverter). Gear integration and a 1 TOhm shunt on every node stopped at
the same edge, and moving that edge 16 ps earlier passed. The reference source is now
a smooth square wave (tanh of a sine, 30 ps edges) with no breakpoints, behind
the same 50 ohm and 20 fF pad, and the run passes.

**Band scan too short at ss_hot.** The loop bench's scan of every band at
vpreset held each band for 1.5 ns and read it over the last 0.95 ns, which at
ss_hot holds only two rising edges of the slowest band (2.4 GHz), so the bench
stopped before its preset. Fix: 2 ns a band.

**Ring starved at the start of every loop run.** With the quiet ring supply
(2 MOhm and 4 pF on the fixed current's mirror gate), the loop deck's band scan
at tt read about 1.5 GHz on every band. Under uic a capacitor starts at the
difference of the .ic values at its ends, zero where a node has none, so the
4 pF from vdd held the gate 0.36 V above vdd (1.06 V) and the fixed current was
off. Fix: the bench takes the gate's operating point from the bias and tune
source alone and gives the gate's .ic as that value less vdd; band 0 at 0.25 V
then runs at 5.27 GHz.

**Model read a cycle ahead of the transistors.** The first comparison of the
model's step response with the transistor run at tt read 18.8%, because the
transistor pump takes one reference cycle to come up after its enable (its
first pumped cycle corrected 5 ps where the model's corrected 64 ps). Fix: each
response is read from the last cycle before its first correction; the same run
then reads 1.95%.

**Lock lost during the model's drift ramp.** The model bench ramped the supply
and temperature over their whole ranges in 0.9 us after lock, and the lock
flag dropped at every corner although vctrl stayed 28 mV or more inside the
window: the loop's tracking error for that frequency ramp (about 0.4 GHz/us at
the output) exceeds the 60 ps lock window. A second cause was the start-up
waits, which moved lock past the ramp's start at 2.0 us. Fix: the ramp starts
at 2.5 us and lasts 2.4 us.

**Ring current still settling when the search starts.** The quiet ring supply
settles about 300 ns after bias enable (90% after 190 ns, hand deck at tt), and
the controller started its search 20 cycles after reset. The preset into C1
from 0 V also takes 220 to 530 ns. Fix: the controller holds the preset from
bias enable, waits 80 cycles in RING, and waits PRESET_CYCLES (64) in BAND
before the first count; lock time from reset rose from 0.72 to 1.06 us to 1.17
to 1.64 us in the model (tt and ff_cold).

**The loop deck at ff_cold stops at a 4 ps step.** Every transient of the loop
deck at ff_cold stops with "timestep too small" at bias_en or ring_en 0.2 to
0.75 ns after its start, and the bench runs it again at 2.5 ps, so the ff_cold
lock run costs about 1.5 times a 4 ps run and is CI's longest. Initial
conditions on the static nets, wire loads on them, a 1 Ohm drive, ramped
enables, xmu 0.49, rshunt and the sparse solver all stopped too, and steps of
3.0 and 3.5 ps passed the first 1.2 ns where 3.2 ps did not (loop, schematic,
22 Dec 2026). Cause not found; the figure comes from the finer step.

## Ring supply and the ISF's DC term

**A decoupling capacitor on vring did not remove c0.** A charge that reaches the
current-fed vring leaves only through the ring's own conductance (4.1 mS at tt),
so the phase step is (df/dV) q / G whatever capacitance sits on vring; that
predicts about 0.41 of the 0.34 measured. With 1 pF the noise bench read 0.38,
but only because the capacitor's 0.24 ns time constant approached the bench's
three-cycle reading window, and a run that waits 10 cycles after each kick read
0.66. The capacitor was left out. Latch P/N is the strongest knob: the main
inverters at 106/50 fins and the latch at 30/120 give c0/c1 = +0.083 at tt
(0.096 with the long window), at the cost of gamma_rms 0.50 against 0.40.

**Band overlap 25.6% at ss_hot after the new sizing.** The band steps grew
against each band's tuning span. The V-to-I resistor went from 37 kOhm to
31 kOhm, which gives 34.4% at ss_hot.

**No transient start at ff_cold with the V-to-I at 30 kOhm.** The osc bench
stopped with "timestep too small" at vctrl after its 16 band cases, twice. The
cause was not found; 31 kOhm converges at every corner.

**The holding run lost lock in its first cycle.** Started with fb 10 ps late,
any dn left set by the start-up's divider edges was reset by the first ref edge,
and fb then set dn again for nearly a whole period, so the pump discharged the
filter by 10.8 mV at tt and the run read 464 ps. The run now starts with fb
10 ps early, so that every pair begins with fb whatever state the PFD woke in,
and enables the pump only after the first pair has reset it.

**The phase error drifts below 50 ps with the transistor pump.** In the settling
run at tt the error crossed zero at a steady 3.5 ps a cycle, with no sign of a
correction, and it ended at 43.9 ps at ss_hot and 28.2 ps at ff_cold. The same
run with the behavioural pump settles to 1 ps. The pump steers each source's
off-current into one dump node that nothing holds near vctrl, so the sources'
drains sit far from vctrl and the charge they share at each switch swamps the
small-signal charge. Fix: the held dump node and the short PFD overlap (see
"PFD, charge pump and filter"). On the whole transistor deck the loop bench
then settles within 20 ps after 74, 93 and 54 ns and reads 10.6, 15.3 and 5.1 ps
over the last 10 cycles at tt, ss_hot and ff_cold (runs of the loop bench
alone, 2026-12-22).

**Preset 0.2% fast and the reference placed late.** In the open-loop runs C1
started at zero and drew current through R1, so vctrl sat about 3 mV under the
100 ohm drive's setting, and the preset taken from those runs ran 0.2% fast; the
ten-cycle run also placed the reference without its 16 ps source latency. In
the CI run its offset went from -26 ps to -56 ps at tt. The open-loop runs now
preset C1's node, and the reference is placed by its latency measured in the
first-edge run; the ten-cycle run at tt then starts at -10.6 ps and ends at
-23.0 ps, the remaining drift being the pump's.

## Controller

**A 40-bit output port reaches ngspice scrambled.** The first co-simulation
wrapper had one 40-bit output vector. Under d_cosim with Icarus, bias_en (bit 0)
appeared on the eighth node of the list and bit 39 on none, because the Icarus
shim (ivlng) carries each port in one 32-bit word. The wrapper now has two
output ports, bits 39:32 first, so a deck still lists the 40 nodes from bit 39
down to bit 0. A port's bits reach the node list most significant first.

**Trim stalled behind the monitor's clear.** The monitor's clear (high whenever
the sequencer is busy) also cleared the shared ladder search, so the trim never
got a reading and status read 0x01 for 4000 cycles in the loop bench. Only the
sequencer's own transitions clear the shared search now.

**A slow ring restarted forever.** A ring at 8% of its speed counts 12 to 16
in the band search, at or above the dead-ring threshold of 16, so the search
chose band 0 and enabled the pump. The stopped-divider watchdog then saw bit 3
of the divider count change only every 16 reference cycles and restarted the
search, over and over, and band fail was never set. The dead-ring threshold is
now 32 counts (the divider slower than the reference), where the watchdog
would first trip; a live ring counts at least 79.

**Reference watchdog aliased by a slow ring.** The divider side samples a
reference toggle at fref/2, which aliases once the divider clock falls under
the reference frequency. With a very slow ring it reported a lost reference
during the band search and restarted it. The restart request is now armed only
while the pump is on, and the lock flag still drops at once.

**Four comparator votes cannot cancel the offset.** A trim step decided by the
sum of four single decisions against a fixed ladder ties (two against two)
whenever the error is smaller than the comparator offset, so the trim could end
anywhere within the offset (6 deg in the bench case). Each trim step instead
sums four full ladder searches of the XOR, one per chop state, and compares the
sum with four times 32 plus the duty correction. Found by analysis of the bench
case before the first trim run; the trim then ends within 0.05 deg in it.

**The BIST's frequency case read 128 with the oscillator clamped.** The
first logic bench case held the oscillator 3% under the lock frequency with the
model's clamp (f_clamp) and ld held clean, and the BIST read 128: the model's
proportional path (a phase kick of 0.3 of the error a cycle, up to 0.3 of a
half-period a toggle) keeps fb on ref however slow the oscillator runs, so the
count never fell. The case now opens the loop in lock (ki and beta at 0, as a
pump that stopped) and runs the oscillator 3% slow: the count reads 124, and
the BIST flags it at lim_freq 2 and 3 and passes it at 4 (logic bench, RTL,
23 Dec 2026).

**Icarus could not order the BIST's compares.** The first bist.sv held its
seven compares in one always_comb loop over part-selects, which Icarus reads
as sensitive to every bit ("constant selects in always_* processes are not
fully supported"). Each compare is a continuous assignment now.

**The BIST replay's count moved between runs.** A /4 clock whose period was
not commensurate with the reference's (4000 ps against 3200 ps) drifted in
phase against the count's gate from one BIST to the next, so the count read 26
in one run and 25 in the next (tb/tb_bist_replay.sv, a first case file),
and a case built on one run's count was not the same case in the next. The
monitor bench's /4 clock is a quarter of I's mean frequency rounded to the ps,
800 ps at 5 GHz, which divides the reference period, and qclk/bist.py fails a
case whose count no longer gives the flag that its kind asks for.

## Bias and preset

**The preset followed the supply (design review G5).** vpreset was vdd times
10k/35k: 0.19 V at ss_hot, under the control window's bottom, and 0.21 V at
ff_cold, where the slowest band ran at 3.93 GHz, within 1% of the band search's
limit of 4.0 GHz x 127/128. A divider has no reference of its own, so the preset
moved with vdd, and the ring was fast enough at ff_cold that any preset above
the window's bottom left the search no band for 4.0 GHz. Fix: vpreset is the
core current on an slvt diode, 3 fins at 10 uA, in four fingers with four
fingers of the core's PMOS pair. The diode's threshold falls with heat while the
core current rises, so it holds 0.253 to 0.261 V at every corner (osc bench,
schematic, 2026-12-22), 53 to 61 mV over the window's bottom. A single finger
gave 11 mV of offset a sigma; four give about 6 mV. The fixed ring current's
resistor went from 7.4k to 9k, which takes the slowest band at vpreset to 3.86
GHz at ff_cold and raises the overlap at ss_hot from 34.4% to 41.8%; Kvco rises
6 to 9% at the bands that carry 4 to 5 GHz.

**The preset at the crossings of the ranges (design review H5).** At the
crossings, which the corners do not hold, vpreset reads 0.3105 V at ss, 0.665 V
and 105 C with passives -20% and 0.2290 V at ff, 0.735 V and -20 C with
passives +20%, outside its 0.24 to 0.275 V window, and at ff, 0.665 V and 105 C
with passives -20% the slowest band runs 4.059 GHz at vpreset, over the 3.95
GHz that a 4.0 GHz target needs (`make crossings`, doc/crossings.md, the run of
23 Dec 2026 on the design of commit 2f1e117). Cause: the diode's current comes
from a resistor, so it follows the passives, and the diode's threshold follows
the temperature; at the third crossing the same band runs 3.913 GHz even at
vctrl 0.2 V, so no vpreset inside the window would do. At ss with passives -20%
the preset band also slows when hot (-1.75 MHz/K), which stopped the osc post
script until it read a slope of either sign. Fix not made: a vpreset that
tracks the ring rather than the bias resistor, and a slowest band that runs
lower at ff, low supply and hot; the failing cases are osc rows where signoff
can set them and items of the open list where it cannot.

## Noise budget

**Random jitter 8.6 ps against 5 ps, set by the tune source.** The estimate
reads 8.53, 8.61 and 7.72 ps at tt, ss_hot and ff_cold (noise bench,
schematic), of which the tune source and bias give 8.18, 8.11 and 7.42 ps. Their
current noise into vring is 65 pA/rtHz white at tt, or 135 nV/rtHz referred to
vctrl through the tune's 480 uA/V, 12 dB above the ring's own devices at 1 MHz
free-running. At 10 MHz, 78% of that power is the bias block's fixed
ibias_vco current (its nn2, np1, np3, r1 and r5 lead) and 22% the tune's own
8-fin diode stack, both multiplied by the 1:20 mirror into the 160-fin output
stack. A filter on that mirror's gate would also filter vctrl, so the fix
belongs where the fixed current is made: a filtered mirror in the bias block
and a smaller mirror ratio. Without the bias block's share the total would be
about 4.7 ps at ss_hot. Not fixed yet.

**W + K/f refused the pump's noise at ss_hot.** A least-squares fit of the two
terms missed the pump's table by 34%, because its density rises by a quarter
above 30 MHz. The gated pump also folds its noise from up to 1/t_on (10 GHz),
which a fit below 100 MHz cannot see. The sweep now runs to 10 GHz, white noise
is the mean over 0.1 to 10 GHz for the ring and the pump (the band that folds)
and over 1 to 100 MHz for the tune source (read at the offset itself), and
flicker is taken below 10 kHz.

**No onoise_spectrum after an .op.** ngspice numbers its noise plots on a
counter that the operating points advance, so `noise1.onoise_spectrum` was
missing in a deck with two .op before its .noise. Every deck now runs its
.noise first.

## Loop model

**A late feedback read as a lead of nearly a period.** The first step-response
runs with fb 1/8 of a period late pumped down for a whole cycle. The divider's
output started high, so its bridge gave the PFD a rising fb edge at time zero;
the first reference edge reset that stale pair, and the real fb edge 400 ps
later was left waiting for the next reference edge. Fix: the /16 element
starts low (i_count = 8), so the first fb edge the PFD sees is a real one, and
the reference is placed against that edge for either sign.

**The temperature fit read zero.** The drift runs set the temperature with
`option temp` before `reset`, which restores the deck's own `.temp`, so every
case ran at the corner's temperature and Ktemp came out 0.000 MHz/K. Fix: set
the temperature after `reset`; at tt the fit then reads 0.856 MHz/K.

**Lock lost to drift at 250 MHz (tt, open).** With vpreset at 0.200 V, the
window's bottom, the band search at 250 MHz keeps band 4, which reaches 4 GHz
at 0.218 V. After lock the ramp to 0.735 V and 105 C raises the ring by about
118 MHz (1.43 GHz/V and 0.86 MHz/K), which takes vctrl 18 mV under the window.
The cause is the preset: it sits on the window's bottom instead of above it by
the drift margin (design review R1, G5). The same ramp leaves the window by
21.5 mV at ss_hot (250 MHz, vpreset 0.190 V) and by 50.6 and 18.3 mV at
ff_cold (250 and 312.5 MHz, 2.10 MHz/K), where the rise to 105 C alone moves
vctrl down by 64 mV. The fix is in the bias block: a preset about 70 mV above
the window's bottom at every corner.

**Too few edges in the slow bands at ss_hot.** The fitting runs read each
control voltage over a 0.95 ns window by rising edges alone; band 6 at ss_hot
gave two, and the bench stopped. The windows are now 1.15 ns and the frequency
is read over whole periods from the first crossing of either direction.

## Mismatch benches (dies, and before it duty, supply and quad)

**Draw lost on the kit cells.** The first draw appended delvtrand after the kit
netlist's `$x= $y=` comments, which ngspice drops, so no kit device was drawn
(a BUFx2's trip point stayed at 347.06 mV over three seeds at 100 mV sigma).
The draw now goes ahead of the comment; a test holds it.

**Every die the same.** The first `.option seed` in a deck wins, and signoff's
header sets seed=1, so a seed option after the header changed nothing (a drawn
inverter gave 286.4 mV at seeds 1 and 2). Each run now includes its seed option
ahead of the header.

**No operating point on some dies.** Newton, gmin and source stepping failed on
drawn dies, and on one nominal scan point, with "trouble with node" at the kit
cells' extracted nodes (xben.n_m0_s, ring_en, bias_en); a 10 GOhm shunt on every
node helped one die and failed the next. The ring decks take their operating
point from 200 ps of transient (`optran 0 0 0 2p 200p 0`), which converged on
every die tried; duty settles to 0.03% by 1.4 ns from it, as from the
operating point.

**Duty misses 2% at every corner.** duty, 22 Dec 2026, schematic, six seeds:
2.82% at tt (seed 1, Qb 52.82% at the 4 GHz band), 2.39% at ss_hot (seed 1,
Qb), 2.84% at ff_cold (seed 5, Ib 52.84% at the 5 GHz band). The nominal die
sits at +0.8 to +1.0% at tt and ff_cold and within 0.4% at ss_hot; the draw does
the rest, and most of it comes from the ring, not the buffers: on ff_cold's
seed 5 the ring's differential duty is 44.4% and p0 and p180 spend 45.5% and
54.4% above their means, which the buffers bring to 48.5% and 52.8%. Open:
the ring's halves need matching (larger or fewer-finger latch and inverter
devices set their offsets) or a duty corrector after the buffers.

**A die's frequency moves 15% at a held vctrl.** At the nominal die's 5 GHz
vctrl (band 2, 0.299 V at tt) the drawn dies ran from 4.30 to 5.75 GHz, at the
4 GHz point from 3.51 to 4.53 GHz: ring_tune's vctrl devices sit near threshold
at the bottom of the window, so 10 mV of draw moves their current by tens of
percent. The loop and the band search take it up, but the figures of a held
vctrl are not at 5 GHz; supply and quad retune each die to its target with one
secant step before they measure.

**Supply stretch row missed.** supply, 22 Dec 2026, schematic: 7.33 ps p-p at
tt (seed 2, Kpush 2.12 GHz/V; nominal die 5.64 ps and 1.58 GHz/V) and 7.93 ps
at ss_hot (seed 4, 2.26 GHz/V; nominal 6.49 ps and 1.80 GHz/V), under 12 ps but
over the stretch row's 6 ps, which needs Kpush under 0.9 GHz/V (design review,
F11). The draw adds up to 35% to the nominal die's pushing. Open: a regulated
ring supply, which the specification leaves to later work.

**Quad bench windows too short.** The first quad run at tt stopped on a lead
edge with no lagging edge before the run's end, and the first at ff_cold on a
die at 3.2 GHz with two edges in the 0.6 ns mid-scale window. Spacings now
take lead edges up to half a period before a window's end, and the ring's
frequency comes from the whole sweep run.

**Q and Qb trims run out at ff_cold.** quad, ff_cold, 22 Dec 2026, schematic:
seed 6's Ib to Qb spacing is 80.9 deg at mid-scale and 85.6 deg with Qb at 31
(4 GHz band), so the trim also delays I and Ib (Ib code 3 there; I or Ib codes
away from 16 on 9 of the 24 pairs). The bench drives the I and Ib trims when
Q's code ends at either end short of 90 deg.

**Operating point with the quiet ring supply.** After the ring's fixed current
gained its 2 MOhm, 4 pF filter, the transient operating point (200 ps from zero)
left the filter gate near 1.06 V and the duty bench's scans found one edge in a
nanosecond. Newton's operating point with the gate held by .ic at its value
(from the bias and tune source alone) works on the nominal die but fails on
most drawn dies at the kit cells' extracted nodes, with or without a 10 GOhm
node shunt. Fix: a die with no operating point starts from zero (uic) with the
gate and the diode node set; the duty and supply decks, which hold no timed
source, run 2 ns longer and drop the first 2 ns. On the nominal die at 5 GHz
the duties from zero agree with the operating-point run within 0.03% after
1.5 ns.

**A stop that stays set.** In a `.control` loop of the dies decks,
`stop when time > T` stays active after it fires, so each `resume` paused again
at once and the run crept forward by one step a resume. The decks clear every
stop with `delete all` before they set the next one.

**meas and the written waveform disagree at some edges.** At tt (seed 6,
4 GHz, dies, commit 358fb67) the deck's meas put one rising edge of I 0.18 ps
earlier than the waveform that wrdata wrote, while every other edge agreed to
under a femtosecond, and the check of the deck's readings, set at 0.01 ps,
failed the corner. The check now allows 1 ps on an edge, 0.5 deg on a reading
and 1e-3 on a frequency (a wrong edge or cycle is a quarter period off), and the
controller's decisions are replayed on the deck's own readings. meas may also
pass over a crossing less than a step after its window opens, or take one that
it interpolates up to a step before; the check accepts either within two steps.

**Duty: the buffers, not the ring, set most of the spread.** A sensitivity run
(10 mV on one device at a time, nominal die, 5 GHz, duty deck, 22 Dec 2026)
moved I's duty 0.40 points for either device of the AC-coupled first buffer
stage, 0.2 for the second stage, 0.15 for the third, and at most 0.33 for any
ring device (the main inverter's N at ff_cold). In quadrature the ring gives
0.46 / 0.59 points sigma at tt / ff_cold and I's buffer 0.68 / 0.60, of which
the first stage 0.57 / 0.52. The first stage's self-bias centres its input but
not its output, whose edge is slow, so an offset moves its output's mean
against the second stage's trip point. The note above, that the ring gives
most of it, held for one die only. The nominal die's +0.8 to +1.0% is not
mismatch: p0 spends 51.8% of the cycle above its mean while the ring's
differential duty is 49.99%, since the ring's rise and fall are unequal by
design (the ISF's c0), and a single-ended buffer reads that as high duty.

**Duty, attempt 2: the ring's devices as fingers.** Each ring device drawn as a
layout's fingers, one instance and one draw each (main P 108 fins as nine of
12, main N five of 10, latch P three of 10, latch N twelve of 10): 1.79 / 1.45 /
1.64% at tt / ss_hot / ff_cold (duty bench, branch of the duty work, commit
074441a; 2.20 / 1.57 / 2.39% before), 1.70% at tt at the doubled wire load;
f_max at ss_hot 5.418 GHz, f_min at ff_cold 3.636 GHz, c0/c1 0.087 at tt. The
nominal die stays at +0.9 to +1.1%. The cells netlist grows from 197 to 297
transistor lines and the duty bench's CPU from 394 to 680 s at tt.

**Duty, attempt 3: the buffer's fingers.** On the gate-capacitor trim, the
second and output stages as 3-fin fingers and the first stage in two fingers
with 5 fF gave 2.64% at tt: the spread fell, but the sharper first stage follows
the ring's single-ended waveform more closely and raised the nominal die from
+0.95 to +1.43%. With the first stage back at one finger and the other fingers
kept, the row read 2.18 / 1.70 / 2.11% (duty bench, commit 6237632 of that
branch). Buffer ratios tried as a correction of the nominal die's +1% (the
third stage's P at 3 fins, the output P at 12 or 14 fins) moved the duty in
steps of 0.15 to 1.9 points that differed between the buf bench's trapezoid and
the ring's waveform, so none was kept. Attempts 2 and 3 did not make the row,
and the fingers raised the CPU of every deck that holds the ring by 1.5 to 1.9
times, which CI's time cannot carry yet, so neither is in the design. Cause
left: the single-ended buffers read the ring's asymmetric waveform and their
first stage's offsets. Fix proposed, not built: weak cross-coupling of the I/Ib
and Q/Qb buffers after their first stage, which cancels a pair's common part and
halves a buffer's own (0.96 to 1.35% estimated from the measured duties, not
simulated).

## Monitor bench

**Mismatch lost on kit cells.** The kit's transistor lines end in `$X= $Y=`
comments, and ngspice drops everything after a `$` that follows a blank, so a
delvtrand appended to those lines would vanish and the kit buffers and the
detector's select gates would run without mismatch. The bench removes those
comments from the cell netlist before drawing.

**A control vector in the raw file.** Written after `let reached_end`, the
binary raw file listed that one-point vector among the waveforms, and the
column count no longer matched the header. The deck now writes the raw file
before any vector is made, and the reader drops any vector listed with dims=.

**Far over its CPU budget.** One run (one die, one skew) is 370 reference
cycles, 1184 ns, of 5 GHz waveforms at a 4 ps step: 318 914 points at 4.4
Newton iterations and about 20 ms a point with 407 transistors and the kit
cells' parasitic nets, 6281 and 6325 s a run (monitor bench, tt, seed 1, 22 Dec
2026, two runs side by side), so about 31 CPU hours for 6 dies at 3 skews,
against 10 CPU minutes a corner. Kit buffers or sources
through 1.2 kOhm on the monitor bits cost the same (133.6 and 131.6 s for
32 ns). The controller's settling waits are a small share: SEL_SETTLE from 4
to 1 would take 6 of the 56 cycles of a reading. Fix not made: see the bench's
datasheet for what would bring it in.

**Monitor misreads the I/Q error by up to 1.42 deg.** On die 1 at tt
(monitor bench, schematic, 22 Dec 2026) qerr of I/Q read -5.0 deg against
-3.58 deg measured at -6 deg of skew (error -1.42 deg), and +9.0 against
+8.01 deg at +6 deg (+0.99 deg); Ib/Qb read -9.0 against -8.22 and +4.5 against
+4.37. A line through the two I/Q points has a slope of 1.21 and an offset of
-0.67 deg, so most of the error grows with the error itself, beyond the half
step of the ladder. Cause, on the nominal die at tt (detector alone, selection
and pol held by sources, vdet averaged over 50 cycles after 12 ns, ngspice,
22 Dec 2026): the detector's XOR is not linear in phase. Against the mean of the
rising and falling I-to-Q spacings measured on the waveforms, the XOR reading
averaged over both pol states is off by -0.04 deg at +6 deg of skew
(13.58 steps against 13.66) but by -1.47 deg at -6 deg (-13.65 against
-10.71). Each pol state alone is off by about 8 deg (16 steps), which the
chopping cancels only while it is the same in both states: +7.9 and -8.1 steps
at +6 deg, but +5.1 and -11.0 at -6 deg. The XOR's output pulses at 10 GHz are
about 50 ps wide, near what the XOR gate and its output stage can pass
undistorted, so their width is not carried through linearly. Fix (in the
detector, not made here): a faster XOR and output stage, sized from a sweep of
the detector's reading against the measured spacings from -6 to +6 deg, before
the monitor bench runs again. Unmet.

**The osc deck lost an operating point when the leaves were redrawn.** After
bias, ring_tune, cpump and the other leaves were redrawn by hand (their
netlists matched the old ones device for device and net for net), the osc
deck stopped at band 2 with vctrl at vdd - 0.2 V: dynamic and true gmin
stepping and source stepping failed, and the transient operating point ran out
of time step at vctrl (osc, tt, schematic, 22 Dec 2026). Cause: the redrawn
schematics list the same devices in another order, which changes the sparse
solver's pivots, and with them where the homotopies go; which node the
search lost was not traced further than vctrl. More iterations and
gmin steps (itl1 400, 50 steps) made it worse. Fix: rshunt 1 TOhm on every node
in the osc deck (0.7 pA at vdd, under a thousandth of any leakage there); the
deck then ran every case at tt.
The model's fitting runs, the same blocks in another deck, met the same loss
at tt: band 1's operating point ran to NaN on every node under the plain
settings and under rshunt alone, and passed with noopiter added (gmin
stepping without a plain Newton start), while the drift runs failed under
that and passed under rshunt alone (model, tt, schematic, 22 Dec 2026). Fix:
the model's runs try three fixed solver settings in turn where the operating
point is not found, and log the one that served; the circuit is the same in
each.

**The tuning range's margins are thin at the corners, and thinner with doubled
wires.** With cwire at 0.30 fF the highest frequency at ss_hot is 5.24 GHz
(0.24 GHz over the 5.0 GHz limit, 5% of it) and the lowest at ff_cold 3.60 GHz
(0.40 GHz under 4.0, 10%); at 0.15 fF they were 5.40 and 3.62 GHz (osc,
schematic, CI run of 22 Dec 2026, commit 1f71afc; doc/wire_loads.md). Cause:
the ring's speed spreads about -17% and +19% from tt over the corners, and the
band bank spans 2.84 to 6.53 GHz at tt, so the two ends leave little beyond
4.0 to 5.0 GHz at the opposite corners; the doubled load slows the ring by
3%. Fix not made: a margin of a quarter of the limit asks for 3.0 to 6.25 GHz
at every corner, a faster ring at ss_hot and a wider band bank. Open in the
list of open items (wire_margin_range).

**The controller run stopped at a comparator decision.** In the split monitor
bench (detector runs, then controller runs against the held levels), every
controller run with the step free to grow (tmax from 20 to 500 ps) stopped with
"timestep too small" (a step of 1e-22 s) 10 to 70 ps after a reference edge
where a monitor bit changes. It did so with trap and gear, KLU and the sparse
solver, kit buffers and bridges on the bits, analog and digital clocks, a
constant source in place of the held level, and cmp_out sampled before the
edge. Cause not found. Fix for now: breakpoints every 4 ps for 120 ps after
every reference edge, about 180 points a cycle, which are most of the bench's
42 CPU minutes a corner against the plan's 15. The bench stayed outside CI; the grid was later coarsened (below).

**Nominal die drawn by mistake.** In the split bench's first run, die 0 took the
drawn netlist under the header's own seed, so its readings equalled die 1's.
The nominal die now includes the undrawn netlist.

**Monitor misreads under mismatch.** With the symmetric detector, qerr of I/Q
was 1.30 deg off at tt and 1.88 deg at ss_hot over the nominal and six drawn
dies (monitor bench, schematic, 22 Dec 2026, commit 9177c71, before the wider
trim), 0.39 and 0.23 deg on the nominal die. The ladder, comparator and
controller add at most 0.33 / 0.50 deg; the rest is the detector's held levels
with the duty correction. The XOR compares I through one input path of
quad_det and Q through the other, so a delay difference between the paths
under mismatch is in the reading, and neither pol nor the comparator swap
cancels it. Next attempt, not made: read the exchanged XOR (sel 001) as well
and average the two.

**The controller run's stop, narrowed to the comparator's core.** chop_cmp
alone, its clock a PULSE through 1.2 kOhm and its inputs from sources, stops
with "timestep too small" at its first clock edge at any step limit over 8 ps;
so does its StrongARM core alone (eleven transistors: no output latch, no chop
switches, no kit cell), 6 ps into the clock's rising ramp. Three of them (the
tail, one input device and one precharge device) stop on a falling ramp, which
1 fF on their inner nodes, an 0.1 fF shunt on every node or gear integration
cure there, but none of these cures the core. Looser tolerances (reltol 0.05,
abstol 1 uA, vntol 1 mV), itl4 500, trtol 1000, gmin 1e-9, a 1 GOhm shunt,
shunts of 10 aF to 0.1 fF and the models without gate current (igcmod and
igbmod 0) all stopped at the same point, while limits of 4 to 8 ps passed
(bench decks on the schematic run by hand at tt, 23 Dec 2026). Newton fails there at every step
down to 1e-11 of the limit, so it is no truncation error; the cause, in the
device model or in the solver, is not found. The loop's stall at ff_cold looks
the same: a 2 ps breakpoint grid over the first 1.2 ns moved its stop to just
after the grid, so that was not kept. Fix in the monitor bench: breakpoints
every 12 ps for 120 ps after each reference edge (a step of at most about
5 ps there), and every 8 ps where that still stops, about 80 points a cycle
against the 180 of the 4 ps grid.

**Monitor misreads under mismatch, with the inputs exchanged.** The controller
now exchanges the XOR's inputs with the comparator swap (sel 000 and 001), so
that a delay difference between quad_det's input paths cancels in the chopped
sum. On the same dies at tt the worst error fell from 2.70 to 1.66 deg (die 2
at +6 deg; at 0 deg from +2.24 to +1.20), and the doubled-load twin reads
1.63 deg (monitor bench, schematic, 23 Dec 2026). The errors at 0 deg, where
the duties are read fresh, reach 1.59 deg (die 4), and on several dies the
error moves with the skew code, so a part of it is the detector's gain under
mismatch rather than an offset; the nominal die reads within 0.53 deg (0.95 at
the doubled load). This is the third attempt at monitor_accuracy (the first,
the whole transistor run; the second, the symmetric detector). Not made: a
duty reading through each input path, and a detector whose XOR core's edges
are matched under mismatch (larger devices in the XOR core).

**The held-level check compared two steps.** The check of the fitted levels
read 0.53 deg at tt (0.07 deg at the doubled load), because the nominal die's
detector run had stalled at 4 ps and run at 2 ps while the 30 ns reference ran
at 4 ps. The reference now runs at the step of the nominal die's run: 0.05 deg
(monitor bench, tt, schematic, 23 Dec 2026).

## Power bench

**The synthesised controller did not leave reset.** The first netlist, mapped
by yosys's abc onto the five TT liberty files of the kit's cells given one by
one, simulated at gate level with every output X or wrong through reset
(bias_en and cp_en high while rst_n was low) and the band search failing,
while the RTL locked in 4 us in the same bench. ABC's merged library of the
five files held no inverter or buffer ("cannot detect the invertor gate"), and
the mapped netlist dropped the inversions at the QN outputs of the
DFFASRHQNx1 flops: the reset synchroniser's flops fed QN straight to the
next flop. With the separate files abc also stopped in its default script
("ABC failed with status B"). Fix: the bench merges the five files into one
liberty (qclk.power.merge_liberty) and maps onto it; the gate-level run then
follows the RTL cycle for cycle (lock and trim done at 3.99 us, the same
levels in lock), and every power figure of the logic comes from a netlist
that this run has checked.

**A static supply read as taking in power.** The control bits' kit buffers hold
their levels in lock, so their supply draws only leakage (6.6 nW in the
doubled-load run); at tt its mean current over the window read -1.2 nW, within
the solver's current tolerance of zero, and the check that a block never feeds
its supply stopped the bench. The check now allows 1 uW either side of zero
(qclk.power.FLOOR_MW), far under every block that switches and far over the
solver's error; a swapped sign on any switching block still fails.

**The top level stalled under trap.** At tt the top-level run stopped at 23.1 ns
with "timestep too small" at xqclk.xbuf_en_bias.n_m0_s, a parasitic net of the
static kit buffer of en_bias, at a 4 ps step, and ran again at 2.5 ps: 1014 CPU
seconds for the two top-level runs against 525 at the doubled wire load, which
did not stall (power bench, 23 Dec 2026, schematic). Trap damped with xmu = 0.4
stalled at 33.2 ns on the en_ring buffer's net of the same place, with twice the
Newton iterations a point; Gear-2 at 4 ps ran the same deck to its end in 439 s.
The power bench ran the top level under trap from 2.5 ps; since 25 Dec 2026 it
and the loop bench run under Gear from 4 ps (The loop and power benches under
Gear at 4 ps).

## Controller flow

**The /4 counter missed the tap's period at the slow corner.** The first routed
run, with the /4 tap at 480 ps, left -313 ps of setup slack at the slow
Liberty corner (0.63 V, 100 C) on freq_count's 16-bit saturating count: 740 ps
through a ripple of OR gates (flow bench's make run by hand, 23 Dec 2026). The
same counter alone, through the same yosys and ABC script, maps to a 410 ps
path. Cause: ABC maps the whole controller against one delay, the deepest path
of either clock, and the reference domain holds about 650 ps of logic at that
corner within its 3000 ps; ABC then relaxed the counter's carries to that
depth for area. Attempts in the flow: ABC_CLOCK_PERIOD_IN_PS (no change, the
speed script's mapper takes no target), the adders without the kit's
full-adder map, so yosys's prefix carries reach ABC (-93 ps at 700 ps, after
synthesis), the hierarchy kept (-237 ps after synthesis). Fix: freq_count's
divider side counts in four nibbles whose carries (every lower bit 1) are
registered with the count, with a registered saturation flag; its worst /4
path is 398 ps after synthesis, and the routed flow meets the 488 ps period at
both corners (setup slack 23.7 ps at slow). A bench of freq_count alone
against a model of the old count (windows 2^0 to 2^15, saturation at 65535
included) reads the old count at every cycle, and the logic bench passes its
96 checks (both run by hand, 23 Dec 2026).

**A halved reference period is no fault of the flow.** With the reference at
1500 ps in place of 3000 the flow bench still read +20.1 ps of setup slack
(worst at the slow corner, on the /4 counter; flow bench on a patched copy,
23 Dec 2026): the reference domain's paths, register port to read data
included, take under half of 3000 ps, and the repair closed the one port path
that the halved period broke (-29 ps before it). The flow's fault
(tests/faults/flow_period_half.patch) halves the /4 tap's period instead,
488 to 244 ps, as if the /2 tap had been taken for it: setup slack -154.7 ps
at the slow corner (flow bench on a patched copy, 23 Dec 2026, on commit
31e7e97).

**The flow takes more CPU than the plan's 6 minutes.** The flow bench took
551 CPU s on one core (9.2 minutes; 23 Dec 2026, commit 31e7e97; 716 s under
signoff sim the same day, on one thread with the machine busier), of which
the detailed router takes 372 s (its pin access 53 s, its first two passes
136 and 134 s) and global routing 63 s (its pin access 50 s). With two
threads the same flow took 726 CPU s (threads that wait count as CPU; an
earlier run on eight threads, of the first counter, took 1129 CPU s). Tried, on one core each: one tie cell for all of the flops' unused
set pins (SKIP_REPAIR_TIE_FANOUT, 935 CPU s: the router spent twice as long on
the tie's long nets), a placement density of 0.45 (568 s), a core
utilisation of 55% at a density of 0.70 (848 s). None is kept; the figure
stands in the open items (flow_cpu).

static kit buffer of en_bias, at a 4 ps step, in both runs made, and ran again
at 2.5 ps: 1014 CPU seconds for the two top-level runs against 525 at the
doubled wire load, which did not stall (power bench, 23 Dec 2026, schematic).
Trap damped with xmu = 0.4 stalled at 33.2 ns on the en_ring buffer's net of the
same place, with twice the Newton iterations a point. Gear-2 at 4 ps ran the
deck to its end in 439 s, but ran the ring about 0.5% slower than trap at the
same vctrl: in lock the loop held vctrl 6 mV higher (0.2814 against 0.2752 V),
and from the preset that the trap runs of the loop bench tuned, the offset grew
from 15 to 47 ps over the window (lock_ps 47.0 against 9.4 under trap). A
correction of the preset from the top level's own free-running frequency was
not kept (worked out from that run's data, not run): over the first-edge run
vctrl falls 3.7 mV in its first nanosecond and the period wanders by 1%, so it
asked for 11 mV where the loop settled 6 mV higher. The top-level runs therefore stay on
trap, as the tuning is, and start at 2.5 ps.

## CI's time

**CI passed its 120 minutes.** The CI run of commit fefa7df (23 Dec 2026) did
not end within 7200 s: its spec check was still running 107 minutes in, with
cp_transfer at ss_hot and ff_cold among the last runs, and its faults check
(the flow fault's flow alone about 10 minutes on one thread) had not run.
signoff starts the runs of a check in the order of its rows, the
specification's first, one (bench, corner, condition) at a time on its eight
cores, so the doubled-load twins start after every plain corner and the
project's own rows start last. Read off the runs of 24 Dec 2026 (schematic,
each bench alone at one corner; CPU minutes): the loop at ff_cold 46.2 (search
4.4, the lock run 39.2 at a 2.5 ps step, the model 2.6), dies 23 at tt, monitor
15.8, power 12.6, cp_transfer 12.4, cp_mismatch 15 at tt (five at ss_hot,
where a seed holds no point for two cycles and the bench stops), the flow 10.3
minutes of wall time on one thread. Eight copies of one ngspice deck at once
ran 1.03 to 1.15 times their time alone on this machine (24 Dec 2026). An
estimate from these figures with the fixes below, the runs started in row order
on eight cores and each slowed by that factor, gives the spec check about 85
minutes at 1.2 and about 107 at 1.5, the factor that the run of fefa7df showed (cp_transfer at 19
CPU minutes against 12.4 alone); it is an estimate, not a run.

Fixes: the loop bench fits its model beside the lock run, on a second process,
since the fit needs only the band and preset (2.6 CPU minutes off each loop run,
the longest runs of CI); the flow bench runs the flow's tools on four threads
(4.7 minutes of wall time against 10.3, the same slack, cells and violations to
the last digit, flow bench under signoff sim, 24 Dec 2026). The faults check
was not the flow fault's, though: signoff gives each of the four faults two
cores, and the pump fault's model bench ran its three corners in two rounds of
9 to 10 minutes (CI run of commit c4ad7b6, 24 Dec 2026: 6132 s in all, the
faults check 1166 s, the spec check 4953 s).

Tried and not kept, each on a copy of a run's deck (24 Dec 2026):
- cp_transfer at a 10 or 20 ps step limit, under trap or Gear, with 2 fF on
  the drivers' inputs, or with a breakpoint source on the reference's corners:
  every run stopped with "timestep too small" at the reference driver's input
  within 3.5 ns. The deck keeps its 3 ps.
- The loop deck at ff_cold at a 4 ps step: it stops at 0.34 ns at the static
  net bias_en (at 1.1 ns on ring_en at tt, whose doubled-load twin runs
  through at 4 ps). 1 or 10 fF on that net, the static bits on 1 mOhm in place
  of 1.2 kOhm, Gear, a trap damping of 0.45, rshunt, gmin, itl4 = 100, trtol =
  50, chgtol = 1e-13, reltol = 2e-3, abstol = 1e-12, steps of 2.8 and 3.2 ps,
  and a breakpoint grid of 2 or 2.5 ps over the first 2 or 4 ns (the run then
  stopped just after the grid's end) all stopped within 4.1 ns. The runs at
  ff_cold and tt stay at 2.5 ps.
- The flow at a core utilisation of 30% and a placement density of 0.45: 688
  CPU s against 616, with 15.7 ps of setup slack.
- KLU in place of Sparse for a dies deck: 8% faster (40.4 against 43.6 s), not
  taken up, since every deck would change its numerics for it.

**The model bench's fit is most of its time.** The model bench at tt alone
(schematic, 24 Dec 2026, commit 2e7404b, CPU seconds from its own log): the
fit 852 (the eight band runs 278, 26 to 48 each, band 3 after a retry under
the second solver settings; pump and bias DC 11; preset switch 0.1; the
pump's charge slope 494; the drift runs 69), bandwidth and margin under 1,
the two runs from reset with their ramps 148 (250 MHz) and 177 (312.5 MHz),
the three runs to lock 61, 35 and 39; 1312 in all. The charge slope's run is
16.75 reference cycles at a fixed 3 ps step; three cycles of its deck took
106 s at those settings and 517 s at chgtol 1e-19, reltol 1e-4 and a 0.5 ps
ceiling over the whole run (elapsed, two decks at once). Not yet changed:
the split of the bench and the charge slope's settings.

## Model bench CPU

**The charge slope's run at a fixed 3 ps step did not resolve its charges.**
At chgtol 1e-14 and a fixed 3 ps step the pump transfer's ratio at 2 ps was off
by up to 70% (design review J1). Fix: the run takes cp_transfer's resolving
settings (reltol 1e-4, chgtol 1e-17, rshunt 1 TOhm, a 1 ps step free up to
100 ps between the pulses) with PWL copies of ref's and fb's corners as
breakpoints. A first schedule, six cycles at zero and two cycles a point, took
299 CPU s at tt (model's charge-slope deck run alone, schematic, 24 Dec 2026,
not committed): the spread of Q(0) over the opening's last three
cycles was 0.25 fC (8.4 ps), since Q(0) still moved from the supply's ramp
(1.90, 1.52, 0.17, -0.055, -0.077 fC over cycles 0 to 4), while a point's two
cycles differed by at most 0.002 fC. Fix: five opening cycles, then one cycle a
point in rising order with three zero cycles between -10 and +10 ps, whose
spread is printed: 0.0012 fC (0.04 ps) in 192 CPU s, slope 29.83 uA against
29.73 at the old settings (+0.3%).

**The model bench was 15 to 22 CPU minutes a corner against 5.** At tt
(schematic, 24 Dec 2026, commit c4c46fa, CPU s from its own log) it took 905 s:
the band runs 276, the charge slope 300, the drift runs 37, the two runs from
reset with the ramps 89 and 97, the three to lock 40, 34 and 23; 1312 s on a
more loaded machine earlier. The pump's planted fault reruns it at three
corners. Fix (commit 0efa7aa): the ramps and the drift runs moved to a bench of
their own, model_ramp, with its own fit; the model bench runs its five runs
from reset to their lock; each band's plateau is 1.2 ns, read over 0.75 ns
(at tt a 0.55 ns window read every band within 1.4e-4 of the 1.15 ns one, a
tenth of the fit's 0.13% error); the charge slope as above. The model bench
then took 527 s at tt (bands 155, charge slope 192, lock runs 175), with the
same lock times and bandwidth and margin 0.4% and under 0.1 deg off;
model_ramp took 796 s on a more loaded machine (its charge slope 297 s on the
deck that took 192 in the model bench, the ramp runs 107 and 124), with
ramp_lock 1 and its margin 40.5 mV as before. At ff_cold the model bench
took 643 s (bands 216, charge slope 251, lock runs 168): Icp 33.63 uA against
33.24, bandwidth 16.18 to 19.33 MHz against 16.01 to 19.10 (the README's ff_cold
figures before the split; 1.2% up, 0.67 MHz
under the 20 MHz limit), margin 49.96 deg least, lock 1.641 us most. Still
over 5 minutes: the charge slope's run, about 16 CPU s a cycle at these
settings, of which five cycles settle the supply's ramp. Not tried: a start
from the operating point at full supply in place of the ramp.

## Monitor bench CPU

**A step limit from a dummy capacitor in place of the grid stopped the run.**
A sine of 285 ps on two dummy capacitors (in quadrature, switched on for
130 ps after each reference edge) in place of the controller run's breakpoint
grid held no step under 5 ps inside the window, and the run stopped with
"timestep too small" at 45.8 ns; at a 60 ps sine it ran, with as many points as
the grid (1975 against 1955 to 60 ns) and 395 rejected steps (controller deck
of the nominal die, tt, schematic, run by hand, 24 Dec 2026). Cause: the
truncation error of the dummy capacitors sets the step only where the sine's
third derivative is large, and the window's edges add steps of their own. Not
kept; the points were cut instead where no monitor bit moves (doc/monitor.md,
Time step).

**trtol restored under d_cosim did not shorten the controller run.** With any
XSPICE device ngspice sets trtol to 1; `set xtrtol=7` on the nominal die's
controller deck gave 29 754 points against 30 619 and the same registers
(tt, by hand, 24 Dec 2026). Cause: the points come from breakpoints, not from
the truncation error: the grid's eleven breakpoints a cycle each restart the
step at a tenth of their spacing (about 55 points a cycle) and the sampling
pulse's four corners (about 20). Not kept.

**The detector at 4 ps reads another truth than at 2 ps (design review J7).**
At tt four of the seven drawn and nominal dies and the calibration run stop at
a 4 ps step and read at 2 ps; the other three, and every die at the doubled
wire load, read at 4 ps. The nominal die at tt run at 4 ps with trap damped by
xmu = 0.4 ran to its end (3601 points, 4.9 Newton iterations a point, 42 s
against 65 s at 2 ps on the same loaded machine), but its measured I/Q error
moved by +0.20, +0.61 and +0.40 deg at -6, 0 and +6 deg and its held levels by
up to 1.06 deg of XOR phase against its 2 ps run. Plain trap differs too: the
nominal die at the doubled load, which runs through at 4 ps, read -0.15, -0.08
and -0.26 deg and held levels up to 0.43 deg off when run at 2 ps (monitor
bench's decks of 25 Dec 2026 by hand, schematic). So a 4 ps step (damped or not)
moves the figures by more than error_deg's register step of 0.5 deg can hide,
and the detector step was not changed. The bench mixes the two steps between
dies at tt; the dies read at 4 ps carry up to about 0.4 deg of the step (open).

**Fewer periods a detector state moved the fitted levels.** The fit of each
state's settled level (mean(x) = a + b f1 over the per-period means, one slope
a run) leaves a residual of 0.064 deg rms (0.107 deg at most, in XOR phase) on
the nominal die at tt with three periods a state. From the same run's data,
two periods a state (the first two, or the last two) moved the slope from
0.069 to 0.041 or 0.110 and the levels by up to 0.29 or 0.41 deg: the slope
needs all three. Not changed.

**The controller's grid cannot go after the comparator's decisions.** On the
schedule (controller decks of drawn dies at tt and its twin, by hand, 25 Dec
2026): with no grid after the edges at which the comparator clock falls, the run
stopped 21 ps after one (55.421 ns, edge 17: the clock falls, ladder bit 3
rises and bit 4 falls), at the end of the bridges' 20 ps ramps; with no grid
at all, under Gear-2 or under trap with xmu = 0.4, it stopped 10 ps after the
first rising comparator clock (45.81 ns, node held_f1); the grid after rising
edges every 12 ps to 62 ps and every 24 ps on to 110 ps passed on two dies
with the same registers (-16% Newton iterations with the 48 ps grid after the
falling edges), but the same pattern moved
1 ps earlier stopped 71.5 ps after a rising edge (436.27 ns), so a sparser tail
only passed by where its breakpoints fell. A 48 ps grid after the falling
edges ran on four dies with the same registers (-12% iterations) and is kept.
The sampling pulse with 10 or 20 ps edges in place of 5 ps, and a step limit
of 3.2 ns in place of 500 ps where nothing moves, saved under 3% of the points
and doubled the rejected steps; not kept.

**Controller runs at ff_cold stopped on both 12 ps grids.** Dies 2, 3 and 5 at
ff_cold stopped with "timestep too small" on the 12 ps grid on the schedule
and again at every edge before their 8 ps run at every edge read (monitor
bench, schematic, 25 Dec 2026): 265, 191 and 303 CPU s against about 95 for a
die that runs through. Cause not traced (the retries overwrite the logs). Fix:
a run that stops on the schedule runs again on the 8 ps grid on the schedule
(147, 115 and 154 s, the same registers), then at every edge.

## Dies bench CPU

**Tune runs made twice.** At tt (dies, schematic, 24 Dec 2026, commit 2bcfadc)
the tune run at 4 ps (50 steps a cycle) stopped with "Timestep too small" on
the nominal die and seeds 3, 4 and 5, each after about 45 CPU s of a run of
about 75, and was made again from its start at 2.5 ps (79 to 110 CPU s). At
cwire 0.30 fF every drawn die but seed 6 ran through at 4 ps, and a tune run
at 2.5 ps took 79 to 110 CPU s against 67 to 85 at 4 ps, so the finer step
costs little: the run at 4 ps takes more Newton work a point. The stall's
node and time were not read (the retry overwrote the log). Fix: the tune
runs at 2.5 ps (80 steps a cycle) from the start, the step that the stalled
dies already ran at, so their tuned points are unchanged.

**A missing operating point taken for a stall.** Seed 6 has no operating
point. At tt each of its runs first failed at its own step and again at 0.625
of it before it ran from zero: 30 + 26 CPU s in the tune run, 26 + 26 in the
5 GHz run. Fix: a log that says the operating point failed sends the run
straight to its start from zero, and the die's later runs start from zero at
once; the deck that then runs is the one that ran before.

**The measure step is needed.** On the nominal die's 5 GHz run at tt (2 ps),
crossings from every second sample (4 ps) moved the error after trim by up to
0.66 deg, duty by 0.10% and the supply TIE by 0.30 ps, with linear or cubic
interpolation alike, while linear and cubic crossings of the 2 ps samples
agree within 0.04 deg, 0.011% and 0.007 ps. The 2 ps step stays; every window
of the measure runs is read by a figure, and the duty is still settling at
1.4 ns (a cycle's duty of I moves 0.06% from the cycle at 1.39 ns to that at
1.59 ns), so SETTLED stays too.

**signoff's time-out at tt.** The bench at tt passed signoff's 60 wall
minutes under a load of about 8 on 8 cores (signoff sim, 24 Dec 2026) and was
stopped in its 13th of 14 measure runs.

With the tune at 2.5 ps on every die (dies bench's code on seeds 1 and 2, the
other dies' runs being the same decks as before; tt, schematic, 24 Dec 2026,
commit 2607266) duty_error_pct 2.566, quad_pre_trim_deg 5.819, quad_error_deg
0.643, trim_margin_pct 102.3 and every trim code are unchanged, and
supply_jitter_pp_ps reads 5.684 ps (seed 2) against 5.609 (seed 6): seed 2's
5 GHz point moved from 5.0033 to 5.0011 GHz within the tune's 1e-3, and its
TIE by 0.095 ps. The CPU saved is the retries alone, about 320 s a corner at
tt (8%), not the 30% sought: the measure runs are 80% of the bench.

**Where the CPU goes (design review J7).** The bench alone at tt (signoff sim,
25 Dec 2026, commit d661cb1, schematic, on a machine that other work loaded to
about 8 on 8 cores) read cpu_s 1980.7 at tt and 1911.6 at its doubled-wire
twin. By wall time of its runs at tt the tune runs took 409 s (18%), the 4 GHz
measure runs 479 s (22%) and the 5 GHz measure runs 1339 s (60%). In Newton
iterations, which do not follow the machine's load (the nominal die's decks
run again by hand, 25 Dec 2026): tune 12977 (7.8 ns at 2.5 ps, nine probes),
4 GHz 21683 (11.1 ns at 2 ps), 5 GHz 59937 (30 ns at 2 ps), of which the 21.5 ns
of supply ripple take 42828, 45% of the die. The matrix loads (the BSIM-CMG
evaluations) are 86% of a run's time, and every run takes about four
iterations a point, so the CPU follows the simulated time over the step. The
decks now end with `rusage everything`, so that each run's log holds its
iterations and times; with it the bench's other figures read the same to the
last digit.
At ff_cold (the same code with the rusage, signoff sim alone, 25 Dec 2026,
commit f26d65d, schematic) cpu_s read 2026.0 and 1911.8 at the twin, its
Newton iterations tune 15%, 4 GHz 24% and 5 GHz 61%, and duty_error_pct 2.396,
quad_pre_trim_deg 6.651, quad_error_deg 0.3686, supply_jitter_pp_ps 5.982 and
trim_margin_pct 5.618 (twin 2.335, 6.486, 0.4855, 6.319, 16.19), as in the
README's results.

Tried for a cut of 35% with every figure held, and not kept (tt, 25 Dec 2026,
schematic; scratch copies of the bench's decks unless said):
- Trap damped with xmu 0.4, which ran the loop deck 3x faster at 4 ps than
  plain trap at 2.5 ps: on the nominal die's tune deck it took 0.74 of the
  iterations at 4 ps and the same at 2.5 ps, and it runs the ring fast, so
  the tune lands 2.8 and 3.7 mV lower at 4 and 5 GHz (2.0 and 2.6 mV at 2.5
  ps), about 0.3% of frequency that the 2 ps measure runs would not see. A
  supply-ripple run at 4 ps under it stopped at 11.7 ns with "timestep too
  small" at the en_bias buffer's net xben.n_m0_s, and plain trap at 4 ps at
  1.7 ns (node s_ben). Gear at 2.5 ps tunes 0.7 to 1.2 mV higher; Gear at 4
  ps runs the ring 0.36% slow and reads the nominal die's TIE 0.2 ps high.
  KLU takes the same iterations and time as Sparse on the tune deck.
- The 5 GHz measure run at 2.5 and 3 ps in place of 2 (0.84 and 0.73 of its
  iterations): the codes held on the nominal die, but the spacing before
  trim moved by up to 0.11 deg, after trim by up to 0.07 deg and the duty by
  up to 0.04%, against the 0.04 deg and 0.011% that linear and cubic
  crossings of the 2 ps samples differ by.
- A shorter ripple window, read offline from the reference run's 2 ps
  samples of the nominal die: the TIE's straight-line fit makes its
  peak-to-peak follow the window's length and its phase in the ripple, so
  one ripple period from the same start reads 4.69 ps against 5.50, and a
  lead of 1.0, 0.5 or 0 ns in place of 1.5 reads 5.38, 5.30 and 5.11 ps.
- The ripple in a run of its own at the final codes, from the ring's start
  (the bench's 1.5 ns before the supply-jitter window, RIPPLE_LEAD, taken as
  the ring's settling), at 3 ps, the supply jitter read from I's edge times
  on a cubic through four samples and the bench printing their change from
  linear crossings as its resolution (the whole bench on that code, signoff sim):
  cpu_s 1750.4 at tt and 1710.0 at the twin (-11.6% and -10.5%; the nominal
  die's iterations 83035 against 94597), every other figure the same to the
  last digit, but supply_jitter_pp_ps 5.590 ps against 5.684 at tt (seed 2
  both times; 5.878 against 5.888 at the twin) with the resolution printed
  as 0.073 ps. The dies started from an operating point moved by -0.01 to
  +0.06 ps, seed 2 by -0.09 and seed 6 by -0.17. The same ripple runs of
  seeds 2 and 6 at 2 ps (by hand, linear crossings) read 5.669 and 5.458 ps:
  seed 6's move is the separate run, since the dies with no operating point
  (seeds 2 and 6) start it from zero and a ring started from zero has not
  settled for a 20 ns TIE 3.5 ns in, where the old run had run about 10 ns
  before the ripple; seed 2's is mostly the 3 ps step (-0.08 ps, past its
  own 0.054). A ripple run at 2.5 ps reads the nominal die within 0.02 ps
  but saves 0.16 of the ripple's iterations (7% of the bench), at 3.5 ps its
  cubic crossings read 0.06 ps high with a resolution of 0.07 ps, and a
  ripple started after a settle long enough for the dies started from zero
  gives back most of the saving.

The 5 GHz ripple is 45% of the bench and the rest of its runs are read at 2 ps
throughout, so no cut of 35% that holds the figures was found; the bench is
unchanged but for its decks' rusage.

## Loop bench CPU

**The 4 ps stall at tt is trap ringing on the detector's and buffers' outputs.**
With every node saved up to the stall (the lock deck and band 3's scan deck of
the loop bench at tt, run by hand, schematic, 24 Dec 2026), the step sits at its
4 ps limit through every edge, since the default chgtol (10 fC) exceeds every
charge in the deck and the truncation error never shortens it. Nets whose time
constant is far under the step then ring from point to point under trap: most
of all quad_det's x (the 9/6-fin inverter into cwire and R1), then the phase
buffers' outputs (ib, qb) and the detector's input devices, 48 mV of second
difference on x at 0.15 fF against 31 mV at 0.30 fF. Newton took 12.8
iterations a point over the lock deck's first 1.1 ns at 4 ps against 3.8 at
2.5 ps, and then failed at every step down to 5e-24 s at 1.10 ns (lock deck)
and 1.31 ns (band scan, at an edge of x while qb still rang). The net that
ngspice names is a static bit, whose source and resistor come first in
loop_core.spice, and it does not ring: the first-edge deck, the same circuit,
stalled at the same 1.10447 ns naming bias_en where the lock deck named ring_en. At 0.30 fF the
4 ps lock deck runs with 4.2 iterations a point and costs 0.60 of its 2.5 ps
run (first 2 ns), which is the cut that a stall-free 4 ps would give at tt.

Tried on the lock deck at tt, first 1.1 to 15 ns, and not kept:
- a breakpoint grid every 100 ps (a PULSE source on its own node, one
  first-order step after each corner): ran to 8.63 ns, then stalled; 9.7
  iterations a point, 16.4 CPU s a simulated ns against 16.3 at 2.5 ps;
- chgtol 1e-16 at 4 ps, so that the step follows the truncation error: 25 CPU s
  a ns, stalled at 3.25 ns;
- reltol 2e-3 at 2.5 ps: 2% fewer iterations;
- Sparse in place of KLU at 2.5 ps: 34% more CPU (108.9 against 81.3 s for 5 ns);
- a 3 ps step: 14% fewer iterations than 2.5 ps, and another resolution.
Matrix loads (the BSIM-CMG evaluations) take 77% of a 2.5 ps run's CPU, so the
CPU follows the Newton iterations, about four a point.

**The stalled 4 ps lock run.** At tt the lock run's 4 ps attempt burned about
28 CPU s (the process's CPU when it stopped, 24 Dec 2026) before its 2.5 ps run.
Fix: the lock run starts at the step limit its first-edge run ended at, a
stalled run's log is kept as NAME.stalled_STEP.log, and every log holds
ngspice's rusage. The lock run, its step and its figures are unchanged.

## Pump steering and matching (design review J2)

**Break-before-make at each pulse's end.** NPS2 and NNS2 took INVx1(upb) and
INVx1(dn) while NPS1 and NNS1 took upb and dn straight, so each pair broke one
INVx1 delay before it made at a pulse's end (gaps of 5.8 and 6.05 ps). Fix:
each switch through an equal INVx1 from the pfd's true and complement pins
(x4 from up for NPS1, x2 from upb for NPS2, x5 from dnb for NNS1, x3 from dn
for NNS2), so both switches of a pair cross together at both edges. A pump-alone
deck at fine settings (chgtol 1e-19, reltol 1e-4, 0.5 ps step ceiling, code 0,
tt, schematic, 24 Dec 2026; pulses from INVx4 stand-ins for the pfd's output
stage, 60 ps overlap) gives Q(0) -0.004 fC (-0.16 ps) at vdd/2 and +0.023 fC
(+0.84 ps) at 0.2 V, zero crossings +0.15 and -0.83 ps, gain ratios 0.999 to
1.022 from 2 to 100 ps of either sign, settled to 0.02 fC between cycles; pump
power 46 uW at zero lateness. Not run: vdd - 0.2 V, ss_hot, ff_cold.

**pfd_skew read the wrong pins.** It compared up with dn, while the pump's
vctrl switches are gated by INVx1(up) and INVx1(dnb); it now compares the
on-times of the vctrl switch gates (xpump.upsw low, xpump.dnsw high). Not yet
run on the new netlist.

**Amplifier offsets under mismatch.** A1 and A2 input devices are now 16
fingers of 1 fin each, every finger its own instance and draw: a pair's offset
10 mV x sqrt(2/16) = 3.5 mV sigma at 10 mV a device (estimate, not a run).
Their mirrors are single devices, and the output sources and replica draw one
offset each. cp_mismatch not run on this netlist.

**The transfer bench's step made its gain figure (design review J1).** At a
fixed 3 ps step and ngspice's default chgtol (1e-14 C) the charge of a cycle
was read to about 0.05 fC, more than the 0.06 fC of 2 ps at 30 uA. Fix: trap
with the step free up to 100 ps between the pulses, reltol 5e-4 and chgtol
5e-17, ref a PULSE and fb's corners given as breakpoints (vfbmark), rshunt
1e12; 56 cycles in place of 87: each level opens at -100 ps for four or five
cycles, then each point a cycle, three at zero lateness, whose spread the bench
prints (resolution_ps, row cp_resolution). The first cut, reltol 1e-4 and
chgtol 1e-17, took 1516 CPU s at tt against the budget of 12 to 14 minutes.
Runs of 24 Dec 2026 (schematic, tt, the pump as merged from the steering
branch): at 1e-4 / 1e-17 zero 4.61 ps, ratios 0.986 to 1.117, spread 0.0085
ps; at 5e-4 / 5e-17 (600 CPU s) zero 4.62 ps, ratios 0.977 to 1.253, spread
0.034 ps. Still open: the two settings differ by up to 0.009 fC at a point
(0.3 ps), which moves a ratio at +/-2 ps by up to 0.14 (1.253 at +2 ps,
mid-window, against 1.091); the spread of Q(0) over like cycles does not see
such an error, so cp_resolution holds the bench's repeatability, not its
accuracy. Settings that read the ratio at 2 ps to 0.02 within the budget are
not found yet (before the steering redraw, halving both tolerances took 580
to 944 CPU s and moved the greatest ratio from 1.203 to 1.122).

**Squeezed sources at the top of the window.** Each steering pair's gates
cross near vdd/2. At vctrl = vdd - 0.2 V the NMOS pair passes Idn there only
with its source node nb pulled from 0.405 to 0.052 V, and pa rises from 0.475
to 0.544 V; both sources leave saturation at every edge, and through the
overlap Idn exceeds Iup by 5 to 6 uA. cp_transfer at ss_hot (schematic, 24 Dec
2026): Q(0) -0.292 fC at 0.465 V, zero +9.70 ps, greatest ratio 1.230; at tt
-0.138 fC at 0.5 V, zero +4.62 ps. Attempts (the top level alone at ss_hot,
scratch runs of the bench's deck): 1, steering pairs at 32 fins: +6.70 ps,
greatest ratio 1.194; 2, 32 fins from INVx2 in place of the four INVx1: +4.33
ps, 1.185 there, but the whole bench at ss_hot read -11.54 / -5.66 / +4.33 ps
at 0.2 V / mid-window / 0.465 V (Q(0) +0.350 to -0.136 fC, a wider spread over
the window than the 16-fin pairs' +0.024 to -0.292 fC). It was drawn and
withdrawn: with it cp_transfer at tt
stopped in the supply's ramp (timestep too small at refg). Fix still
needed: the pairs' gates crossing where both switches conduct at every level
(the PMOS gates low, the NMOS gates high), or a source node that moves less
at the crossing; and benches that converge with it.

**Pump offset under mismatch, with the amplifiers' inputs as fingers.** With
A1's and A2's input devices as 16 one-fin fingers, each its own draw of 10 mV
(the corners' vt_sigma; a pair's offset 10 mV x sqrt(2/16) = 3.5 mV sigma),
cp_mismatch still reads 85.4 ps at tt (seed 5, extrapolated; reltol 1e-4,
chgtol 1e-17) and 46.8 ps at ss_hot (seed 6; the bench's settings), against 5
ps (schematic, 24 Dec 2026). Q(0) is -0.12 to -1.51 fC on five seeds of six,
and four dies change their charge at -50 ps by 0.43 to 2.15 fC between the
last two cycles, so they have not settled. Cause, by estimate: the output
and replica stacks (NPU 96, NPQ 24, NNU 48, NNQ 12 fins, three in series,
one draw a device) run near 0.3 uA a fin, in weak inversion, gm / I about
30 /V; 10 mV a device is about 6 mV a stack, 8 mV between a main stack and
its replica, 11 mV over both sides, some 30% of Icp, which the replica servo
cannot see. Times the 55 to 76 ps overlap that is 0.5 fC, 15 to 20 ps. Such
a die's idle mismatch, up to 9 uA, also exceeds A1's 5 uA tail, so A1 loses
dump and the die does not settle. The amplifiers' fingers hold their own
part (3.5 mV of dump offset, about 0.06 fC or 2 ps at 30 uA, from seed 1's
60 mV and 1.0 fC of 22 Dec 2026); the sources' part is not built: about 64
fingers a device (a main-to-replica offset under 1 mV), or a servo that
balances the main sources themselves through dump, and a tail for A1 above
the sources' mismatch.

**Benches without a figure on the merged pump (24 Dec 2026, schematic).** The
cpump bench at tt: both sweeps with en low (leak_up, leak_dn at codes 0 and 2)
stop at vctrl = 0.21 V with no operating point (trouble at xbup, the buffer on
up), so pump_match had no figure. With a 1 TOhm shunt on every node in place
of 10 GOhm the bench reads 3.60% at tt and 3.45% at ss_hot (met; Iup 27.1 and
27.0 uA at mid-window, leakage 20 and 128 nA), but at ff_cold the sweeps with
en low stop at 0.2 to 0.26 V; not fixed. cp_mismatch at ff_cold:
seed 1 stops at 130 ps, in the supply's ramp (timestep too small at refg), and
at tt at the bench's settings seed 2 stops at 185 ps (at a pfd flop node), so
the row has figures only at ss_hot (46.8 ps) and at tt at reltol 1e-4 and
chgtol 1e-17 (85.4 ps). Cause not found; the netlist's new order (the
amplifiers' 120 finger devices, the switch drivers) is the likely one, as in
the failures of operating point above. Not fixed.

**pfd_skew on the pump's switch gates.** Read on the vctrl switch gates
(upsw low, dnsw high), the width skew at tt is 4.42 ps against 1 ps
(pfd_window, schematic, 24 Dec 2026; overlap 55.5 ps, met), where up against dn
read 0.19 ps: the INVx1 on up and on dnb cross vdd/2 at unlike times for a
rising and a falling input. Not fixed; cp_transfer at tt reads Q(0) -0.01 fC at
mid-window, so the gates' skew is not the pump's charge skew.

## Closed-loop tolerances for a 4 ps step (24 Dec 2026)

**Trap at 4 ps with chgtol 1e-16 and trtol 100 still stalls.** On the loop's
lock deck at tt (old pump, hand runs of the first 15 ns) these tolerances ran
without a stall, with 27% fewer Newton iterations than 2.5 ps and the ring
0.026% slow. In whole runs of the loop bench with the redrawn pump (signoff
sim, schematic, 24 Dec 2026) the lock run at tt stalled at 22.3 ns ("timestep
too small", trouble named at xloop.bias_en) after 262 CPU s, and the
first-edge run at ff_cold stalled at 0.44 ns, so both fell back to 2.5 ps.
Cause: the tolerances only move where the stall comes; the fast nets that ring
under trap at 4 ps (Loop bench CPU) are still there. Fix: not kept, in the
loop bench and in the power bench (which had taken the same tolerances from
4 ps); both run at their former steps, and the lock run starts at the step
limit of its first-edge run.

## The loop and power benches under Gear at 4 ps (25 Dec 2026)

**Trap damped with xmu 0.4 still stalls.** On the first-edge deck of the loop
bench at tt (hand runs, schematic, 24 Dec 2026) trap with xmu 0.4 ran to its
end at 4 ps; in the bench itself (signoff sim, 25 Dec 2026), whose search and
tuning then ran under the same option and gave another preset (0.27199 V), the
first-edge run stalled at 1.30 ns at 4 ps. Cause: damping moves where the
fast nets' ringing stops the step (Loop bench CPU), it does not remove it.

**The ring's frequency under each method.** On the first-edge deck of that run
(6 ns, band 1 at 0.27199 V, hand runs, 25 Dec 2026) the ring ran 4.94927 GHz
under trap at 1.25 ps (122 CPU s), 4.93120 under Gear at 4 ps (-0.37%, 55 CPU
s), 4.98714 under trap with xmu 0.3 at 4 ps (+0.77%) and 5.00884 with xmu 0.2
(+1.20%); trap at 2.5 ps had run it about 0.36% fast. Fix: the loop bench's
search, tuning, first-edge and lock runs all take Gear at the 4 ps limit (the
finer limits stay as the fallback), so that the tuned preset is that of the
ring the lock run integrates; the power bench, which tunes through the loop
bench, takes the same method from 4 ps. On the first 20 ns of the lock deck
at tt, run side by side, Gear at 4 ps took 180 CPU s (5020 points, 4.8
iterations a point) against 235 under trap at 2.5 ps (8020 points, 4.1).

Figures before (trap, CI run of c299ca3 and runs of 24 Dec 2026) and after
(Gear at 4 ps, signoff sim at tt, 25 Dec 2026, schematic, on a machine that
helpers' runs loaded to about 9 runs on 8 cores):

| Figure | tt before | tt after | tt cwire 0.30 fF before | after |
|---|---|---|---|---|
| loop lock_ps | 11.13 | 11.06 | 9.63 | 9.56 |
| loop drift_ps_per_cycle | | 0.133 | | 0.205 |
| loop model_error_pct | 3.79 | 2.86 | | 4.11 |
| loop model_error_near_lock_pct | 11.80 | 13.73 | | 10.31 |
| loop cpu_s | 5071 (CI, loaded) | 2149 | 3698 (CI, loaded) | 2046 |
| power total_mw | 1.080 | 1.094 | 1.119 | 1.134 |
| power lock_ps | 7.4 | 11.8 | 10.5 | 8.1 |
| power cpu_s | 774 (alone) | 902 | 726 (alone) | 811 |

The power bench's CPU did not fall: its tuning under Gear took 231 CPU s
against about 160 under trap at 4 ps, and its top level 662 against about 606
alone at 2.5 ps; it keeps Gear so that its preset and top level share one
method.

## The redrawn pump at ff_cold, not merged (24 Dec 2026)

**No operating point at ff_cold.** The pump with both steering pairs driven
from equal INVx1 (make-before-break at both edges) and A1's and A2's inputs as
16 one-fin fingers ran cp_transfer at every corner (zero crossing 4.62 / 9.70 /
3.86 ps at tt / ss_hot / ff_cold, gain ratio 0.977 to 1.253, reltol 5e-4 and
chgtol 5e-17), but at ff_cold its DC runs find no operating point: the cpump
bench's sweeps with en low stop at vctrl 0.2 to 0.26 V, and the model's pump
and bias sweep (en high) stops at vctrl 0.235 V ("timestep too small", trouble
named at xbuf_up.n_m0_g) after gmin and source stepping fail, so the model,
model_ramp and loop benches, which fit the pump at the corner, would give no
figure there (signoff sim, schematic, 24 Dec 2026). pfd_window read on the
pump's switch gates gives a skew of 4.42 / 9.36 / 2.77 ps at tt / ss_hot /
ff_cold. Cause: not found. Fix: not made; the redrawn pump and the transfer
bench at its new settings stay on their branch, and the design keeps the pump
and the transfer bench that CI ran before.


## The transfer bench on main's pump (25 Dec 2026)

**cp_mismatch stopped in the supply's ramp at chgtol 5e-17.** The resolving
transfer bench of the pump-bench branch (reltol 5e-4, chgtol 5e-17, a 1 ps
step free up to 100 ps between the pulses, 56 cycles, own row cp_resolution)
was brought onto main's pump, whose design is unchanged. cp_transfer ran at
every corner, and cp_mismatch at ss_hot gave 67.76 ps, but at tt seed 6 stopped
at 130 ps, in the supply's ramp ("timestep too small", trouble named at refg),
as seed 1 had at ff_cold on the redrawn pump, so the cause is the settings and
not the pump (signoff sim, schematic). Trials on seed 6's deck to 1 ns: chgtol
1e-17, or reltol 1e-4, ran through; without rshunt, or with vntol 1e-7, it
stopped at the same point. The whole seed 6 run took 77 CPU s at either and
read +110.16 and +109.97 ps. Fix: chgtol 1e-17 in the transfer deck's
settings, which cp_mismatch reads; cp_mismatch then ran at tt (110.2 ps) and
ss_hot (67.28 ps), seeds 1 to 5 within 0.5 ps of their runs at 5e-17.

**The gain ratio at +/-2 ps follows chgtol.** At chgtol 5e-17 cp_transfer read
a greatest ratio of 1.203 at tt (+2 ps, mid-window), 1.182 at ss_hot and 1.154
at ff_cold; at 1e-17, 1.129 / 1.122 / 1.144, while the zero crossing moved by
0.05 ps or less (7.06 / 9.26 / 5.80 ps against 7.06 / 9.24 / 5.75). At +2 ps the
charge moved by 0.007 fC (a ratio of 0.11) between the two, and the spread of
Q(0) over a level's three zero cycles (0.02 to 0.16 ps at either) does not see
it, so cp_resolution holds the bench's repeatability, not its accuracy, as on
the redrawn pump (Pump steering and matching: the transfer bench's step). The
ratios fall toward 1 as the tolerances tighten (1.00 at chgtol 1e-19 on the
pump alone, design review J1), so by that trend the bench's error at 1e-17
reads the greatest ratio high, not low. A hand run of the bench's tt deck at
reltol 1e-4 and chgtol 1e-17 (670 CPU s, schematic, 25 Dec 2026) read zero
7.07 ps and ratios 0.989 to 1.116 against the bench's 7.06 ps and 0.989 to
1.129: at +/-2 ps the two differ by 0.031 in ratio at most (0.002 fC), so the
bench at chgtol 1e-17 reads a ratio at 2 ps to about 0.03.
