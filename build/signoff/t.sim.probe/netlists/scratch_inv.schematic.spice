* scratch_inv
.subckt scratch_inv in out vdd vss
N1 out in vss vss nmos_rvt l=20n nfin=2
P1 vdd in out vdd pmos_rvt l=20n nfin=3
C1 out vss {cwire}
.ends scratch_inv
