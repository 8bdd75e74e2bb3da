* Behavioural bias
.subckt bias en ibias_cp ibias_vco vpreset vdd vss
Icp ibias_cp vss 10u
Rvco ibias_vco vss 100k
Bpreset vpreset vss V={V(vdd)*0.2/0.7}
.ends bias
