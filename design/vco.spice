* vco
.subckt vco vctrl ibias_vco en b0 b1 b2 p0 p90 p180 p270 vdd vss

* supply
xtune vctrl ibias_vco en vring vdd vss ring_tune

* ring, stage b inverts p0 and p180 into p270 and p90, so Q lags I
xa p270 p90 p0 p180 vring vss ring_stage
xb p0 p180 p90 p270 vring vss ring_stage

* band bank, one per ring node
xcap0 p0 b0 b1 b2 vss band_cap
xcap90 p90 b0 b1 b2 vss band_cap
xcap180 p180 b0 b1 b2 vss band_cap
xcap270 p270 b0 b1 b2 vss band_cap

* wire loads
Cw_vring vring vss {cwire}
Cw_p0 p0 vss {cwire}
Cw_p90 p90 vss {cwire}
Cw_p180 p180 vss {cwire}
Cw_p270 p270 vss {cwire}
.ends vco
