* deliberate test input: a leaf with no device
.subckt leaf a y vdd vss
C1 y vss 1f
.ends
