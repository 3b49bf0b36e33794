* deliberate test input: a leaf with one element a leaf may not hold (G1 y vss a vss 1m)
.subckt leaf a y vdd vss
NM1 y a vdd vdd pmos_rvt l=20n nfin=2 m=1
G1 y vss a vss 1m
.ends
