* divider
.subckt divider clk fb div4 vdd vss

* ripple chain, each stage clocked by the previous q
x1 clk q1 qb1 vdd vss tspc_div2
x2 q1 q2 qb2 vdd vss tspc_div2
x3 q2 q3 qb3 vdd vss tspc_div2
x4 q3 q4 qb4 vdd vss tspc_div2

* output buffers
xfb vss vdd qb4 fb INVx2_ASAP7_75t_R
xdiv4 vss vdd qb2 div4 INVx1_ASAP7_75t_R

Cw1 q1 vss {cwire}
Cw2 qb1 vss {cwire}
Cw3 q2 vss {cwire}
Cw4 qb2 vss {cwire}
Cw5 q3 vss {cwire}
Cw6 qb3 vss {cwire}
Cw7 q4 vss {cwire}
Cw8 qb4 vss {cwire}
Cw9 fb vss {cwire}
Cw10 div4 vss {cwire}
.ends divider
