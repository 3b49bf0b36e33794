* deliberate test input: a leaf with one element a leaf may not hold (V1 y vss 0.35)
.subckt leaf a y vdd vss
NM1 y a vdd vdd pmos_rvt l=20n nfin=2 m=1
V1 y vss 0.35
.ends
