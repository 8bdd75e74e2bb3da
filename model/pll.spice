* qclk loop model
* PFD, pump and divider as XSPICE elements and B-sources, the oscillator and
* the filter in Verilog-A. Controls are analog levels from 0 to 1 V. The
* oscillator's per-band curve, its pushing and the pump current are global
* parameters fitted at the corner.
.subckt qclk_pll ref vctrl zero fb div4 ld cp_en preset vpreset b0 b1 b2 icp0 icp1 vdd dtemp vss

* reference and feedback edges, at mid-supply and at the I state's zero
aref [ref] [dref] ref_in
afb_in [i] [di] state_in

* tristate PFD: up and dn overlap for the reset path's and + delay + reset time
aup dhigh dref dlow drst dup dupb pfd_flop
adn dhigh dfb dlow drst ddn ddnb pfd_flop
aand [dup ddn] dboth pfd_and
adelay dboth drst pfd_delay
ahigh dhigh pfd_one
alow dlow pfd_zero

* lock window: fb seen at ref + tau and ref at fb + tau, either late sets ld at the next ref
aref_late dref dref_late window_delay
afb_late dfb dfb_late window_delay
afb_seen dfb dref_late dlow dlow dfb_seen dfb_seenb window_flop
aref_seen dref dfb_late dlow dlow dref_seen dref_seenb window_flop
aeither [dfb_seenb dref_seenb] dlate window_or
ald dlate dref dlow dlow dld dldb window_flop

* divide by 16 on I, the /4 tap beside it
adiv16 di dfb div16
adiv4 di ddiv4 div4
aout [dup ddn dfb ddiv4 dld] [up dn fb div4 ld] logic_out

* pump: Icp times the code's ratio (1, 1.5, 2, 3), gated by cp_en
Bpump vss vctrl I={icp_a*(1 + 0.5*V(icp0) + V(icp1) + 0.5*V(icp0)*V(icp1))*(V(up) - V(dn))*V(cp_en)}

* filter and oscillator
Nlpf vctrl zero vpreset preset vss qclk_lpf_model
Nosc vctrl b0 b1 b2 vdd dtemp i q qclk_osc_model

* model loads on the interface nets
Cvctrl_probe zero vss 1f
Rup up vss 1meg
Rdn dn vss 1meg

.model qclk_lpf_model qclk_lpf r1={r1} c1={c1} c2={c2} rscale={rscale} cscale={cscale} ron={ron} vth=0.5
.model qclk_osc_model qclk_osc vmid={vmid} vnom={vdd} kpush={kpush} ktemp={ktemp} vth=0.5
+ f0_0={f0_0} f1_0={f1_0} f2_0={f2_0} f0_1={f0_1} f1_1={f1_1} f2_1={f2_1}
+ f0_2={f0_2} f1_2={f1_2} f2_2={f2_2} f0_3={f0_3} f1_3={f1_3} f2_3={f2_3}
+ f0_4={f0_4} f1_4={f1_4} f2_4={f2_4} f0_5={f0_5} f1_5={f1_5} f2_5={f2_5}
+ f0_6={f0_6} f1_6={f1_6} f2_6={f2_6} f0_7={f0_7} f1_7={f1_7} f2_7={f2_7}
.model ref_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
.model state_in adc_bridge(in_low=0 in_high=0 rise_delay=1p fall_delay=1p)
.model pfd_flop d_dff(clk_delay=20p set_delay=20p reset_delay=15p rise_delay=1p fall_delay=1p)
.model pfd_and d_and(rise_delay=10p fall_delay=10p)
.model pfd_delay d_buffer(rise_delay=35p fall_delay=35p)
.model pfd_one d_pullup
.model pfd_zero d_pulldown
.model window_delay d_buffer(rise_delay={tau_ld} fall_delay={tau_ld})
.model window_flop d_dff(clk_delay=1p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p)
.model window_or d_or(rise_delay=1p fall_delay=1p)
.model div16 d_fdiv(div_factor=16 high_cycles=8 i_count=8 rise_delay=1p fall_delay=1p)
.model div4 d_fdiv(div_factor=4 high_cycles=2 i_count=0 rise_delay=1p fall_delay=1p)
.model logic_out dac_bridge(out_low=0 out_high=1 out_undef=0.5 input_load=1e-15 t_rise=5p t_fall=5p)
.ends qclk_pll
