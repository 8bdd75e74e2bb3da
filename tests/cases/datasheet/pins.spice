* a top level with one pin too many
.subckt qclk ref en_bias en_ring en_cp preset b0 b1 b2 icp0 icp1
+ tq0 tq1 tq2 tq3 tq4 tqb0 tqb1 tqb2 tqb3 tqb4
+ sel0 sel1 sel2 pol swap cmp_clk c0 c1 c2 c3 c4 c5
+ i q ib qb fb div4 ld cmp_out spare vdd_ring vdd_buf vdd_div vdd_loop vdd_mon vdd_ctl vss
.ends qclk
