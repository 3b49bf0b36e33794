* deliberate test input: a leaf with one element a leaf may not hold (B1 y vss v={v(a)})
.subckt leaf a y vdd vss
NM1 y a vdd vdd pmos_rvt l=20n nfin=2 m=1
B1 y vss v={v(a)}
.ends
