* monitor
.subckt monitor i q ib qb sel0 sel1 sel2 pol swap clk c0 c1 c2 c3 c4 c5 out vdd vss

* detector, reference and comparator
xdet i q ib qb sel0 sel1 sel2 pol vdet vdd vss quad_det
xladder c0 c1 c2 c3 c4 c5 vref vdd vss ref_ladder
xcmp vdet vref swap clk out vdd vss chop_cmp

* wire loads
Cw_vdet vdet vss {cwire}
Cw_vref vref vss {cwire}
.ends monitor
