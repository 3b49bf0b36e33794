* deliberate test input: a leaf with one element a leaf may not hold (NM3 y a vss vss nmos_ideal l=20n nfin=2)
.subckt leaf a y vdd vss
NM1 y a vdd vdd pmos_rvt l=20n nfin=2 m=1
NM3 y a vss vss nmos_ideal l=20n nfin=2
.ends
