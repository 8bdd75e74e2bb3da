# qclk_ctrl, the controller

qclk_ctrl brings the loop up from reset, chooses the oscillator band, waits for
lock, trims the Q and Qb skew, and reads frequency, duty cycle and I/Q phase
error into registers on request. It is synthesisable SystemVerilog in `rtl/`,
one module a file, and runs from two clocks:

| Clock | Source | Logic |
|---|---|---|
| clk_ref | reference after the pfd's input inverters, 250 to 312.5 MHz | everything but the two below |
| clk_div4 | divider /4 tap, f_vco/4, 1.0 to 2.0 GHz in lock | the divider counter, the lost-reference watchdog |

Each clock has its own reset synchroniser, so reset asserts at once and
releases on the second edge of that clock. The /4 domain reaches the reference
domain through two-flop synchronisers only: a toggle handshake for the counter,
whose 16-bit value is stable while it is read, the watchdog's flag, and bit 3 of
a free-running divider count.

| Module | Job |
|---|---|
| startup | Sequencer: bias, ring, preset and band search, pump, lock wait, trim, done |
| band_search | Binary search for the fastest band counting at most 127 |
| freq_count | Divider count over 2^k reference cycles, with its handshake |
| lock_detect | Lock after 32 clean cycles, loss after 4 flags in any 8 |
| watchdog | Lost reference (divider side) and stopped divider (reference side) |
| chop_search | Ladder search of the detector in four chop states |
| quad_trim | Duty correction and successive approximation of trim_q, then trim_qb |
| monitor | Frequency, four duties and two XOR phases |
| bist | A monitor reading over a 32-cycle window held against the limit registers |
| regs | Register file |

## Ports

| Port | Dir | Meaning |
|---|---|---|
| clk_ref | in | reference clock |
| rst_n | in | asynchronous reset, active low |
| clk_div4 | in | divider /4 tap |
| ld | in | pfd lock-window flag, 1 when ref and fb are apart by more than the window, sampled on clk_ref |
| cmp_out | in | comparator decision, latched on the rising edge of cmp_clk |
| reg_we, reg_addr[3:0], reg_wdata[7:0] | in | register write, on clk_ref |
| reg_rdata[7:0] | out | register read, combinational on reg_addr |
| bias_en, ring_en, preset, cp_en | out | bias and ring enables, filter preset, pump enable |
| band[2:0] | out | band code, 0 the fastest |
| icp[1:0] | out | pump current code, from register 0x1 |
| trim_q[4:0], trim_qb[4:0] | out | skew trim of the Q and Qb buffers, 16 at mid-scale |
| sel[2:0], pol | out | detector selection and polarity |
| swap, cmp_clk | out | comparator chop and clock |
| ladder[5:0] | out | ladder code |
| lock | out | lock flag |

## Start-up

With enable set (its reset value), the sequencer runs the states below. The
waits are parameters of `startup` and `band_search`; the cycle counts are those
of the loop bench at 250 MHz.

| State | Outputs | Leaves when | Cycles |
|---|---|---|---|
| OFF | all off | enable | 3 after reset release |
| BIAS | bias_en, preset high | BIAS_CYCLES | 10 |
| RING | bias_en, ring_en, preset high | RING_CYCLES | 80 |
| BAND | preset high, pump off | PRESET_CYCLES, then the search ends | 64 + 143 (3 steps) |
| ACQUIRE | pump on | lock | 64 in the loop bench |
| TRIM | pump on, lock | both pairs trimmed | 789 |
| DONE | pump on, lock | a restart | |
| HALT | preset high, pump off | a restart | |

Bias and ring together take 360 ns at 250 MHz, because the ring's fixed current
settles through its 2 MOhm, 4 pF filter in about 300 ns from bias enable; the
preset is high from the start, so vctrl reaches vpreset in the same time. A
restart goes back to BAND with bias and ring left on. The search starts
PRESET_CYCLES (64) after BAND is entered, since a restart comes from the lock
point and C1 follows the preset gate through R1. It comes from ctrl.restart, from loss of lock in TRIM or
DONE, from either watchdog while the pump is on, or from ACQUIRE when no lock
comes within ACQUIRE_CYCLES (1024). Clearing enable returns to OFF at once.

**Band search.** With vctrl held at the preset, each step sets a band, waits
10 cycles, and counts clk_div4 over 32 reference cycles; the target count is
128. The search keeps the lowest band code whose count is at most 127, in three
steps (the count falls as the code rises). When the search ends on band 7
without having counted it, a fourth step counts it. Band fail is set when band
7 counts over 127 (the sequencer then tries band 7 anyway) or when the chosen
band counts under 32, a dead ring; the sequencer then halts with the preset
high. A live ring counts at least 79 (3.1 GHz at 312.5 MHz), and under 32 the
stopped-divider watchdog could not tell the ring from a stopped one. The result
is written to register 0x1. With ctrl.force band set, the band comes from
register 0x1, the search is skipped and the preset is held for PRESET_CYCLES.

**Lock.** ld is sampled once on clk_ref, since the pfd retimes it there. Lock is
declared after 32 consecutive samples at 0, and lost after 4 samples at 1 in
any 8. The lock output is also gated by the lost-reference flag from the
divider side, so that it drops while the reference is stopped.

**Watchdogs.** On the divider side, no reference edge (a toggle at fref/2) for
16 divider cycles sets the lost-reference flag, which drops lock at once and
asks for a restart when the reference returns. On the reference side, bit 3 of
a free-running divider count that does not change for 8 reference cycles
restarts the sequencer. Both restart only while the pump is on; either sets the
watchdog status bit, which ctrl.restart clears.

## Detector readings

Every reading is a chopped ladder search. For a given selection, chop_search
runs one 6-bit successive approximation of the ladder code in each of the four
states (swap, pol) = 00, 10, 01, 11, and returns the sum of the four codes, a
code k read with pol = 1 counting as 64 - k. The sum is four times the reading
in ladder steps about 128, with the comparator's and the detector's offsets
cancelled. An XOR reading exchanges the detector's two inputs with the swap
(sel 000 and 001, or 010 and 011), so that a delay difference between its two
input paths cancels as well. The selection and polarity settle 4 cycles, the
ladder and swap 1 cycle; cmp_clk is then high for one cycle, and cmp_out is
sampled on the edge that ends it. A duty search takes 55 cycles, an XOR
search 61, since the detector settles again at each chop state.

One ladder step is vdd/360, so 0.5 deg of XOR phase or 0.278% of duty. The
XOR's mean reads the mean of the rising and falling spacings, which differs
from the rising spacing by 180 deg times the pair's duty difference, so the
rising-edge error in ladder steps is

    e = (S_xor - 128)/4 - (S_second - S_first)/4

where S are the sums of the XOR and of the duties of the pair's first (I or Ib)
and second (Q or Qb) outputs.

**Trim.** After lock, quad_trim reads the duties of I and Q, then sets trim_q by
a 5-bit successive approximation: each step reads the XOR of I and Q at the
trial code and clears the trial bit when e > 0, since a larger code delays Q.
Of the last code kept and the last code cleared (the result plus one), the one
with the smaller |e| is kept. Ib and Qb follow with trim_qb. Trim fail is set
when either code ends at 0 or 31. With ctrl.force trim set, the codes come from
registers 0x3 and 0x4 and the trim is skipped. Each step sums four full ladder
searches rather than four single decisions against a fixed ladder, because four
votes tie whenever the error is smaller than the comparator offset.

**Monitor.** ctrl.start monitor runs, once the sequencer rests (OFF, DONE or
HALT), a count over 2^k reference cycles (k from register 0x7) into freq, then
the duty of I, Q, Ib and Qb and the XOR phase of both pairs. The results are
rounded to whole steps. Register 0x8 shows the duty of the output chosen by
bits 5:4 of register 0x7, and register 0x9 the rising-edge error of the pair
chosen by bit 6. A restart of the sequencer abandons the monitor.

ctrl.start qerr (bit 6) reads qerr alone: the duties of the two outputs of the
pair that bit 6 of register 0x7 selects when it starts, and that pair's XOR,
with no frequency count: 3 of the 6 ladder readings, about 174 reference
cycles against 385 (logic bench, RTL). It writes the same registers as a whole
reading and leaves the others as they were. A whole reading asked in the same
cycle, or while a qerr reading waits, wins. With bit 7 of register 0x7 set, it
reads the XOR alone against the pair's last duty readings, about 62 cycles, as
the trim does between its trial codes.

**BIST.** ctrl.start BIST (bit 5) asks for one whole monitor reading with a
32-cycle frequency window, held against the three limit registers when it ends.
The BIST uses its own window: while it waits or runs, the monitor takes 2^5
cycles in place of window bits 3:0, and the window register is neither read nor
written, so it reads afterwards as the user left it. Like a monitor request, it
waits until the sequencer rests (OFF, DONE or HALT), and it goes first when a
monitor or qerr-alone request waits with it, which then runs after it. A restart
that cuts its reading short sends it back to wait, and it runs again from the
start once the sequencer rests. A start while a BIST waits or runs adds nothing.
Its reading is a whole monitor reading, so it sets monitor done and leaves its
readings in registers 0x5 to 0x9 (the count over 32 cycles), where the reading
that failed can be found. At rest it takes 388 to 390 reference cycles from the
write of ctrl to BIST done (tb/tb_bist_replay.sv in Icarus, RTL).

The limits, each the largest magnitude that passes, so that a reading exactly
at its limit passes and one step over it is flagged:

| Limit | Flagged when | One step | Reset value |
|---|---|---|---|
| lim_freq | \|count - 128\| > lim_freq, count in /4 counts over the 32-cycle window (saturating at 65535) | 1/128 of the frequency, 0.78%, 39 MHz at 5 GHz | 2 (1.6%) |
| lim_duty | \|duty code\| > lim_duty for any of I, Q, Ib and Qb (duty minus 50%, signed) | 0.278% of duty | 7 (1.94%) |
| lim_qerr | \|qerr code\| > lim_qerr for either pair (rising-edge error from 90 deg, signed) | 0.5 deg | 4 (2.0 deg) |

The expected count is 128 in lock whatever the reference: the loop holds
f_vco = 16 f_ref, the /4 tap runs at f_vco/4 = 4 f_ref, and freq_count counts its
edges over 32 reference cycles, as the band search does (freq_count.sv,
band_search.sv). Its two-flop handshake reads 127 to 129 in lock (logic bench,
"freq = 128 +/- 1"), which the reset limit of 2 covers. A code of -128 counts
as 128. The reset values of lim_duty and lim_qerr sit at the duty_cycle and
quad_error rows of the specification (2.0% and 2.0 deg).

## Registers

| Addr | Name | Bits | Reset | Contents |
|---|---|---|---|---|
| 0x0 | ctrl | 0 | 1 | enable |
| | | 1 | 0 | restart, self-clearing |
| | | 2 | 0 | force band |
| | | 3 | 0 | force trim |
| | | 4 | 0 | start monitor, self-clearing |
| | | 5 | 0 | start BIST, self-clearing |
| | | 6 | 0 | start qerr alone, self-clearing |
| 0x1 | band | 2:0 | 0 | chosen or forced band |
| | | 5:4 | 0 | Icp code: 30, 45, 60, 90 uA |
| 0x2 | status | 0 to 7 | 0 | lock, band fail, trim done, trim fail, monitor done, BIST fail, watchdog, BIST done |
| 0x3, 0x4 | trim_q, trim_qb | 4:0 | 16 | result or forced trim code |
| 0x5, 0x6 | freq_lo, freq_hi | 7:0 | 0 | /4 count over the window, saturating at 65535 |
| 0x7 | window | 3:0 | 5 | window, 2^k reference cycles |
| | | 5:4 | 0 | duty source: I, Q, Ib, Qb |
| | | 6 | 0 | qerr source: I/Q, Ib/Qb |
| | | 7 | 0 | qerr alone keeps the duties: it reads the XOR alone, against the pair's last duty readings (62 reference cycles against 174) |
| 0x8 | duty | 7:0 | 0 | duty minus 50%, signed, 0.278% a step |
| 0x9 | qerr | 7:0 | 0 | rising-edge spacing minus 90 deg, signed, 0.5 deg a step |
| 0xa | lim_freq | 7:0 | 2 | BIST: largest \|count - 128\| that passes, in /4 counts over 32 reference cycles |
| 0xb | lim_duty | 7:0 | 7 | BIST: largest \|duty code\| that passes, over I, Q, Ib and Qb |
| 0xc | lim_qerr | 7:0 | 4 | BIST: largest \|qerr code\| that passes, over I/Q and Ib/Qb |

Status, freq, duty and qerr are read only, and unused addresses read 0. BIST
fail and BIST done clear when a BIST starts; BIST fail is set with BIST done
when any reading lies outside its limit. The
band search and the trim write their results into registers 0x1 and 0x3, 0x4;
a register write in the same cycle wins.

## Co-simulation

`rtl/qclk_ctrl_cosim.sv` wraps the controller for ngspice's d_cosim with Icarus
(`.model ctl d_cosim simulation="ivlng" sim_args=["qclk_ctrl_cosim.vvp"]`). It
has one input vector, din[17:0] = {reg_wdata, reg_addr, reg_we, cmp_out, ld,
clk_div4, rst_n, clk_ref}, and the outputs {reg_rdata, lock, ladder, cmp_clk,
swap, pol, sel, trim_qb, trim_q, icp, band, cp_en, preset, ring_en, bias_en} as
bits 39:0. The Icarus shim carries at most 32 bits a port, so the outputs are
two ports, bits 39:32 and 31:0. In the deck, list the nodes most significant
bit first: din17 to din0, then dout39 to dout0. Set d_cosim's delay, which is
1 ns by default, as every bridge delay (1 ps here). `make cosim-smoke` builds the
image and runs `tb/cosim_smoke.sp`, which drives clk_ref and rst_n through
adc_bridge and checks bias_en through dac_bridge.

## Verification

`make logic-bench` (the command bench `logic`) compiles the RTL with Icarus and
runs two benches. `tb/tb_qclk_ctrl.sv` closes the loop around the controller
with a behavioural oscillator of 8 bands, a phase-frequency detector and filter
on edge times, an ld generator with a two-sided window of 60 ps, and a
behavioural detector, ladder and comparator with settable duties, skews and
offsets. It counts a decision taken before its settling time as an error, and
checks the order of the chop states. It names each check as it runs and prints
`logic.failures`. `tb/tb_reset.sv` sets every input unknown, asserts reset with
and without clocks, and prints `logic.unknown_outputs`.

| Case | Result |
|---|---|
| Start-up at 250 MHz (4 GHz) | lock 1.45 us after reset, band 5 as expected, 286 cycles of preset through the ring wait, the settling and the search |
| Trim, zero skew | codes 16 and 16 in 789 cycles |
| Monitor in lock | freq 128 over 32 cycles, 1024 over 256 |
| Reference stopped, back at 312.5 MHz | lock drops 20 ns after the last edge, new search picks band 3, lock at 5 GHz |
| Reference steps to 312.5 MHz in lock | lock drops in 7 cycles, relock on band 3; a monitor asked during the trim runs after it |
| Divider stopped, ld held at 0 | lock drops in 11 cycles, then halts as a dead ring |
| F1: fb 40 ps late or early | locks |
| F1: fb 100 ps late or early, VCO 1% slow | never locks |
| F1: 31 and 32 clean cycles, 3 and 4 flags in 8 | no lock, lock, held, lost |
| F2: band 4 counting 126.5 and 128.5 | band 4 and band 5 |
| No band qualifies, dead ring, ring at 15% | band fail (band 7), band fail and halt |
| Skew +15 and -15 deg | trim fail at codes 0 and 31 |
| F5: duties 49.5/51.5% and 51/49% with skews of 4 and -3 deg | -0.40 and -0.25 deg after trim (3.6 deg uncorrected) |
| F6: comparator offset 6 deg, detector offset 1% | -0.05 and 0.05 deg after trim |
| Monitor over -6 to +6 deg with those offsets | qerr within 0.05 deg of the true rising-edge error |
| BIST asked in lock, and during start-up | runs once the sequencer rests; every reading inside the reset limits (count 128, duty and qerr 0): no flag |
| BIST, every limit at its reading (0, 0, 0) | no flag; the window register (256 cycles) kept, the count over 32 cycles |
| BIST, duty of I, Q, Ib, Qb in turn 9.3 steps off 50%, alternate signs | reads +10, -9, +10, -9: flag at lim_duty 7; at lim_duty 9, no flag; at 8, flag |
| BIST, skew of Q +3.3 deg, then of Qb -3.3 deg | qerr +7 and -6: flag at lim_qerr 4; at lim_qerr 7 and 6, no flag; at 6 and 5, flag |
| BIST, loop opened in lock, oscillator 3% slow, ld held clean | count 124: flag at lim_freq 2; at 4, no flag; at 3, flag |
| BIST cut short by a restart | not done; runs again after relock and trim, no flag |

Both figures are 0 (bench logic, 132 checks in tb_qclk_ctrl and 2 in
tb_reset, RTL in Icarus, run of 23 Dec 2026 on the commit that adds the BIST).
The run takes 3 CPU s.

The monitor bench runs the BIST again on the readings that its own
transistor and co-simulation runs produced (README, Benches): tb/tb_bist_replay.sv
holds qclk_ctrl at rest in OFF, forces the monitor's duty and qerr outputs to
the given codes, lets freq_count count a /4 clock of the given period, and reads
back the status, the readings and the window register; qclk/bist.py judges
each flag. On the 21 reading sets of its run at tt (seven dies at three skews;
monitor bench, schematic, 23 Dec 2026, commit 07793d0) no flag was wrong in 104
runs (bist_misflags 0).

## Synthesis and timing

`make logic-synth` reads the RTL with Yosys's read_slang and synthesises
qclk_ctrl to generic cells; it fails on any latch. The result has 2609 cells,
417 of them flip-flops, with the BIST (2248 cells before it; make logic-synth,
23 Dec 2026). For timing, treat the two clocks as asynchronous. The
counter value (freq_count's div_count to count) is read only after the toggle
handshake, so it needs a maximum delay of one reference period rather than a
same-clock path, and the lock output's gating by the lost-reference flag is a
status path.
