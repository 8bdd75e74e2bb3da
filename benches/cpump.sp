cpump: charge pump currents

* the high level of the held pins, and the sweep's end half a step past vdd - 0.2
.csparam rail={vdd} top={vdd - 0.2 + 0.0025}

vdd vdd 0 {vdd}
vss vss 0 0

* held levels, set by alter before each sweep
vupsrc upsrc 0 0
vupbsrc upbsrc 0 0
vdnsrc dnsrc 0 0
vdnbsrc dnbsrc 0 0
vensrc ensrc 0 0
vicp0src icp0src 0 0
vicp1src icp1src 0 0

* every control pin is held through a kit buffer
xbup vss vdd upsrc up BUFx2_ASAP7_75t_R
xbupb vss vdd upbsrc upb BUFx2_ASAP7_75t_R
xbdn vss vdd dnsrc dn BUFx2_ASAP7_75t_R
xbdnb vss vdd dnbsrc dnb BUFx2_ASAP7_75t_R
xben vss vdd ensrc en BUFx2_ASAP7_75t_R
xbicp0 vss vdd icp0src icp0 BUFx2_ASAP7_75t_R
xbicp1 vss vdd icp1src icp1 BUFx2_ASAP7_75t_R

xdut up upb dn dnb ibias vctrl en icp0 icp1 vdd vss cpump

* stands in for the bias block, which sinks 10 uA from ibias in the closed loop
ibias ibias 0 10u
* the swept control node; i(vctrl) is the current the pump pushes out of it
vctrl vctrl 0 {vdd/2}

* a 10 GOhm shunt on every node: with en low at ff_cold the operating point
* otherwise fails or not by the order of the netlist (70 pA at most a node)
.option rshunt=1e10
* Sparse 1.3, not KLU: with KLU's ordering Newton finds no operating point
* for the sweeps with en low at ff_cold, even with the shunt
.option method=trap

.control
set num_threads=1

* Icp code 0: icp1 icp0 = 00
alter vicp0src dc = 0
alter vicp1src dc = 0

* up on
alter vupsrc dc = rail
alter vupbsrc dc = 0
alter vdnsrc dc = 0
alter vdnbsrc dc = rail
alter vensrc dc = rail
dc vctrl 0.2 $&top 0.005
wrdata cpump_up_0.txt i(vctrl)
* each sweep's plot is dropped, so that a sweep that fails writes no file
destroy all

* dn on
alter vupsrc dc = 0
alter vupbsrc dc = rail
alter vdnsrc dc = rail
alter vdnbsrc dc = 0
alter vensrc dc = rail
dc vctrl 0.2 $&top 0.005
wrdata cpump_dn_0.txt i(vctrl)
destroy all

* up on, en low
alter vupsrc dc = rail
alter vupbsrc dc = 0
alter vdnsrc dc = 0
alter vdnbsrc dc = rail
alter vensrc dc = 0
dc vctrl 0.2 $&top 0.005
wrdata cpump_leak_up_0.txt i(vctrl)
destroy all

* dn on, en low
alter vupsrc dc = 0
alter vupbsrc dc = rail
alter vdnsrc dc = rail
alter vdnbsrc dc = 0
alter vensrc dc = 0
dc vctrl 0.2 $&top 0.005
wrdata cpump_leak_dn_0.txt i(vctrl)
destroy all

* Icp code 2: icp1 icp0 = 10
alter vicp0src dc = 0
alter vicp1src dc = rail

* up on
alter vupsrc dc = rail
alter vupbsrc dc = 0
alter vdnsrc dc = 0
alter vdnbsrc dc = rail
alter vensrc dc = rail
dc vctrl 0.2 $&top 0.005
wrdata cpump_up_2.txt i(vctrl)
destroy all

* dn on
alter vupsrc dc = 0
alter vupbsrc dc = rail
alter vdnsrc dc = rail
alter vdnbsrc dc = 0
alter vensrc dc = rail
dc vctrl 0.2 $&top 0.005
wrdata cpump_dn_2.txt i(vctrl)
destroy all

* up on, en low
alter vupsrc dc = rail
alter vupbsrc dc = 0
alter vdnsrc dc = 0
alter vdnbsrc dc = rail
alter vensrc dc = 0
dc vctrl 0.2 $&top 0.005
wrdata cpump_leak_up_2.txt i(vctrl)
destroy all

* dn on, en low
alter vupsrc dc = 0
alter vupbsrc dc = rail
alter vdnsrc dc = rail
alter vdnbsrc dc = 0
alter vensrc dc = 0
dc vctrl 0.2 $&top 0.005
wrdata cpump_leak_dn_2.txt i(vctrl)
destroy all

rusage everything
.endc
.end
