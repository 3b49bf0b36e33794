* deliberate test input: a leaf with one element a leaf may not hold (M1 y a vss vss nmos_rvt l=20n)
.subckt leaf a y vdd vss
NM1 y a vdd vdd pmos_rvt l=20n nfin=2 m=1
M1 y a vss vss nmos_rvt l=20n
.ends
