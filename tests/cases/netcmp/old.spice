* netcmp case: a two-device inverter with one internal net, as written before
.subckt inv2 a y vdd vss
NP1 y a vdd vdd pmos_slvt l=20n nfin=4
NN1 y a mid vss nmos_slvt l=20n nfin=2
NN2 mid a vss vss nmos_slvt l=20n nfin=2
Cw1 mid vss {cwire}
.ends
