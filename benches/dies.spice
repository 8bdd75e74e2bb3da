* dies circuit

* supply, with ripple from t_ripple
vdd vdd 0 sin({vdd} {ripple} 100meg {t_ripple})

* enables through kit buffers, as in the top level
rben_in vdd s_ben 1k
xben 0 vdd s_ben bias_en BUFx2_ASAP7_75t_R
rren_in vdd s_ren 1k
xren 0 vdd s_ren ring_en BUFx2_ASAP7_75t_R

* bit n of a code, as a gain on vdd
.func bit(code, n) {floor(code/2**n) - 2*floor(code/2**(n + 1))}

* Static bits come from sources through 1.2 kOhm, the kit buffer's output
* resistance; a high bit follows vdd as the buffer's output would.
eb0 s_b0 0 vdd 0 {bit(band, 0)}
rb0 s_b0 band0 1.2k
eb1 s_b1 0 vdd 0 {bit(band, 1)}
rb1 s_b1 band1 1.2k
eb2 s_b2 0 vdd 0 {bit(band, 2)}
rb2 s_b2 band2 1.2k

* I and Ib trims tied at mid-scale 16
vtlo s_tlo 0 0
rtlo s_tlo trim_lo 1.2k
ethi s_thi 0 vdd 0 1
rthi s_thi trim_hi 1.2k

* Q and Qb trims, the codes the controller drives
etq0 s_tq0 0 vdd 0 {bit(q, 0)}
rtq0 s_tq0 tq0 1.2k
etq1 s_tq1 0 vdd 0 {bit(q, 1)}
rtq1 s_tq1 tq1 1.2k
etq2 s_tq2 0 vdd 0 {bit(q, 2)}
rtq2 s_tq2 tq2 1.2k
etq3 s_tq3 0 vdd 0 {bit(q, 3)}
rtq3 s_tq3 tq3 1.2k
etq4 s_tq4 0 vdd 0 {bit(q, 4)}
rtq4 s_tq4 tq4 1.2k
etqb0 s_tqb0 0 vdd 0 {bit(qb, 0)}
rtqb0 s_tqb0 tqb0 1.2k
etqb1 s_tqb1 0 vdd 0 {bit(qb, 1)}
rtqb1 s_tqb1 tqb1 1.2k
etqb2 s_tqb2 0 vdd 0 {bit(qb, 2)}
rtqb2 s_tqb2 tqb2 1.2k
etqb3 s_tqb3 0 vdd 0 {bit(qb, 3)}
rtqb3 s_tqb3 tqb3 1.2k
etqb4 s_tqb4 0 vdd 0 {bit(qb, 4)}
rtqb4 s_tqb4 tqb4 1.2k

* detector on XOR(i, q)
vsel s_sel 0 0
rsel s_sel sel 1.2k

* vctrl: vc plus preset times vpreset, through the filter's order of resistance
epre s_pre 0 vpreset 0 {preset}
vctl s_vctrl s_pre {vc}
rctl s_vctrl vctrl 10k

* bias, with the pump's input as its load
xbias bias_en ibias_cp ibias_vco vpreset vdd 0 bias
NPR1 pr1 ibias_cp vdd vdd pmos_lvt l=20n nfin=8
NPR2 pr2 ibias_cp pr1 vdd pmos_lvt l=20n nfin=8
NPR3 ibias_cp ibias_cp pr2 vdd pmos_lvt l=20n nfin=8

* ring
xvco vctrl ibias_vco ring_en band0 band1 band2 p0 p90 p180 p270 vdd 0 vco

* phase buffers
xbuf_i p0 i trim_lo trim_lo trim_lo trim_lo trim_hi vdd 0 phase_buf
xbuf_q p90 q tq0 tq1 tq2 tq3 tq4 vdd 0 phase_buf
xbuf_ib p180 ib trim_lo trim_lo trim_lo trim_lo trim_hi vdd 0 phase_buf
xbuf_qb p270 qb tqb0 tqb1 tqb2 tqb3 tqb4 vdd 0 phase_buf

* The ladder and comparator hang on vdet, behind the detector's filter, so
* the buffers see the detector's inputs alone.
xdiv_i i div_i div_ib vdd 0 tspc_div2
xdummy_q q dummy_q dummy_qn vdd 0 tspc_div2
xdummy_ib ib dummy_ib dummy_ibn vdd 0 tspc_div2
xdummy_qb qb dummy_qb dummy_qbn vdd 0 tspc_div2
xdet i q ib qb sel sel sel sel vdet vdd 0 quad_det

* wire loads
cw_vctrl vctrl 0 {cwire}
cw_vpreset vpreset 0 {cwire}
cw_i i 0 {cwire}
cw_q q 0 {cwire}
cw_ib ib 0 {cwire}
cw_qb qb 0 {cwire}
cw_vdet vdet 0 {cwire}

* start the ring off its metastable point
.ic v(p0)=0.3 v(p180)=0 v(p90)=0.15 v(p270)=0.15

* With the trim's gate capacitors, Newton found no operating point for the
* nominal die at tt unless every node has 1 GOhm to ground (1e10 and above
* failed); that is 0.7 nA a node, under 1e-4 of any bias current here.
.option method=trap rshunt=1e9
