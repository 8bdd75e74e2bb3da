monitor: controller, ladder and comparator against held detector levels
.include monitor_run.spice

.param tref=3.2n
.csparam tstop={tstop}

vdd vdd 0 {vdd}

* detector stand-in: the held level of the skew that sk1 and sk2 set and of
* the selection and polarity, behind copies of quad_det's filter passives
* a smooth step of a bit, so that Newton sees no jump
.func on(node) {0.5*(1 + tanh((node - vdd/2)/20m))}
.func pick(a, l0, l1) {(1 - a)*l0 + a*l1}
.func state(a, b, c, l0, l1, l2, l3, l4, l5, l6, l7) {pick(c, pick(b, pick(a, l0, l1), pick(a, l2, l3)),
+ pick(b, pick(a, l4, l5), pick(a, l6, l7)))}
.func skew(k1, k2, x0, x1, x2) {pick(k1, x0, pick(k2, x1, x2))}
bheld held 0 v={pick(on(v(mon_pol)),
+ skew(on(v(sk1)), on(v(sk2)),
+  state(on(v(mon_sel0)), on(v(mon_sel1)), on(v(mon_sel2)), level_0_0_0, level_0_1_0, level_0_2_0, level_0_3_0, level_0_4_0, level_0_5_0, level_0_6_0, level_0_7_0),
+  state(on(v(mon_sel0)), on(v(mon_sel1)), on(v(mon_sel2)), level_1_0_0, level_1_1_0, level_1_2_0, level_1_3_0, level_1_4_0, level_1_5_0, level_1_6_0, level_1_7_0),
+  state(on(v(mon_sel0)), on(v(mon_sel1)), on(v(mon_sel2)), level_2_0_0, level_2_1_0, level_2_2_0, level_2_3_0, level_2_4_0, level_2_5_0, level_2_6_0, level_2_7_0)),
+ skew(on(v(sk1)), on(v(sk2)),
+  state(on(v(mon_sel0)), on(v(mon_sel1)), on(v(mon_sel2)), level_0_0_1, level_0_1_1, level_0_2_1, level_0_3_1, level_0_4_1, level_0_5_1, level_0_6_1, level_0_7_1),
+  state(on(v(mon_sel0)), on(v(mon_sel1)), on(v(mon_sel2)), level_1_0_1, level_1_1_1, level_1_2_1, level_1_3_1, level_1_4_1, level_1_5_1, level_1_6_1, level_1_7_1),
+  state(on(v(mon_sel0)), on(v(mon_sel1)), on(v(mon_sel2)), level_2_0_1, level_2_1_1, level_2_2_1, level_2_3_1, level_2_4_1, level_2_5_1, level_2_6_1, level_2_7_1)))}
rheld_1 held held_f1 {14k*rscale}
cheld_1 held_f1 0 {50f*cscale}
cw_held_f1 held_f1 0 {cwire}
rheld_2 held_f1 vdet {80k*rscale}
cheld_2 vdet 0 {13.75f*cscale}
.ic v(held_f1)={vdd/2} v(vdet)={vdd/2}

* ladder and comparator, as in the monitor
xladder ladder0 ladder1 ladder2 ladder3 ladder4 ladder5 vref vdd 0 ref_ladder
xcmp vdet vref mon_swap mon_clk cmp_out vdd 0 chop_cmp
cw_vdet vdet 0 {cwire}
cw_vref vref 0 {cwire}

* the step held under 5 ps after each reference edge by the breakpoints of
* vgrid from monitor_run.spice: a longer step at a comparator clock edge
* stopped the run (timestep too small). After the nominal die's run, only
* the edges at which a monitor bit moves (the die's schedule)
rgrid grid 0 1k
rsk1 sk1 0 1k
rsk2 sk2 0 1k

* the logic's input flop stand-in: cmp_out sampled 50 ps before each
* reference edge, where the controller reads it. An adc_bridge on cmp_out
* itself stopped the run (timestep too small) wherever the comparator's output
* crossed vdd/2 inside a long step, since the co-simulated logic cannot step
* back in time
ecopy cmp_copy 0 cmp_out 0 1
ssample cmp_copy cmp_sampled sample 0 sampler
.model sampler sw vt={vdd/2} vh=0 ron=100 roff=1e12
csample cmp_sampled 0 10f
* vsample, in monitor_run.spice: a pulse before every reference edge, or before
* the edges at which chop_search reads the comparator alone

* monitor bits: the bridges' 20 ps edges through 1.2 kOhm, the kit buffer's
* output resistance, stand in for the top level's kit buffers
rb_sel0 sel0 mon_sel0 1.2k
cb_sel0 mon_sel0 0 {cwire}
rb_sel1 sel1 mon_sel1 1.2k
cb_sel1 mon_sel1 0 {cwire}
rb_sel2 sel2 mon_sel2 1.2k
cb_sel2 mon_sel2 0 {cwire}
rb_pol pol mon_pol 1.2k
cb_pol mon_pol 0 {cwire}
rb_swap swap mon_swap 1.2k
cb_swap mon_swap 0 {cwire}
rb_clk cmp_clk mon_clk 1.2k
cb_clk mon_clk 0 {cwire}
rb_c0 c0 ladder0 1.2k
cb_c0 ladder0 0 {cwire}
rb_c1 c1 ladder1 1.2k
cb_c1 ladder1 0 {cwire}
rb_c2 c2 ladder2 1.2k
cb_c2 ladder2 0 {cwire}
rb_c3 c3 ladder3 1.2k
cb_c3 ladder3 0 {cwire}
rb_c4 c4 ladder4 1.2k
cb_c4 ladder4 0 {cwire}
rb_c5 c5 ladder5 1.2k
cb_c5 ladder5 0 {cwire}
cw_cmp_out cmp_out 0 {cwire}

* clocks as digital events alone: the reference rising at 1 ns + k tref and
* the divided clock at 1.25 GHz, from monitor_clocks.txt
aclocks [d_clk d_div4] clocks
.model clocks d_source input_file="monitor_clocks.txt"
vlow low 0 0

* controller: ld and the comparator through adc_bridges, the bus from monitor_bus.txt
aclk [low cmp_sampled] [d_ld d_cmp] a2d
.model a2d adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12
abus [d_wd7 d_wd6 d_wd5 d_wd4 d_wd3 d_wd2 d_wd1 d_wd0 d_a3 d_a2 d_a1 d_a0 d_we d_rst] bus
.model bus d_source input_file="monitor_bus.txt"

actl [d_wd7 d_wd6 d_wd5 d_wd4 d_wd3 d_wd2 d_wd1 d_wd0 d_a3 d_a2 d_a1 d_a0 d_we d_cmp d_ld d_div4 d_rst d_clk]
+ [q39 q38 q37 q36 q35 q34 q33 q32 q31 q30 q29 q28 q27 q26 q25 q24 q23 q22 q21 q20
+  q19 q18 q17 q16 q15 q14 q13 q12 q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 q0] ctl
.model ctl d_cosim simulation="ivlng" sim_args=["qclk_ctrl_cosim.vvp"] delay=1e-12

* monitor bits to the buffers; reg_rdata to the bench
aout [q19 q20 q21 q22 q23 q24 q25 q26 q27 q28 q29 q30]
+ [sel0 sel1 sel2 pol swap cmp_clk c0 c1 c2 c3 c4 c5] d2a
aread [q32 q33 q34 q35 q36 q37 q38 q39] [r0 r1 r2 r3 r4 r5 r6 r7] d2a
.model d2a dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1e-15
+ t_rise=20e-12 t_fall=20e-12

.option method=trap klu
.save v(held) v(sk1) v(sk2) v(cmp_sampled) v(sel1) v(sel2) v(pol) v(cmp_clk) v(cmp_out) v(vdet) v(vref)
+ v(sel0) v(r0) v(r1) v(r2) v(r3) v(r4) v(r5) v(r6) v(r7)
+ v(mon_swap) v(ladder0) v(ladder1) v(ladder2) v(ladder3) v(ladder4) v(ladder5)
.tran {tstep} {tstop} 0 {tmax} uic
.control
set num_threads=1
set filetype=binary
run
write monitor.raw
let reached_end = time[length(time) - 1]
print reached_end
print tstop
rusage everything
.endc
.end
