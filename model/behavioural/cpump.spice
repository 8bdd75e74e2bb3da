* Behavioural charge pump
.subckt cpump up upb dn dnb ibias vctrl en vdd vss
Rref ibias vdd 35k
Bpump vss vctrl I={V(en)>0.35 ? 60u*((V(up)>0.35) - (V(dn)>0.35)) : 0}
.ends cpump
