* Behavioural divide-by-16
.subckt divider clk fb div4 vdd vss
Aclk [clk] [dclk] bridge_in
Adiv16 dclk dfb divide16
Adiv4 dclk ddiv4 divide4
Aout [dfb ddiv4] [fb div4] bridge_out
.model bridge_in adc_bridge(in_low=0.3 in_high=0.4 rise_delay=1p fall_delay=1p)
.model divide16 d_fdiv(div_factor=16 high_cycles=8 i_count=0 rise_delay=20p fall_delay=20p)
.model divide4 d_fdiv(div_factor=4 high_cycles=2 i_count=0 rise_delay=20p fall_delay=20p)
.model bridge_out dac_bridge(out_low=0 out_high=0.7 out_undef=0.35 t_rise=10p t_fall=10p)
.ends divider
