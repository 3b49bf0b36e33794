v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ctl_inv: static CMOS inverter for control lines (ODT enables, parking levels).
nfin=2 each: the lines are static (register driven), so the smallest balanced kit-style inverter is enough;
it drives one odt_leg gate (up to 44 PMOS fins) within a few tens of ps, far inside a register update.
Wire load on y.} -400 -102 0 0 0.2 0.2 {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=a}
C {opin.sym} -400 30 0 0 {name=p2 lab=y}
C {iopin.sym} -400 60 0 0 {name=p3 lab=vdd}
C {iopin.sym} -400 90 0 0 {name=p4 lab=vss}
C {asap7/pfet.sym} 0 0 0 0 {name=MP model=pmos_rvt l=20n nfin=2 m=1}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=a}
C {lab_pin.sym} 20 -30 0 0 {name=l2 lab=vdd}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=y}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
C {asap7/nfet.sym} 220 0 0 0 {name=MN model=nmos_rvt l=20n nfin=2 m=1}
C {lab_pin.sym} 200 0 0 0 {name=l5 lab=a}
C {lab_pin.sym} 240 -30 0 0 {name=l6 lab=y}
C {lab_pin.sym} 240 30 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 240 0 0 0 {name=l8 lab=vss}
C {asap7/cap.sym} 440 0 0 0 {name=CY value="\{wire_ff*cap_scale*1f\}"}
C {lab_pin.sym} 440 -30 0 0 {name=l9 lab=y}
C {lab_pin.sym} 440 30 0 0 {name=l10 lab=vss}
