* Behavioural divider stage, used as a dummy load
.subckt tspc_div2 clk q qb vdd vss
Cin clk vss 0.3f
Rq q vss 1meg
Rqb qb vss 1meg
.ends tspc_div2
