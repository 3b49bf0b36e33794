* deliberate test input: a leaf with one element a leaf may not hold (E1 y vss a vss 10)
.subckt leaf a y vdd vss
NM1 y a vdd vdd pmos_rvt l=20n nfin=2 m=1
E1 y vss a vss 10
.ends
