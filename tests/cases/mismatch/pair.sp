* test input for tests/test_mismatch.py (written for the test): a cell with the sa_slicer's device
* names for a few matched devices, another cell around it, and a continuation line
.subckt other a b vss
NM1 a b vss vss nmos_rvt l=20n nfin=1
.ends other
.subckt pair inp inn x1 x2 tail vss
NM1 x1 inp tail vss nmos_rvt delvtrand={dv_in1} l=20n nfin=10 m=1
NM2 x2 inn tail vss nmos_rvt l=20n
+ nfin=10 m=1
NMt tail inp vss vss nmos_rvt l=20n nfin=24 m=1
Cw1 x1 vss 1f
.ends pair
