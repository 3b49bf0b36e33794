* deliberate test input: a leaf with one element a leaf may not hold (X1 a y vdd vss other)
.subckt leaf a y vdd vss
NM1 y a vdd vdd pmos_rvt l=20n nfin=2 m=1
X1 a y vdd vss other
.ends
