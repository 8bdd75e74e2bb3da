* Behavioural PFD
.subckt pfd ref fb up upb dn dnb ld vdd vss
Aref [ref fb] [dref dfb] bridge_in
Aup one dref zero rst dup dupb flop
Adn one dfb zero rst ddn ddnb flop
Aand [dup ddn] anded and_gate
Adelay anded rst delay
Aout [dup dupb ddn ddnb] [up upb dn dnb] bridge_out
Bld ld vss V=0
Aone [one_a] [one] bridge_high
Vone one_a vss 1
Azero [zero_a] [zero] bridge_high
Vzero zero_a vss 0
.model bridge_in adc_bridge(in_low=0.3 in_high=0.4 rise_delay=1p fall_delay=1p)
.model bridge_high adc_bridge(in_low=0.3 in_high=0.4 rise_delay=1p fall_delay=1p)
.model bridge_out dac_bridge(out_low=0 out_high=0.7 out_undef=0.35 t_rise=10p t_fall=10p)
.model flop d_dff(clk_delay=20p set_delay=20p reset_delay=20p rise_delay=1p fall_delay=1p)
.model and_gate d_and(rise_delay=1p fall_delay=1p)
.model delay d_buffer(rise_delay=50p fall_delay=1p)
.ends pfd
