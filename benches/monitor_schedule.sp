monitor: schedule of the monitor bits, the controller's logic alone
.include monitor_schedule_run.spice

.csparam tstop={tstop}

* the edges at which qclk_ctrl moves the monitor's bits on the controller
* runs' bus and clocks. chop_search's timing does not depend on its
* decisions, so the comparator's input is held low; no transistor, no ladder
aclocks [d_clk d_div4] clocks
.model clocks d_source input_file="monitor_clocks.txt"
vlow low 0 0
aclk [low low] [d_ld d_cmp] a2d
.model a2d adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12
abus [d_wd7 d_wd6 d_wd5 d_wd4 d_wd3 d_wd2 d_wd1 d_wd0 d_a3 d_a2 d_a1 d_a0 d_we d_rst] bus
.model bus d_source input_file="monitor_bus.txt"

actl [d_wd7 d_wd6 d_wd5 d_wd4 d_wd3 d_wd2 d_wd1 d_wd0 d_a3 d_a2 d_a1 d_a0 d_we d_cmp d_ld d_div4 d_rst d_clk]
+ [q39 q38 q37 q36 q35 q34 q33 q32 q31 q30 q29 q28 q27 q26 q25 q24 q23 q22 q21 q20
+  q19 q18 q17 q16 q15 q14 q13 q12 q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 q0] ctl
.model ctl d_cosim simulation="ivlng" sim_args=["qclk_ctrl_cosim.vvp"] delay=1e-12

* the monitor bits under the names that the controller runs save, each into
* a resistor alone
aout [q19 q20 q21 q22 q23 q24 q25 q26 q27 q28 q29 q30]
+ [sel0 sel1 sel2 pol mon_swap cmp_clk ladder0 ladder1 ladder2 ladder3 ladder4 ladder5] d2a
.model d2a dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1e-15
+ t_rise=20e-12 t_fall=20e-12
r_sel0 sel0 0 1k
r_sel1 sel1 0 1k
r_sel2 sel2 0 1k
r_pol pol 0 1k
r_swap mon_swap 0 1k
r_clk cmp_clk 0 1k
r_c0 ladder0 0 1k
r_c1 ladder1 0 1k
r_c2 ladder2 0 1k
r_c3 ladder3 0 1k
r_c4 ladder4 0 1k
r_c5 ladder5 0 1k

.option method=trap klu
.save v(cmp_clk) v(sel0) v(sel1) v(sel2) v(pol) v(mon_swap)
+ v(ladder0) v(ladder1) v(ladder2) v(ladder3) v(ladder4) v(ladder5)
.tran 4p {tstop} 0 500p uic
.control
set num_threads=1
set filetype=binary
run
write monitor_schedule.raw
let reached_end = time[length(time) - 1]
print reached_end
print tstop
rusage everything
.endc
.end
