* deliberate test input: a leaf with one element a leaf may not hold (F1 y vss vx 2)
.subckt leaf a y vdd vss
NM1 y a vdd vdd pmos_rvt l=20n nfin=2 m=1
F1 y vss vx 2
.ends
