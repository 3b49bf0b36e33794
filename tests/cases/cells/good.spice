* a clean leaf: two FinFETs, a resistor and a wire cap
.subckt leaf a y vdd vss
NM1 y a vdd vdd pmos_rvt l=20n nfin=2 m=1
NM2 y a vss vss nmos_rvt l=20n nfin=2 m=1
R1 y mid {600*res_scale}
C1 y vss {wire_ff*cap_scale*1f}
.ends
