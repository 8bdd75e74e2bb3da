* netcmp case: the same circuit, its internal net named net1 and its lines reordered
.subckt inv2 a y vdd vss
NN2 net1 a vss vss nmos_slvt l=20n nfin=2
NN1 y a net1 vss nmos_slvt l=20n nfin=2
Cw1 net1 vss {cwire}
NP1 y a vdd vdd pmos_slvt l=20n nfin=4
.ends
