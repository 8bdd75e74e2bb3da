* qclk loop with its real loads
.subckt loop_core ref en_cp preset b0 b1 b2 vctrl i q ib qb fb div4 ld vdd vss

* static control bits
* Sources through the kit buffer's output resistance (1.0 kOhm low, 1.4 kOhm high
* at tt) stand in for the buffers, which cost a fifth to a third of the run and
* stalled one at a 4 ps step.
Ven_bias bias_en_s vss {vdd}
Rbias_en bias_en_s bias_en 1.2k
Ven_ring ring_en_s vss {vdd}
Rring_en ring_en_s ring_en 1.2k
Rpreset preset lpf_preset 1.2k
Rband0 b0 band0 1.2k
Rband1 b1 band1 1.2k
Rband2 b2 band2 1.2k
Vicp0 cp_icp0_s vss 0
Ricp0 cp_icp0_s cp_icp0 1.2k
Vicp1 cp_icp1_s vss 0
Ricp1 cp_icp1_s cp_icp1 1.2k
Vtrim_lo trim_lo_s vss 0
Rtrim_lo trim_lo_s trim_lo 1.2k
Vtrim_hi trim_hi_s vss {vdd}
Rtrim_hi trim_hi_s trim_hi 1.2k
Rcp_en en_cp cp_en 1.2k

* loop
xpfd ref fb up upb dn dnb ld vdd vss pfd
xcpump up upb dn dnb ibias_cp vctrl cp_en cp_icp0 cp_icp1 vdd vss cpump
xlpf vctrl vpreset lpf_preset vdd vss lpf
xbias bias_en ibias_cp ibias_vco vpreset vdd vss bias
xvco vctrl ibias_vco ring_en band0 band1 band2 p0 p90 p180 p270 vdd vss vco

* phase buffers at mid-scale trim
xbuf_i p0 i trim_lo trim_lo trim_lo trim_lo trim_hi vdd vss phase_buf
xbuf_q p90 q trim_lo trim_lo trim_lo trim_lo trim_hi vdd vss phase_buf
xbuf_ib p180 ib trim_lo trim_lo trim_lo trim_lo trim_hi vdd vss phase_buf
xbuf_qb p270 qb trim_lo trim_lo trim_lo trim_lo trim_hi vdd vss phase_buf

* divider on I; the dummy loads that the top level hangs on Q, Ib and Qb are
* left out, since those outputs do not reach the loop
xdivider i fb div4 vdd vss divider

* detector reading I against Q
xdet i q ib qb trim_lo trim_lo trim_lo trim_lo vdet vdd vss quad_det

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
Cw_vdet vdet vss {cwire}
.ends loop_core
