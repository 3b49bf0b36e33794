* test input for tests/test_mismatch.py (written for the test): a level with calls with and without
* parameters, one call of a cell twice, a comment that names a call, and another subckt around it
.subckt other a b vss
xo1 a b vss pair
.ends other
.subckt dqs_path a y vdd vss
* xp1 a y vss pair
xp1 a y n1 n2 n3 vss pair
xd1 a n4 s0 vdd vss dly_cell w=8 c=8 k=2
xd2 n4 y s1 vdd vss dly_cell w=1 c=0.5 k=1
xrx a y vdd vss dqs_xc
.ends dqs_path
