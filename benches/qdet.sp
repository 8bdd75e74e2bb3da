qdet: quadrature detector readings, linearity and settling

* phase period, source edges, end of the reading window
.param per=200p edge=15p read=0.8n
* what each run sets by alterparam: Q's lag beyond 90 deg, the select code,
* pol before and after read, the comparator's decision time and the stop time
.param skew=0 sel0=0 sel1=0 sel2=0 pol0=0 pol1=0 decide=1 stop={read}
* start the filter at the reading: (90 + skew) / 180 of vdd, mirrored for pol 1
.param ratio={(90 + skew*(1 - 2*pol0))/180} shift={skew/360*per}
.csparam stop={stop}

* supplies: the bench's, and the detector's own to read its power
vbench vbench 0 {vdd}
vdet_supply vdd_det 0 {vdd}

* phase buffer stand-ins: a pulse through 100 Ohm into a kit inverter. Each
* source starts mid-cycle at its own level, so the XOR is right from t = 0;
* the inverter flips it, so I rises at per/2, Q a quarter period plus the
* skew later, Ib and Qb half a period after them.
vs_i s_i 0 pulse({vdd} 0 0 {edge} {edge} {per/2-edge} {per})
rs_i s_i d_i {100*rscale}
xphase_i 0 vbench d_i i INVx2_ASAP7_75t_R
cwd_i d_i 0 {cwire}
cw_i i 0 {cwire}
vs_q s_q 0 pulse({vdd} 0 {per/4+shift} {edge} {edge} {per/2-edge} {per})
rs_q s_q d_q {100*rscale}
xphase_q 0 vbench d_q q INVx2_ASAP7_75t_R
cwd_q d_q 0 {cwire}
cw_q q 0 {cwire}
vs_ib s_ib 0 pulse(0 {vdd} 0 {edge} {edge} {per/2-edge} {per})
rs_ib s_ib d_ib {100*rscale}
xphase_ib 0 vbench d_ib ib INVx2_ASAP7_75t_R
cwd_ib d_ib 0 {cwire}
cw_ib ib 0 {cwire}
vs_qb s_qb 0 pulse(0 {vdd} {per/4+shift} {edge} {edge} {per/2-edge} {per})
rs_qb s_qb d_qb {100*rscale}
xphase_qb 0 vbench d_qb qb INVx2_ASAP7_75t_R
cwd_qb d_qb 0 {cwire}
cw_qb qb 0 {cwire}

* select bits through kit buffers; pol steps in 20 ps at read
vc_sel0 c_sel0 0 {sel0*vdd}
xbit_sel0 0 vbench c_sel0 sel0 BUFx2_ASAP7_75t_R
cw_sel0 sel0 0 {cwire}
vc_sel1 c_sel1 0 {sel1*vdd}
xbit_sel1 0 vbench c_sel1 sel1 BUFx2_ASAP7_75t_R
cw_sel1 sel1 0 {cwire}
vc_sel2 c_sel2 0 {sel2*vdd}
xbit_sel2 0 vbench c_sel2 sel2 BUFx2_ASAP7_75t_R
cw_sel2 sel2 0 {cwire}
vc_pol c_pol 0 pwl(0 {pol0*vdd} {read} {pol0*vdd} {read+20p} {pol1*vdd})
xbit_pol 0 vbench c_pol pol BUFx2_ASAP7_75t_R
cw_pol pol 0 {cwire}

* detector under test
xdet i q ib qb sel0 sel1 sel2 pol vdet vdd_det 0 quad_det
cw_vdet vdet 0 {cwire}

* comparator load, with the ladder as a resistive source at mid-scale; its
* clock is held in reset until decide, where it makes one decision (clk
* rises through the inverter at decide)
vs_clk s_clk 0 pulse({vdd} 0 {decide-edge/2} {edge} {edge} 1n 4n)
rs_clk s_clk d_clk {100*rscale}
xclk 0 vbench d_clk clk INVx2_ASAP7_75t_R
xswap 0 vbench 0 swap BUFx2_ASAP7_75t_R
rladder_top vbench vref {36k*rscale}
rladder_bottom vref 0 {36k*rscale}
xcmp vdet vref swap clk cmp_out vbench 0 chop_cmp
xlogic 0 vbench cmp_out logic_in INVx1_ASAP7_75t_R
cw_clk clk 0 {cwire}
cw_swap swap 0 {cwire}
cw_vref vref 0 {cwire}
cw_out cmp_out 0 {cwire}

* start the filter near its reading
.ic v(xdet.f1)={ratio*vdd} v(vdet)={ratio*vdd}

* abstol 10 pA: the filter's current is read to a few nA. Sparse 1.3, not
* KLU: with KLU's ordering Newton finds no operating point for sel 100 at
* ff_cold, and the readings at ss_hot move by 2e-5 of vdd
.option method=trap abstol=1e-11
.save v(vdet) v(i) v(q) v(ib) v(qb) v(xdet.x) v(xdet.f1) i(vdet_supply)
+ v(xdet.at) v(xdet.ac) v(xdet.bt) v(xdet.bc)

.control
set num_threads=1
* print end and stop times, then resource use

* sel 000 (XOR of I and Q), pol 0, at 90 deg
tran 2p $&stop 0 2p
wrdata qdet_90_00.dat v(vdet) v(i) v(q) v(ib) v(qb) v(xdet.x) v(xdet.f1) i(vdet_supply) v(xdet.at) v(xdet.ac) v(xdet.bt) v(xdet.bc)
let reached_end = time[length(time) - 1]
print reached_end
print stop
rusage everything

* sel 001 (I and Q exchanged), pol 0
alterparam sel0=1
reset
tran 2p $&stop 0 2p
wrdata qdet_90_10.dat v(vdet) v(i) v(q) v(ib) v(qb) v(xdet.x) v(xdet.f1) i(vdet_supply) v(xdet.at) v(xdet.ac) v(xdet.bt) v(xdet.bc)
let reached_end = time[length(time) - 1]
print reached_end
print stop
rusage everything

* sel 001, pol 1
alterparam pol0=1
alterparam pol1=1
reset
tran 2p $&stop 0 2p
wrdata qdet_90_11.dat v(vdet) v(i) v(q) v(ib) v(qb) v(xdet.x) v(xdet.f1) i(vdet_supply) v(xdet.at) v(xdet.ac) v(xdet.bt) v(xdet.bc)
let reached_end = time[length(time) - 1]
print reached_end
print stop
rusage everything

* sel 000, pol 1
alterparam sel0=0
reset
tran 2p $&stop 0 2p
wrdata qdet_90_01.dat v(vdet) v(i) v(q) v(ib) v(qb) v(xdet.x) v(xdet.f1) i(vdet_supply) v(xdet.at) v(xdet.ac) v(xdet.bt) v(xdet.bc)
let reached_end = time[length(time) - 1]
print reached_end
print stop
rusage everything

* sel 100 (duty of I), pol 0
alterparam sel2=1
alterparam pol0=0
alterparam pol1=0
reset
tran 2p $&stop 0 2p
wrdata qdet_90_40.dat v(vdet) v(i) v(q) v(ib) v(qb) v(xdet.x) v(xdet.f1) i(vdet_supply) v(xdet.at) v(xdet.ac) v(xdet.bt) v(xdet.bc)
let reached_end = time[length(time) - 1]
print reached_end
print stop
rusage everything

* sel 100, pol 1
alterparam pol0=1
alterparam pol1=1
reset
tran 2p $&stop 0 2p
wrdata qdet_90_41.dat v(vdet) v(i) v(q) v(ib) v(qb) v(xdet.x) v(xdet.f1) i(vdet_supply) v(xdet.at) v(xdet.ac) v(xdet.bt) v(xdet.bc)
let reached_end = time[length(time) - 1]
print reached_end
print stop
rusage everything

* sel 000 from 84 to 96 deg, both pol states: the reading's linearity
alterparam sel2=0
alterparam skew=-6
alterparam pol0=0
alterparam pol1=0
reset
tran 2p $&stop 0 2p
wrdata qdet_lin_84_0.dat v(vdet) v(i) v(q) v(ib) v(qb) v(xdet.x) v(xdet.f1) i(vdet_supply) v(xdet.at) v(xdet.ac) v(xdet.bt) v(xdet.bc)
let reached_end = time[length(time) - 1]
print reached_end
print stop
rusage everything

alterparam skew=-6
alterparam pol0=1
alterparam pol1=1
reset
tran 2p $&stop 0 2p
wrdata qdet_lin_84_1.dat v(vdet) v(i) v(q) v(ib) v(qb) v(xdet.x) v(xdet.f1) i(vdet_supply) v(xdet.at) v(xdet.ac) v(xdet.bt) v(xdet.bc)
let reached_end = time[length(time) - 1]
print reached_end
print stop
rusage everything

alterparam skew=-3
alterparam pol0=0
alterparam pol1=0
reset
tran 2p $&stop 0 2p
wrdata qdet_lin_87_0.dat v(vdet) v(i) v(q) v(ib) v(qb) v(xdet.x) v(xdet.f1) i(vdet_supply) v(xdet.at) v(xdet.ac) v(xdet.bt) v(xdet.bc)
let reached_end = time[length(time) - 1]
print reached_end
print stop
rusage everything

alterparam skew=-3
alterparam pol0=1
alterparam pol1=1
reset
tran 2p $&stop 0 2p
wrdata qdet_lin_87_1.dat v(vdet) v(i) v(q) v(ib) v(qb) v(xdet.x) v(xdet.f1) i(vdet_supply) v(xdet.at) v(xdet.ac) v(xdet.bt) v(xdet.bc)
let reached_end = time[length(time) - 1]
print reached_end
print stop
rusage everything

alterparam skew=3
alterparam pol0=0
alterparam pol1=0
reset
tran 2p $&stop 0 2p
wrdata qdet_lin_93_0.dat v(vdet) v(i) v(q) v(ib) v(qb) v(xdet.x) v(xdet.f1) i(vdet_supply) v(xdet.at) v(xdet.ac) v(xdet.bt) v(xdet.bc)
let reached_end = time[length(time) - 1]
print reached_end
print stop
rusage everything

alterparam skew=3
alterparam pol0=1
alterparam pol1=1
reset
tran 2p $&stop 0 2p
wrdata qdet_lin_93_1.dat v(vdet) v(i) v(q) v(ib) v(qb) v(xdet.x) v(xdet.f1) i(vdet_supply) v(xdet.at) v(xdet.ac) v(xdet.bt) v(xdet.bc)
let reached_end = time[length(time) - 1]
print reached_end
print stop
rusage everything

alterparam skew=6
alterparam pol0=0
alterparam pol1=0
reset
tran 2p $&stop 0 2p
wrdata qdet_lin_96_0.dat v(vdet) v(i) v(q) v(ib) v(qb) v(xdet.x) v(xdet.f1) i(vdet_supply) v(xdet.at) v(xdet.ac) v(xdet.bt) v(xdet.bc)
let reached_end = time[length(time) - 1]
print reached_end
print stop
rusage everything

alterparam skew=6
alterparam pol0=1
alterparam pol1=1
reset
tran 2p $&stop 0 2p
wrdata qdet_lin_96_1.dat v(vdet) v(i) v(q) v(ib) v(qb) v(xdet.x) v(xdet.f1) i(vdet_supply) v(xdet.at) v(xdet.ac) v(xdet.bt) v(xdet.bc)
let reached_end = time[length(time) - 1]
print reached_end
print stop
rusage everything

* sel 000 at 96 deg: pol steps from 0 to 1 at read; the comparator decides
* after 12.8 ns of settling and 1 ns of final reading, and the run goes on
* for 1 ns to catch its kick
alterparam pol0=0
alterparam pol1=1
alterparam skew=6
alterparam decide=14.6n
alterparam stop=15.6n
reset
tran 2p $&stop 0 2p
wrdata qdet_96.dat v(vdet) v(i) v(q) v(ib) v(qb) v(xdet.x) v(xdet.f1) i(vdet_supply) v(xdet.at) v(xdet.ac) v(xdet.bt) v(xdet.bc)
let reached_end = time[length(time) - 1]
print reached_end
print stop
rusage everything
.endc
.end
