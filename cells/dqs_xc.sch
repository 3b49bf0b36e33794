v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {dqs_xc: cross-coupled inverter pair between the two strobe rails} -400 -400 0 0 0.3 0.3 {}
T {dqs_xc: cross-coupled inverter pair, a -> b and b -> a, hung between the same node of the ck_r and
ck_f delay chains of dqs_path (the two rails carry complementary strobes).
Topology: two inverters in a loop; neither drives a net of its own, each only helps the rail that is
switching the right way and resists a rail that lags. It holds the two rails complementary, so each
differential edge is made of one rising and one falling rail whichever rail rises first: the
strobe's duty cycle then does not drift with the rise/fall difference of the chain's inverters (at
ss with doubled wires the chain without it lost 16 ps of high time over 17 cells and swallowed the
first strobe after a static level).
Sizing: nfin=1 each, a quarter of the chain inverters (nfin=4): strong enough to hold the rails
within about a picosecond of each other at ss, weak enough that a transition of the chain flips it
without a visible stall (its load on each rail is one nfin=1 inverter gate and drain).
It has no internal net; a and b are nets of dqs_path and carry their wire load there.} -400 -340 0 0 0.2 0.2 {}
C {iopin.sym} -400 -100 0 0 {name=p1 lab=a}
C {iopin.sym} -400 -70 0 0 {name=p2 lab=b}
C {iopin.sym} -400 -40 0 0 {name=p3 lab=vdd}
C {iopin.sym} -400 -10 0 0 {name=p4 lab=vss}
C {asap7/pfet.sym} 0 300 0 0 {name=Mabp model=pmos_rvt l=20n nfin=1 m=1}
C {lab_pin.sym} -20 300 0 0 {name=l1 lab=a}
C {lab_pin.sym} 20 300 0 0 {name=l2 lab=vdd}
C {lab_pin.sym} 20 270 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 330 0 0 {name=l4 lab=b}
C {asap7/nfet.sym} 200 300 0 0 {name=Mabn model=nmos_rvt l=20n nfin=1 m=1}
C {lab_pin.sym} 180 300 0 0 {name=l5 lab=a}
C {lab_pin.sym} 220 300 0 0 {name=l6 lab=vss}
C {lab_pin.sym} 220 270 0 0 {name=l7 lab=b}
C {lab_pin.sym} 220 330 0 0 {name=l8 lab=vss}
C {asap7/pfet.sym} 400 300 0 0 {name=Mbap model=pmos_rvt l=20n nfin=1 m=1}
C {lab_pin.sym} 380 300 0 0 {name=l9 lab=b}
C {lab_pin.sym} 420 300 0 0 {name=l10 lab=vdd}
C {lab_pin.sym} 420 270 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 420 330 0 0 {name=l12 lab=a}
C {asap7/nfet.sym} 600 300 0 0 {name=Mban model=nmos_rvt l=20n nfin=1 m=1}
C {lab_pin.sym} 580 300 0 0 {name=l13 lab=b}
C {lab_pin.sym} 620 300 0 0 {name=l14 lab=vss}
C {lab_pin.sym} 620 270 0 0 {name=l15 lab=a}
C {lab_pin.sym} 620 330 0 0 {name=l16 lab=vss}
