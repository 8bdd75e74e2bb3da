* Behavioural monitor
.subckt monitor i q ib qb sel0 sel1 sel2 pol swap clk c0 c1 c2 c3 c4 c5 out vdd vss
Rout out vss 1k
.ends monitor
