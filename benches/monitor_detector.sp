monitor: detector levels
.include monitor_detector_run.spice

.param fin=5e9 tin={1/fin}
.param swing=0.55 sharp=2.8
.csparam tstop={tstop}

vdd vdd 0 {vdd}

* ring stand-in: 0 to 0.55 V, 25 ps edges (10 to 90%), in quadrature; the
* swing grows from the mean over the first 100 ps, so that the AC-coupled
* first stages start at their bias
.func grow(t) {min(t/100p, 1)}
bp0 s_p0 0 v={swing/2*(1+grow(time)*tanh(sharp*sin(2*pi*fin*time)))}
bp90 s_p90 0 v={swing/2*(1+grow(time)*tanh(sharp*sin(2*pi*fin*(time - tin/4))))}
bp180 s_p180 0 v={swing/2*(1+grow(time)*tanh(sharp*sin(2*pi*fin*(time - tin/2))))}
bp270 s_p270 0 v={swing/2*(1+grow(time)*tanh(sharp*sin(2*pi*fin*(time - 3*tin/4))))}
rp0 s_p0 p0 1k
rp90 s_p90 p90 1k
rp180 s_p180 p180 1k
rp270 s_p270 p270 1k

* trim bits: sources through 1.2 kOhm, the kit buffer's output; Q and Qb
* share the skew's code
vmid_lo s_mid_lo 0 0
rmid_lo s_mid_lo mid_lo 1.2k
vmid_hi s_mid_hi 0 {vdd}
rmid_hi s_mid_hi mid_hi 1.2k
rtq0 code_q0 tq0 1.2k
rtq1 code_q1 tq1 1.2k
rtq2 code_q2 tq2 1.2k
rtq3 code_q3 tq3 1.2k
rtq4 code_q4 tq4 1.2k
rtqb0 code_q0 tqb0 1.2k
rtqb1 code_q1 tqb1 1.2k
rtqb2 code_q2 tqb2 1.2k
rtqb3 code_q3 tqb3 1.2k
rtqb4 code_q4 tqb4 1.2k

* phase buffers: I and Ib at mid-scale
xbuf_i p0 i mid_lo mid_lo mid_lo mid_lo mid_hi vdd 0 phase_buf
xbuf_q p90 q tq0 tq1 tq2 tq3 tq4 vdd 0 phase_buf
xbuf_ib p180 ib mid_lo mid_lo mid_lo mid_lo mid_hi vdd 0 phase_buf
xbuf_qb p270 qb tqb0 tqb1 tqb2 tqb3 tqb4 vdd 0 phase_buf

* loads: divider input on I, dummies on the others
xdiv_i i div_i div_ib vdd 0 tspc_div2
xdummy_q q dummy_q dummy_qn vdd 0 tspc_div2
xdummy_ib ib dummy_ib dummy_ibn vdd 0 tspc_div2
xdummy_qb qb dummy_qb dummy_qbn vdd 0 tspc_div2

* detector, loaded by the comparator held in reset; the ladder at
* mid-scale stands in as two resistors
xdet i q ib qb mon_sel0 mon_sel1 mon_sel2 mon_pol vdet vdd 0 quad_det
xcmp vdet vref low low cmp_out vdd 0 chop_cmp
rladder_top vdd vref {8.88k*rscale + 32*60*rscale}
rladder_bottom vref 0 {8.88k*rscale + 32*60*rscale}
vlow low 0 0
cw_vdet vdet 0 {cwire}
cw_vref vref 0 {cwire}
cw_out cmp_out 0 {cwire}

* sel and pol through kit buffers, stepping through the states
xb_sel0 0 vdd sel0 mon_sel0 BUFx2_ASAP7_75t_R
xb_sel1 0 vdd sel1 mon_sel1 BUFx2_ASAP7_75t_R
xb_sel2 0 vdd sel2 mon_sel2 BUFx2_ASAP7_75t_R
xb_pol 0 vdd pol mon_pol BUFx2_ASAP7_75t_R

* wire loads
cw_p0 p0 0 {cwire}
cw_p90 p90 0 {cwire}
cw_p180 p180 0 {cwire}
cw_p270 p270 0 {cwire}
cw_i i 0 {cwire}
cw_q q 0 {cwire}
cw_ib ib 0 {cwire}
cw_qb qb 0 {cwire}

* start the filter near mid-scale
.ic v(xdet.f1)={vdd/2} v(vdet)={vdd/2}

.option method=trap klu
.save v(i) v(q) v(ib) v(qb) v(xdet.x) v(xdet.f1) v(vdet)
.tran {tstep} {tstop} 0 {tstep} uic
.control
set num_threads=1
run
wrdata monitor_detector.dat v(i) v(q) v(ib) v(qb) v(xdet.x) v(xdet.f1) v(vdet)
let reached_end = time[length(time) - 1]
print reached_end
print tstop
rusage everything
.endc
.end
