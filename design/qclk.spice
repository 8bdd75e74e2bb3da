* qclk top level
* One supply pin a block of the power budget, all at vdd and joined outside
* the IP: the ring's own pin is the one that the planned ring regulator
* feeds, the buffers' and dividers' switching stays off the ring's rail, and
* the power bench reads each block's current at its pin.
.subckt qclk ref en_bias en_ring en_cp preset b0 b1 b2 icp0 icp1
+ tq0 tq1 tq2 tq3 tq4 tqb0 tqb1 tqb2 tqb3 tqb4
+ sel0 sel1 sel2 pol swap cmp_clk c0 c1 c2 c3 c4 c5
+ i q ib qb fb div4 ld cmp_out
+ vdd_ring vdd_buf vdd_div vdd_loop vdd_mon vdd_ctl vss

* control bits from the logic
xbuf_en_bias vss vdd_ctl en_bias bias_en BUFx2_ASAP7_75t_R
xbuf_en_ring vss vdd_ctl en_ring ring_en BUFx2_ASAP7_75t_R
xbuf_en_cp vss vdd_ctl en_cp cp_en BUFx2_ASAP7_75t_R
xbuf_preset vss vdd_ctl preset lpf_preset BUFx2_ASAP7_75t_R
xbuf_b0 vss vdd_ctl b0 band0 BUFx2_ASAP7_75t_R
xbuf_b1 vss vdd_ctl b1 band1 BUFx2_ASAP7_75t_R
xbuf_b2 vss vdd_ctl b2 band2 BUFx2_ASAP7_75t_R
xbuf_icp0 vss vdd_ctl icp0 cp_icp0 BUFx2_ASAP7_75t_R
xbuf_icp1 vss vdd_ctl icp1 cp_icp1 BUFx2_ASAP7_75t_R
xbuf_tq0 vss vdd_ctl tq0 trim_q0 BUFx2_ASAP7_75t_R
xbuf_tq1 vss vdd_ctl tq1 trim_q1 BUFx2_ASAP7_75t_R
xbuf_tq2 vss vdd_ctl tq2 trim_q2 BUFx2_ASAP7_75t_R
xbuf_tq3 vss vdd_ctl tq3 trim_q3 BUFx2_ASAP7_75t_R
xbuf_tq4 vss vdd_ctl tq4 trim_q4 BUFx2_ASAP7_75t_R
xbuf_tqb0 vss vdd_ctl tqb0 trim_qb0 BUFx2_ASAP7_75t_R
xbuf_tqb1 vss vdd_ctl tqb1 trim_qb1 BUFx2_ASAP7_75t_R
xbuf_tqb2 vss vdd_ctl tqb2 trim_qb2 BUFx2_ASAP7_75t_R
xbuf_tqb3 vss vdd_ctl tqb3 trim_qb3 BUFx2_ASAP7_75t_R
xbuf_tqb4 vss vdd_ctl tqb4 trim_qb4 BUFx2_ASAP7_75t_R
xbuf_sel0 vss vdd_ctl sel0 mon_sel0 BUFx2_ASAP7_75t_R
xbuf_sel1 vss vdd_ctl sel1 mon_sel1 BUFx2_ASAP7_75t_R
xbuf_sel2 vss vdd_ctl sel2 mon_sel2 BUFx2_ASAP7_75t_R
xbuf_pol vss vdd_ctl pol mon_pol BUFx2_ASAP7_75t_R
xbuf_swap vss vdd_ctl swap mon_swap BUFx2_ASAP7_75t_R
xbuf_cmp_clk vss vdd_ctl cmp_clk mon_clk BUFx2_ASAP7_75t_R
xbuf_c0 vss vdd_ctl c0 ladder0 BUFx2_ASAP7_75t_R
xbuf_c1 vss vdd_ctl c1 ladder1 BUFx2_ASAP7_75t_R
xbuf_c2 vss vdd_ctl c2 ladder2 BUFx2_ASAP7_75t_R
xbuf_c3 vss vdd_ctl c3 ladder3 BUFx2_ASAP7_75t_R
xbuf_c4 vss vdd_ctl c4 ladder4 BUFx2_ASAP7_75t_R
xbuf_c5 vss vdd_ctl c5 ladder5 BUFx2_ASAP7_75t_R

* I and Ib trims sit at mid-scale
xtie_hi vss vdd_ctl trim_mid1 TIEHIx1_ASAP7_75t_R
xtie_lo vss vdd_ctl trim_mid0 TIELOx1_ASAP7_75t_R

* loop
xpfd ref fb up upb dn dnb ld vdd_loop vss pfd
xcpump up upb dn dnb ibias_cp vctrl cp_en cp_icp0 cp_icp1 vdd_loop vss cpump
xlpf vctrl vpreset lpf_preset vdd_loop vss lpf
xbias bias_en ibias_cp ibias_vco vpreset vdd_loop vss bias
xvco vctrl ibias_vco ring_en band0 band1 band2 p0 p90 p180 p270 vdd_ring vss vco

* phase buffers
xbuf_i p0 i trim_mid0 trim_mid0 trim_mid0 trim_mid0 trim_mid1 vdd_buf vss phase_buf
xbuf_q p90 q trim_q0 trim_q1 trim_q2 trim_q3 trim_q4 vdd_buf vss phase_buf
xbuf_ib p180 ib trim_mid0 trim_mid0 trim_mid0 trim_mid0 trim_mid1 vdd_buf vss phase_buf
xbuf_qb p270 qb trim_qb0 trim_qb1 trim_qb2 trim_qb3 trim_qb4 vdd_buf vss phase_buf

* divider on I, equal dummy loads on the others
xdivider i fb div4 vdd_div vss divider
xdummy_q q dummy_q dummy_qn vdd_div vss tspc_div2
xdummy_ib ib dummy_ib dummy_ibn vdd_div vss tspc_div2
xdummy_qb qb dummy_qb dummy_qbn vdd_div vss tspc_div2

* monitor
xmonitor i q ib qb mon_sel0 mon_sel1 mon_sel2 mon_pol mon_swap mon_clk
+ ladder0 ladder1 ladder2 ladder3 ladder4 ladder5 cmp_out vdd_mon vss monitor

* wire loads
Cw_up up vss {cwire}
Cw_upb upb vss {cwire}
Cw_dn dn vss {cwire}
Cw_dnb dnb vss {cwire}
Cw_vctrl vctrl vss {cwire}
Cw_ibias_cp ibias_cp vss {cwire}
Cw_ibias_vco ibias_vco vss {cwire}
Cw_vpreset vpreset vss {cwire}
Cw_p0 p0 vss {cwire}
Cw_p90 p90 vss {cwire}
Cw_p180 p180 vss {cwire}
Cw_p270 p270 vss {cwire}
Cw_i i vss {cwire}
Cw_q q vss {cwire}
Cw_ib ib vss {cwire}
Cw_qb qb vss {cwire}
Cw_fb fb vss {cwire}
Cw_div4 div4 vss {cwire}
Cw_ld ld vss {cwire}
.ends qclk
