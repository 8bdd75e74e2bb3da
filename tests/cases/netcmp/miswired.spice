* netcmp case: NN2's drain moved to y and a fin count changed
.subckt inv2 a y vdd vss
NP1 y a vdd vdd pmos_slvt l=20n nfin=4
NN1 y a mid vss nmos_slvt l=20n nfin=2
NN2 y a vss vss nmos_slvt l=20n nfin=3
Cw1 mid vss {cwire}
.ends
