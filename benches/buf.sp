buf: phase buffer delay, duty and trim

.param period=200p edge=25p high=0.55
.param window={2*period} tcount={6*period + period/2}

vdut vbuf 0 {vdd}                 $ the buffer alone, for its power
vaux vaux 0 {vdd}                 $ the trim drivers and the load

* ring-like clock: 25 ps edges, starting at its mean so that the coupling
* capacitor begins charged, through 1 kOhm of source resistance
vring src 0 pwl(0 {high/2} {edge/2} {high} {edge} {high} {period/2} {high} {period/2 + edge} 0
+ {period} 0 {period + edge} {high}) r={edge}
rring src ring 1k

* trim code: 16 until tcount, then a binary count, one code a window; bit n
* is a square wave of 2^(n+1) windows with 10 ps edges. The count wraps at
* 14.1 ns, after the last cycle read.
vbit0 code0 0 pulse(0 {vdd} {tcount + window} 10p 10p {window - 10p} {2*window})
vbit1 code1 0 pulse(0 {vdd} {tcount + 2*window} 10p 10p {2*window - 10p} {4*window})
vbit2 code2 0 pulse(0 {vdd} {tcount + 4*window} 10p 10p {4*window - 10p} {8*window})
vbit3 code3 0 pulse(0 {vdd} {tcount + 8*window} 10p 10p {8*window - 10p} {16*window})
vbit4 code4 0 pulse({vdd} 0 {tcount} 10p 10p {16*window - 10p} {32*window})
xbit0 0 vaux code0 t0 BUFx2_ASAP7_75t_R   $ the trim bits come from kit logic
xbit1 0 vaux code1 t1 BUFx2_ASAP7_75t_R
xbit2 0 vaux code2 t2 BUFx2_ASAP7_75t_R
xbit3 0 vaux code3 t3 BUFx2_ASAP7_75t_R
xbit4 0 vaux code4 t4 BUFx2_ASAP7_75t_R

xdut ring out t0 t1 t2 t3 t4 vbuf 0 phase_buf

cload out 0 20f                   $ wire and the next block's input
xnext 0 vaux out next INVx2_ASAP7_75t_R

* Sparse, not KLU: at the operating point KLU finds the matrix singular at
* a kit buffer's internal node (xbit4.n_y_7) and its gmin and source stepping
* fail (tt, this deck), where Sparse gets through by dynamic gmin stepping.
.option method=trap

.control
set num_threads=1

* trim sweep: 6 settling cycles, 32 codes of two cycles, one more cycle
let stop = 14.2n
tran 1p $&stop
let reached = time[length(time) - 1]
echo "buf_trim ran to $&reached s of $&stop s"
rusage time
wrdata buf_trim.dat v(ring) v(out) i(vring) i(vdut)

* swing 0.50 V at code 16
alterparam high=0.50
reset
let stop = 1.3n
tran 1p $&stop
let reached = time[length(time) - 1]
echo "buf_swing_low ran to $&reached s of $&stop s"
rusage time
wrdata buf_swing_low.dat v(ring) v(out) i(vring) i(vdut)

* swing 0.60 V at code 16
alterparam high=0.60
reset
let stop = 1.3n
tran 1p $&stop
let reached = time[length(time) - 1]
echo "buf_swing_high ran to $&reached s of $&stop s"
rusage time
wrdata buf_swing_high.dat v(ring) v(out) i(vring) i(vdut)

rusage everything
.endc
.end
